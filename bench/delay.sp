cusp-receiver propagation delay, a differential square wave between vlow and vhigh (+/-1.5 V)
.param vdd=3.3 vccd=1.8 vcm=2.5 rate_mbps=25
.param bit={1u/rate_mbps} tstart=1.5u
.include common.inc
.include receiver.inc
.include bus_square.inc

Vref vref 0 {vdd}
Xiref ibias vref 0 bench_iref
Xdut a b ro en fs can hold ibias vdda vccd 0 cusp_receiver

* steps of up to 0.5 ns moved the delays by at most 0.06 ns against 0.1 ns at ss_hot
.tran 0.1n {tstart+6*bit} 0 0.5n
.save v(ab) v(ro)
.end

cusp-receiver PRBS-7 at 25 Mb/s, +/-0.3 V differential, from power-down through the wake
.param vdd=3.3 vccd=1.8 vcm=2.5
.param trelease=200n
.include common.inc
.include receiver.inc
.include sequencer.inc
.include prbs7_25m.inc

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vref vref 0 {vdd}
Xiref ibias vref 0 bench_iref

Vpd pd_src 0 pwl(0 {vccd} {trelease} {vccd} {trelease+2n} 0)

* prbs from 2 us, bus low before it
Ba a_src 0 v={vcm}+0.15*v(data)
Bb b_src 0 v={vcm}-0.15*v(data)
Ra a_src a 50
Rb b_src b 50

Xdut a b ro en hold ibias vdda vccd 0 cusp_receiver
Xload ro vccd 0 bench_load

.meas tran tready when v(ready)={vccd/2} rise=1
* the kit flip-flops need steps of 0.2 ns at most: 1 ns steps lost or added counts at ff_hot
.option method=gear
.tran 0.2n 7.3u
.save v(ro) v(ready)
.control
run
wrdata ro.txt v(ro)
.endc
.end

cusp-receiver active analog current at 25 Mb/s, bus common mode 2.5 V
.param vdd=3.3 vccd=1.8 vcm=2.5
.param bit=40n tstart=1.5u
.include common.inc
.include receiver.inc

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vref vref 0 {vdd}
Xiref iref_out vref 0 bench_iref
Vibias iref_out ibias 0

Ven en_src 0 pwl(0 0 20n 0 22n {vccd})
Ren en_src en 50
Vhold hold_src 0 pwl(0 {vccd} 1.2u {vccd} 1.202u 0)
Rhold hold_src hold 50

* alternating bits, +/-1.5 V
Vdata data 0 pulse(-1 1 {tstart} 2n 2n {bit-2n} {2*bit})
Ba a_src 0 v={vcm}+0.75*v(data)
Bb b_src 0 v={vcm}-0.75*v(data)
Ra a_src a 50
Rb b_src b 50

Xdut a b ro en fs can hold ibias vdda vccd 0 cusp_receiver
Xload ro vccd 0 bench_load

* ten whole bit pairs
.meas tran idda avg i(vdda) from={tstart+2*bit} to={tstart+22*bit}
.meas tran iref avg i(vibias) from={tstart+2*bit} to={tstart+22*bit}
.meas tran idda_ma param='(-idda+iref)*1e3'
.tran 0.2n {tstart+22*bit}
.save i(vdda) i(vibias)
.end

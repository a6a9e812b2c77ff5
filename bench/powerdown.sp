cusp-receiver power-down current from both supplies and the reference, bus open
.param vdd=3.6 vccd=1.98
.include common.inc
.include receiver.inc
.include sequencer.inc

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vref vref 0 {vdd}
Xiref iref_out vref 0 bench_iref
Vibias iref_out ibias 0

* clock keeps running, power-down held from the start
Vpd pd_src 0 {vccd}

* a and b open
Xdut a b ro en fs can hold ibias vdda vccd 0 cusp_receiver
Xload ro vccd 0 bench_load

.meas tran idda avg i(vdda) from=1u to=2u
.meas tran iccd avg i(vccd) from=1u to=2u
.meas tran iref avg i(vibias) from=1u to=2u
.meas tran ipd_ua param='-(idda+iccd)*1e6+iref*1e6'
* the kit flip-flops need steps of 0.2 ns at most: 1 ns steps lost or added counts at ff_hot
.option method=gear
.tran 0.2n 2u
.save i(vdda) i(vccd) i(vibias)
.end

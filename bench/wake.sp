cusp-receiver wake-up from power-down, whole circuit with the wake sequencer
.param vdd=3.3 vccd=1.8 vcm=2.5 bus=-1
.param trelease=200n
.include common.inc
.include receiver.inc
.include sequencer.inc

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vref vref 0 {vdd}
Xiref ibias vref 0 bench_iref

* power-down released at trelease
Vpd pd_src 0 pwl(0 {vccd} {trelease} {vccd} {trelease+2n} 0)

* bus held at one level through the wake, +/-1.5 V
Ba a_src 0 v={vcm+0.75*bus}
Bb b_src 0 v={vcm-0.75*bus}
Ra a_src a 50
Rb b_src b 50

Xdut a b ro en fs can hold ibias vdda vccd 0 cusp_receiver
Xload ro vccd 0 bench_load

* the kit flip-flops need steps of 0.2 ns at most: 1 ns steps lost or added counts at ff_hot
.option method=gear
.tran 0.2n 2.4u
.save v(pd) v(ro) v(hold) v(en) v(vccd) v(a) v(b)

.control
run
wrdata wake.txt v(pd) v(en) v(hold) v(ro)
let half = v(vccd)[0] / 2

* bus low: the time to the falling edge that makes the bit correct
let bus_low = v(a)[0] lt v(b)[0]
if bus_low
  meas tran twake trig v(pd) val=$&half fall=1 targ v(ro) val=$&half fall=1
  let t_wake_us = twake * 1e6
  print t_wake_us
end

* bus high: any low excursion of ro is a dip
meas tran ro_min_v min v(ro) from=20n to=2.4u
let ro_dips = ro_min_v lt half
print ro_dips
.endc
.end

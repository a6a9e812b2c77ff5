cusp-receiver comparator start-up from power-down
.param vdd=3.3 vccd=1.8
.param trelease=100n bus=0
.include common.inc
.include receiver.inc

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vref vref 0 {vdd}
Xiref ibias vref 0 bench_iref

Ven en_src 0 pwl(0 0 {trelease} 0 {trelease+2n} {vccd})
Ren en_src en 50
Vhold hold 0 {vccd}

* bus balanced at 2.5 V common mode, inside the hysteresis band, where the
* comparator carries its operating current; decided by a 0.3 V bus at ss_cold
* its tail switch dropped only 10 uV
Va a_src 0 {2.5+0.5*bus}
Vb b_src 0 {2.5-0.5*bus}
Ra a_src a 50
Rb b_src b 50

Xdut a b ro en fs can hold ibias vdda vccd 0 cusp_receiver
Xload ro vccd 0 bench_load

.option method=gear
.tran 1n 2u
.save v(vdda) v(xdut.xcore_xcomparator_sp)

* the release time is trelease, and dips below 95% after it count
.control
run

* the comparator's current is read as the drop on its pmos tail switch, which
* sits in its linear region; the gain inverters share the supply. the probe
* uses the drawn macro's flattened net name, so the bench needs the extraction
let pair = v(vdda) - v(xdut.xcore_xcomparator_sp)
meas tran drop avg pair from=1.6u to=2u
let target = 0.95 * drop
meas tran tstart when pair=$&target cross=last
let t_start_us = (tstart - 100n) * 1e6
print t_start_us
.endc
.end

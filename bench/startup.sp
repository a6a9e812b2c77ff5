cusp-receiver comparator start-up from power-down
.param vdd=3.3 vccd=1.8
.param trelease=100n
.include common.inc
.include receiver.inc

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vref vref 0 {vdd}
Xiref ibias vref 0 bench_iref
Vcmp vdda vdda_cmp 0

Ven en_src 0 pwl(0 0 {trelease} 0 {trelease+2n} {vccd})
Ren en_src en 50

* bus high by 0.3 V at 2.5 V common mode
Va a_src 0 2.65
Vb b_src 0 2.35
Ra a_src a 50
Rb b_src b 50

* the receiver's blocks, wired as in cusp_receiver, with the comparator on its own supply
Xbias ibias en vcm enh pdh nbias vdda vccd 0 cusp_bias
Xfollower vcm enh pdh nbias vdda 0 cusp_follower
Xnetwork a b inp inn vcm out outb pdh vdda 0 cusp_network
Xpreamp inp inn outp outn pdh vdda 0 cusp_preamp
Xcomparator outp outn out outb enh pdh vdda_cmp 0 cusp_comparator
Xoutput out outb 0 enh ro vccd 0 cusp_output
Xload ro vccd 0 bench_load

* gear, because trapezoidal steps ring on the ammeter current
.option method=gear
.tran 1n 2u
.save i(vcmp) v(out)

* the release time is trelease, and dips below 95% after it count
.control
run
meas tran icomparator avg i(vcmp) from=1.6u to=2u
let target = 0.95 * icomparator
meas tran tstart when i(vcmp)=$&target cross=last
let t_start_us = (tstart - 100n) * 1e6
print t_start_us
.endc
.end

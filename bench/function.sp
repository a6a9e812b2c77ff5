cusp-receiver PRBS-7 at 25 Mb/s, A-B between vlow and vhigh, from power-down through the wake
.param vdd=3.3 vccd=1.8 vcm=2.5
.param vlow=-0.3 vhigh=0.3
.param trelease=200n
.include common.inc
.include receiver.inc
.include sequencer_cosim.inc
.include prbs7_25m.inc

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vref vref 0 {vdd}
Xiref ibias vref 0 bench_iref

Vpd pd_src 0 pwl(0 {vccd} {trelease} {vccd} {trelease+2n} 0)

* prbs from 2 us, a-b at vlow before it
Ba a_src 0 v={vcm+(vhigh+vlow)/4}+{(vhigh-vlow)/4}*v(data)
Bb b_src 0 v={vcm-(vhigh+vlow)/4}-{(vhigh-vlow)/4}*v(data)
Ra a_src a 50
Rb b_src b 50

Xdut a b ro en fs can hold ibias vdda vccd 0 cusp_receiver
Xload ro vccd 0 bench_load

.meas tran tready when v(ready)={vccd/2} rise=1
* the truncation error sets the step on every edge, and 2 ns only bounds the quiet stretches
* that needs the trtol of 1 that ngspice sets in a deck with xspice devices (at 7 the delays moved by up to 0.27 ns)
.option method=gear
.tran 2n 7.3u
.save v(ro) v(ready)

* quit before batch mode runs the deck again, which it does for a deck with a .meas line
.control
run
wrdata ro.txt v(ro)
quit
.endc
.end

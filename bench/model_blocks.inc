* open-loop block fits: the receiver with the comparator's outputs held by
* sources on their inner nets, so the preamp and comparator sit at their
* balanced operating point
.param vbus=2.5

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vref vref 0 {vdd}
Xiref ibias vref 0 bench_iref
Ven en 0 {vccd}

Vcommon common 0 {vbus}
Vdiff diff 0 dc 0 ac 1
Ba a_src 0 v=v(common)+v(diff)/2
Bb b_src 0 v=v(common)-v(diff)/2
Ra a_src a 50
Rb b_src b 50
Bbus_current bus_current 0 v=(v(a_src)-v(a))/50

Vhold hold 0 0
Xdut a b ro en fs can hold ibias vdda vccd 0 cusp_receiver
Xload ro vccd 0 bench_load
Bvcm vcm 0 v=v(xdut.vcm)

* the ideal sources overrule the gain inverters' drive
Vout xdut.out 0 {vdd/2}
Voutb xdut.outb 0 {vdd/2}

.control
op
echo fit balanced
print v(vdda) v(vcm) inp inn stage1 stage2 comparator v(bus_current)
ac dec 40 1e4 1e10
let network = inp - inn
wrdata fit_ac_balanced.txt network stage1 stage2 comparator

* stage 1's own pole, with stage 2 driven into its limit so that its miller
* multiplication is gone
dc vdiff 0 0.8 20m
meas dc diff_stage1 when stage1=0.4 rise=1
set diff_stage1 = "$&diff_stage1"
alter vdiff dc = $diff_stage1
ac dec 40 1e4 1e10
let network = inp - inn
wrdata fit_ac_stage1.txt network stage1
alter vdiff dc = 0

* bus common mode at both ends of its range
alter vcommon dc = -2
op
echo fit common -2
print v(vdda) v(vcm) inp inn stage1 stage2 comparator v(bus_current)
alter vcommon dc = 7
op
echo fit common 7
print v(vdda) v(vcm) inp inn stage1 stage2 comparator v(bus_current)
alter vcommon dc = $&op1.v(common)

* half a volt of bus difference each way
alter vdiff dc = 0.5
op
echo fit difference 0.5
print v(vdda) v(vcm) inp inn stage1 stage2 comparator v(bus_current)
alter vdiff dc = -0.5
op
echo fit difference -0.5
print v(vdda) v(vcm) inp inn stage1 stage2 comparator v(bus_current)

* the delay bench's drive, saturating both stages
alter vdiff dc = 1.5
op
echo fit difference 1.5
print v(vdda) v(vcm) inp inn stage1 stage2 comparator v(bus_current)
alter vdiff dc = -1.5
op
echo fit difference -1.5
print v(vdda) v(vcm) inp inn stage1 stage2 comparator v(bus_current)
alter vdiff dc = 0

* each output state fed back through the tees, bus balanced
alter vout dc = $&op1.v(vdda)
alter voutb dc = 0
op
echo fit feedback high
print v(vdda) v(vcm) inp inn stage1 stage2 comparator v(bus_current)
alter vout dc = 0
alter voutb dc = $&op1.v(vdda)
op
echo fit feedback low
print v(vdda) v(vcm) inp inn stage1 stage2 comparator v(bus_current)
.endc

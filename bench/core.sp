cusp core settled hysteresis at A-B, read on OUT
.param vdd=3.3 vccd=1.8 vcm=2.5
.include common.inc
.include receiver.inc
.include sweep.inc

* the core with its neighbours as in the receiver: vcm from the follower,
* enh and pdh from the bias block, out and outb into the output stage
Xcore a b out outb vcm enh pdh fsh fshb canh canhb vdda 0 cusp_core
Xfollower vcm enh pdh nbias vdda 0 cusp_follower
Xbias ibias en fs can vcm enh pdh fsh fshb canh canhb nbias vdda vccd 0 cusp_bias
Xoutput out outb hold enh ro vccd 0 cusp_output
Xload ro vccd 0 bench_load
Cwire_vcm vcm 0 30f

Bdecide decide 0 v=v(out)/v(vdda)
Bnet dnet 0 v=v(xcore.inp)-v(xcore.inn)
.save v(ab) v(diff) v(decide) v(dnet)

.control
set temperatures = ( 999 )
.endc
.include settled.inc
.end

* closed-loop step through the receiver, bus from ideal
* sources through 50 ohm, for the stages that switch
.param vbus=2.5

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vref vref 0 {vdd}
Xiref ibias vref 0 bench_iref
Ven en 0 {vccd}
Vhold hold 0 0

Vdata data 0 pwl(0 -1 10n -1 12n 1 50n 1 52n -1)
Ba a_src 0 v={vbus}+0.75*v(data)
Bb b_src 0 v={vbus}-0.75*v(data)
Ra a_src a 50
Rb b_src b 50

Xdut a b ro en fs can hold ibias vdda vccd 0 cusp_receiver
Xload ro vccd 0 bench_load

.control
tran 5p 90n
let supply = -i(vdda)
wrdata fit_step.txt stage1 stage2 comparator v(ro) supply
.endc

cusp-receiver mode pins changed while running, bus held at +/-1.5 V
.param vdd=3.3 vccd=1.8 vcm=2.5 bus=1.5
.include common.inc
.include receiver.inc

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vref vref 0 {vdd}
Xiref ibias vref 0 bench_iref
Ven en_src 0 pwl(0 0 20n 0 22n {vccd})
Ren en_src en 50
Vhold hold_src 0 pwl(0 {vccd} 1.2u {vccd} 1.202u 0)
Rhold hold_src hold 50

Ba a_src 0 v={vcm+bus/2}
Bb b_src 0 v={vcm-bus/2}
Ra a_src a 50
Rb b_src b 50

* standard, then fail-safe from 3 us, both pins high from 5 us, iso 11898 alone
* from 7 us, standard again from 9 us
Vfsp fs_src 0 pwl(0 0 3u 0 3.002u {vccd} 7u {vccd} 7.002u 0)
Vcanp can_src 0 pwl(0 0 5u 0 5.002u {vccd} 9u {vccd} 9.002u 0)
Rfs fs_src fs_pin 50
Rcan can_src can_pin 50

Xdut a b ro en fs_pin can_pin hold ibias vdda vccd 0 cusp_receiver
Xload ro vccd 0 bench_load

* ro is judged from 1 us after the hold's release and after each change
Vexpect expect 0 {bus > 0 ? 1 : 0}
.tran 1n 11u
.save v(ro) v(vccd) v(expect)
.control
run
linearize v(ro) v(vccd) v(expect)
let high = v(ro) gt v(vccd) / 2
let wrong = high ne v(expect)
let judged = (time ge 2.2u and time lt 3u) or (time ge 4u and time lt 5u) or (time ge 6u and time lt 7u) or (time ge 8u and time lt 9u) or (time ge 10u)
let bad = wrong and judged
let wrong_samples = mean(bad) * length(bad)
let judged_samples = mean(judged) * length(judged)
print wrong_samples judged_samples
.endc
.end

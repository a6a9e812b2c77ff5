cusp follower: vcm shift with the bus at -2 V and +7 V

.param vdd=3.3 vccd=1.8 vbus=-2
.include common.inc
.include receiver.inc

* supplies and reference
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vref refsup 0 {vdd}
Xiref ibias refsup 0 bench_iref

* bus, both pins alike, through 50 ohm
Vbusa srca 0 {vbus}
Ra srca pina 50
Vbusb srcb 0 {vbus}
Rb srcb pinb 50

* enable released at 1 us
Ven srcen 0 pulse(0 {vccd} 1u 2n 2n 10u 20u)
Ren srcen en 50

Vhold hold 0 0
Xdut pina pinb ro en fs can hold ibias vdda vccd 0 cusp_receiver
Xload ro vccd 0 bench_load

* inner nets of the drawn macro, by their flattened names
Bvcm vcm 0 v=v(xdut.vcm)
Bgn gn 0 v=v(xdut.xfollower_gn)
Bgp gp 0 v=v(xdut.xfollower_gp)

.nodeset v(xdut.xbias_pdl)={vdd} v(xdut.xbias_enl)=0

.control
save v(vcm) v(vdda) v(gn) v(gp)
tran 1n 3.5u
meas tran vcm_avg avg v(vcm) from=3u to=3.5u
meas tran vdd_avg avg v(vdda) from=3u to=3.5u
meas tran gn_avg avg v(gn) from=3u to=3.5u
meas tran gp_avg avg v(gp) from=3u to=3.5u
let vcm_err = abs(v(vcm) - vcm_avg)
let gn_err = abs(v(gn) - gn_avg)
let gp_err = abs(v(gp) - gp_avg)
meas tran vcm_settle when vcm_err=0.01 cross=last
meas tran gn_settle when gn_err=0.01 cross=last
meas tran gp_settle when gp_err=0.01 cross=last
let low = 1000 * (vcm_avg - vdd_avg / 2)
let t_vcm = (vcm_settle - 1.001u) * 1e9
let t_gn = (gn_settle - 1.001u) * 1e9
let t_gp = (gp_settle - 1.001u) * 1e9
set low = "$&low"
set t_vcm = "$&t_vcm"
set t_gn = "$&t_gn"
set t_gp = "$&t_gp"

alterparam vbus=7
reset
save v(vcm) v(vdda)
tran 1n 3.5u
meas tran vcm_avg avg v(vcm) from=3u to=3.5u
meas tran vdd_avg avg v(vdda) from=3u to=3.5u
let high = 1000 * (vcm_avg - vdd_avg / 2)
set high = "$&high"

let low = $low
let high = $high
let shift = max(abs(low), abs(high))
let t_vcm = $t_vcm
let t_gn = $t_gn
let t_gp = $t_gp
echo vcm_shift_mv = $&shift
echo vcm_low_mv = $&low
echo vcm_high_mv = $&high
echo wake_vcm_ns = $&t_vcm
echo wake_gn_ns = $&t_gn
echo wake_gp_ns = $&t_gp
.endc
.end

cusp follower: output impedance peaking at vcm

.param vdd=3.3 vccd=1.8 vbus=2.5
.include common.inc
.include receiver.inc

* supplies and reference
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vref refsup 0 {vdd}
Xiref ibias refsup 0 bench_iref

* bus at its mid common mode, 0.3 V apart so that the receiver's loop has one
* operating point; a balanced bus leaves the op on the loop's unstable middle
Vbusa srca 0 {vbus+0.15}
Ra srca pina 50
Vbusb srcb 0 {vbus-0.15}
Rb srcb pinb 50

* running from the start
Ven srcen 0 {vccd}
Ren srcen en 50
Vhold hold 0 0

Xdut pina pinb ro en fs can hold ibias vdda vccd 0 cusp_receiver
Xload ro vccd 0 bench_load

* test current into the macro's inner vcm net
Iz 0 xdut.vcm dc 0 ac 1
Bvcm vcm 0 v=v(xdut.vcm)

.nodeset v(xdut.xbias_pdl)=0 v(xdut.xbias_enl)={vdd} v(xdut.vcm)={vdd/2} v(xdut.xfollower_mid)={vdd/2}
.nodeset v(xdut.xfollower_gn)={vdd/2+0.8} v(xdut.xfollower_gp)={vdd/2-0.9}

.control
save v(vcm) v(vdda) v(xdut.vcm)
op
let vcm_mid = 1000 * (v(vcm) - v(vdda) / 2)
set vcm_mid = "$&vcm_mid"
ac dec 50 1k 10G
meas ac z_low find vdb(xdut.vcm) at=1k
meas ac z_max max vdb(xdut.vcm) from=1k to=10G
let peak = max(z_max - z_low, 0)
echo zout_peak_db = $&peak
echo vcm_offset_mv = $vcm_mid
.endc
.end

cusp follower: output impedance peaking at vcm

.param vdd=3.3 vccd=1.8 vbus=2.5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common.inc
.include ../circuit/cusp_bias.spice
.include ../circuit/cusp_follower.spice

* one side of the receiver input network, from 6k units
.subckt unit6k a b vss
XR a b vss sky130_fd_pr__res_high_po w=2.85 l=51.3
.ends
.subckt side pin inp vcm vdda vss
Xin1 pin n1 vss unit6k
Xin2 n1 n2 vss unit6k
Xin3 n2 n3 vss unit6k
Xin4 n3 n4 vss unit6k
Xin5 n4 n5 vss unit6k
Xin6 n5 n6 vss unit6k
Xin7 n6 n7 vss unit6k
Xin8 n7 n8 vss unit6k
Xin9 n8 inp vss unit6k
Xup1 vdda u1 vss unit6k
Xup2 u1 u2 vss unit6k
Xup3 u2 u3 vss unit6k
Xup4 u3 inp vss unit6k
Xg inp vcm vss unit6k
.ends

* supplies and reference
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vref refsup 0 {vdd}
Vfol vddfol 0 {vdd}
Xiref ibias refsup 0 bench_iref

* bus, both pins alike, through 50 ohm
Vbusa srca 0 {vbus}
Ra srca pina 50
Vbusb srcb 0 {vbus}
Rb srcb pinb 50
Xsidea pina inpa vcm vdda 0 side
Xsideb pinb inpb vcm vdda 0 side

* running from the start
Ven srcen 0 {vccd}
Ren srcen en 50

* test current into vcm
Iz 0 vcm dc 0 ac 1

Xbias ibias en vcm enh pdh nbias vdda vccd 0 cusp_bias
Xfol vcm enh pdh nbias vddfol 0 cusp_follower

.nodeset v(xbias.pdl)=0 v(xbias.enl)={vdd} v(vcm)={vdd/2} v(xfol.mid)={vdd/2}
.nodeset v(xfol.gn)={vdd/2+0.8} v(xfol.gp)={vdd/2-0.9}

.control
save v(vcm) v(vdda) i(vfol)
op
let iq = -1e6 * i(vfol)
let vcm_mid = 1000 * (v(vcm) - v(vdda) / 2)
set iq = "$&iq"
set vcm_mid = "$&vcm_mid"
ac dec 50 1k 10G
meas ac z_low find vdb(vcm) at=1k
meas ac z_max max vdb(vcm) from=1k to=10G
let peak = max(z_max - z_low, 0)
echo zout_peak_db = $&peak
echo iq_follower_ua = $iq
echo vcm_offset_mv = $vcm_mid
.endc
.end

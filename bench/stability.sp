cusp follower: output impedance peaking at vcm

.param vdd=3.3 vccd=1.8 vbus=2.5
.include common.inc
.include ../circuit/cusp_bias.spice
.include ../circuit/cusp_follower.spice
.include ../circuit/cusp_network.spice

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

* the network, with the comparator's outputs in one decided state
Vout out 0 0
Voutb outb 0 {vdd}
Xnetwork pina pinb inpa inpb vcm out outb pdh vdda 0 cusp_network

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

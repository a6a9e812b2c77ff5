cusp-receiver idle bus, entered from RO low: open, A shorted to B, or 120 ohm across A and B
.param vdd=3.3 vccd=1.8 vcm=2.5 bus=0
.param trelease=2u twatch=4u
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

* drivers hold the bus at -1.5 V, then let go in 2 ns at trelease
Va a_src 0 {vcm-0.75}
Vb b_src 0 {vcm+0.75}
Vdrive drive 0 pwl(0 1 {trelease} 1 {trelease+2n} 0)
Sa a_src a drive 0 driver
Sb b_src b drive 0 driver
.model driver sw vt=0.5 vh=0.1 ron=50 roff=1e12

* bus 0 stays open; 1 shorts A to B and 2 puts 120 ohm across them as the drivers let go
Vterm term 0 pwl(0 0 {trelease} 0 {trelease+2n} {bus>0 ? 1 : 0})
Sterm a b term 0 termination
.model termination sw vt=0.5 vh=0.1 ron={bus==1 ? 0.01 : 120} roff=1e12

* pad and ESD of each pin; an open bus settles through the input network's 57k,
* so its settling time scales with this capacitance
Cpa a 0 2p
Cpb b 0 2p

Xdut a b ro en fs can hold ibias vdda vccd 0 cusp_receiver
Xload ro vccd 0 bench_load

* windows: the 10 ns before the release, when RO must be low, and from 1 us after it
Vwatch watch 0 pwl(0 0 {trelease+1u} 0 {trelease+1.001u} 1)
Vbefore before 0 pwl(0 0 {trelease-10n} 0 {trelease-9n} 1 {trelease} 1 {trelease+1n} 0)
.meas tran settle trig at={trelease} targ v(ro) val={vccd/2} rise=1 td={trelease}
.tran 1n {trelease+twatch}
.save v(ro) v(vccd) v(watch) v(before)
.control
run
linearize v(ro) v(vccd) v(watch) v(before)
let low = v(ro) lt v(vccd) / 2
let driven_high = (not low) and (v(before) gt 0.5)
if mean(driven_high) gt 0
  echo idle: RO was not low before the drivers let go
  quit 1
end
let late_low = low and (v(watch) gt 0.5)
let ro_low_samples = mean(late_low) * length(late_low)
print ro_low_samples

* quit before batch mode runs the deck again, which it does for a deck with a .meas line
quit
.endc
.end

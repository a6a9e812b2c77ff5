.subckt cusp_output OUT OUTB HOLD ENH RO VCCD VSS

* thick pull-downs
XMN1 outb_vccd OUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ flips outb_vccd past the weak keeper at once
XMN2 out_vccd OUTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ overrides xmp2 at ss cold, sets the falling delay

* opposite-input lifts
* a low node floats for a moment while its own input falls, and the 3 V gate edge coupled it 0.45 V below vss
* (over 1.98 V across xmp1 and xmp2), so the other input now pulls it up as a follower
XMN3 VCCD OUTB outb_vccd VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum, fights xmn1 only while the inputs cross
XMN4 VCCD OUT out_vccd VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum, fights xmn2 only while the inputs cross

* cross-coupled loads
* thin pfets are hvt throughout because the standard ones leaked 0.5 uA at ff_hot
XMP1 outb_vccd out_vccd VCCD VCCD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, only holds outb_vccd high
XMP2 out_vccd outb_vccd VCCD VCCD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, the rising path has one stage more

* analog supply alive
* out and outb can float to 0.8 v through the network when vdda is absent and the bus is driven,
* which leaves the latch above in any state, so ro is forced high whenever enh is low
XMN9 live_b ENH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ enh at vdda overrides the keeper at once
XMP9 live_b VSS VCCD VCCD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long keeper, draws current only while running

* latch preset
* with out and outb both low nothing drives the latch, and at fs, 105 C leakage
* left out_vccd near 1.15 V with the ro_b inverter conducting, so live_b holds
* the latch in its ro-high state
XMN11 outb_vccd live_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only overrides xmp1

* output inverter
XMP5 ro_b out_vccd VCCD VCCD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, ro_b rising is on the falling path
XMN5 ro_b out_vccd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one nand input

* hold_b = nor(hold, live_b)
XMP6 hold_m HOLD VCCD VCCD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, hold is not timing critical
XMP10 hold_b live_b hold_m VCCD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMN6 hold_b HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMN10 hold_b live_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ro nand
XMP7 RO ro_b VCCD VCCD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pin wire and one buf_2
XMP8 RO hold_b VCCD VCCD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold edge only
XMN7 RO ro_b nand_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, matches xmp7
XMN8 nand_mid hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, matches xmp7

.ends

.subckt cusp_comparator INP INN OUT OUTB ENH PDH VDDA VSS

* bazes pairs, nmos and pmos share each input
XMN1 VB INP TN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ about 300 uA a side at balance (window bench, tt), strong inversion for speed
XMN2 CO INN TN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
XMP1 VB INP TP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2 $ twice the nmos width for about half its uA/um
XMP2 CO INN TP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2

* self-biased tails, with series power-down switches
XMTN TN VB SN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ matched to the pairs so the window centres near 0.45 vdda
XMSN SN ENH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2 $ switch, 30 mV decided at tt (window bench)
XMTP TP VB SP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2
XMSP SP PDH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=24 as=24 pd=81.2 ps=81.2 $ switch, 46 mV decided at tt (window bench)

* power-down presets: bias and output nodes both to vdda
* the preamp outputs sit at vdda in power-down, so both nmos inputs are on and
* a low preset on either node would draw current through them
XMPV VB ENH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMPC CO ENH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* gain stages: without them the hysteresis loop is too soft to fold at the
* network's own threshold, and one alone left it 11% short at ff_hot
XMI1 CI1 CO VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2
XMI2 CI1 CO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMI3 CI2 CI1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2
XMI4 CI2 CI1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* outb = nor(ci2, pdh), pmos four times the nmos for the series pair
XMB1 nb1 PDH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMB2 OUTB CI2 nb1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMB3 OUTB CI2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMB4 OUTB PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* out = nor(outb, pdh), so both outputs sit low in power-down
XMO1 no1 PDH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMO2 OUT OUTB no1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMO3 OUT OUTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMO4 OUT PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

.ends

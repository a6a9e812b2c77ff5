.subckt cusp_bias IBIAS EN VCM ENH PDH NBIAS VDDA VCCD VSS

* enable inverter
XMENP enb EN VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one gate
XMENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives one gate

* level shifter
XMLN1 pdl EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; beats XMLP1 with 1.62 V on its gate at ss
XMLN2 enl enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; beats XMLP2 with 1.62 V on its gate at ss
XMLP1 pdl enl VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; long, so the pull-downs win
XMLP2 enl pdl VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; long, so the pull-downs win

* power-down without vccd
* XMLPW is gated by VCCD. It trickles under 0.5 uA into XMLN1 while running
* and turns fully on when VCCD is absent, which flips the latch to power-down.
* XCLS lifts pdl with VDDA during a supply ramp, so ENH never glitches high.
XMLPW pdl VCCD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; weak, sub-microamp while running
XMLNK enl pdl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; weak keeper, loses to XMLP2
XCLS VDDA pdl sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF

* enable buffers
XMBP1 ENH pdl VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; drives every power-down switch
XMBN1 ENH pdl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; drives every power-down switch
XMBP2 PDH ENH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; drives every power-down switch
XMBN2 PDH ENH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; drives every power-down switch

* reference
* mirrors take nfet_g5v0d10v5 l=1 and w=5 for every 10 uA from NBIAS
XMSW IBIAS ENH NBIAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; under 50 mV drop at 10 uA
XMREF NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 ; moderate inversion at 10 uA
XMREFPD NBIAS PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; holds the mirror gates only

* vcm pre-charge
XMPRE VCM PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 ; under 0.1 V with 240 uA from a +7 V bus

.ends cusp_bias

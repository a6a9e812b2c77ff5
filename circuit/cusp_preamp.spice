.subckt cusp_preamp INP INN OUTP OUTN PDH VDDA VSS

* replica leg: tail current is (vdda - vgs) / rrep, so every drop below is a resistor ratio of it
XSR rtop PDH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 85 mV at tt (window bench)
XRR1 rtop rr1 VSS sky130_fd_pr__res_high_po w=0.69 l=48 $ four of 23k, 92k in all
XRR2 rr1 rr2 VSS sky130_fd_pr__res_high_po w=0.69 l=48
XRR3 rr2 rr3 VSS sky130_fd_pr__res_high_po w=0.69 l=48
XRR4 rr3 NBP VSS sky130_fd_pr__res_high_po w=0.69 l=48
XMR NBP NBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ 23 uA at tt, 4.6 uA/um, gm/ID near 7 (tables, l 1)
XMRO NBP PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ holds the tails off

* stage 1: wide pair for headroom at ss cold with the bus at -2 v, 108 um2 for offset
XM1 D1P INP T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=72 l=1.5 ad=43.2 as=43.2 pd=145.2 ps=145.2
XM2 D1N INN T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=72 l=1.5 ad=43.2 as=43.2 pd=145.2 ps=145.2
XMT1 T1 NBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ four times the replica, its drain at 0.30 v at ss_cold with the bus at -2 v (window bench)

* stage 1 loads: 20k, 1 v drop at tt
XL1P VDDA l1p VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XL2P l1p l2p VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XL3P l2p l3p VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XL4P l3p D1P VSS sky130_fd_pr__res_high_po w=2.85 l=17
XL1N VDDA l1n VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XL2N l1n l2n VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XL3N l2n l3n VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XL4N l3n D1N VSS sky130_fd_pr__res_high_po w=2.85 l=17

* stage 2
XM3 OUTP D1P T2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=9.6 as=9.6 pd=33.2 ps=33.2
XM4 OUTN D1N T2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=9.6 as=9.6 pd=33.2 ps=33.2
XMT2 T2 NBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ 100 uA

* stage 2 loads: 39k, a 1.6 v drop at ss_cold puts the outputs in the comparator window
XL5P VDDA l5p VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XL6P l5p l6p VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XL7P l6p l7p VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XL8P l7p l8p VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XL9P l8p l9p VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XL10P l9p l10p VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XL11P l10p OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=25
XL5N VDDA l5n VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XL6N l5n l6n VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XL7N l6n l7n VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XL8N l7n l8n VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XL9N l8n l9n VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XL10N l9n l10n VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XL11N l10n OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=25
.ends

.subckt cusp_network A B INP INN VCM OUT OUTB PDH FSH FSHB CANH CANHB VDDA VSS

* a side: rin 54k, nine 6k units in series
XRA1 A ra1 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XRA2 ra1 ra2 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XRA3 ra2 ra3 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XRA4 ra3 ra4 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XRA5 ra4 ra5 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XRA6 ra5 ra6 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XRA7 ra6 ra7 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XRA8 ra7 ra8 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XRA9 ra8 INP VSS sky130_fd_pr__res_high_po w=2.85 l=51.4

* a side: rg 6k as three strings of three units, for 0.5% ratio matching
XGA1 INP ga1 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGA2 ga1 ga2 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGA3 ga2 VCM VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGA4 INP ga4 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGA5 ga4 ga5 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGA6 ga5 VCM VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGA7 INP ga7 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGA8 ga7 ga8 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGA9 ga8 VCM VSS sky130_fd_pr__res_high_po w=2.85 l=51.4

* a side: rup 24k lift, four units behind the power-down switch
XSA upa PDH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 1.8k on at tt, 7% of rup, counted in the lift
XUA1 upa ua1 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XUA2 ua1 ua2 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XUA3 ua2 ua3 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XUA4 ua3 INP VSS sky130_fd_pr__res_high_po w=2.85 l=51.4

* a side: hysteresis tee, narrow 120k arms of two units each, 2k leg of three wide units so its heads track rin
XFA1 OUT fa1 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFA2 fa1 teea VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFA3 teea fa3 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFA4 fa3 INP VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFA5 teea VCM VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XFA6 teea VCM VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XFA7 teea VCM VSS sky130_fd_pr__res_high_po w=2.85 l=51.4

* b side, mirror image with outb on the tee
XRB1 B rb1 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XRB2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XRB3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XRB4 rb3 rb4 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XRB5 rb4 rb5 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XRB6 rb5 rb6 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XRB7 rb6 rb7 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XRB8 rb7 rb8 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XRB9 rb8 INN VSS sky130_fd_pr__res_high_po w=2.85 l=51.4

XGB1 INN gb1 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGB2 gb1 gb2 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGB3 gb2 VCM VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGB4 INN gb4 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGB5 gb4 gb5 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGB6 gb5 VCM VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGB7 INN gb7 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGB8 gb7 gb8 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGB9 gb8 VCM VSS sky130_fd_pr__res_high_po w=2.85 l=51.4

XSB upb PDH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ as xsa
XUB1 upb ub1 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XUB2 ub1 ub2 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XUB3 ub2 ub3 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XUB4 ub3 INN VSS sky130_fd_pr__res_high_po w=2.85 l=51.4

XFB1 OUTB fb1 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFB2 fb1 teeb VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFB3 teeb fb3 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFB4 fb3 INN VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFB5 teeb VCM VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XFB6 teeb VCM VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XFB7 teeb VCM VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
* mode legs: each mode closes an up-leg from VDDA into one input node and an equal
* down-leg from the other node to VSS, so the pair injects about VDDA/rleg into the
* difference at every bus common mode and loads both nodes alike; rin/rleg is the
* shift per volt of VDDA; the narrow unit is 10.08 wide units at tt, 9.79 at ss and 10.39 at ff

* fail-safe: 27 narrow units a leg, 1.59M, -33.1 mV per volt of VDDA
XSFU fsu FSHB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 2 uA, its drop 0.5% of the leg at most
XFU1 fsu fsu1 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU2 fsu1 fsu2 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU3 fsu2 fsu3 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU4 fsu3 fsu4 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU5 fsu4 fsu5 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU6 fsu5 fsu6 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU7 fsu6 fsu7 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU8 fsu7 fsu8 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU9 fsu8 fsu9 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU10 fsu9 fsu10 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU11 fsu10 fsu11 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU12 fsu11 fsu12 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU13 fsu12 fsu13 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU14 fsu13 fsu14 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU15 fsu14 fsu15 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU16 fsu15 fsu16 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU17 fsu16 fsu17 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU18 fsu17 fsu18 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU19 fsu18 fsu19 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU20 fsu19 fsu20 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU21 fsu20 fsu21 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU22 fsu21 fsu22 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU23 fsu22 fsu23 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU24 fsu23 fsu24 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU25 fsu24 fsu25 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU26 fsu25 fsu26 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU27 fsu26 INP VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD1 INN fsd1 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD2 fsd1 fsd2 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD3 fsd2 fsd3 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD4 fsd3 fsd4 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD5 fsd4 fsd5 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD6 fsd5 fsd6 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD7 fsd6 fsd7 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD8 fsd7 fsd8 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD9 fsd8 fsd9 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD10 fsd9 fsd10 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD11 fsd10 fsd11 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD12 fsd11 fsd12 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD13 fsd12 fsd13 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD14 fsd13 fsd14 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD15 fsd14 fsd15 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD16 fsd15 fsd16 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD17 fsd16 fsd17 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD18 fsd17 fsd18 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD19 fsd18 fsd19 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD20 fsd19 fsd20 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD21 fsd20 fsd21 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD22 fsd21 fsd22 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD23 fsd22 fsd23 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD24 fsd23 fsd24 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD25 fsd24 fsd25 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD26 fsd25 fsd26 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD27 fsd26 fsd VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XSFD fsd FSH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ as xsfu

* iso 11898: four narrow units in series and five in parallel, 4.2 units a leg,
* 248k, +213 mV per volt of VDDA; the parallel five sit at the switch, so an opened
* leg hangs from its node behind 59k
XSCU cnu CANHB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 13 uA, about 0.7% of the leg
XCU1 cnu cu4 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XCU2 cnu cu4 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XCU3 cnu cu4 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XCU4 cnu cu4 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XCU5 cnu cu4 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XCU6 cu4 cu3 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XCU7 cu3 cu2 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XCU8 cu2 cu1 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XCU9 cu1 INN VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XCD1 INP cd1 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XCD2 cd1 cd2 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XCD3 cd2 cd3 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XCD4 cd3 cd4 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XCD5 cd4 cnd VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XCD6 cd4 cnd VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XCD7 cd4 cnd VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XCD8 cd4 cnd VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XCD9 cd4 cnd VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XSCD cnd CANH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ about the drop of xscu
.ends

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

* a side: rg 6.2k, three strings of wide units from INP to VCM: a plain one of two
* units, and the wide arms of the fail-safe (three units) and ISO 11898 (four units) tees
XGA1 INP ga1 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGA2 ga1 VCM VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGA3 INP ga3 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4 $ fail-safe tee arm, 18k
XGA4 ga3 ga4 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGA5 ga4 xfa VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGA6 INP ga6 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4 $ ISO 11898 tee arm, 24k
XGA7 ga6 ga7 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGA8 ga7 ga8 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGA9 ga8 xca VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
* a side: the tees' shunts to VCM, narrow units in parallel: 19 (3.2k) fail-safe, 7 (8.6k) ISO 11898
XHA1 xfa VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHA2 xfa VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHA3 xfa VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHA4 xfa VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHA5 xfa VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHA6 xfa VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHA7 xfa VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHA8 xfa VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHA9 xfa VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHA10 xfa VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHA11 xfa VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHA12 xfa VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHA13 xfa VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHA14 xfa VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHA15 xfa VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHA16 xfa VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHA17 xfa VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHA18 xfa VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHA19 xfa VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XKA1 xca VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XKA2 xca VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XKA3 xca VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XKA4 xca VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XKA5 xca VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XKA6 xca VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XKA7 xca VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8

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

* b side: rg 6.2k, three strings of wide units from INN to VCM: a plain one of two
* units, and the wide arms of the fail-safe (three units) and ISO 11898 (four units) tees
XGB1 INN gb1 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGB2 gb1 VCM VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGB3 INN gb3 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4 $ fail-safe tee arm, 18k
XGB4 gb3 gb4 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGB5 gb4 xfb VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGB6 INN gb6 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4 $ ISO 11898 tee arm, 24k
XGB7 gb6 gb7 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGB8 gb7 gb8 VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
XGB9 gb8 xcb VSS sky130_fd_pr__res_high_po w=2.85 l=51.4
* b side: the tees' shunts to VCM, narrow units in parallel: 19 (3.2k) fail-safe, 7 (8.6k) ISO 11898
XHB1 xfb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHB2 xfb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHB3 xfb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHB4 xfb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHB5 xfb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHB6 xfb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHB7 xfb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHB8 xfb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHB9 xfb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHB10 xfb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHB11 xfb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHB12 xfb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHB13 xfb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHB14 xfb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHB15 xfb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHB16 xfb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHB17 xfb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHB18 xfb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XHB19 xfb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XKB1 xcb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XKB2 xcb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XKB3 xcb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XKB4 xcb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XKB5 xcb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XKB6 xcb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XKB7 xcb VCM VSS sky130_fd_pr__res_high_po w=0.35 l=59.8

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
* mode legs: each mode pulls the shunt node of one tee up from VDDA and of the other down
* to VSS, so about VDDA / (r3 + r1 + r1 r3 / r2) reaches each input node at every bus
* common mode (r1 leg, r2 narrow shunt, r3 wide arm); the r1 r3 / r2 term dominates and
* tracks the wide unit, so the process corners' 3% move of the narrow unit reaches the
* shift through r1 alone

* fail-safe: up into the a tee, down from the b tee; r1 four units (242k), -33.1 mV per volt of VDDA, 7 uA a leg
XSFU fsu FSHB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ about 0.4% of r1 on
XFU1 fsu fsu1 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU2 fsu1 fsu2 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU3 fsu2 fsu3 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFU4 fsu3 xfa VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD1 xfb fsd3 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD2 fsd3 fsd2 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD3 fsd2 fsd1 VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XFD4 fsd1 fsd VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XSFD fsd FSH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ as xsfu

* ISO 11898: up into the b tee, down from the a tee; r1 one unit (60k), +212 mV per volt of VDDA, 24 uA a leg
XSCU cnu CANHB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ about 1% of r1 on
XCU1 cnu xcb VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XCD1 xca cnd VSS sky130_fd_pr__res_high_po w=0.35 l=59.8
XSCD cnd CANH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ as xscu
.ends

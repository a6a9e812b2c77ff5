.subckt cusp_network A B INP INN VCM OUT OUTB PDH VDDA VSS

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
.ends

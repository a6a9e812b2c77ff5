.subckt cusp_follower VCM ENH PDH NBIAS VDDA VSS

* mid-supply divider
XMDIV top PDH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2 ; on-resistance about 0.3% of the string
XR1 top r1 VSS sky130_fd_pr__res_high_po w=0.69 l=62.5 ; 30k unit, the string charges XCP at wake
XR2 r1 mid VSS sky130_fd_pr__res_high_po w=0.69 l=62.5 ; 30k unit, the string charges XCP at wake
XR3 mid r3 VSS sky130_fd_pr__res_high_po w=0.69 l=62.5 ; 30k unit, the string charges XCP at wake
XR4 r3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=62.5 ; 30k unit, the string charges XCP at wake

* replica currents
XMN1 pg NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 ; 10 uA from NBIAS
XMP1 pg pg VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2 ; low drop, gn has 0.5 V headroom at ss cold
XMP2 gn pg VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2 ; low drop, gn has 0.5 V headroom at ss cold
XMN2 gp NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 ; 10 uA from NBIAS

* replica diodes
XMNR gn gn mid mid sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2 ; one quarter of XMNO
XMPR gp gp mid mid sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=14.4 as=14.4 pd=49.2 ps=49.2 ; one tenth of XMPO

* output followers
* XMPO has the larger replica ratio, so VCM sits a few tens of mV below mid
* with no load and crosses it partway up the sink range.
XMNO VDDA gn VCM VCM sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 ad=19.2 as=19.2 pd=65.2 ps=65.2 ; sources 30 uA with little shift
XMPO VSS gp VCM VCM sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=144 as=144 pd=481.2 ps=481.2 ; wide, so VCM moves under 70 mV over the sink range

* gate capacitors
XCN gn VSS sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3 ; 0.3 pF, over ten times XMNO cgg
XCP gp VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1.0 pF, six times XMPO cgg

* power-down
* Both gates and mid go to VSS. A gate held at VDDA would forward-bias the
* replica drain into its well while mid is low.
XMPGOFF pg ENH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; holds a gate only
XMGNOFF gn PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; discharges 0.3 pF within 10 ns
XMGPOFF gp PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; discharges 1 pF within 10 ns

.ends cusp_follower

* a thick nfet at the top and a thin pair one level down
.subckt top a b vdd vss
X1 n1 a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Xinner n1 b vdd vss inner
Cload n1 vss 1f
.ends

.subckt inner in g vdd vss
X1 out g in vdd sky130_fd_pr__pfet_01v8
+ w=1 l=0.15
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
R1 out vss 1k
.ends

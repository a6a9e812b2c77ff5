.subckt top a b vdd vss
X1 a b vss vss sky130_fd_pr__nfet_20v0 w=1 l=0.5
.ends

* shared bench fixtures: reference current, output load

* ibias from a kit pmos mirror on its own supply at vdda's voltage
.subckt bench_iref out sup vss
Iref ref vss 10u
XM0 ref ref sup sup sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
XM1 out ref sup sup sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
.ends

* ro loaded by one kit buffer on its own supply node
.subckt bench_load in vccd vss
Vload vload vccd 0
Xbuf in vss vss vload vload out sky130_fd_sc_hd__buf_2
Cout out vss 5f
.ends

* mode pins at vccd levels: fs and can are 0 or 1, set by a deck or by a row
.param fs=0 can=0
Vfs fs 0 {fs*vccd}
Vcan can 0 {can*vccd}

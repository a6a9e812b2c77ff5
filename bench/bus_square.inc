* supplies, enable at 20 ns, output released at 1.2 us
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Ven en_src 0 pwl(0 0 20n 0 22n {vccd})
Ren en_src en 50
Vhold hold_src 0 pwl(0 {vccd} 1.2u {vccd} 1.202u 0)
Rhold hold_src hold 50

* bus: low until tstart, then a square wave at the bit rate between vlow and vhigh,
* by default -amplitude and +amplitude
.param amplitude=1.5 vlow={-amplitude} vhigh={amplitude} vmid={(vlow+vhigh)/2}
Vdata data 0 pulse(-1 1 {tstart} 2n 2n {bit-2n} {2*bit})
Ba a_src 0 v={vcm}+0.5*({vmid}+0.5*({vhigh}-{vlow})*v(data))
Bb b_src 0 v={vcm}-0.5*({vmid}+0.5*({vhigh}-{vlow})*v(data))
Ra a_src a 50
Rb b_src b 50
Bprobe ab 0 v=v(a)-v(b)

Xload ro vccd 0 bench_load

* edges after the first two bits
.meas tran tplh trig v(ab) val={vmid} td={tstart+bit} rise=1 targ v(ro) val={vccd/2} td={tstart+bit} rise=1
.meas tran tphl trig v(ab) val={vmid} td={tstart+bit} fall=1 targ v(ro) val={vccd/2} td={tstart+bit} fall=1
.meas tran tpd_ns param='max(tplh,tphl)*1e9'
.meas tran pwd_ns param='abs(tplh-tphl)*1e9'

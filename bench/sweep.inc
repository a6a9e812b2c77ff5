* receiver running from 1.2 us, differential sweep from -span to +span and back
* the sweep runs at 0.125 mV/ns, so a 10 ns delay reads 1.25 mV late
.param tstart=1.5u tramp=4u span=0.25

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vref vref 0 {vdd}
Xiref ibias vref 0 bench_iref

Ven en_src 0 pwl(0 0 20n 0 22n {vccd})
Ren en_src en 50
Vhold hold_src 0 pwl(0 {vccd} 1.2u {vccd} 1.202u 0)
Rhold hold_src hold 50

Vdiff diff 0 pwl(0 {-span} {tstart} {-span} {tstart+tramp} {span} {tstart+2*tramp} {-span})
Ba a_src 0 v={vcm}+0.5*v(diff)
Bb b_src 0 v={vcm}-0.5*v(diff)
Ra a_src a 50
Rb b_src b 50
Bprobe ab 0 v=v(a)-v(b)

Xdut a b ro en hold ibias vdda vccd 0 cusp_receiver
Xload ro vccd 0 bench_load

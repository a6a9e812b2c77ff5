* enable at 20 ns and hold released at 1.2 us; the differential input holds at -span and
* -span/2, crosses the rising threshold slowly from first_rise to last_rise,
* holds at span/2 and span, then crosses the falling threshold the same way; every
* level is taken about center, the middle of the thresholds in the mode that fs and
* can select (fail-safe -33.3 and iso 11898 +212 mV per volt of vdda, by design)
.param tstart=1.5u tfast=0.3u thold=0.3u tslow=4u span=0.4
.param center={can ? 0.212*vdd : (fs ? -0.0333*vdd : 0)}
.param first_rise={-0.45*span} last_rise={0.45*span}
.param first_fall={0.45*span} last_fall={-0.45*span}

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vref vref 0 {vdd}
Xiref ibias vref 0 bench_iref

Ven en_src 0 pwl(0 0 20n 0 22n {vccd})
Ren en_src en 50
Vhold hold_src 0 pwl(0 {vccd} 1.2u {vccd} 1.202u 0)
Rhold hold_src hold 50

Vdiff diff 0 pwl(0 {-span} {tstart} {-span}
+ {tstart+tfast} {-span/2} {tstart+tfast+thold} {-span/2}
+ {tstart+2*tfast+thold} {first_rise} {tstart+2*tfast+thold+tslow} {last_rise}
+ {tstart+3*tfast+thold+tslow} {span/2} {tstart+3*tfast+2*thold+tslow} {span/2}
+ {tstart+4*tfast+2*thold+tslow} {span} {tstart+4*tfast+3*thold+tslow} {span}
+ {tstart+5*tfast+3*thold+tslow} {first_fall} {tstart+5*tfast+3*thold+2*tslow} {last_fall}
+ {tstart+6*tfast+3*thold+2*tslow} {-span})
Ba a_src 0 v={vcm}+0.5*({center}+v(diff))
Bb b_src 0 v={vcm}-0.5*({center}+v(diff))
Ra a_src a 50
Rb b_src b 50
Bprobe ab 0 v=v(a)-v(b)

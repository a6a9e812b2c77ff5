cusp-receiver preamp output level against the comparator's input window
.param vdd=3.3 vccd=1.8 vcm=2.5
.param tsweep=3u
.include common.inc
.include receiver.inc

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vref vref 0 {vdd}
Xiref ibias vref 0 bench_iref
Ven en_src 0 pwl(0 0 20n 0 22n {vccd})
Ren en_src en 50
Vhold hold 0 0

* receiver with the bus balanced at its common mode
Va a_src 0 {vcm}
Vb b_src 0 {vcm}
Ra a_src a 50
Rb b_src b 50
Xdut a b ro en fs can hold ibias vdda vccd 0 cusp_receiver
Xload ro vccd 0 bench_load
Bcm preamp_cm 0 v=(v(xdut.xcore_outp)+v(xdut.xcore_outn))/2

* a second comparator on its own supply, both inputs swept together from 0 to vdda;
* it is the schematic's, which the capacitance-only extraction matches at dc
Vwin vdda vdda_win 0
Venw enw 0 {vdd}
Vpdw pdw 0 0
Vsweep sweep_src 0 pwl(0 0 {tsweep} {vdd})
Rsweep_p sweep_src sweep_p 1k
Rsweep_n sweep_src sweep_n 1k
Xwindow sweep_p sweep_n wout woutb enw pdw vdda_win 0 cusp_comparator
Cwout wout 0 10f
Cwoutb woutb 0 10f

.option method=gear
.tran 1n {tsweep}
.save v(preamp_cm) v(pair) v(sweep_src) v(vdda)
Bpair pair 0 v=v(vdda)-v(xwindow.sp)

* the window's edges are where the swept pair's current falls to half its peak;
* it is read as the drop on the pmos tail switch, in its linear region, because
* the gain inverters behind the pair draw supply current of their own
.control
run
meas tran cm find v(preamp_cm) at=2.9u
meas tran drop_peak max v(pair)
let half = drop_peak / 2
meas tran tlow when v(pair)=$&half rise=1
meas tran thigh when v(pair)=$&half fall=last
let scale = v(vdda)[0] / 3u
let window_low_v = tlow * scale
let window_high_v = thigh * scale
let window_margin_mv = 1e3 * min(cm - window_low_v, window_high_v - cm)
print window_low_v window_high_v window_margin_mv
.endc
.end

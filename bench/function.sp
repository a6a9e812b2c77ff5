cusp-receiver PRBS-7 at 25 Mb/s, +/-0.3 V differential, from power-down through the wake
.param vdd=3.3 vccd=1.8 vcm=2.5
.param trelease=200n
.include common.inc
.include receiver.inc
.include ../build/rtl/cusp_wake.spice
.include prbs7_25m.inc

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vref vref 0 {vdd}
Xiref ibias vref 0 bench_iref

Vclk clk_src 0 pulse(0 {vccd} 10n 1n 1n 19n 40n)
Rclk clk_src clk 50
Vrst rst_src 0 {vccd}
Rrst rst_src rst_n 50
Vpd pd_src 0 pwl(0 {vccd} {trelease} {vccd} {trelease+2n} 0)
Rpd pd_src pd 50

* prbs from 2 us, bus low before it
Ba a_src 0 v={vcm}+0.15*v(data)
Bb b_src 0 v={vcm}-0.15*v(data)
Ra a_src a 50
Rb b_src b 50

Xsequencer clk rst_n pd en hold ready vccd 0 cusp_wake
Xdut a b ro en hold ibias vdda vccd 0 cusp_receiver
Xload ro vccd 0 bench_load

.meas tran tready when v(ready)={vccd/2} rise=1
.meas tran ready_us param='tready*1e6'
* the kit flip-flops need steps of 0.2 ns at most: 1 ns steps lost or added counts at ff_hot
.option method=gear
.tran 0.2n 7.3u
.save v(ro) v(ready)
.control
run
wrdata ro.txt v(ro)
.endc
.end

cusp-receiver supply sequencing, one supply late, bus high
.param vdd=3.3 vccd=1.8 late=0
.param tup=1.5u trelease=2u
.include common.inc
.include receiver.inc
.include ../build/rtl/cusp_wake.spice

* late = 0: vdda ramps after vccd; late = 1: vccd ramps after vdda; late = 2: vdda never comes
.param vdda_first={late == 1 ? 1 : 0} vdda_last={late == 2 ? 0 : 1} vccd_first={late == 1 ? 0 : 1}
Vdda vdda 0 pwl(0 {vdd*vdda_first} 0.5u {vdd*vdda_first} {tup} {vdd*vdda_last})
Vccd vccd 0 pwl(0 {vccd*vccd_first} 0.5u {vccd*vccd_first} {tup} {vccd})
Vref vref 0 pwl(0 {vdd*vdda_first} 0.5u {vdd*vdda_first} {tup} {vdd*vdda_last})
Xiref ibias vref 0 bench_iref

* pd is held high until 2 us, after both supplies are up, and its drivers follow vccd
Bclk clk_src 0 v=v(vccd)*v(clk_unit)
Vclk clk_unit 0 pulse(0 1 10n 1n 1n 19n 40n)
Rclk clk_src clk 50
Brst rst_src 0 v=v(vccd)
Rrst rst_src rst_n 50
Bpd pd_src 0 v=v(vccd)*v(pd_unit)
Vpd pd_unit 0 pwl(0 1 {trelease} 1 {trelease+2n} 0)
Rpd pd_src pd 50

Va a_src 0 3.25
Vb b_src 0 1.75
Ra a_src a 50
Rb b_src b 50

Xsequencer clk rst_n pd en hold ready vccd 0 cusp_wake
Xdut a b ro en fs can hold ibias vdda vccd 0 cusp_receiver
Xload ro vccd 0 bench_load

* ro is judged from the time vccd is within its range until the wake is over
.meas tran ro_min_v min v(ro) from={tup} to=4u
.meas tran ro_low_glitches param='ro_min_v < vccd/2 ? 1 : 0'
.meas tran tready when v(ready)={vccd/2} rise=1
.meas tran ready_us param='tready*1e6'
* the kit flip-flops need steps of 0.2 ns at most: 1 ns steps lost or added counts at ff_hot
.option method=gear
.tran 0.2n 4u
.save v(ro) v(ready) v(vccd)
.end

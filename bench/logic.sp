cusp-receiver wake sequencer in Icarus around the receiver model, five wakes with their interruptions
.param vdd=3.3 vccd=1.8

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}

* 25 MHz clock, rising at 10 ns + k * 40 ns, stopped from 9.16 to 10.6 us and from 11.28 to 12.72 us
* the gate only switches while the clock is low, so every edge stays a 1 ns ramp
* a stopped clock must freeze the synchroniser and the count, which resume on the next edge
Vclk clk_run 0 pulse(0 {vccd} 10n 1n 1n 19n 40n)
Vgate clk_gate 0 pwl(0 1 9160n 1 9161n 0 10600n 0 10601n 1 11280n 1 11281n 0 12720n 0 12721n 1)
Bclk clk 0 v=v(clk_run)*v(clk_gate)

* power-down and reset
* pd rises after time 0 so that Icarus sees the reset's edge
Vpd pd 0 pwl(0 0 25n 0 26n {vccd} 225n {vccd} 226n 0
+ 2025n 0 2026n {vccd} 2039n {vccd} 2040n 0
+ 3825n 0 3826n {vccd} 3905n {vccd} 3906n 0
+ 4505n 0 4506n {vccd} 4625n {vccd} 4626n 0
+ 9025n 0 9026n {vccd} 9105n {vccd} 9106n 0)
Vrst rst_n 0 pwl(0 {vccd} 6425n {vccd} 6426n 0 6505n 0 6506n {vccd}
+ 7105n {vccd} 7106n 0 7225n 0 7226n {vccd})

* sequencer
* one threshold for both bridge levels, because an edge through an unknown is two posedges in Verilog
Atobits [clk rst_n pd] [clk_d rst_n_d pd_d] logic_in
.model logic_in adc_bridge in_low={vccd/2} in_high={vccd/2} rise_delay=0.1n fall_delay=0.1n
Asequencer [clk_d rst_n_d pd_d] [en_d hold_d ready_d] wake
.model wake d_cosim simulation="ivlng" sim_args=["cusp_wake_cosim.vvp"] delay=0.1n
Atolevels [en_d hold_d ready_d] [en hold ready] logic_out
.model logic_out dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=0.5n t_fall=0.5n

* bus: 0.3 V differential, low through every hold, then 8 bits of 40 ns (10110010)
* common mode -2 V, then 7 V from 2.6 us, -2 V from 4.2 us, 7 V from 6.8 us, -2 V from 9.5 us
Vcm cm 0 pwl(0 -2 2600n -2 2602n 7 4200n 7 4202n -2 6800n -2 6802n 7 9500n 7 9502n -2)
Vdiff diff 0 pwl(0 -0.3
+ 1600n -0.3 1602n 0.3 1640n 0.3 1642n -0.3 1680n -0.3 1682n 0.3
+ 1760n 0.3 1762n -0.3 1840n -0.3 1842n 0.3 1880n 0.3 1882n -0.3
+ 3400n -0.3 3402n 0.3 3440n 0.3 3442n -0.3 3480n -0.3 3482n 0.3
+ 3560n 0.3 3562n -0.3 3640n -0.3 3642n 0.3 3680n 0.3 3682n -0.3
+ 6000n -0.3 6002n 0.3 6040n 0.3 6042n -0.3 6080n -0.3 6082n 0.3
+ 6160n 0.3 6162n -0.3 6240n -0.3 6242n 0.3 6280n 0.3 6282n -0.3
+ 8600n -0.3 8602n 0.3 8640n 0.3 8642n -0.3 8680n -0.3 8682n 0.3
+ 8760n 0.3 8762n -0.3 8840n -0.3 8842n 0.3 8880n 0.3 8882n -0.3
+ 13360n -0.3 13362n 0.3 13400n 0.3 13402n -0.3 13440n -0.3 13442n 0.3
+ 13520n 0.3 13522n -0.3 13600n -0.3 13602n 0.3 13640n 0.3 13642n -0.3)
Ba a_src 0 v=v(cm)+0.5*v(diff)
Bb b_src 0 v=v(cm)-0.5*v(diff)
Ra a_src a 50
Rb b_src b 50

* receiver model
Nrx a b ro en 0 0 hold vdda vccd 0 rx
.model rx cusp_receiver_model
Cload ro 0 20f

.tran 0.1n 13.8u 0 0.5n
.control
set wr_singlescale
set wr_vecnames
run
wrdata logic.txt v(clk) v(rst_n) v(pd) v(en) v(hold) v(ready) v(a) v(b) v(ro)
.endc
.end

* wake sequencer in Icarus (build/rtl/cusp_wake_cosim.vvp from make wake), 25 MHz clock, pd from the deck's pd_src
Vclk clk 0 pulse(0 {vccd} 10n 1n 1n 19n 40n)
Vrst rst_n 0 {vccd}

* one threshold for both bridge levels, because an edge through an unknown is two posedges in Verilog
Atobits [clk rst_n pd_src] [clk_d rst_n_d pd_d] sequencer_in
.model sequencer_in adc_bridge in_low={vccd/2} in_high={vccd/2} rise_delay=0.1n fall_delay=0.1n
Asequencer [clk_d rst_n_d pd_d] [en_d hold_d ready_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cusp_wake_cosim.vvp"] delay=0.1n

* ramps as the kit flip-flops drive the receiver at tt (en rising, hold falling)
Atolevels [en_d hold_d ready_d] [en hold ready] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=0.35n t_fall=0.2n

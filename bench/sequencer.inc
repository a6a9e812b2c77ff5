* wake sequencer as kit cells, 25 MHz clock and reset through 50 ohm, pd from the deck's pd_src
.include ../build/rtl/cusp_wake.spice
Vclk clk_src 0 pulse(0 {vccd} 10n 1n 1n 19n 40n)
Rclk clk_src clk 50
Vrst rst_src 0 {vccd}
Rrst rst_src rst_n 50
Rpd pd_src pd 50
Xsequencer clk rst_n pd en hold ready vccd 0 cusp_wake

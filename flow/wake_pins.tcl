set_io_pin_constraint -pin_names {clk rst_n pd} -region left:*
set_io_pin_constraint -pin_names {en hold ready} -region right:*

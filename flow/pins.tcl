# ------------------------------------------------------------------------------
# pins.tcl  analog pins on top, host pins below
# ------------------------------------------------------------------------------

set analog_pins {comp comp_clk sample atten dac_p[*] dac_n[*] inj_p[*] inj_n[*] dith_p[*] dith_n[*] dith_en}
set host_pins   {clk rst_n shift_sel cal_en w_addr[*] w_wdata[*] w_we w_rdata[*] dout[*] dout_valid over_range}

set_io_pin_constraint -region top:*    -pin_names [get_ports $analog_pins]
set_io_pin_constraint -region bottom:* -pin_names [get_ports $host_pins]

# ------------------------------------------------------------------------------
# sar_ctrl.sdc  controller clock, ports and derates
# ------------------------------------------------------------------------------

current_design sar_ctrl

set clk_period 31.25

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Local variation on every cell and net, data and clock
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Port groups
# ------------------------------------------------------------------------------

set host_inputs    [get_ports {rst_n shift_sel cal_en w_addr[*] w_wdata[*] w_we}]
set host_outputs   [get_ports {dout[*] dout_valid over_range w_rdata[*]}]
set analog_outputs [get_ports {sample atten dac_p[*] dac_n[*] inj_p[*] inj_n[*]}]

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $host_outputs

# Each analog pin drives a kit buffer of up to 16x drive (17 fF)
set_load 0.020 $analog_outputs
set_load 0.020 [get_ports comp_clk]

# ------------------------------------------------------------------------------
# Host port
# ------------------------------------------------------------------------------

# The host runs on clk and takes 30% of the period on each side. Its delays
# count from the clk pin, so hold is met whether or not the top-level tree
# balances the host against the internal clock latency.
set host_budget [expr {0.3 * $clk_period}]
set_input_delay  -clock clk -max $host_budget $host_inputs
set_input_delay  -clock clk -min 0.2          $host_inputs
set_output_delay -clock clk -max $host_budget $host_outputs
set_output_delay -clock clk -min 0.0          $host_outputs

# ------------------------------------------------------------------------------
# Analog port
# ------------------------------------------------------------------------------

# Trials, injection and attenuation change on the falling edge, and the DAC
# then settles to 0.25 code in 3.3 time constants of 3.9 ns before the next
# strobe.
set dac_settling 12.9
set_output_delay -clock clk -max $dac_settling $analog_outputs
set_output_delay -clock clk -min 0.0           $analog_outputs

# The comparator decides within 10 ns of the comp_clk rise seen at the pin,
# and its output latch holds the decision until the next strobe. The
# controller captures it on the falling edge.
set_input_delay -clock clk -reference_pin [get_ports comp_clk] -max 10.0 [get_ports comp]
set_input_delay -clock clk -reference_pin [get_ports comp_clk] -min 0.1  [get_ports comp]

# ------------------------------------------------------------------------------
# Comparator clock gate
# ------------------------------------------------------------------------------

# comp_clk = clk & strobe_enable, with the latch transparent while clk is low,
# and synthesis may build the gate as a nand2 and an inverter. The gate drives
# only the pin, so OpenSTA infers no gating check there. These data checks keep
# the latch output still while clk is high at the gate.
proc gate_sink {pin} {
    while 1 {
        set sinks [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction==input"]
        if {[llength $sinks] != 1} {
            error "strobe_enable drives [llength $sinks] pins, expected the clock gate alone"
        }
        set cell [get_cells -of_objects $sinks]
        if {![string match sg13g2_buf_* [get_property $cell ref_name]]
            && ![string match sg13g2_dlygate* [get_property $cell ref_name]]} {
            return $sinks
        }
        set pin [get_pins -of_objects $cell -filter "direction==output"]
    }
}

set gate_enable [gate_sink [get_pins strobe_enable*/Q]]
set gate        [get_cells -of_objects $gate_enable]
if {![regexp {^sg13g2_n?and2_[0-9]+$} [get_property $gate ref_name]]} {
    error "comp_clk gate is [get_property $gate ref_name], expected an and2 or a nand2"
}
foreach pin [get_pins -of_objects $gate -filter "direction==input"] {
    if {[get_full_name $pin] ne [get_full_name $gate_enable]} {
        set gate_clock $pin
    }
}
set_data_check -rise_from $gate_clock -to $gate_enable -setup 0.0
set_data_check -fall_from $gate_clock -to $gate_enable -hold  0.0

# Data checks are zero-cycle by default. Setup is moved to the next rise and
# hold to the fall that opens the latch.
set_multicycle_path  1 -setup -to $gate_enable
set_multicycle_path -1 -hold  -to $gate_enable

# Synthesis builds the reset latch as a plain latch opened by nand(clk, rst_n).
# Asserted, rst_n opens it onto a zero while every register resets, so the
# gating hold check of rst_n at that nand is false. Release is timed at the
# latch input and as recovery at the registers.
set latch_opener [get_cells -of_objects [get_pins -of_objects \
    [get_nets -of_objects [get_pins strobe_enable*/GATE]] -filter "direction==output"]]
if {![string match sg13g2_nand2* [get_property $latch_opener ref_name]]} {
    error "strobe_enable opens through [get_property $latch_opener ref_name], expected a nand2"
}
set_false_path -hold -from [get_ports rst_n] \
    -to [get_pins -of_objects $latch_opener -filter "direction==input"]

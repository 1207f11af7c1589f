// ------------------------------------------------------------------------------
// sar_ctrl_cosim.v  controller wrapper for ngspice d_cosim
// ------------------------------------------------------------------------------

// d_cosim nodes, first node = MSB: inputs [clk rst_n shift_sel cal_en comp
// w_addr3..0 w_wdata19..0 w_we], outputs [dith_p2..0 dith_n2..0 dith_en
// dout_valid over_range dout11..0 sample atten comp_clk dac_p11..0 dac_n11..0
// inj_p1 inj_p0 inj_n1 inj_n0 w_rdata19..0]

// The generated model lists ports by C width class before declaration order,
// so the 7-bit dither comes first and the 14-bit result next. Every port
// stays within 32 bits, because the d_cosim shim picks bits with an int shift.

module sar_ctrl_cosim (
    input  logic [29:0] inputs,
    output logic [6:0]  dither,
    output logic [13:0] result,
    output logic [30:0] controls,
    output logic [19:0] weight
);

  sar_ctrl controller (
      .clk        (inputs[29]),
      .rst_n      (inputs[28]),
      .shift_sel  (inputs[27]),
      .cal_en     (inputs[26]),
      .cal_start  (1'b0),
      .comp       (inputs[25]),
      .sample     (controls[30]),
      .atten      (controls[29]),
      .comp_clk   (controls[28]),
      .dac_p      (controls[27:16]),
      .dac_n      (controls[15:4]),
      .inj_p      (controls[3:2]),
      .inj_n      (controls[1:0]),
      .dith_p     (dither[6:4]),
      .dith_n     (dither[3:1]),
      .dith_en    (dither[0]),
      .dout       (result[11:0]),
      .dout_valid (result[13]),
      .over_range (result[12]),
      .dout_fine  (),
      .cal_busy   (),
      .cal_short  (),
      .w_addr     (inputs[24:21]),
      .w_wdata    (inputs[20:1]),
      .w_we       (inputs[0]),
      .w_rdata    (weight)
  );

endmodule

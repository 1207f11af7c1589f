// ------------------------------------------------------------------------------
// sar_ctrl_reset_tb.sv  unknown outputs after reset, Icarus
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

  localparam real CLOCK_PERIOD = 31.25;  // ns
  localparam int  OUTPUT_BITS  = 90;

  logic        clk;
  logic        rst_n;
  logic        shift_sel;
  logic        cal_en;
  logic        cal_start;
  logic        comp;
  logic        sample;
  logic        atten;
  logic        comp_clk;
  logic [11:0] dac_p;
  logic [11:0] dac_n;
  logic [1:0]  inj_p;
  logic [1:0]  inj_n;
  logic [2:0]  dith_p;
  logic [2:0]  dith_n;
  logic        dith_en;
  logic [11:0] dout;
  logic        dout_valid;
  logic        over_range;
  logic [15:0] dout_fine;
  logic        cal_busy;
  logic        cal_short;
  logic [3:0]  w_addr;
  logic [19:0] w_wdata;
  logic        w_we;
  logic [19:0] w_rdata;

  sar_ctrl dut (.*);

  logic [OUTPUT_BITS - 1:0] outputs;
  logic [OUTPUT_BITS - 1:0] unknown;
  int                       sample_high;
  bit                       clock_on;

  assign outputs = {dith_en, dith_p, dith_n, cal_busy, cal_short, dout_fine, sample, atten, comp_clk,
                    dac_p, dac_n, inj_p, inj_n, dout, dout_valid, over_range, w_rdata};

  initial clk = 1'b0;
  always #(CLOCK_PERIOD / 2.0) if (clock_on) clk = ~clk;

  // Comparator output toggles every strobe so that both decisions occur
  always @(negedge comp_clk) comp = ~comp;

  function automatic string bit_name(input int index);
    if (index == 89) return "dith_en";
    if (index >= 86) return $sformatf("dith_p[%0d]", index - 86);
    if (index >= 83) return $sformatf("dith_n[%0d]", index - 83);
    if (index == 82) return "cal_busy";
    if (index == 81) return "cal_short";
    if (index >= 65) return $sformatf("dout_fine[%0d]", index - 65);
    if (index == 64) return "sample";
    if (index == 63) return "atten";
    if (index == 62) return "comp_clk";
    if (index >= 50) return $sformatf("dac_p[%0d]", index - 50);
    if (index >= 38) return $sformatf("dac_n[%0d]", index - 38);
    if (index >= 36) return $sformatf("inj_p[%0d]", index - 36);
    if (index >= 34) return $sformatf("inj_n[%0d]", index - 34);
    if (index >= 22) return $sformatf("dout[%0d]", index - 22);
    if (index == 21) return "dout_valid";
    if (index == 20) return "over_range";
    return $sformatf("w_rdata[%0d]", index);
  endfunction

  // Every output bit once unknown counts
  task automatic look;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(outputs[i]))
        unknown[i] = 1'b1;
    if (!rst_n && sample !== 1'b0)
      sample_high++;
  endtask

  initial begin
    unknown     = '0;
    sample_high = 0;
    clock_on    = 1'b0;
    comp        = 1'b0;
    shift_sel   = 1'b1;
    cal_en      = 1'b1;
    cal_start   = 1'b0;
    w_addr      = 4'd0;
    w_wdata     = 20'd0;
    w_we        = 1'b0;

    // Reset before the first clock edge
    rst_n = 1'b1;
    #1;
    rst_n = 1'b0;
    #1;
    look();

    // Clock running in reset, then 4 samples
    clock_on = 1'b1;
    repeat (64) begin
      #(CLOCK_PERIOD / 4.0);
      look();
    end
    rst_n = 1'b1;
    repeat (4 * 32 * 4) begin
      #(CLOCK_PERIOD / 4.0);
      look();
      w_addr = w_addr + 4'd1;
    end

    for (int i = 0; i < OUTPUT_BITS; i++)
      if (unknown[i])
        $display("unknown after reset: %s", bit_name(i));
    $display("reset_sample_high = %0d", sample_high);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule

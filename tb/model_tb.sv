// ------------------------------------------------------------------------------
// model_tb.sv  controller driving the real-number converter model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

  localparam real CLOCK_PERIOD   = 31.25;                       // ns, 32 MHz
  localparam real SETTLE         = 5.0;                         // ns after an edge
  localparam real COMMON_MODE    = 0.6;                         // V
  localparam real PI             = 3.14159265358979;
  localparam real TONE_AMPLITUDE = 0.9 * 0.8913;                // V, -1 dBFS
  localparam real TONE_STEP      = 2.0 * PI * 401.0 / 8192.0;   // 48.95 kHz
  localparam real SINE_STEP      = 2.0 * PI * 100.0e-6;         // 100 Hz at 1 MS/s
  localparam real MIDSCALE_LEVEL = 0.02;                        // V
  localparam real SWEEP_SPAN     = 0.88;                        // V, either side of zero
  localparam real WEIGHT_LIMIT   = 0.5;                         // code
  localparam real MEAN_LIMIT     = 0.05;                        // code

  localparam int RECORDS          = 8192;
  localparam int LONG_SAMPLES     = 200000;
  localparam int MIDSCALE_SAMPLES = 20000;
  localparam int HELD_SAMPLES     = 10000;
  localparam int SWEEP_LEVELS     = 4096;
  localparam int LEVELS_CONVERGE  = 20000;
  localparam int PHASE_LIMIT      = 262144;                     // longest start-up phase

  // W0 settles on the tone with a time constant of about 27000 samples, so
  // the sndr record waits the 200000 samples of the weight row. With the
  // injected step 2 codes off S, W0 starts about 30 codes off and ends within
  // 0.1 code after them.
  localparam int SNDR_CONVERGE    = 200000;

  // ----------------------------------------------------------------------------
  // Devices under test
  // ----------------------------------------------------------------------------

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
  real         vin_p;
  real         vin_n;

  sar_ctrl      dut (.*);
  sar_adc_model adc (.*);

  initial clk = 1'b0;
  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Bench state
  // ----------------------------------------------------------------------------

  string case_name;
  int    shift;
  real   step_codes;
  int    converge;
  int    samples;
  string levels_text;
  string codes_path;
  string trace_path;

  int    cycle;
  int    sample_id;
  int    slot;
  int    next_tag;
  int    record_tag [RECORDS];

  int    tag_code  [RECORDS];
  bit    tag_seen  [RECORDS];
  bit    tag_valid [RECORDS];
  bit    tag_over  [RECORDS];

  int    weight [12];
  real   code_volts;
  int    misses;

  // ----------------------------------------------------------------------------
  // Cycle count and output capture
  // ----------------------------------------------------------------------------

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      cycle = 31;
    else begin
      cycle = (cycle + 1) % 32;
      if (cycle == 0) begin
        sample_id++;
        slot             = sample_id % RECORDS;
        record_tag[slot] = next_tag;
      end
    end
  end

  // With the loop off the weights stay at their design values, so a record
  // needs only the samples that the output pipeline takes to become valid.
  localparam int OFF_LEAD = 8;

  string loop_text;
  bit    loop_on;
  bit    loop_frozen;
  bit    stream_levels;
  real   tag_sum [RECORDS];
  int    stream_handle;
  int    streamed;
  int    stream_over;

  // total less its rounding half, in half codes with every fraction bit. It
  // still holds the sample of dout until the sum clears at cycle 31.
  function automatic real unrounded_sum;
    return (real'(dut.total) - 2.0 ** (dut.FRACTION_BITS - 1)) / 2.0 ** dut.FRACTION_BITS;
  endfunction

  // dout of the previous sample is loaded on the edge that starts cycle 13.
  // A stream writes every tagged sample to its file in order; otherwise
  // tags index the record arrays.
  always @(posedge clk) begin
    int id;
    int tag;
    #(SETTLE);
    if (rst_n && cycle == 13 && sample_id > 0) begin
      id  = (sample_id - 1) % RECORDS;
      tag = record_tag[id];
      if (tag >= 0 && stream_handle != 0) begin
        if (!dout_valid)
          $fatal(1, "stream sample %0d has no valid output", tag);
        if (tag != streamed)
          $fatal(1, "stream sample %0d arrived as sample %0d", tag, streamed);
        if (stream_levels)
          $fdisplay(stream_handle, "%.9f %0d %.10f", static_level(tag), int'($signed(dout)), unrounded_sum());
        else
          $fdisplay(stream_handle, "%0d %.10f", int'($signed(dout)), unrounded_sum());
        streamed++;
        if (over_range)
          stream_over++;
      end else if (tag >= 0) begin
        tag_code[tag]  = int'($signed(dout));
        tag_sum[tag]   = unrounded_sum();
        tag_seen[tag]  = 1'b1;
        tag_valid[tag] = dout_valid;
        tag_over[tag]  = over_range;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------

  localparam int TONE      = 0;
  localparam int SINE      = 1;
  localparam int RAMP      = 2;
  localparam int MIDSCALE  = 3;
  localparam int HELD      = 4;
  localparam int TWO_LEVEL = 5;

  // 66.25 and 194.25 codes each sit a quarter code below a threshold in both
  // conversions on design weights
  function automatic real case_level(input int kind, input int index, input int count);
    case (kind)
      TONE:     return TONE_AMPLITUDE * $sin(TONE_STEP * index);
      SINE:     return TONE_AMPLITUDE * $sin(SINE_STEP * index);
      RAMP:     return -0.9 + 1.8 * index / (count - 1.0);
      MIDSCALE: return MIDSCALE_LEVEL;
      HELD:     return 66.25 * code_volts;
      default:  return ((index % 2) != 0 ? 194.25 : 66.25) * code_volts;
    endcase
  endfunction

  // Inputs for the next sample change in the low phase of cycle 31
  task automatic convert(input real value, input bit calibrate, input int tag = -1);
    do @(negedge clk); while (cycle != 31);
    vin_p    = COMMON_MODE + value / 2.0;
    vin_n    = COMMON_MODE - value / 2.0;
    cal_en   = calibrate;
    next_tag = tag;
  endtask

  task automatic wait_samples(input int count);
    repeat (count) begin
      do @(negedge clk); while (cycle != 31);
    end
  endtask

  task automatic reset_controller;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic run(input int kind, input int count, input bit calibrate);
    for (int i = 0; i < count; i++)
      convert(case_level(kind, i, count), calibrate);
  endtask

  // One sample with calibration off, then the last update has landed
  task automatic freeze;
    convert(0.0, 1'b0);
    wait_samples(2);
  endtask

  // ----------------------------------------------------------------------------
  // Weights
  // ----------------------------------------------------------------------------

  // Updates end with cycle 23
  task automatic read_weights;
    do @(negedge clk); while (cycle != 24);
    for (int step = 0; step < 12; step++) begin
      w_addr = 4'(step);
      #0.5;
      weight[step] = int'(w_rdata);
    end
  endtask

  // W_true,k = S delta_k / delta_inj at S = 32, as built with this seed
  function automatic real true_weight(input int step);
    real array_change;
    real injection_change;
    injection_change = 0.0;
    for (int side = 0; side < 2; side++)
      injection_change += adc.coupling(adc.X, side) + adc.coupling(adc.Y, side);
    array_change = 0.0;
    for (int side = 0; side < 2; side++)
      if (step == 0)
        array_change += adc.coupling(0, side) + adc.coupling(1, side);
      else
        array_change += adc.coupling(step + 1, side);
    return 32.0 * array_change / injection_change;
  endfunction

  function automatic real weight_error(input int step);
    return weight[step] / 1024.0 - true_weight(step);
  endfunction

  function automatic real largest_weight_error;
    real worst;
    real error;
    worst = 0.0;
    for (int step = 0; step < 12; step++) begin
      error = weight_error(step);
      if (error < 0.0)
        error = -error;
      if (error > worst)
        worst = error;
    end
    return worst;
  endfunction

  // ----------------------------------------------------------------------------
  // Scale of the input
  // ----------------------------------------------------------------------------

  // Input gain to the top plates once the split part leaves the input
  function automatic real input_gain;
    return adc.sampler_gain - 0.5 * (adc.coupling(adc.SPLIT, 0) + adc.coupling(adc.SPLIT, 1));
  endfunction

  // One code at the top plates, the injected step over 32
  function automatic real code_at_top;
    real injection_change;
    injection_change = 0.0;
    for (int side = 0; side < 2; side++)
      injection_change += adc.coupling(adc.X, side) + adc.coupling(adc.Y, side);
    return injection_change * (adc.vrefh_v - adc.vrefl_v) / 32.0;
  endfunction

  function automatic real ideal_code(input real value);
    return (input_gain() * value + adc.sampler_offset_v - adc.comparator_offset_v) / code_at_top();
  endfunction

  // ----------------------------------------------------------------------------
  // Results
  // ----------------------------------------------------------------------------

  // A case outside its limit is a miss; the bench decides which misses are listed
  task automatic review_result(input string name, input string figure, input real worst, input real limit);
    $display("%s_%s = %.4f", name, figure, worst);
    if (worst > limit) begin
      misses++;
      $display("miss %s %s = %.4f", name, figure, worst);
    end
  endtask

  task automatic show_weight_errors(input string prefix);
    for (int step = 0; step < 12; step++)
      $display("%sweight_error_%0d = %.4f", prefix, step, weight_error(step));
  endtask

  task automatic check_w11(input string name);
    if (weight[11] != 1024)
      $fatal(1, "%s: W11 moved to %0d", name, weight[11]);
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  // Calibrates from reset and records a coherent record with calibration on,
  // as the converter runs in the field, or with the loop off from reset.
  // Each line holds dout and the unrounded sum, both in half codes.
  task automatic case_sndr;
    int handle;
    int over;

    if (codes_path == "")
      $fatal(1, "case sndr needs +codes=FILE");
    reset_controller();
    for (int i = 0; i < converge + RECORDS; i++)
      convert(case_level(TONE, i, 0), loop_on, (i >= converge) ? i - converge : -1);
    wait_samples(3);

    handle = $fopen(codes_path, "w");
    if (handle == 0)
      $fatal(1, "%s: cannot write the record", codes_path);
    over = 0;
    for (int tag = 0; tag < RECORDS; tag++) begin
      if (!tag_seen[tag] || !tag_valid[tag])
        $fatal(1, "record sample %0d has no valid output", tag);
      if (tag_over[tag])
        over++;
      $fdisplay(handle, "%0d %.10f", tag_code[tag], tag_sum[tag]);
    end
    $fclose(handle);

    $display("converge_samples = %0d", converge);
    $display("record_samples = %0d", RECORDS);
    $display("over_range_samples = %0d", over);
  endtask

  localparam int  RAMP_SAMPLES = 262144;
  localparam real RAMP_SPAN    = 0.92;      // V, either side of zero

  // Code-density ramp after the calibration of case sndr, or from reset with
  // the loop off. The loop runs through the ramp as the converter runs in the
  // field, or the weights stay frozen from the end of the calibration.
  task automatic case_density;
    bit ramp_loop;
    if (codes_path == "")
      $fatal(1, "case density needs +codes=FILE");
    reset_controller();
    run(TONE, converge, loop_on);
    ramp_loop = loop_on && !loop_frozen;

    stream_handle = $fopen(codes_path, "w");
    if (stream_handle == 0)
      $fatal(1, "%s: cannot write the record", codes_path);
    streamed    = 0;
    stream_over = 0;
    for (int i = 0; i < RAMP_SAMPLES; i++)
      convert(-RAMP_SPAN + 2.0 * RAMP_SPAN * i / (RAMP_SAMPLES - 1.0), ramp_loop, i);
    convert(RAMP_SPAN, ramp_loop);
    wait_samples(3);
    $fclose(stream_handle);
    stream_handle = 0;
    if (streamed != RAMP_SAMPLES)
      $fatal(1, "the ramp wrote %0d of %0d samples", streamed, RAMP_SAMPLES);

    $display("converge_samples = %0d", converge);
    $display("ramp_samples = %0d", RAMP_SAMPLES);
    $display("over_range_samples = %0d", stream_over);
  endtask

  // Static sweep: one conversion a level, noise off, the weights frozen after
  // the calibration of case sndr (or design weights with the loop off). Each
  // line holds the level in volts, dout and the unrounded sum.
  localparam int STATIC_LEVELS = 8192;

  function automatic real static_level(input int index);
    return -RAMP_SPAN + 2.0 * RAMP_SPAN * index / (STATIC_LEVELS - 1.0);
  endfunction

  task automatic case_static;
    if (codes_path == "")
      $fatal(1, "case static needs +codes=FILE");
    reset_controller();
    run(TONE, converge, loop_on);
    freeze();
    adc.set_noise(1'b0);

    stream_handle = $fopen(codes_path, "w");
    if (stream_handle == 0)
      $fatal(1, "%s: cannot write the record", codes_path);
    stream_levels = 1'b1;
    streamed      = 0;
    stream_over   = 0;
    for (int i = 0; i < STATIC_LEVELS; i++)
      convert(static_level(i), 1'b0, i);
    convert(RAMP_SPAN, 1'b0);
    wait_samples(3);
    $fclose(stream_handle);
    stream_handle = 0;
    if (streamed != STATIC_LEVELS)
      $fatal(1, "the sweep wrote %0d of %0d levels", streamed, STATIC_LEVELS);

    $display("converge_samples = %0d", converge);
    $display("static_levels = %0d", STATIC_LEVELS);
    $display("over_range_samples = %0d", stream_over);
  endtask

  // The trace reads the controller's registers directly, so that the port
  // never disturbs the loop that it records
  localparam int TRACE_STEP = 1000;

  task automatic case_weights;
    int handle;

    handle = 0;
    if (trace_path != "") begin
      handle = $fopen(trace_path, "w");
      if (handle == 0)
        $fatal(1, "%s: cannot write the trace", trace_path);
      $fwrite(handle, "sample");
      for (int step = 0; step < 12; step++)
        $fwrite(handle, " weight_error_%0d", step);
      $fwrite(handle, "\n");
    end

    reset_controller();
    for (int i = 0; i < samples; i++) begin
      if (handle != 0 && i % TRACE_STEP == 0) begin
        $fwrite(handle, "%0d", i);
        for (int step = 0; step < 12; step++)
          $fwrite(handle, " %.4f", dut.weight[step] / 1024.0 - true_weight(step));
        $fwrite(handle, "\n");
      end
      convert(case_level(TONE, i, samples), 1'b1);
    end
    if (handle != 0)
      $fclose(handle);
    read_weights();
    for (int step = 0; step < 12; step++)
      $display("weight_%0d = %0d", step, weight[step]);
    show_weight_errors("");
    $display("weight_error_lsb = %.4f", largest_weight_error());
  endtask

  // A queue inside an automatic task crashes Icarus 13, so this one is static.
  real levels [$];

  task automatic case_levels;
    string field;
    int    start;

    // comma-separated volts
    if (levels_text == "")
      $fatal(1, "case levels needs +levels=a,b,c");
    start = 0;
    for (int i = 0; i <= levels_text.len(); i++)
      if (i == levels_text.len() || levels_text[i] == ",") begin
        field = "";
        if (i > start)
          field = levels_text.substr(start, i - 1);
        if (!adc.is_number(field))
          $fatal(1, "+levels: '%s' is not a number", field);
        levels.push_back(field.atoreal());
        start = i + 1;
      end
    if (levels.size() > RECORDS)
      $fatal(1, "+levels: more than %0d levels", RECORDS);

    reset_controller();
    run(TONE, converge, 1'b1);
    freeze();
    read_weights();
    for (int step = 0; step < 12; step++)
      $display("weight_%0d = %0d", step, weight[step]);

    foreach (levels[k])
      convert(levels[k], 1'b0, k);
    wait_samples(3);
    foreach (levels[k]) begin
      if (!tag_seen[k] || !tag_valid[k])
        $fatal(1, "level %0d has no valid output", k);
      $display("code_%0d = %0d", k, tag_code[k]);
    end
  endtask

  // Tone with the injected step at S or 2 codes off, every weight's error
  task automatic case_tone(input string name);
    reset_controller();
    run(TONE, LONG_SAMPLES, 1'b1);
    read_weights();
    check_w11(name);
    show_weight_errors({name, "_"});
    review_result(name, "worst_lsb", largest_weight_error(), WEIGHT_LIMIT);
  endtask

  // Mean output error over the span on design values, noise and mismatch off
  task automatic case_mean_error(input string name);
    real level;
    real error;

    adc.set_noise(1'b0);
    adc.set_mismatch(1'b0);
    reset_controller();
    run(TONE, LONG_SAMPLES, 1'b1);
    freeze();
    for (int k = 0; k < SWEEP_LEVELS; k++)
      convert(-SWEEP_SPAN + 2.0 * SWEEP_SPAN * (k + 0.5) / SWEEP_LEVELS, 1'b0, k);
    wait_samples(3);

    error = 0.0;
    for (int k = 0; k < SWEEP_LEVELS; k++) begin
      if (!tag_seen[k] || !tag_valid[k])
        $fatal(1, "sweep level %0d has no valid output", k);
      level  = -SWEEP_SPAN + 2.0 * SWEEP_SPAN * (k + 0.5) / SWEEP_LEVELS;
      error += tag_code[k] / 2.0 - ideal_code(level);
    end
    error /= SWEEP_LEVELS;

    $display("%s_mean_error_lsb = %.4f", name, error);
    $display("%s_reconstruction_half_codes = %.3f", name, dut.RECONSTRUCTION - 2.0 * error);
    review_result(name, "worst_lsb", (error < 0.0) ? -error : error, MEAN_LIMIT);
  endtask

  // Range of review R1 with the comparator offset at three times the 9.0 mV
  // sigma of the extracted core, referred to the top plates
  localparam real OFFSET_3SIGMA = 0.027;    // V at the input
  localparam real RANGE_LEVEL   = 0.89;     // V
  localparam int  RANGE_SAMPLES = 64;

  task automatic case_offset_range(input string name, input real sign);
    int ends;

    adc.comparator_offset_v = adc.comparator_offset_v + sign * OFFSET_3SIGMA * input_gain();
    reset_controller();
    run(TONE, LEVELS_CONVERGE, 1'b1);
    for (int i = 0; cal_busy && i < PHASE_LIMIT; i++)
      convert(case_level(TONE, i, 0), 1'b1);
    for (int k = 0; k < RANGE_SAMPLES; k++)
      convert((k % 2 != 0) ? -RANGE_LEVEL : RANGE_LEVEL, 1'b1, k);
    wait_samples(3);

    ends = 0;
    for (int k = 0; k < RANGE_SAMPLES; k++) begin
      if (!tag_seen[k] || !tag_valid[k])
        $fatal(1, "range sample %0d has no valid output", k);
      if (tag_over[k])
        ends++;
    end
    review_result(name, "end_code_conversions", ends, 0.0);
  endtask

  // ----------------------------------------------------------------------------
  // Start-up cases
  // ----------------------------------------------------------------------------

  // From reset through the start-up phase. A slow input runs its own length
  // and is held at its last level until the phase has ended; the weights are
  // read AFTER_PHASE samples later. The R11 and mid-scale inputs go on for
  // their own length after the phase, as the background loop meets them.
  localparam int AFTER_PHASE = 4;
  localparam int START_SAMPLES = 3;       // cal_busy rises with the second sample
  localparam int HELD_AT     = 6;

  localparam int GRID_PHASE_LIMIT = 65536;

  int  phase_over;
  int  refused;
  bit  watching;

  // over_range of every dithered sample, read where dout is loaded
  always @(posedge clk) begin
    #(SETTLE);
    if (watching && rst_n && cycle == 13 && cal_busy && over_range)
      phase_over++;
  end

  // A placed pattern that the exact bounds refuse, read where it is taken
  always @(negedge clk)
    if (watching && rst_n && dut.second_decision && dut.step == 4'd11 && dut.primed && dut.phase_next
        && !dut.sample_over && !dut.candidate_fits)
      refused++;

  function automatic real startup_level(input int kind, input real level, input int index, input int count);
    if (kind == HELD_AT)
      return level;
    if (kind == RAMP || kind == SINE)
      return case_level(kind, (index < count) ? index : count - 1, count);
    return case_level(kind, index, count);
  endfunction

  // A case of the held grid must also finish within GRID_PHASE_LIMIT samples
  task automatic case_startup(input string name, input int kind, input real level, input int count,
                              input int after, input bit reachable, input bit grid = 1'b0);
    int  index;
    int  phase_samples;
    int  fewest;
    int  updates;
    real worst;

    phase_over    = 0;
    refused       = 0;
    phase_samples = 0;
    watching      = 1'b1;
    reset_controller();
    index = 0;
    while (index < count || index < START_SAMPLES || (cal_busy && index < PHASE_LIMIT + count)) begin
      convert(startup_level(kind, level, index, count), 1'b1);
      index++;
      if (cal_busy)
        phase_samples = index;
    end
    for (int i = 0; i < after; i++)
      convert(startup_level(kind, level, index + i, count + after), 1'b1);
    watching = 1'b0;
    read_weights();
    check_w11(name);

    fewest = 1 << 30;
    for (int step = 0; step < 7; step++) begin
      updates = int'(dut.update_count[step]);
      $display("%s_updates_%0d = %0d", name, step, updates);
      if (updates < fewest)
        fewest = updates;
    end
    show_weight_errors({name, "_"});
    worst = largest_weight_error();
    $display("%s_phase_samples = %0d", name, phase_samples);
    $display("%s_over_range_samples = %0d", name, phase_over);
    $display("%s_fewest_updates = %0d", name, fewest);
    $display("%s_cal_short = %0d", name, cal_short);
    $display("%s_refused_patterns = %0d", name, refused);
    $display("%s_worst_lsb = %.4f", name, worst);

    // A weight left short must be reported; where W0 is in reach it must not be
    if ((worst > WEIGHT_LIMIT && !cal_short) || (reachable && cal_short)
        || (grid && (worst > WEIGHT_LIMIT || phase_samples > GRID_PHASE_LIMIT))) begin
      misses++;
      $display("miss %s worst_lsb = %.4f cal_short = %0d phase_samples = %0d", name, worst, cal_short,
               phase_samples);
    end
  endtask

  // Icarus 13 compares strings in a case statement wrongly, so these are if chains
  function automatic real step_of(input string suffix);
    if (suffix == "s_exact")
      return 0.0;
    if (suffix == "s_plus2")
      return 2.0;
    if (suffix == "s_minus2")
      return -2.0;
    return 1.0e9;
  endfunction

  // Held grid from -0.8 to +0.8 V in steps of 0.2 V
  function automatic real grid_level(input string stem);
    string names [9] = '{"m0p8", "m0p6", "m0p4", "m0p2", "0", "p0p2", "p0p4", "p0p6", "p0p8"};
    foreach (names[k])
      if (stem == {"startup_held_", names[k]})
        return -0.8 + 0.2 * k;
    return 1.0e9;
  endfunction

  // Review cases by name, the off-step ones named by their suffix
  task automatic case_review(input string name);
    string stem;
    string suffix;
    int    cut;

    if (name == "r5" || name == "r6_plus2" || name == "r6_minus2") begin
      adc.set_injection_scale((shift + ((name == "r5") ? 0.0 : (name == "r6_plus2") ? 2.0 : -2.0)) / shift);
      case_tone(name);
      return;
    end
    if (name == "r10") begin
      case_mean_error(name);
      return;
    end
    if (name == "r1_offset_plus" || name == "r1_offset_minus") begin
      case_offset_range(name, (name == "r1_offset_plus") ? 1.0 : -1.0);
      return;
    end

    cut = -1;
    for (int i = name.len() - 1; i >= 2 && cut < 0; i--)
      if (name.substr(i - 2, i) == "_s_")
        cut = i - 2;
    if (cut < 1)
      $fatal(1, "unknown case %s", name);
    stem   = name.substr(0, cut - 1);
    suffix = name.substr(cut + 1, name.len() - 1);
    if (step_of(suffix) > 1.0e6)
      $fatal(1, "unknown case %s", name);
    adc.set_injection_scale((shift + step_of(suffix)) / shift);

    if (stem == "r11_constant")
      case_startup(name, HELD, 0.0, 1, HELD_SAMPLES, 1'b1);
    else if (stem == "r11_two_level")
      case_startup(name, TWO_LEVEL, 0.0, 1, HELD_SAMPLES, 1'b1);
    else if (stem == "r12_sine_100hz")
      case_startup(name, SINE, 0.0, LONG_SAMPLES, AFTER_PHASE, 1'b1);
    else if (stem == "r12_ramp")
      case_startup(name, RAMP, 0.0, LONG_SAMPLES, AFTER_PHASE, 1'b1);
    else if (stem == "r12_constant_midscale")
      case_startup(name, MIDSCALE, 0.0, 1, MIDSCALE_SAMPLES, 1'b1);
    else if (stem == "startup_held_m0p85")
      case_startup(name, HELD_AT, -0.85, 1, AFTER_PHASE, 1'b0);
    else if (grid_level(stem) < 1.0e6)
      case_startup(name, HELD_AT, grid_level(stem), 1, AFTER_PHASE, 1'b1, 1'b1);
    else if (stem == "startup_held_p0p02")
      case_startup(name, HELD_AT, 0.02, 1, AFTER_PHASE, 1'b1);
    else if (stem == "startup_held_p0p85")
      case_startup(name, HELD_AT, 0.85, 1, AFTER_PHASE, 1'b0);
    else if (stem == "startup_held_m0p9_s32")
      case_startup(name, HELD_AT, -0.9, 1, AFTER_PHASE, 1'b0);
    else if (stem == "startup_held_p0p9_s32")
      case_startup(name, HELD_AT, 0.9, 1, AFTER_PHASE, 1'b0);
    else
      $fatal(1, "unknown case %s", name);
  endtask

  // ----------------------------------------------------------------------------
  // Self-checking case of the logic bench
  // ----------------------------------------------------------------------------

  int failures;
  int checks;

  task automatic expect_true(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 40)
        $display("FAIL at %.1f ns: %s", $realtime, what);
    end
  endtask

  // Flags of the next output word, loaded on the edge that starts cycle 13
  task automatic next_output(output bit valid, output bit over);
    do @(posedge clk); while (cycle != 13);
    #(SETTLE);
    valid = dout_valid;
    over  = over_range;
  endtask

  // Inputs and mode pins for the next sample, output tagged for the checks
  task automatic convert_mode(input real value, input bit shift_pin, input bit calibrate, input int tag);
    do @(negedge clk); while (cycle != 31);
    vin_p     = COMMON_MODE + value / 2.0;
    vin_n     = COMMON_MODE - value / 2.0;
    shift_sel = shift_pin;
    cal_en    = calibrate;
    next_tag  = tag;
  endtask

  task automatic clear_tags;
    for (int i = 0; i < RECORDS; i++)
      tag_seen[i] = 1'b0;
  endtask

  task automatic expect_codes(input string what, input int count, input real first, input real step);
    real level;
    real error;
    for (int k = 0; k < count; k++) begin
      level = first + step * k;
      expect_true(tag_seen[k] && tag_valid[k], $sformatf("%s %.3f V: no valid output", what, level));
      error = tag_code[k] / 2.0 - ideal_code(level);
      expect_true(error <= 1.0 && error >= -1.0 && !tag_over[k],
                  $sformatf("%s %.3f V: code %.1f against %.2f", what, level, tag_code[k] / 2.0,
                            ideal_code(level)));
    end
  endtask

  task automatic write_port(input int address, input int value);
    @(negedge clk);
    w_addr  = 4'(address);
    w_wdata = 20'(value);
    w_we    = 1'b1;
    @(negedge clk);
    w_we    = 1'b0;
  endtask

  // Known answers, flags, mode changes and the weight port, noise off so
  // that every code has one right answer
  localparam int  LOGIC_CALIBRATION = 1500;
  localparam int  LOGIC_LEVELS      = 17;
  localparam real LOGIC_FIRST       = -0.86;
  localparam real LOGIC_STEP        = 0.1075;

  task automatic case_logic;
    bit valid;
    bit over;
    int saved [12];
    int pattern;

    failures = 0;
    checks   = 0;
    adc.set_noise(1'b0);

    // cal_en low at the first sample after reset, so no start-up phase runs
    cal_en = 1'b0;

    // dout_valid stays low until the first sample after reset has been
    // converted, and that sample's own word is flagged not valid
    reset_controller();
    expect_true(dout_valid === 1'b0, "dout_valid high in reset");
    next_output(valid, over);
    expect_true(valid === 1'b0, "dout_valid high before any sample was converted");
    next_output(valid, over);
    expect_true(valid === 1'b0, "first sample after reset flagged valid");
    next_output(valid, over);
    expect_true(valid === 1'b1, "second sample after reset not flagged valid");

    // Known inputs after calibration on the tone
    run(TONE, LOGIC_CALIBRATION, 1'b1);
    freeze();
    clear_tags();
    for (int k = 0; k < LOGIC_LEVELS; k++)
      convert_mode(LOGIC_FIRST + LOGIC_STEP * k, 1'b1, 1'b0, k);
    wait_samples(3);
    expect_codes("S = 32", LOGIC_LEVELS, LOGIC_FIRST, LOGIC_STEP);

    // over_range at both ends and not inside the span
    clear_tags();
    convert_mode(1.0, 1'b1, 1'b0, 0);
    convert_mode(-1.0, 1'b1, 1'b0, 1);
    convert_mode(0.86, 1'b1, 1'b0, 2);
    convert_mode(-0.86, 1'b1, 1'b0, 3);
    wait_samples(3);
    expect_true(tag_seen[0] && tag_over[0], "+1.0 V not flagged over_range");
    expect_true(tag_seen[1] && tag_over[1], "-1.0 V not flagged over_range");
    expect_true(tag_seen[2] && !tag_over[2], "+0.86 V flagged over_range");
    expect_true(tag_seen[3] && !tag_over[3], "-0.86 V flagged over_range");

    // shift_sel and cal_en changed from sample to sample
    read_weights();
    for (int step = 0; step < 12; step++)
      saved[step] = weight[step];
    clear_tags();
    for (int k = 0; k < LOGIC_LEVELS; k++)
      convert_mode(LOGIC_FIRST + LOGIC_STEP * k, k[0], k[1], k);
    freeze();
    expect_codes("mode changes", LOGIC_LEVELS, LOGIC_FIRST, LOGIC_STEP);
    read_weights();
    for (int step = 0; step < 12; step++)
      expect_true(weight[step] - saved[step] <= 256 && saved[step] - weight[step] <= 256,
                  $sformatf("W%0d moved from %0d to %0d while the modes changed", step, saved[step],
                            weight[step]));
    shift_sel = 1'b1;

    // Every weight written and read back, calibration off
    for (int step = 0; step < 12; step++) begin
      pattern = (step * 40503 + 12345) % 1048576;
      write_port(step, pattern);
      w_addr = 4'(step);
      #0.5;
      expect_true(w_rdata === 20'(pattern), $sformatf("W%0d read %0d after writing %0d", step,
                                                    w_rdata, pattern));
    end
    for (int address = 12; address < 16; address++) begin
      write_port(address, 1048575);
      w_addr = 4'(address);
      #0.5;
      expect_true(w_rdata === 20'd0, $sformatf("address %0d reads %0d", address, w_rdata));
    end
    for (int step = 0; step < 12; step++)
      write_port(step, saved[step]);
    read_weights();
    for (int step = 0; step < 12; step++)
      expect_true(weight[step] == saved[step], $sformatf("W%0d not restored", step));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  initial begin
    rst_n         = 1'b0;
    cal_en        = 1'b1;
    cal_start     = 1'b0;
    w_addr        = 4'd0;
    w_wdata       = 20'd0;
    w_we          = 1'b0;
    vin_p         = COMMON_MODE;
    vin_n         = COMMON_MODE;
    cycle         = 31;
    sample_id     = 0;
    slot          = 0;
    next_tag      = -1;
    misses        = 0;
    stream_handle = 0;
    stream_levels = 1'b0;
    for (int i = 0; i < RECORDS; i++) begin
      record_tag[i] = -1;
      tag_seen[i]   = 1'b0;
    end

    // Plusargs
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "+case=NAME is required");
    shift = 32;
    void'($value$plusargs("shift=%d", shift));
    if (shift != 32 && shift != 16)
      $fatal(1, "+shift=%0d, expected 32 or 16", shift);
    step_codes = 0.0;
    void'($value$plusargs("step_codes=%f", step_codes));
    loop_text = "on";
    void'($value$plusargs("loop=%s", loop_text));
    if (loop_text != "on" && loop_text != "off" && loop_text != "frozen")
      $fatal(1, "+loop=%s, expected on, frozen or off", loop_text);
    loop_on     = loop_text != "off";
    loop_frozen = loop_text == "frozen";
    if (!loop_on && case_name != "sndr" && case_name != "density" && case_name != "static")
      $fatal(1, "+loop=off applies to cases sndr, density and static");
    if (loop_frozen && case_name != "density")
      $fatal(1, "+loop=frozen applies to case density");
    cal_en = loop_on;
    converge = !loop_on ? OFF_LEAD
             : (case_name == "sndr" || case_name == "density" || case_name == "static") ? SNDR_CONVERGE
             : LEVELS_CONVERGE;
    void'($value$plusargs("converge=%d", converge));
    samples = LONG_SAMPLES;
    void'($value$plusargs("samples=%d", samples));
    if (converge < 0 || samples < 1)
      $fatal(1, "+converge and +samples must be positive");
    levels_text = "";
    void'($value$plusargs("levels=%s", levels_text));
    codes_path = "";
    void'($value$plusargs("codes=%s", codes_path));
    trace_path = "";
    void'($value$plusargs("trace=%s", trace_path));
    shift_sel = shift == 32;

    // Model parameters in place; the code is that of the step at S
    wait (adc.ready);
    code_volts = code_at_top() / input_gain();
    adc.set_injection_scale((shift + step_codes) / shift);

    if (case_name == "sndr")
      case_sndr();
    else if (case_name == "weights")
      case_weights();
    else if (case_name == "density")
      case_density();
    else if (case_name == "static")
      case_static();
    else if (case_name == "levels")
      case_levels();
    else if (case_name == "logic")
      case_logic();
    else begin
      case_review(case_name);
      $display("misses = %0d", misses);
    end
    $finish;
  end

endmodule

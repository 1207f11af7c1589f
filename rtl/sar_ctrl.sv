// ------------------------------------------------------------------------------
// sar_ctrl.sv  sequencer, SAR register, output and LMS
// ------------------------------------------------------------------------------

module sar_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        shift_sel,
    input  logic        cal_en,
    input  logic        cal_start,
    input  logic        comp,
    output logic        sample,
    output logic        atten,
    output logic        comp_clk,
    output logic [11:0] dac_p,
    output logic [11:0] dac_n,
    output logic [1:0]  inj_p,
    output logic [1:0]  inj_n,
    output logic [2:0]  dith_p,
    output logic [2:0]  dith_n,
    output logic        dith_en,
    output logic [11:0] dout,
    output logic        dout_valid,
    output logic        over_range,
    output logic [15:0] dout_fine,
    output logic        cal_busy,
    output logic        cal_short,
    input  logic [3:0]  w_addr,
    input  logic [19:0] w_wdata,
    input  logic        w_we,
    output logic [19:0] w_rdata
);

  // ----------------------------------------------------------------------------
  // Step data
  // ----------------------------------------------------------------------------

  // Step vectors follow the bus: bit 11 - k holds step k
  localparam logic [11:0] SAMPLING_PATTERN = 12'b1001_0110_1010;
  localparam logic [11:0] FIRST_TRIAL      = 12'b1000_1000_1000;

  localparam int FRACTION_BITS       = 10;
  localparam int SHIFT_16_CORRECTION = 16;     // half codes
  localparam int RECONSTRUCTION      = 1;      // half codes
  localparam int MU_SHIFT            = 6;      // mu = 2^-6
  localparam int UNIT_FACTOR         = 61681;  // 2^26 / 1088, the design sum of W0 to W6
  localparam int UNIT_SHIFT          = 26;

  function automatic logic [19:0] design_weight(input logic [3:0] step);
    case (step)
      4'd0:    return 20'd503 << FRACTION_BITS;
      4'd1:    return 20'd274 << FRACTION_BITS;
      4'd2:    return 20'd149 << FRACTION_BITS;
      4'd3:    return 20'd81  << FRACTION_BITS;
      4'd4:    return 20'd44  << FRACTION_BITS;
      4'd5:    return 20'd24  << FRACTION_BITS;
      4'd6:    return 20'd13  << FRACTION_BITS;
      4'd7:    return 20'd7   << FRACTION_BITS;
      4'd8:    return 20'd4   << FRACTION_BITS;
      4'd9:    return 20'd2   << FRACTION_BITS;
      4'd10:   return 20'd1   << FRACTION_BITS;
      4'd11:   return 20'd1   << FRACTION_BITS;
      default: return 20'd0;
    endcase
  endfunction

  // Lower bits set to +1 with each trial
  function automatic logic [11:0] centring_set(input logic [3:0] step);
    case (step)
      4'd0:    return 12'b0000_1000_1000;  // 44, 4
      4'd1:    return 12'b0000_0100_0100;  // 24, 2
      4'd2:    return 12'b0000_0010_0010;  // 13, first 1
      4'd3:    return 12'b0000_0001_0000;  // 7
      4'd4:    return 12'b0000_0000_1000;  // 4
      4'd5:    return 12'b0000_0000_0100;  // 2
      4'd6:    return 12'b0000_0000_0010;  // first 1
      default: return 12'b0000_0000_0000;
    endcase
  endfunction

  // Keep the decided bits, store the decision, set the next trial
  function automatic logic [11:0] next_trial(input logic [11:0] trial, input logic [3:0] step,
                                             input logic decision);
    logic [11:0] kept;
    kept = 12'hfff << (4'd12 - step);
    return (trial & kept) | (12'(decision) << (4'd11 - step)) | (12'h400 >> step)
           | centring_set(step + 4'd1);
  endfunction

  // ----------------------------------------------------------------------------
  // Start-up calibration
  // ----------------------------------------------------------------------------

  // The held value and the plate jump are kept in D units, two to a code.
  // A jump of 520 codes leaves every floating top plate inside the rails at
  // 1.08 V, with room for the 149-unit part moving back to the input.
  localparam logic [11:0] DITHER_BITS   = 12'b1111_1111_0000;  // 354-unit part, bits 10 to 4
  localparam int          SPAN_LIMIT    = 1020;                // |x + dither| <= 510 codes
  localparam int          JUMP_LIMIT    = 1040;                // plate jump <= 520 codes
  localparam int          UPDATE_TARGET = 3072;
  localparam int          COARSE_BITS   = 15;                  // 2^15 samples at the larger step
  localparam int          FIRST_SHIFT   = 2;                   // mu = 2^-2 in the first quarter
  localparam int          COARSE_SHIFT  = 3;                   // mu = 2^-3 in the second
  localparam int          PHASE_BITS    = 18;                  // longest phase, 2^18 samples
  localparam logic [15:0] RANDOM_SEED   = 16'hace1;

  function automatic int step_units(input logic [3:0] step);
    logic [19:0] weight_word;
    weight_word = design_weight(step);
    return int'(weight_word[FRACTION_BITS +: 10]);
  endfunction

  // D = sum of w s, s = +1 for a set bit
  function automatic logic signed [13:0] trial_value(input logic [11:0] bits);
    logic signed [13:0] value;
    value = '0;
    for (int k = 0; k < 12; k++)
      value = bits[11 - k] ? value + 14'(step_units(4'(k))) : value - 14'(step_units(4'(k)));
    return value;
  endfunction

  // Shift of the held value against the sampling pattern. The 149-unit part
  // sits on the input while tracking, so bit 11 moves only its 354 units.
  function automatic logic signed [13:0] dither_value(input logic [11:0] pattern);
    logic signed [13:0] value;
    int                 units;
    value = '0;
    for (int k = 0; k < 8; k++) begin
      units = (k == 0) ? 354 : step_units(4'(k));
      if (pattern[11 - k] != SAMPLING_PATTERN[11 - k])
        value = pattern[11 - k] ? value + 14'(2 * units) : value - 14'(2 * units);
    end
    return value;
  endfunction

  // Shift of the held value by the injection capacitors' sampling state,
  // flipped side by side: X leaves +1 for +8 codes, Y leaves -1 for -8 codes.
  // The injection unit is not an array unit, so these shifts carry the
  // fraction that the array's whole codes cannot. Flips 7 to 4 move the two
  // one-unit capacitors on one side only, half a code each.
  function automatic logic signed [13:0] flip_value(input logic [7:0] flips);
    return 14'(16 * (int'(flips[3]) + int'(flips[2]) - int'(flips[1]) - int'(flips[0]))
               - int'(flips[7]) - int'(flips[6]) + int'(flips[5]) + int'(flips[4]));
  endfunction

  function automatic logic signed [13:0] magnitude(input logic signed [13:0] value);
    return (value < 0) ? -value : value;
  endfunction

  // xorshift16, full period
  function automatic logic [15:0] next_random(input logic [15:0] value);
    logic [15:0] mixed;
    mixed = value ^ (value << 7);
    mixed = mixed ^ (mixed >> 9);
    return mixed ^ (mixed << 8);
  endfunction

  // ----------------------------------------------------------------------------
  // Cycle counter and sampling
  // ----------------------------------------------------------------------------

  logic [4:0] cycle;
  logic       primed;
  logic       current_shift;
  logic       current_cal;
  logic       current_valid;
  logic       current_phase;
  logic       current_placed;
  logic       pattern_placed;
  logic       in_phase;
  logic       phase_started;

  // Reset parks the counter on cycle 31, so the first edge after reset opens a
  // sample. sample stays low in reset to let the boost capacitor charge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle         <= 5'd31;
      sample        <= 1'b0;
      primed        <= 1'b0;
      current_shift <= 1'b0;
      current_cal   <= 1'b0;
      current_valid <= 1'b0;
      current_phase <= 1'b0;
      current_placed <= 1'b0;
    end else begin
      cycle  <= cycle + 5'd1;
      sample <= (cycle == 5'd31) || (cycle < 5'd5);

      // Sample boundary: mode pins and valid bit join the new sample
      if (cycle == 5'd31) begin
        current_shift <= shift_sel || in_phase;
        current_cal   <= cal_en;
        current_valid <= primed;
        current_phase <= in_phase;
        current_placed <= pattern_placed;
        primed        <= 1'b1;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Comparator clock gate
  // ----------------------------------------------------------------------------

  logic strobe_next;
  logic strobe_enable;

  assign strobe_next = (cycle >= 5'd6 && cycle <= 5'd17) || (cycle >= 5'd19 && cycle <= 5'd30);

  // Enable latch, transparent while clk is low
  always_latch begin
    if (!rst_n)
      strobe_enable = 1'b0;
    else if (!clk)
      strobe_enable = strobe_next;
  end

  assign comp_clk = clk & strobe_enable;

  // ----------------------------------------------------------------------------
  // SAR register, injection and attenuation
  // ----------------------------------------------------------------------------

  logic [11:0] trial;
  logic [11:0] first_bits;
  logic        x_p;
  logic        x_n;
  logic        y_p;
  logic        y_n;

  logic        first_decision;
  logic        second_decision;
  logic [3:0]  step;
  logic [11:0] final_bits;

  logic [11:0] plus_bits;
  logic [11:0] minus_bits;
  logic        finished_shift;
  logic        finished_cal;
  logic        finished_valid;
  logic        finished_over;
  logic        finished_phase;
  logic        finished_placed;

  assign first_decision  = cycle >= 5'd7  && cycle <= 5'd18;
  assign second_decision = cycle >= 5'd20;
  assign step            = first_decision ? 4'(cycle - 5'd7) : 4'(cycle - 5'd20);
  assign final_bits      = {trial[11:1], comp};

  // ----------------------------------------------------------------------------
  // Sampling pattern of the next sample
  // ----------------------------------------------------------------------------

  // During the start-up phase the dithered bits place the held value of the
  // next sample in a threshold window of one of W0 to W6 in turn,
  // and the injection and one-unit capacitors take a random sampling state
  // on each side. The dither capacitors add a random fraction of a code.
  // The pattern is taken only when the held value stays inside the span,
  // estimated from this sample's own last trial, and when the jump from that
  // trial leaves the floating plates inside the rails. Otherwise the pattern
  // is kept, or the sampling pattern is taken back.
  logic [11:0]        pattern;
  logic [11:0]        candidate;
  logic [11:0]        next_pattern;
  logic [7:0]         flips;
  logic [7:0]         next_flips;
  logic               next_dithered;
  logic [1:0]         lsb_p;
  logic [1:0]         lsb_n;
  logic [15:0]        random;
  logic               armed;
  logic               start_request;
  logic               phase_next;
  logic               start_next;
  logic               all_counted;
  logic               phase_timeout;
  logic               sample_over;
  logic signed [13:0] last_value;
  logic signed [13:0] held_estimate;
  logic signed [13:0] candidate_held;
  logic signed [13:0] candidate_jump;
  logic               candidate_fits;
  logic               pattern_fits;
  logic [11:0]        update_count [7];
  logic [7:0]         placed_bits;
  logic [7:0]         placed_flips;
  logic               next_placed;

  assign candidate      = (SAMPLING_PATTERN & ~DITHER_BITS) | {placed_bits, 4'b0000};
  assign last_value     = trial_value(trial) - (current_shift ? 14'sd32 : 14'sd0);
  assign held_estimate  = last_value - dither_value(pattern) - flip_value(flips);
  assign candidate_held = held_estimate + dither_value(candidate) + flip_value(placed_flips);
  assign candidate_jump = last_value - dither_value(candidate) - flip_value(placed_flips);
  assign candidate_fits = magnitude(candidate_held) <= 14'(SPAN_LIMIT)
                          && magnitude(candidate_jump) <= 14'(JUMP_LIMIT);
  assign pattern_fits   = magnitude(last_value) <= 14'(SPAN_LIMIT);
  assign sample_over    = (&first_bits) || !(|first_bits) || (&final_bits) || !(|final_bits);

  // A start waits for a sample with cal_en high; reset arms one start only.
  // The counter sits on cycle 31 in reset, so the decision also waits for
  // the first sample (primed) to skip the falling edge right after reset.
  assign start_next = current_cal && (armed || start_request || cal_start);
  assign phase_next = start_next || (in_phase && current_cal && !all_counted && !phase_timeout);

  always_comb begin
    next_pattern  = SAMPLING_PATTERN;
    next_flips    = 8'b0000_0000;
    next_dithered = 1'b0;
    if (phase_next && !sample_over) begin
      next_dithered = 1'b1;
      if (candidate_fits) begin
        next_pattern = candidate;
        next_flips   = placed_flips;
      end else if (pattern_fits) begin
        next_pattern = pattern;
        next_flips   = flips;
      end
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pattern       <= SAMPLING_PATTERN;
      flips         <= 8'b0000_0000;
      pattern_placed <= 1'b0;
      random        <= RANDOM_SEED;
      armed         <= 1'b1;
      start_request <= 1'b0;
      in_phase      <= 1'b0;
      phase_started <= 1'b0;
    end else if (second_decision && step == 4'd11 && primed) begin
      pattern       <= next_pattern;
      flips         <= next_flips;
      pattern_placed <= next_placed && next_dithered && candidate_fits;
      random        <= next_random(random);
      armed         <= 1'b0;
      start_request <= (start_request || cal_start) && !start_next;
      in_phase      <= phase_next;
      phase_started <= start_next;
    end else if (cal_start)
      start_request <= 1'b1;
  end

  // ----------------------------------------------------------------------------
  // Placed patterns
  // ----------------------------------------------------------------------------

  // The target weight moves on to the next weight still short of updates,
  // one count read a cycle after the updates, once its window has been
  // reached. A target clamped by the jump bound is kept for up to 16 samples,
  // so that the held value walks toward a far window, and one outside the
  // span is dropped at once. A sample in W0's window also updates most lower
  // weights, so a rule that always targets the weight with the fewest updates
  // stays on W0; taking the windows in turn gives each weight its own samples.
  //
  // The threshold comes from a conversion in design weights, one step a
  // cycle, of a random point within the reach of the next sample, and the
  // target takes the held value to the middle of that threshold's window,
  // where the two conversions decide the step apart. The window nearest the
  // held value would do as well for the counts, but the held value then
  // cycles through seven fixed places and the few bit patterns seen there
  // leave the scale of the weights open.
  //
  // The next sample's input is taken as that of the sample before this one,
  // which is the same for a held input and right for one that alternates
  // between two levels. The target is clamped into the span and the jump
  // bound with a margin for the estimate and the placing error, so that a
  // pattern is seldom refused. The dithered bits then approach it one bit a
  // cycle in design weights while conversion 2 runs. The sub-code dither is
  // left out of the estimate; it moves the held value by at most about a code.
  localparam int          PLACE_MARGIN  = 16;                  // D units
  localparam int          PATTERN_BASE  = 944;                 // 2 sum(w s) of the sampling pattern
  localparam int          PATTERN_TOTAL = 946;                 // sum of the dithered weights
  localparam int          PLACE_ROUND   = 3;                   // error within 3 weight units
  localparam logic [15:0] POINT_SEED    = 16'h5a3c;

  logic [2:0]         target_step;
  logic [2:0]         search_step;
  logic               target_found;
  logic               target_reached;
  logic [3:0]         target_wait;
  logic [15:0]        point_random;
  logic signed [13:0] point;
  logic [11:0]        probe;
  logic signed [13:0] probe_value;
  logic               probe_decision;
  logic [2:0]         probe_step;
  logic signed [13:0] threshold;
  logic signed [13:0] present;
  logic signed [13:0] input_estimate;
  logic signed [13:0] input_held;
  logic signed [13:0] next_centre;
  logic signed [13:0] next_low;
  logic signed [13:0] next_high;
  logic [22:0]        point_offset;
  logic signed [13:0] window;
  logic signed [13:0] reach_low;
  logic signed [13:0] reach_high;
  logic signed [13:0] target;
  logic signed [13:0] placed_shift;
  logic signed [13:0] needed_shift;
  logic [7:0]         chosen_flips;
  logic signed [13:0] place_sum;
  logic [10:0]        place_goal;
  logic [10:0]        place_total;
  logic [2:0]         place_bit;
  logic [10:0]        place_weight;

  function automatic logic [10:0] placed_weight(input logic [2:0] bit_index);
    return (bit_index == 3'd0) ? 11'd354 : 11'(step_units(4'(bit_index)));
  endfunction

  function automatic logic signed [13:0] clamp(input logic signed [13:0] value,
                                               input logic signed [13:0] low,
                                               input logic signed [13:0] high);
    return (value < low) ? low : (value > high) ? high : value;
  endfunction

  // Reach of the next sample from this one: the plates jump from about
  // x + shift to the next pattern, so its held value stays within the jump
  // bound of 2x + shift, and inside the span.
  assign next_centre  = 14'(2 * input_held) + dither_value(pattern) + flip_value(flips);
  assign next_low     = clamp(next_centre - 14'(JUMP_LIMIT - PLACE_MARGIN),
                              14'(-(SPAN_LIMIT - PLACE_MARGIN)), 14'(SPAN_LIMIT - PLACE_MARGIN));
  assign next_high    = clamp(next_centre + 14'(JUMP_LIMIT - PLACE_MARGIN),
                              14'(-(SPAN_LIMIT - PLACE_MARGIN)), 14'(SPAN_LIMIT - PLACE_MARGIN));
  assign point_offset = 23'($unsigned(11'(next_high - next_low))) * 23'(point_random[11:0]);

  // Conversion 1 of a held point compares point - 32 with each trial
  assign probe_step     = 3'(cycle - 5'd1);
  assign probe_value    = trial_value(probe);
  assign probe_decision = point - 14'sd32 > probe_value;

  // The phase converts at S = 32, which holds the two conversions 32 D units
  // either side of the held value, so the window's middle is the threshold
  assign window         = threshold;
  assign input_estimate = present - dither_value(pattern) - flip_value(flips);
  assign reach_low      = present + input_held - 14'(JUMP_LIMIT - PLACE_MARGIN);
  assign reach_high     = present + input_held + 14'(JUMP_LIMIT - PLACE_MARGIN);
  assign target         = clamp(clamp(window, reach_low, reach_high),
                                14'(-(SPAN_LIMIT - PLACE_MARGIN)), 14'(SPAN_LIMIT - PLACE_MARGIN));
  // The injection capacitors take a random state, or all four the one that
  // extends the reach when the dithered bits alone cannot meet the target
  assign needed_shift   = target - input_held - flip_value({random[15:12], 4'b0000});
  assign chosen_flips   = {random[15:12],
                           (needed_shift > 14'sd948) ? 4'b1100
                           : (needed_shift < -14'sd944) ? 4'b0011 : random[11:8]};
  assign placed_shift   = target - input_held - flip_value(chosen_flips) + 14'(PATTERN_BASE);
  assign place_sum      = clamp(placed_shift >>> 1, 14'sd0, 14'(PATTERN_TOTAL));
  assign place_bit      = 3'(cycle - 5'd20);
  assign place_weight   = placed_weight(place_bit);

  // cycle 20 + c reads the weight c + 1 places after the last target
  always_comb begin
    logic [2:0] offset;
    logic [3:0] next;
    offset      = cycle[2:0] - 3'd4;
    next        = {1'b0, target_step} + {1'b0, offset} + 4'd1;
    search_step = (next >= 4'd7) ? 3'(next - 4'd7) : 3'(next);
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      target_step   <= 3'd6;
      target_found  <= 1'b0;
      target_reached <= 1'b1;
      target_wait   <= '0;
      next_placed    <= 1'b0;
      point_random  <= POINT_SEED;
      point         <= '0;
      probe         <= FIRST_TRIAL;
      threshold     <= '0;
      present       <= '0;
      input_held    <= '0;
      place_goal    <= '0;
      place_total   <= '0;
      placed_bits   <= '0;
      placed_flips  <= '0;
    end else begin
      // Target weight
      if (cycle >= 5'd20 && cycle <= 5'd26 && !(target_found && cycle != 5'd20) && target_reached
          && update_count[search_step] != 12'(UPDATE_TARGET)) begin
        target_step  <= search_step;
        target_found <= 1'b1;
      end else if (cycle == 5'd20)
        target_found <= 1'b0;

      // Threshold of a random point
      if (cycle == 5'd0) begin
        point        <= next_low + 14'(point_offset[22:12]);
        point_random <= next_random(point_random);
        probe        <= FIRST_TRIAL;
      end
      if (cycle >= 5'd1 && cycle <= 5'd7) begin
        if (probe_step == target_step)
          threshold <= probe_value;
        probe <= next_trial(probe, 4'(probe_step), probe_decision);
      end

      // Held value of this sample from conversion 1
      if (first_decision && step == 4'd11)
        present <= trial_value(trial) + 14'sd32;
      if (cycle == 5'd19) begin
        target_reached <= target == window || magnitude(window) > 14'(SPAN_LIMIT - PLACE_MARGIN)
                          || &target_wait || update_count[target_step] == 12'(UPDATE_TARGET);
        target_wait    <= target_reached ? 4'd0 : target_wait + 4'd1;
        next_placed     <= place_sum == placed_shift >>> 1;
        input_held   <= input_estimate;
        place_goal   <= place_sum[10:0];
        place_total  <= '0;
        placed_bits  <= '0;
        placed_flips <= chosen_flips;
      end

      // Dithered bits, one a cycle
      if (cycle >= 5'd20 && cycle <= 5'd27
          && place_total + place_weight <= place_goal + 11'(PLACE_ROUND)) begin
        place_total             <= place_total + place_weight;
        placed_bits[~place_bit] <= 1'b1;
      end
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trial          <= SAMPLING_PATTERN;
      atten          <= 1'b1;
      x_p            <= 1'b1;
      x_n            <= 1'b1;
      y_p            <= 1'b0;
      y_n            <= 1'b0;
      lsb_p          <= 2'b00;
      lsb_n          <= 2'b00;
      dith_p         <= 3'b000;
      dith_n         <= 3'b000;
      dith_en        <= 1'b0;
      first_bits     <= '0;
      plus_bits      <= '0;
      minus_bits     <= '0;
      finished_shift <= 1'b0;
      finished_cal   <= 1'b0;
      finished_valid <= 1'b0;
      finished_over  <= 1'b0;
      finished_phase <= 1'b0;
      finished_placed <= 1'b0;
    end else if (cycle == 5'd6) begin
      // Hold: first trial and injection of conversion 1
      atten  <= 1'b0;
      trial  <= FIRST_TRIAL;
      lsb_p  <= 2'b00;
      lsb_n  <= 2'b00;
      dith_p <= 3'b000;
      dith_n <= 3'b000;
      dith_en <= 1'b0;
      x_p    <= 1'b0;
      x_n    <= 1'b0;
      y_p    <= 1'b0;
      y_n    <= 1'b0;
    end else if ((first_decision || second_decision) && step != 4'd11) begin
      trial <= next_trial(trial, step, comp);
    end else if (first_decision) begin
      // End of conversion 1: Y stays low for a 16-code shift
      first_bits <= final_bits;
      trial      <= FIRST_TRIAL;
      x_p        <= 1'b1;
      x_n        <= 1'b1;
      y_p        <= current_shift;
      y_n        <= current_shift;
    end else if (second_decision) begin
      // End of conversion 2: hand the sample on, return to sampling
      plus_bits      <= final_bits;
      minus_bits     <= first_bits;
      finished_shift <= current_shift;
      finished_cal   <= current_cal;
      finished_valid <= current_valid;
      finished_over  <= sample_over;
      finished_phase <= current_phase;
      finished_placed <= current_placed;
      trial          <= next_pattern;
      atten          <= 1'b1;
      lsb_p          <= {next_flips[7], next_flips[5]};
      lsb_n          <= {next_flips[6], next_flips[4]};
      x_p            <= !next_flips[3];
      x_n            <= !next_flips[2];
      y_p            <= next_flips[1];
      y_n            <= next_flips[0];
      dith_p         <= next_dithered ? random[2:0] : 3'b000;
      dith_n         <= next_dithered ? random[5:3] : 3'b000;
      dith_en        <= next_dithered;
    end
  end

  assign dac_p = trial ^ {10'b0, lsb_p};
  assign dac_n = ~trial ^ {10'b0, lsb_n};

  // Injection state +1 drives the P bottom plate from vrefh, so its input is low
  assign inj_p = {~x_p, ~y_p};
  assign inj_n = {x_n, y_n};

  // ----------------------------------------------------------------------------
  // Output and LMS, serial during the next sample
  // ----------------------------------------------------------------------------

  // Cycles 0 to 11 take one weight each into both sums, cycle 12 loads the
  // output and the update step, cycles 13 to 19 update W0 to W6, and cycles
  // 20 to 23 set W7 to W10 from the new W0 to W6. W11 is held at its design
  // value.
  logic [19:0]        weight [12];
  logic [3:0]         serial_step;
  logic [19:0]        serial_weight;
  logic               plus_bit;
  logic               minus_bit;
  logic               update_cycle;
  logic               follow_cycle;
  logic signed [25:0] sum_term;
  logic signed [25:0] difference_term;
  logic signed [25:0] sum;
  logic signed [25:0] difference;
  logic signed [25:0] total;
  logic signed [25:0] eps;
  logic [5:0]         offset;
  logic [5:0]         shift_codes;
  logic signed [19:0] update;
  logic               update_enable;
  logic [11:0]        output_code;
  logic signed [25:0] fine_total;
  logic               counting;
  logic               coarse;
  logic               first_part;
  logic               fine_part;
  logic               update_allowed;
  logic signed [21:0] adjusted;
  logic [19:0]        updated;
  logic [19:0]        new_weight;
  logic [22:0]        adapted_total;
  logic [38:0]        unit_product;
  logic [12:0]        unit_weight;
  logic [19:0]        followed;

  assign serial_step   = (cycle >= 5'd13) ? 4'(cycle - 5'd13) : cycle[3:0];
  assign serial_weight = weight[serial_step];
  assign plus_bit      = plus_bits[4'd11 - serial_step];
  assign minus_bit     = minus_bits[4'd11 - serial_step];
  assign update_cycle  = cycle >= 5'd13 && cycle <= 5'd19;
  assign follow_cycle  = cycle >= 5'd20 && cycle <= 5'd23;

  // sum = d+ + d- - sum(W), difference = d+ - d-
  always_comb begin
    sum_term        = '0;
    difference_term = '0;
    if (plus_bit && minus_bit)
      sum_term = 26'(serial_weight);
    else if (!plus_bit && !minus_bit)
      sum_term = -26'(serial_weight);
    else if (plus_bit)
      difference_term = 26'(serial_weight);
    else
      difference_term = -26'(serial_weight);
  end

  // Output corrections in half codes, plus half an output step to round
  assign offset = (finished_shift ? 6'd0 : 6'(SHIFT_16_CORRECTION)) + 6'(RECONSTRUCTION);
  assign total  = sum + $signed({10'd0, offset, 10'd512});

  assign output_code = total[FRACTION_BITS +: 12];

  // Fine word: the unrounded mean to a sixteenth of a half code
  assign fine_total = sum + $signed({10'd0, offset, 10'd32});

  assign update_allowed = finished_valid && finished_cal && !finished_over;

  // eps = d+ - d- - S
  assign shift_codes = finished_shift ? 6'd32 : 6'd16;
  assign eps         = difference - $signed({10'd0, shift_codes, 10'd0});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sum           <= '0;
      difference    <= '0;
      update        <= '0;
      update_enable <= 1'b0;
      dout          <= '0;
      dout_fine     <= '0;
      dout_valid    <= 1'b0;
      over_range    <= 1'b0;
      counting      <= 1'b0;
    end else if (cycle == 5'd31) begin
      sum        <= '0;
      difference <= '0;
    end else if (cycle < 5'd12) begin
      sum        <= sum + sum_term;
      difference <= difference + difference_term;
    end else if (cycle == 5'd12) begin
      dout          <= output_code;
      dout_fine     <= fine_total[6 +: 16];
      dout_valid    <= finished_valid && !finished_phase;
      over_range    <= finished_over;
      update        <= (coarse && first_part) ? 20'((eps + (26'sd1 <<< (FIRST_SHIFT - 1))) >>> FIRST_SHIFT)
                       : coarse ? 20'((eps + (26'sd1 <<< (COARSE_SHIFT - 1))) >>> COARSE_SHIFT)
                       : 20'((eps + 26'sd32) >>> MU_SHIFT);
      update_enable <= update_allowed;
      counting      <= update_allowed && finished_phase;
    end
  end

  // ----------------------------------------------------------------------------
  // Update counts and status of the start-up phase
  // ----------------------------------------------------------------------------

  // Only updates of dithered samples in the second part of the phase count,
  // and those of W0 only in samples whose placed pattern was taken with its
  // dithered bits unsaturated. A held input beyond W0's reach then meets
  // W0's window only at its edge, with the bits saturated, and ends the
  // phase short.
  // The phase ends once each of W0 to W6 has had UPDATE_TARGET of them, or
  // after 2^18 samples; cal_busy falls after the last dithered sample's
  // updates, and cal_short then reports a weight left short.
  logic [PHASE_BITS-1:0] phase_samples;

  always_comb begin
    all_counted = 1'b1;
    for (int k = 0; k < 7; k++)
      if (update_count[k] != 12'(UPDATE_TARGET))
        all_counted = 1'b0;
  end

  // A common scale error of W0 to W6 reaches eps only through S, about 5 %
  // of the length of the weight vector, so it settles over thousands of
  // samples at mu = 2^-3 however quickly the windows are visited. The phase
  // takes its first 2^(COARSE_BITS - 1) samples at mu = 2^-2, as many again
  // at 2^-3 to let the noise of the larger step settle, and counts the
  // updates after them.
  assign first_part = !(|phase_samples[PHASE_BITS-1:COARSE_BITS-1]);
  assign fine_part  = |phase_samples[PHASE_BITS-1:COARSE_BITS];
  assign coarse     = finished_phase && !fine_part;

  assign phase_timeout = &phase_samples;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < 7; k++)
        update_count[k] <= '0;
      phase_samples <= '0;
      cal_busy      <= 1'b0;
      cal_short     <= 1'b0;
    end else if (cycle == 5'd31) begin
      if (phase_started) begin
        for (int k = 0; k < 7; k++)
          update_count[k] <= '0;
        phase_samples <= '0;
        cal_short     <= 1'b0;
      end else if (in_phase && !phase_timeout)
        phase_samples <= phase_samples + 1'b1;
      if (in_phase)
        cal_busy <= 1'b1;
    end else if (update_cycle) begin
      if (counting && fine_part && plus_bit != minus_bit && (serial_step != 4'd0 || finished_placed)
          && update_count[serial_step[2:0]] != 12'(UPDATE_TARGET))
        update_count[serial_step[2:0]] <= update_count[serial_step[2:0]] + 12'd1;
    end else if (cycle == 5'd24 && cal_busy && !current_phase) begin
      cal_busy  <= 1'b0;
      cal_short <= !all_counted;
    end
  end

  // W - mu eps (b+ - b-), held inside the word
  assign adjusted = plus_bit ? $signed({2'b00, serial_weight}) - 22'(update)
                             : $signed({2'b00, serial_weight}) + 22'(update);
  assign updated  = (adjusted < 0) ? '0 : (adjusted > 22'sd1048575) ? '1 : adjusted[19:0];

  assign new_weight = (update_enable && plus_bit != minus_bit) ? updated : serial_weight;

  // ----------------------------------------------------------------------------
  // Followed weights
  // ----------------------------------------------------------------------------

  // Steps 7 to 11 have no redundancy left, so a noise flip there changes the
  // code and enters eps and (b+ - b-) together. W7 to W10 therefore do not
  // adapt. They take their design share of W0 to W6, which carries the scale.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      adapted_total <= '0;
    else if (cycle == 5'd12)
      adapted_total <= '0;
    else if (update_cycle)
      adapted_total <= adapted_total + 23'(new_weight);
  end

  assign unit_product = 39'(adapted_total) * 39'(UNIT_FACTOR) + (39'd1 << (UNIT_SHIFT - 1));
  assign unit_weight  = unit_product[UNIT_SHIFT +: 13];

  always_comb begin
    case (serial_step)
      4'd7:    followed = (20'(unit_weight) << 3) - 20'(unit_weight);
      4'd8:    followed = 20'(unit_weight) << 2;
      4'd9:    followed = 20'(unit_weight) << 1;
      default: followed = 20'(unit_weight);
    endcase
  end

  // A port write wins over an update of the same weight
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < 12; k++)
        weight[k] <= design_weight(4'(k));
    end else begin
      if (update_cycle && update_enable)
        weight[serial_step] <= new_weight;
      if (follow_cycle && update_enable)
        weight[serial_step] <= followed;
      if (w_we && w_addr < 4'd12)
        weight[w_addr] <= w_wdata;
    end
  end

  assign w_rdata = (w_addr < 4'd12) ? weight[w_addr] : 20'd0;

endmodule

// ------------------------------------------------------------------------------
// sar_adc_model.sv  real-number model of the converter's analog part
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_adc_model (
    input  real         vin_p,
    input  real         vin_n,
    input  logic        sample,
    input  logic        atten,
    input  logic        comp_clk,
    input  logic [11:0] dac_p,
    input  logic [11:0] dac_n,
    input  logic [1:0]  inj_p,
    input  logic [1:0]  inj_n,
    input  logic [2:0]  dith_p,
    input  logic [2:0]  dith_n,
    output logic        comp
);

  // ----------------------------------------------------------------------------
  // Capacitor groups
  // ----------------------------------------------------------------------------

  // Groups 0 and 1 are the split MSB (354 and 149 units), groups 2 to 12 the
  // bus bits 10 to 0, groups 13 and 14 the injection capacitors X and Y.
  localparam int GROUPS     = 15;
  localparam int SPLIT      = 1;
  localparam int X          = 13;
  localparam int Y          = 14;
  localparam int P          = 0;
  localparam int N          = 1;
  localparam int MAX_POINTS = 64;

  // A decision slower than LONGEST_WAIT is never waited for, because comp_clk
  // falls first at any clock above 1 kHz and the wait would overflow the time type.
  localparam real BOLTZMANN    = 1.380649e-23;
  localparam real UNIT_SIGMA   = 0.01 / 1.15;  // cap_cmim, 1 % over the root of 1.3225 um2
  localparam real NEVER        = 1.0e30;       // ns, a decision at zero overdrive
  localparam real LONGEST_WAIT = 1.0e6;        // ns

  function automatic int units(input int group);
    case (group)
      0:       return 354;
      1:       return 149;
      2:       return 274;
      3:       return 149;
      4:       return 81;
      5:       return 44;
      6:       return 24;
      7:       return 13;
      8:       return 7;
      9:       return 4;
      10:      return 2;
      X, Y:    return 16;
      default: return 1;
    endcase
  endfunction

  function automatic string group_name(input int group);
    case (group)
      0:       return "11a";
      1:       return "11b";
      X:       return "x";
      Y:       return "y";
      default: return $sformatf("%0d", 12 - group);
    endcase
  endfunction

  // ----------------------------------------------------------------------------
  // Parameters and switches
  // ----------------------------------------------------------------------------

  real temperature_k;
  real vrefh_v;
  real vrefl_v;
  real share [GROUPS];
  real share_dither [2];
  real top_capacitance_f;
  real sampler_gain;
  real sampler_offset_v;
  real comparator_offset_v;
  real comparator_noise_v;
  int  decision_points;
  real decision_overdrive_v [MAX_POINTS];
  real decision_time_s      [MAX_POINTS];

  int  seed;
  bit  noise_on;
  bit  mismatch_on;
  real injection_scale;
  bit  ready;

  // drawn at time zero whatever +mismatch says, so a case can switch it
  real drawn_ratio [2][GROUPS];

  // ----------------------------------------------------------------------------
  // Parameter file
  // ----------------------------------------------------------------------------

  string file_keys   [$];
  real   file_values [$];
  bit    file_taken  [$];

  function automatic bit is_space(input byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  function automatic string trimmed(input string text);
    int first;
    int last;
    first = 0;
    last  = text.len() - 1;
    while (first <= last && is_space(text[first]))
      first++;
    while (last >= first && is_space(text[last]))
      last--;
    if (first > last)
      return "";
    return text.substr(first, last);
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // sign, digits with at most one point, optional exponent, nothing else
  function automatic bit is_number(input string text);
    int  position;
    int  digits;
    bit  point;
    position = 0;
    digits   = 0;
    point    = 1'b0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-"))
      position++;
    while (position < text.len() && (is_digit(text[position]) || text[position] == ".")) begin
      if (text[position] == ".") begin
        if (point)
          return 1'b0;
        point = 1'b1;
      end else
        digits++;
      position++;
    end
    if (digits == 0)
      return 1'b0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-"))
        position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        digits++;
        position++;
      end
      if (digits == 0)
        return 1'b0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_key(input string text);
    byte character;
    if (text.len() == 0)
      return 1'b0;
    for (int i = 0; i < text.len(); i++) begin
      character = text[i];
      if (!(is_digit(character) || (character >= "a" && character <= "z") || character == "_"))
        return 1'b0;
    end
    return 1'b1;
  endfunction

  task automatic read_file(input string path);
    int    handle;
    int    number;
    int    cut;
    string line;
    string key;
    string value;

    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "%s: cannot open the parameter file", path);

    number = 0;
    while ($fgets(line, handle) != 0) begin
      number++;

      // comment, blank line, then name = value
      cut = -1;
      for (int i = 0; i < line.len() && cut < 0; i++)
        if (line[i] == "#")
          cut = i;
      if (cut == 0)
        line = "";
      else if (cut > 0)
        line = line.substr(0, cut - 1);
      line = trimmed(line);
      if (line.len() == 0)
        continue;

      cut = -1;
      for (int i = 0; i < line.len() && cut < 0; i++)
        if (line[i] == "=")
          cut = i;
      if (cut <= 0 || cut == line.len() - 1)
        $fatal(1, "%s:%0d: expected 'name = value': %s", path, number, line);
      key   = trimmed(line.substr(0, cut - 1));
      value = trimmed(line.substr(cut + 1, line.len() - 1));
      if (!is_key(key))
        $fatal(1, "%s:%0d: bad name '%s'", path, number, key);
      if (!is_number(value))
        $fatal(1, "%s:%0d: %s is not a number: '%s'", path, number, key, value);
      foreach (file_keys[i])
        if (file_keys[i] == key)
          $fatal(1, "%s:%0d: %s given twice", path, number, key);

      file_keys.push_back(key);
      file_values.push_back(value.atoreal());
      file_taken.push_back(1'b0);
    end
    $fclose(handle);
  endtask

  function automatic real take(input string key);
    foreach (file_keys[i])
      if (file_keys[i] == key) begin
        file_taken[i] = 1'b1;
        return file_values[i];
      end
    $fatal(1, "parameter file: %s is missing", key);
    return 0.0;
  endfunction

  function automatic real take_positive(input string key);
    real value;
    value = take(key);
    if (!(value > 0.0))
      $fatal(1, "parameter file: %s = %g must be positive", key, value);
    return value;
  endfunction

  task automatic load_parameters(input string path);
    real points;

    read_file(path);

    temperature_k       = take_positive("temperature_k");
    vrefh_v             = take("vrefh_v");
    vrefl_v             = take("vrefl_v");
    top_capacitance_f   = take_positive("top_capacitance_f");
    sampler_gain        = take_positive("sampler_gain");
    sampler_offset_v    = take("sampler_offset_v");
    comparator_offset_v = take("comparator_offset_v");
    comparator_noise_v  = take("comparator_noise_v");
    for (int group = 0; group < GROUPS; group++)
      share[group] = take_positive({"share_", group_name(group)});
    share_dither[P] = take_positive("share_dither_p");
    share_dither[N] = take_positive("share_dither_n");

    if (!(vrefh_v > vrefl_v))
      $fatal(1, "parameter file: vrefh_v must be above vrefl_v");
    if (comparator_noise_v < 0.0)
      $fatal(1, "parameter file: comparator_noise_v is negative");

    // Decision table in ascending overdrive
    points = take("decision_points");
    if (points != $floor(points) || points < 3 || points > MAX_POINTS)
      $fatal(1, "parameter file: decision_points = %g, expected a whole number from 3 to %0d",
             points, MAX_POINTS);
    decision_points = int'(points);
    for (int k = 0; k < decision_points; k++) begin
      decision_overdrive_v[k] = take_positive($sformatf("decision_%0d_overdrive_v", k));
      decision_time_s[k]      = take_positive($sformatf("decision_%0d_time_s", k));
      if (k > 0 && !(decision_overdrive_v[k] > decision_overdrive_v[k - 1]))
        $fatal(1, "parameter file: decision overdrives must ascend (point %0d)", k);
    end

    foreach (file_keys[i])
      if (!file_taken[i])
        $fatal(1, "parameter file: unknown key %s", file_keys[i]);
  endtask

  // ----------------------------------------------------------------------------
  // Random numbers
  // ----------------------------------------------------------------------------

  // xorshift64* streams and Box-Muller, so that every simulator draws the
  // same numbers from one seed
  localparam int MISMATCH_STREAM   = 0;
  localparam int SAMPLING_STREAM   = 1;
  localparam int COMPARATOR_STREAM = 2;

  longint unsigned stream_state [3];

  function automatic longint unsigned splitmix(input longint unsigned value);
    longint unsigned mixed;
    mixed = value + 64'h9e37_79b9_7f4a_7c15;
    mixed = (mixed ^ (mixed >> 30)) * 64'hbf58_476d_1ce4_e5b9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94d0_49bb_1331_11eb;
    return mixed ^ (mixed >> 31);
  endfunction

  function automatic real uniform(input int stream);
    longint unsigned state;
    state = stream_state[stream];
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    stream_state[stream] = state;
    return real'((state * 64'h2545_f491_4f6c_dd1d) >> 11) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(input int stream);
    real radius;
    real angle;
    radius = $sqrt(-2.0 * $ln(1.0 - uniform(stream)));
    angle  = 2.0 * 3.14159265358979323846 * uniform(stream);
    return radius * $cos(angle);
  endfunction

  task automatic seed_streams;
    for (int stream = 0; stream < 3; stream++) begin
      stream_state[stream] = splitmix(longint'(seed) * 3 + longint'(stream));
      if (stream_state[stream] == 0)
        stream_state[stream] = 64'd1;
    end
  endtask

  // Units drawn side P then side N, groups in order, one unit after another.
  // The injection units are 1.17 um squares, but they take the 1.15 um
  // array unit's sigma, which overstates their spread by about 2 %.
  task automatic draw_mismatch;
    real sum;
    for (int side = P; side <= N; side++)
      for (int group = 0; group < GROUPS; group++) begin
        sum = 0.0;
        for (int unit = 0; unit < units(group); unit++)
          sum += 1.0 + UNIT_SIGMA * gaussian(MISMATCH_STREAM);
        drawn_ratio[side][group] = sum / units(group);
      end
  endtask

  // ----------------------------------------------------------------------------
  // Set-up at time zero
  // ----------------------------------------------------------------------------

  initial begin
    string path;
    int    flag;

    ready           = 1'b0;
    comp            = 1'b0;
    injection_scale = 1.0;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "+params=FILE is required");
    seed = 1;
    void'($value$plusargs("seed=%d", seed));
    flag = 1;
    void'($value$plusargs("noise=%d", flag));
    noise_on = flag != 0;
    flag = 1;
    void'($value$plusargs("mismatch=%d", flag));
    mismatch_on = flag != 0;

    load_parameters(path);
    seed_streams();
    draw_mismatch();
    ready = 1'b1;
  end

  // ----------------------------------------------------------------------------
  // Case controls and couplings
  // ----------------------------------------------------------------------------

  task automatic set_noise(input bit enable);
    noise_on = enable;
  endtask

  task automatic set_mismatch(input bit enable);
    mismatch_on = enable;
  endtask

  // the injected step scaled by (S + X) / S for the off-step cases
  task automatic set_injection_scale(input real scale);
    injection_scale = scale;
  endtask

  // c_j,s = share_j * C_j,s / C_j,nominal
  function automatic real coupling(input int group, input int side);
    real value;
    value = share[group] * (mismatch_on ? drawn_ratio[side][group] : 1.0);
    return (group == X || group == Y) ? value * injection_scale : value;
  endfunction

  // ----------------------------------------------------------------------------
  // Bottom plates
  // ----------------------------------------------------------------------------

  function automatic logic control(input int group, input int side);
    logic [11:0] array_bits;
    logic [1:0]  injection_bits;
    array_bits     = (side == P) ? dac_p : dac_n;
    injection_bits = (side == P) ? inj_p : inj_n;
    if (group <= SPLIT)
      return array_bits[11];
    if (group == X)
      return injection_bits[1];
    if (group == Y)
      return injection_bits[0];
    return array_bits[12 - group];
  endfunction

  // vrefl for a control bit of 1, the side's input on the split part while atten is high
  function automatic real bottom(input int group, input int side);
    if (group == SPLIT && atten === 1'b1)
      return (side == P) ? vin_p : vin_n;
    return (control(group, side) === 1'b1) ? vrefl_v : vrefh_v;
  endfunction

  // one of eight string taps from vrefl, vrefl itself from the hold edge
  function automatic real dither_bottom(input int side);
    logic [2:0] level;
    level = (side == P) ? dith_p : dith_n;
    if ($isunknown(level))
      return vrefl_v;
    return vrefl_v + (vrefh_v - vrefl_v) * real'(level) / 8.0;
  endfunction

  // ----------------------------------------------------------------------------
  // Hold
  // ----------------------------------------------------------------------------

  real held_top    [2];
  real held_bottom [2][GROUPS];
  real held_dither [2];
  logic last_sample;

  initial last_sample = 1'b0;

  // top_p - top_n = gain (vinp - vinn) + offset + kT/C noise of each side
  task automatic hold;
    real common;
    real difference;
    real sigma;

    common     = 0.5 * (vin_p + vin_n);
    difference = sampler_gain * (vin_p - vin_n) + sampler_offset_v;
    held_top[P] = common + 0.5 * difference;
    held_top[N] = common - 0.5 * difference;
    if (noise_on) begin
      sigma = $sqrt(BOLTZMANN * temperature_k / top_capacitance_f);
      held_top[P] += sigma * gaussian(SAMPLING_STREAM);
      held_top[N] += sigma * gaussian(SAMPLING_STREAM);
    end

    for (int side = P; side <= N; side++) begin
      for (int group = 0; group < GROUPS; group++)
        held_bottom[side][group] = bottom(group, side);
      held_dither[side] = dither_bottom(side);
    end
  endtask

  // only a clean fall holds, not the first known level of a four-state simulator
  always @(sample) begin
    if (last_sample === 1'b1 && sample === 1'b0)
      hold();
    last_sample = sample;
  end

  // ----------------------------------------------------------------------------
  // Top plates during conversion
  // ----------------------------------------------------------------------------

  // top_s = held top_s + sum of c_j,s (Vbot_j,s - held Vbot_j,s)
  function automatic real top_plate(input int side);
    real top;
    top = held_top[side] + share_dither[side] * (dither_bottom(side) - held_dither[side]);
    for (int group = 0; group < GROUPS; group++)
      top += coupling(group, side) * (bottom(group, side) - held_bottom[side][group]);
    return top;
  endfunction

  function automatic real top_difference;
    return top_plate(P) - top_plate(N);
  endfunction

  // ----------------------------------------------------------------------------
  // Comparator
  // ----------------------------------------------------------------------------

  // Linear in ln|v| between the points, the first two points' slope below the
  // table, the last point's time above it
  function automatic real decision_delay(input real overdrive);
    real magnitude;
    real fraction;
    real time_s;
    int  segment;

    magnitude = (overdrive < 0.0) ? -overdrive : overdrive;
    if (magnitude == 0.0)
      return NEVER;
    if (magnitude >= decision_overdrive_v[decision_points - 1])
      return decision_time_s[decision_points - 1] * 1.0e9;

    segment = 0;
    while (segment < decision_points - 2 && magnitude >= decision_overdrive_v[segment + 1])
      segment++;
    fraction = ($ln(magnitude) - $ln(decision_overdrive_v[segment]))
               / ($ln(decision_overdrive_v[segment + 1]) - $ln(decision_overdrive_v[segment]));
    time_s = decision_time_s[segment]
             + fraction * (decision_time_s[segment + 1] - decision_time_s[segment]);
    return (time_s < 0.0) ? 0.0 : time_s * 1.0e9;
  endfunction

  int   strobe_count;
  logic last_clock;
  real  overdrive;
  logic decision;
  real  delay;

  initial begin
    strobe_count = 0;
    last_clock   = 1'b0;
  end

  // The SR latch keeps its old state when the decision is still open as
  // comp_clk falls, so comp is read as the latch leaves it.
  task automatic settle(input int strobe, input logic value, input real wait_ns);
    /* verilator lint_off ZERODLY */
    #(wait_ns);
    /* verilator lint_on ZERODLY */
    if (strobe == strobe_count && comp_clk === 1'b1)
      comp = value;
  endtask

  always @(comp_clk) begin
    if (last_clock === 1'b0 && comp_clk === 1'b1) begin
      overdrive = top_difference() - comparator_offset_v;
      if (noise_on)
        overdrive += comparator_noise_v * gaussian(COMPARATOR_STREAM);
      decision = overdrive > 0.0;
      delay    = decision_delay(overdrive);
      strobe_count++;
      if (delay < LONGEST_WAIT)
        fork
          settle(strobe_count, decision, delay);
        join_none
    end
    last_clock = comp_clk;
  end

endmodule

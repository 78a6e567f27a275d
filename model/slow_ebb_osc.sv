// Real-number model of the analog top slow_ebb_osc
`timescale 1ns/1ps

module slow_ebb_osc (
  input  logic       en,
  input  logic       range_1k,
  input  logic [9:0] bank,
  output logic       clk_out,
  output logic       ready,
  output logic       range_q
);

  localparam int FALL = 0;
  localparam int RISE = 1;
  localparam int BITS = $bits(bank);
  localparam real LN2 = 0.6931471805599453;
  localparam int RANGES = 2;

  // One parameter set a range, 0 for 10 kHz (+osc_params) and 1 for 1 kHz (+osc_params_1k)
  real    vdd [RANGES];
  real    ready_us [RANGES];
  real    delay_us [RANGES];
  real    offset_mv [RANGES];
  real    noise_uv [RANGES];
  real    r_mohm [RANGES][2];
  real    cpar_ff [RANGES][2];
  real    c0_ff [RANGES][2];
  real    w_ff [RANGES][2][BITS];
  bit     given [RANGES];
  integer seed;

  // the set in use, by the latched range
  int     active = 0;

  logic loaded = 1'b0;

  // Branch equations
  function automatic real cd_ff(int branch, logic [BITS-1:0] code);
    real total;
    total = c0_ff[active][branch];
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      if (code[bit_index]) total += w_ff[active][branch][bit_index];
    return total;
  endfunction

  function automatic real tau_us(int branch, logic [BITS-1:0] code);
    // Mohm times fF is ns
    return r_mohm[active][branch] * (cd_ff(branch, code) + cpar_ff[active][branch]) / 1000.0;
  endfunction

  function automatic real slope_v_per_us(int branch, logic [BITS-1:0] code);
    return vdd[active] / (2.0 * tau_us(branch, code));
  endfunction

  // The offset lengthens the falling half and shortens the rising one.
  function automatic real half_us(int branch, logic [BITS-1:0] code, real noise_v);
    real offset_v;
    offset_v = offset_mv[active] / 1000.0;
    if (branch == FALL)
      return tau_us(FALL, code) * LN2 + delay_us[active] + (offset_v + noise_v) / slope_v_per_us(FALL, code);
    else
      return tau_us(RISE, code) * LN2 + delay_us[active] - (offset_v - noise_v) / slope_v_per_us(RISE, code);
  endfunction

  function automatic real period_us(logic [BITS-1:0] code);
    return half_us(FALL, code, 0.0) + half_us(RISE, code, 0.0);
  endfunction

  function automatic real draw_noise_v();
    // $dist_normal returns an integer, so draw in millionths of one sigma
    return noise_uv[active] * 1.0e-6 * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Parameter file
  localparam int KEYS = 6 + 2 * (3 + BITS);

  string key_name [KEYS];
  real   key_value [KEYS];
  bit    key_seen [KEYS];

  function automatic void list_keys();
    int index;
    string branch_name;
    key_name[0] = "vdd";
    key_name[1] = "ready_us";
    key_name[2] = "delay_us";
    key_name[3] = "offset_mv";
    key_name[4] = "noise_uv";
    key_name[5] = "seed";
    index = 6;
    for (int branch = FALL; branch <= RISE; branch++) begin
      branch_name = branch == FALL ? "fall" : "rise";
      key_name[index++] = {branch_name, "_r_mohm"};
      key_name[index++] = {branch_name, "_cpar_ff"};
      key_name[index++] = {branch_name, "_c0_ff"};
      for (int bit_index = 0; bit_index < BITS; bit_index++)
        key_name[index++] = $sformatf("%s_w%0d_ff", branch_name, bit_index);
    end
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Icarus reads "." or "1.5x" as a number, so the token is checked here first.
  function automatic bit is_number(string text, bit integer_only);
    int position;
    int digits;
    position = 0;
    digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (integer_only) return digits > 0 && position == text.len();
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  task automatic read_params(string path, int range_index);
    string line;
    string name;
    string field;
    string extra;
    integer file;
    integer line_number;
    integer fields;
    integer found;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "slow_ebb_osc: cannot open parameter file %s", path);

    list_keys();
    foreach (key_seen[index]) key_seen[index] = 0;
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "#") begin
          line = line.substr(0, position - 1);
          break;
        end
      fields = $sscanf(line, "%s %s %s", name, field, extra);
      if (fields <= 0) continue;
      if (fields != 2)
        $fatal(1, "slow_ebb_osc: %s line %0d: expected 'name value'", path, line_number);

      found = -1;
      foreach (key_name[index]) if (key_name[index] == name) found = index;
      if (found < 0) $fatal(1, "slow_ebb_osc: %s line %0d: unknown key %s", path, line_number, name);
      if (key_seen[found]) $fatal(1, "slow_ebb_osc: %s line %0d: %s given twice", path, line_number, name);
      if (!is_number(field, name == "seed"))
        $fatal(1, "slow_ebb_osc: %s line %0d: bad number '%s' for %s", path, line_number, field, name);
      void'($sscanf(field, "%f", value));
      key_value[found] = value;
      key_seen[found] = 1;
    end
    $fclose(file);

    foreach (key_name[index])
      if (!key_seen[index]) $fatal(1, "slow_ebb_osc: %s: key %s is missing", path, key_name[index]);

    vdd[range_index] = key_value[0];
    ready_us[range_index] = key_value[1];
    delay_us[range_index] = key_value[2];
    offset_mv[range_index] = key_value[3];
    noise_uv[range_index] = key_value[4];
    seed = integer'(key_value[5]);
    for (int branch = FALL; branch <= RISE; branch++) begin
      found = 6 + branch * (3 + BITS);
      r_mohm[range_index][branch] = key_value[found];
      cpar_ff[range_index][branch] = key_value[found + 1];
      c0_ff[range_index][branch] = key_value[found + 2];
      for (int bit_index = 0; bit_index < BITS; bit_index++)
        w_ff[range_index][branch][bit_index] = key_value[found + 3 + bit_index];
    end
    given[range_index] = 1;

    if (vdd[range_index] <= 0.0 || ready_us[range_index] < 0.0 || delay_us[range_index] < 0.0
        || noise_uv[range_index] < 0.0)
      $fatal(1, "slow_ebb_osc: %s: vdd must be positive, ready_us, delay_us and noise_uv not negative", path);
    for (int branch = FALL; branch <= RISE; branch++)
      if (r_mohm[range_index][branch] <= 0.0 || c0_ff[range_index][branch] + cpar_ff[range_index][branch] <= 0.0)
        $fatal(1, "slow_ebb_osc: %s: Rd and Cd of both branches must be positive", path);
  endtask

  task automatic read_sets();
    string path;
    if ($value$plusargs("osc_params=%s", path)) read_params(path, 0);
    if ($value$plusargs("osc_params_1k=%s", path)) read_params(path, 1);
    if (!given[0] && !given[1])
      $fatal(1, "slow_ebb_osc: no parameter file, give +osc_params=PATH (10 kHz) or +osc_params_1k=PATH (1 kHz)");
    void'($value$plusargs("seed=%d", seed));
  endtask

  // Nonblocking, so that logic waiting on a falling ready sees the edge at time 0
  initial begin
    clk_out <= 1'b0;
    ready <= 1'b0;
    read_sets();
    loaded = 1'b1;
  end

  // Range latch, transparent while en or ready is low
  always @* if (en !== 1'b1 || ready !== 1'b1) range_q = range_1k;

  task automatic choose_set(string when);
    if ($isunknown(range_q)) $fatal(1, "slow_ebb_osc: the latched range is %b %s", range_q, when);
    active = range_q;
    if (!given[active])
      $fatal(1, "slow_ebb_osc: the %s range runs with no parameter set, give %s=PATH",
             active ? "1 kHz" : "10 kHz", active ? "+osc_params_1k" : "+osc_params");
  endtask

  // Enable
  always @(en) begin
    if (en !== 1'b1) begin
      disable run;
      ready = 1'b0;
      clk_out = 1'b0;
    end
  end

  // Oscillation, bank sampled at the start of each half
  always begin
    wait (loaded && en === 1'b1);
    begin : run
      real half;
      // The bias is the same block in both ranges, so ready_us comes from the range at enable.
      choose_set("at enable");
      #(ready_us[active] * 1000.0) ready = 1'b1;
      choose_set("as ready rises");
      forever begin
        if ($isunknown(bank)) $fatal(1, "slow_ebb_osc: bank is %b at %t", bank, $realtime);
        half = half_us(FALL, bank, draw_noise_v());
        if (half <= 0.0) $fatal(1, "slow_ebb_osc: falling half of %g us at bank %0d", half, bank);
        clk_out = 1'b1;
        #(half * 1000.0);

        if ($isunknown(bank)) $fatal(1, "slow_ebb_osc: bank is %b at %t", bank, $realtime);
        half = half_us(RISE, bank, draw_noise_v());
        if (half <= 0.0) $fatal(1, "slow_ebb_osc: rising half of %g us at bank %0d", half, bank);
        clk_out = 1'b0;
        #(half * 1000.0);
      end
    end
    wait (en !== 1'b1);
  end

endmodule

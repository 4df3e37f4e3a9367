// Real-number model of the resonator loop, one loop clock per rising clk.
module loop_model (
  input  logic       clk, rst_n,
  input  real        u,                  // input in units of full scale
  input  logic       test, kick, clear,
  input  logic [5:0] g_code,
  input  logic [3:0] c2_code,
  input  logic [5:0] a2_code,            // bit 5 set = negative, a2 = A2/8
  output logic [3:0] d,                  // thermometer code, d[2] is the middle comparator
  output real        x1, x2, y           // x1 at the end of p2, x2, summer output, in FS
);

  // PARAMETERS
  localparam int COUNT = 37;
  string names [COUNT] = '{
    "c1", "dac0", "dac1", "dac2", "dac3",
    "g0", "g1", "g2", "g3", "g4", "g5", "g_scale_normal", "g_scale_test",
    "c2_0", "c2_1", "c2_2", "c2_3",
    "a1", "a2_0", "a2_1", "a2_2", "a2_3", "a2_4",
    "threshold0", "threshold1", "threshold2", "threshold3", "threshold2_test",
    "l1", "l1_test", "l2", "e1_normal", "e1_test",
    "x1_swing", "x2_swing", "n1_rms", "n2_rms"
  };
  real value [COUNT];
  bit  found [COUNT];

  function automatic real p(input string name);
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name) return value[i];
    $fatal(1, "loop_model: no parameter %s", name);
    return 0.0;
  endfunction

  initial begin
    string path, key;
    int file, status;
    real number;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "loop_model: no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "loop_model: cannot open %s", path);
    while (!$feof(file)) begin
      status = $fscanf(file, "%s %f\n", key, number);
      if (status != 2) begin
        if ($feof(file) && status <= 0) break;
        $fatal(1, "loop_model: unreadable line in %s", path);
      end
      for (int i = 0; i < COUNT; i++)
        if (names[i] == key) begin
          value[i] = number;
          found[i] = 1'b1;
        end
    end
    $fclose(file);
    for (int i = 0; i < COUNT; i++)
      if (!found[i]) $fatal(1, "loop_model: %s has no %s", path, names[i]);
  end

  // NOISE
  // xorshift64 and Box-Muller, seeded by +seed=N so that every run repeats.
  longint unsigned state = 64'h9E3779B97F4A7C15;
  initial begin
    longint unsigned seed;
    if ($value$plusargs("seed=%d", seed)) state = state ^ (seed * 64'hBF58476D1CE4E5B9);
    if (state == 0) state = 64'h1;
  end

  function automatic real uniform();
    state = state ^ (state << 13);
    state = state ^ (state >> 7);
    state = state ^ (state << 17);
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real r1, r2;
    r1 = uniform();
    r2 = uniform();
    return $sqrt(-2.0 * $ln(r1)) * $cos(6.283185307179586 * r2);
  endfunction

  function automatic real clip(input real x, input real limit);
    if (x > limit) return limit;
    if (x < -limit) return -limit;
    return x;
  endfunction

  // NAMED TERMS
  real c1, a1, l1_normal, l1_test, l2, e1_normal, e1_test, x1_swing, x2_swing, n1_rms, n2_rms;
  real g_scale_normal, g_scale_test, threshold2_test;
  real dac [4];
  real g_bit [6];
  real c2_bit [4];
  real a2_bit [5];
  real threshold [4];

  initial begin
    #0;
    c1 = p("c1");
    a1 = p("a1");
    l1_normal = p("l1");
    l1_test = p("l1_test");
    l2 = p("l2");
    e1_normal = p("e1_normal");
    e1_test = p("e1_test");
    x1_swing = p("x1_swing");
    x2_swing = p("x2_swing");
    n1_rms = p("n1_rms");
    n2_rms = p("n2_rms");
    g_scale_normal = p("g_scale_normal");
    g_scale_test = p("g_scale_test");
    threshold2_test = p("threshold2_test");
    for (int k = 0; k < 4; k++) dac[k] = p($sformatf("dac%0d", k));
    for (int k = 0; k < 6; k++) g_bit[k] = p($sformatf("g%0d", k));
    for (int k = 0; k < 4; k++) c2_bit[k] = p($sformatf("c2_%0d", k));
    for (int k = 0; k < 5; k++) a2_bit[k] = p($sformatf("a2_%0d", k));
    for (int k = 0; k < 4; k++) threshold[k] = p($sformatf("threshold%0d", k));
  end

  // STATE
  real x1_held;                        // x1 after the late charge of p1
  real x1_sampled;                     // x1 at the end of p2
  real x2_held;

  always @(posedge clk or negedge rst_n) begin
    real g, c2, a2, l1, e1, dac_level, step, sum, noise1, next_sampled;
    real level [4];
    logic [3:0] code;
    if (!rst_n) begin
      x1_held <= 0.0;
      x1_sampled <= 0.0;
      x2_held <= 0.0;
      d <= 4'b0011;
      y <= 0.0;
    end else begin
      // CODED RATIOS
      g = 0.0;
      for (int k = 0; k < 6; k++)
        if (g_code[k]) g += g_bit[k];
      g *= test ? g_scale_test : g_scale_normal;
      c2 = 0.0;
      for (int k = 0; k < 4; k++)
        if (c2_code[k]) c2 += c2_bit[k];
      a2 = 0.0;
      for (int k = 0; k < 5; k++)
        if (a2_code[k]) a2 += a2_bit[k];
      if (a2_code[5]) a2 = -a2;

      // SUMMER AND QUANTIZER
      // The a2 bank idles and the input branch holds vcm under TEST, and
      // comparator 2 is re-referenced to zero.
      if (test) sum = a1 * x1_held;
      else sum = u + a1 * x1_held + a2 * x2_held;
      level = threshold;
      if (test) level[2] = threshold2_test;
      for (int k = 0; k < 4; k++) code[k] = sum > level[k];

      // DAC
      // Each unit adds its ratio when its comparator is high and takes it
      // away when low. KICK drives units 3 to 1 high and unit 0 low for one
      // p2, and TEST otherwise holds every bottom plate on vcm.
      dac_level = 0.0;
      if (test) begin
        if (kick) dac_level = dac[3] + dac[2] + dac[1] - dac[0];
      end else begin
        for (int k = 0; k < 4; k++) dac_level += code[k] ? dac[k] : -dac[k];
      end

      // RESONATOR
      l1 = test ? l1_test : l1_normal;
      e1 = test ? e1_test : e1_normal;
      step = (test ? 0.0 : c1 * u) - dac_level - g * x2_held;
      noise1 = n1_rms * gaussian();
      next_sampled = clip(l1 * x1_held + (1.0 - e1) * step + noise1, x1_swing);
      x1_sampled <= next_sampled;
      x1_held <= clip(next_sampled + e1 * step, x1_swing);
      x2_held <= clip(l2 * x2_held + c2 * next_sampled + n2_rms * gaussian(), x2_swing);
      if (clear) begin
        x1_sampled <= 0.0;
        x1_held <= 0.0;
        x2_held <= 0.0;
      end
      d <= code;
      y <= sum;
    end
  end

  assign x1 = x1_sampled;
  assign x2 = x2_held;

endmodule

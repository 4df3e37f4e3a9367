// Loop model with the calibrator, driven from plusargs and written to a text file.
module model_top;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real  u = 0.0;

  // RUN SETTINGS
  string mode, out_path;
  int clocks, g_set, c2_set, a2_set, target, tone_bin;
  real amplitude;

  // PINS
  logic       test_pin, kick_pin, clear_pin, start;
  logic [5:0] g_pin, a2_pin;
  logic [3:0] c2_pin, d;
  real        x1, x2, y;

  // CALIBRATOR
  logic       cal_test, cal_kick, cal_clear, cal_done, cal_error;
  logic [5:0] cal_g, cal_a2;
  logic       run_test, run_kick, run_clear;
  logic       calibrating;

  calibrator calibrator (
    .clk, .rst_n, .start, .d2(d[2]), .c2(c2_pin), .target(12'(target)),
    .test(cal_test), .kick(cal_kick), .clear(cal_clear),
    .g(cal_g), .a2(cal_a2), .done(cal_done), .error(cal_error)
  );

  assign test_pin = calibrating ? cal_test : run_test;
  assign kick_pin = calibrating ? cal_kick : run_kick;
  assign clear_pin = calibrating ? cal_clear : run_clear;
  assign g_pin = calibrating ? cal_g : 6'(g_set);
  assign a2_pin = calibrating ? cal_a2 : 6'(a2_set);
  assign c2_pin = 4'(c2_set);

  loop_model loop (
    .clk, .rst_n, .u, .test(test_pin), .kick(kick_pin), .clear(clear_pin),
    .g_code(g_pin), .c2_code(c2_pin), .a2_code(a2_pin), .d, .x1, .x2, .y
  );

  always #10 clk = ~clk;

  function automatic int plusarg_int(input string name, input int fallback);
    int value;
    if ($value$plusargs({name, "=%d"}, value)) return value;
    return fallback;
  endfunction

  initial begin
    int file, limit;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_top: no +mode");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_top: no +out");
    clocks = plusarg_int("clocks", 1024);
    g_set = plusarg_int("g", 49);
    c2_set = plusarg_int("c2", 2);
    a2_set = plusarg_int("a2", 20);
    target = plusarg_int("target", 0);
    tone_bin = plusarg_int("bin", 0);
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    calibrating = mode == "calibrate";
    run_test = 1'b0;
    run_kick = 1'b0;
    run_clear = 1'b0;
    start = 1'b0;
    file = $fopen(out_path, "w");
    if (file == 0) $fatal(1, "model_top: cannot write %s", out_path);

    // Reset over two clocks, inputs change at the falling edge.
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    if (mode == "loop") begin
      // SPECTRUM RUN
      for (int n = 0; n < clocks; n++) begin
        u = amplitude * $sin(6.283185307179586 * real'(tone_bin) * real'(n) / real'(clocks));
        @(posedge clk);
        #1 $fwrite(file, "%0d %.9g %.9g\n", 32'(d[0]) + 32'(d[1]) + 32'(d[2]) + 32'(d[3]), x1, x2);
      end
    end else if (mode == "ring") begin
      // TEST-MODE RING
      // CLEAR for 4 clocks and KICK for 1, as the calibrator does, then x1
      // at the end of each p2 and D[2].
      run_test = 1'b1;
      run_clear = 1'b1;
      repeat (4) @(negedge clk);
      run_clear = 1'b0;
      run_kick = 1'b1;
      @(negedge clk);
      run_kick = 1'b0;
      for (int n = 0; n < clocks; n++) begin
        @(posedge clk);
        #1 $fwrite(file, "%0d %.9g %.9g\n", 32'(d[2]), x1, x2);
      end
    end else if (mode == "calibrate") begin
      // CALIBRATION
      @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      limit = clocks;
      while (!cal_done && !cal_error && limit > 0) begin
        @(negedge clk);
        limit--;
      end
      // the calibrator may raise ERROR and still finish its sequence
      repeat (16) @(negedge clk);
      $fwrite(file, "g %0d\na2 %0d\ndone %0d\nerror %0d\nclocks %0d\n",
              cal_g, cal_a2, cal_done, cal_error, clocks - limit);
    end else begin
      $fatal(1, "model_top: unknown mode %s", mode);
    end
    $fclose(file);
    $finish;
  end

endmodule

// Calibrator testbench around the loop model, one case a run.
module calibrator_tb;

  // CASE
  int   target_code, band, dead_first, dead_count, dead_clock, reset_clock, limit, square;
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;

  initial begin
    if (!$value$plusargs("target=%d", target_code)) $fatal(1, "no +target");
    if (!$value$plusargs("c2=%d", band)) $fatal(1, "no +c2");
    if (!$value$plusargs("dead_first=%d", dead_first)) dead_first = -1;
    if (!$value$plusargs("dead_count=%d", dead_count)) dead_count = 0;
    if (!$value$plusargs("dead_clock=%d", dead_clock)) dead_clock = 300;
    if (!$value$plusargs("reset_clock=%d", reset_clock)) reset_clock = -1;
    if (!$value$plusargs("limit=%d", limit)) limit = 20000;
    if (!$value$plusargs("square=%d", square)) square = 0;
  end

  always #10 clk = ~clk;

  // DEVICES
  logic [11:0] target;
  logic [3:0]  c2, d;
  logic        test, kick, clear, done, error, d2;
  logic [5:0]  g, a2;
  real         x1, x2, y;

  assign target = 12'(target_code);
  assign c2     = 4'(band);

  calibrator dut (
    .clk, .rst_n, .start, .d2, .c2, .target, .test, .kick, .clear, .g, .a2, .done, .error
  );

  loop_model loop (
    .clk, .rst_n, .u(0.0), .test, .kick, .clear, .g_code(g), .c2_code(c2), .a2_code(a2),
    .d, .x1, .x2, .y
  );

  // DEAD RING
  // D[2] freezes a set time after the kick of the chosen measurements, as a ring that dies
  // under the comparator offset would. With +square=H the chosen measurements see a square
  // wave of half period H clocks from the kick instead, so that the clock of the last sign
  // change is known exactly.
  int   kicks = 0, since_kick = 0;
  logic frozen, frozen_value, square_value;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      kicks      <= 0;
      since_kick <= 0;
    end else if (kick) begin
      kicks      <= kicks + 1;
      since_kick <= 0;
    end else begin
      since_kick <= since_kick + 1;
    end
    if (since_kick == dead_clock) frozen_value <= d2;
  end

  assign frozen       = kicks > dead_first && kicks <= dead_first + dead_count;
  assign square_value = square > 0 ? 1'((since_kick / square) % 2) : 1'b0;
  always_comb begin
    if (frozen && since_kick > dead_clock) d2 = frozen_value;
    else if (frozen && square > 0) d2 = square_value;
    else d2 = d[2];
  end

  // PROTOCOL CHECKS
  int   faults = 0, clock = 0, clear_run = 0, kick_run = 0, last_kick = -100000;
  int   started = -1, finished = -1;
  logic [5:0] trial_code;

  task automatic fault(input string what);
    faults++;
    $display("protocol fault at clock %0d: %s", clock, what);
  endtask

  always_ff @(posedge clk) begin
    clock     <= clock + 1;
    clear_run <= clear ? clear_run + 1 : 0;
    kick_run  <= kick ? kick_run + 1 : 0;

    if (!rst_n) begin
      last_kick <= -100000;
      if (test || kick || clear || g != 0 || a2 != 0 || done || error) fault("outputs not cleared in reset");
    end else begin
      if (kick && kick_run != 0) fault("kick longer than one clock");
      if (kick && clear) fault("kick during clear");
      if (kick && clear_run != 4) fault($sformatf("kick after %0d clear clocks", clear_run));
      if (kick && !test) fault("kick outside test mode");
      if (kick && (g == 0)) fault("measurement at G = 0");
      if (kick && started >= 0 && clock - started < 128 + 4) fault("kick before the settling wait");
      if (kick && clock - last_kick < 1024 + 4 + 4 + 1) fault("kick inside the previous window");
      if (kick) begin
        last_kick  <= clock;
        trial_code <= g;
        $display("trial %0d g=%0d", kicks, g);
      end
      if (!kick && !clear && clock - last_kick <= 1024 + 4 && g != trial_code && finished < 0)
        fault("g moved during a measurement");
      if (done && error) fault("done and error together");
      if (finished >= 0 && !(done || error)) fault("done or error dropped");
      if ((done || error) && (test || kick || clear)) fault("test, kick or clear after the end");
      if (started >= 0 && clock > started + 1 && finished < 0 && !(done || error) && !test)
        fault("test released early");
    end

    if (rst_n && (done || error) && finished < 0) finished <= clock;
  end

  // MEASUREMENTS
  always_ff @(posedge clk)
    if (dut.state.name() == "JUDGE")
      $display("measure g=%0d count=%0d lead=%0d since=%0d reading=%0d", g, dut.count, dut.lead, dut.since,
               dut.reading);

  // STIMULUS
  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    start = 1'b1;
    started = clock;
    @(negedge clk);
    start = 1'b0;

    if (reset_clock >= 0) begin
      wait (clock >= started + reset_clock);
      @(negedge clk);
      rst_n = 1'b0;
      started = -1;
      repeat (5) @(negedge clk);
      if (test || kick || clear || g != 0 || a2 != 0 || done || error) fault("outputs not cleared in reset");
      rst_n = 1'b1;
      @(negedge clk);
      $display("reset released");
      start = 1'b1;
      started = clock;
      @(negedge clk);
      start = 1'b0;
    end

    wait (done || error || clock >= started + limit);
    repeat (8) @(negedge clk);
    $display("result done=%0d error=%0d g=%0d a2=%0d kicks=%0d clocks=%0d faults=%0d",
             done, error, g, a2[5] ? -int'(a2[4:0]) : int'(a2[4:0]), kicks,
             finished - started, faults);
    $finish;
  end

endmodule

// Reset test of the calibrator for Icarus: every output must be known once reset is asserted.
`timescale 1ns / 1ps
module reset_tb;

  logic        clk = 1'b0, rst_n = 1'b1, start = 1'bx, d2 = 1'bx;
  logic [3:0]  c2 = 4'bx;
  logic [11:0] target = 12'bx;
  logic        test, kick, clear, done, error;
  logic [5:0]  g, a2;

  calibrator dut (
    .clk, .rst_n, .start, .d2, .c2, .target, .test, .kick, .clear, .g, .a2, .done, .error
  );

  always #10 clk = ~clk;

  // CHECKS
  // Each output bit that is ever unknown after the first reset is counted once.
  logic [16:0] outputs, unknown = '0;
  logic        armed = 1'b0;
  int          checks = 0;

  assign outputs = {test, kick, clear, g, a2, done, error};

  task automatic check();
    if (armed) begin
      checks++;
      for (int k = 0; k < 17; k++)
        if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown[k] = 1'b1;
    end
  endtask

  always @(negedge clk) check();

  // RING STAND-IN
  // A square wave near 5 MHz is enough to walk the search through every state.
  int phase = 0;
  logic ringing = 1'b0;
  always @(posedge clk) begin
    phase <= phase == 4 ? 0 : phase + 1;
    if (ringing && phase == 4) d2 <= ~d2;
  end

  task automatic run_to_end(input int limit);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    for (int n = 0; n < limit && !(done === 1'b1 || error === 1'b1); n++) @(negedge clk);
  endtask

  // SEQUENCE
  initial begin
    // reset with every input unknown
    #3 rst_n = 1'b0;
    #1 armed = 1'b1;
    check();
    repeat (4) @(negedge clk);

    // release and calibrate
    start  = 1'b0;
    c2     = 4'd2;
    target = 12'd411;
    d2     = 1'b0;
    ringing = 1'b1;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    run_to_end(12000);
    if (done !== 1'b1 && error !== 1'b1) $display("sequence fault: first run did not finish");

    // reset in the middle of a search, inputs unknown again
    rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    run_to_end(3000);
    if (done === 1'b1 || error === 1'b1 || test !== 1'b1)
      $display("sequence fault: second run is not searching");
    start  = 1'bx;
    d2     = 1'bx;
    ringing = 1'b0;
    rst_n  = 1'b0;
    #1 check();
    repeat (4) @(negedge clk);
    start  = 1'b0;
    d2     = 1'b0;
    ringing = 1'b1;
    rst_n  = 1'b1;
    repeat (3) @(negedge clk);
    run_to_end(12000);
    if (done !== 1'b1 && error !== 1'b1) $display("sequence fault: third run did not finish");

    $display("checks = %0d", checks);
    $display("finished = %0d", done === 1'b1 || error === 1'b1);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule

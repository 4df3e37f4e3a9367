// Start-up calibrator that tunes the resonator's g code to a target ring count.
module calibrator (
  input  logic        clk, rst_n, start,
  input  logic        d2,          // middle comparator, D[2]
  input  logic [3:0]  c2,          // static band code C2
  input  logic [11:0] target,      // wanted ring count over 1024 clocks, in half counts
  output logic        test, kick, clear,
  output logic [5:0]  g,           // G, g = G/32
  output logic [5:0]  a2,          // A2 sign and magnitude, bit 5 set = negative, a2 = A2/8
  output logic        done, error
);

  // SEQUENCE
  localparam int SETTLE_CLOCKS = 128;
  localparam int CLEAR_CLOCKS  = 4;
  localparam int WAIT_CLOCKS   = 4;
  localparam int WINDOW_CLOCKS = 1024;
  localparam int DEAD_CLOCKS   = 32;

  typedef enum logic [3:0] {
    IDLE, SETTLE, CLEARING, KICKING, WAITING, COUNTING, READING, JUDGE, CHOOSE, FINISH, PASSED, FAILED
  } state_t;

  state_t      state;
  logic [9:0]  timer;
  logic [5:0]  probe;          // g bit under trial, one-hot
  logic [5:0]  kept;
  logic        d2_last;
  logic [10:0] count;          // sign changes in the window
  logic [4:0]  lead;           // clocks before the first sign change, stops at 31
  logic [5:0]  since;          // clocks since the last sign change, stops at 32
  logic        retried;
  logic        failing;
  logic [12:0] reading;        // count resolved to a quarter
  logic [12:0] low_measure;    // last kept trial, which is G, in quarter counts
  logic [12:0] high_measure;   // last rejected trial, which is G + 1

  // A2 TABLE
  // Entry k holds 256/C2, so that A2 = (k - G)/4 = 8 (1/c2 - g) rounded. Near 10 MHz
  // (C2 = 5 and 6) it holds 264/C2 instead, which leaves a real NTF pole between 0 and
  // -0.08 and keeps A2 at -4 from G = 59 to 62, where the model's SNDR at 10 MHz was best.
  function automatic logic [8:0] a2_offset(input logic [3:0] band);
    case (band)
      4'd1:    a2_offset = 9'd256;
      4'd2:    a2_offset = 9'd128;
      4'd3:    a2_offset = 9'd85;
      4'd4:    a2_offset = 9'd64;
      4'd5:    a2_offset = 9'd53;
      4'd6:    a2_offset = 9'd44;
      4'd7:    a2_offset = 9'd37;
      4'd8:    a2_offset = 9'd32;
      4'd9:    a2_offset = 9'd28;
      4'd10:   a2_offset = 9'd26;
      4'd11:   a2_offset = 9'd23;
      4'd12:   a2_offset = 9'd21;
      4'd13:   a2_offset = 9'd20;
      4'd14:   a2_offset = 9'd18;
      4'd15:   a2_offset = 9'd17;
      default: a2_offset = 9'd0;
    endcase
  endfunction

  logic signed [10:0] a2_quarters;
  logic signed [8:0]  a2_value;
  logic [5:0]         a2_code;

  always_comb begin
    a2_quarters = $signed({2'b00, a2_offset(c2)}) - $signed({5'b00000, g}) + 11'sd2;
    a2_value    = 9'(a2_quarters >>> 2);
    if (a2_value > 9'sd31)
      a2_code = 6'd31;
    else if (a2_value < 0)
      a2_code = {1'b1, 5'(-a2_value)};
    else
      a2_code = {1'b0, 5'(a2_value)};
  end

  // MEASURE
  // The count is resolved to a quarter from the clocks before its first and after its
  // last sign change, which add (lead + since + 1) N/1024 half periods to the N - 1 that
  // lie between them. This needs no second window, which a decaying 10 MHz ring might not
  // survive, and the reading follows the ring's frequency rather than where the kick left
  // its phase at the window's start, which a comparator offset moves by a whole count.
  // Bits are kept on this reading too, so that the final choice always has the target
  // between G and G + 1.
  logic [16:0] phase_product;
  logic [12:0] measure;
  logic        dead, keep;

  assign phase_product = {11'd0, 6'(lead) + 6'(since[4:0]) + 6'd1} * {6'd0, count};
  assign measure       = {count - 11'd1, 2'b00} + 13'(phase_product[16:8]);
  assign dead          = since[5];
  assign keep          = reading <= {target, 1'b0};

  // CONTROL
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      probe        <= '0;
      kept         <= '0;
      d2_last      <= 1'b0;
      count        <= '0;
      lead         <= '0;
      since        <= '0;
      retried      <= 1'b0;
      failing      <= 1'b0;
      reading      <= '0;
      low_measure  <= '0;
      high_measure <= '0;
      test         <= 1'b0;
      kick         <= 1'b0;
      clear        <= 1'b0;
      g            <= '0;
      a2           <= '0;
      done         <= 1'b0;
      error        <= 1'b0;
    end else begin
      d2_last <= d2;
      timer   <= timer + 10'd1;

      case (state)
        IDLE:
          if (start) begin
            state <= SETTLE;
            timer <= '0;
            test  <= 1'b1;
            probe <= 6'b100000;
            g     <= 6'b100000;
          end

        SETTLE:
          if (timer == 10'(SETTLE_CLOCKS - 1)) begin
            state <= CLEARING;
            timer <= '0;
            clear <= 1'b1;
          end

        CLEARING:
          if (timer == 10'(CLEAR_CLOCKS - 1)) begin
            state <= KICKING;
            clear <= 1'b0;
            kick  <= 1'b1;
          end

        KICKING: begin
          state <= WAITING;
          timer <= '0;
          kick  <= 1'b0;
        end

        WAITING:
          if (timer == 10'(WAIT_CLOCKS - 1)) begin
            state <= COUNTING;
            timer <= '0;
            count <= '0;
            lead  <= '0;
            since <= '0;
          end

        COUNTING: begin
          if (d2 != d2_last) begin
            count <= count + 11'd1;
            since <= '0;
          end else begin
            if (count == 11'd0 && lead != 5'd31)
              lead <= lead + 5'd1;
            if (since != 6'(DEAD_CLOCKS))
              since <= since + 6'd1;
          end
          if (timer == 10'(WINDOW_CLOCKS - 1))
            state <= READING;
        end

        // The product takes a clock of its own to keep the slow corner's setup slack.
        READING: begin
          state   <= JUDGE;
          reading <= measure;
        end

        // Bit decision, or one repeat of a dead ring
        JUDGE: begin
          timer <= '0;
          if (dead) begin
            if (retried) begin
              state   <= FINISH;
              failing <= 1'b1;
              clear   <= 1'b1;
              g       <= (kept == 6'd0) ? 6'd1 : kept;  // G = 0 would not ring
            end else begin
              state   <= CLEARING;
              retried <= 1'b1;
              clear   <= 1'b1;
            end
          end else begin
            retried <= 1'b0;
            if (keep) begin
              kept        <= kept | probe;
              low_measure <= reading;
            end else begin
              high_measure <= reading;
            end
            if (probe[0]) begin
              state <= CHOOSE;
            end else begin
              state <= CLEARING;
              clear <= 1'b1;
              probe <= probe >> 1;
              g     <= (keep ? (kept | probe) : kept) | (probe >> 1);
            end
          end
        end

        // G against G + 1
        // With every bit kept there is no G + 1. G = 63 stays, and ERROR is raised when the
        // target lies more than three counts (73 kHz) above its reading, beyond the 75 kHz
        // that the notch may miss by; a count is fs/2048 at every band. With no bit kept,
        // G = 0 would not ring, so G = 1 is set with ERROR.
        CHOOSE: begin
          state <= FINISH;
          timer <= '0;
          clear <= 1'b1;
          if (kept == 6'd63) begin
            g       <= kept;
            failing <= 14'(low_measure) + 14'd12 < {1'b0, target, 1'b0};
          end else if (kept == 6'd0) begin
            g       <= 6'd1;
            failing <= 1'b1;
          end else if (14'(low_measure) + 14'(high_measure) < {target, 2'b00}) begin
            g <= kept + 6'd1;
          end else begin
            g <= kept;
          end
        end

        FINISH: begin
          a2 <= a2_code;
          if (timer == 10'(CLEAR_CLOCKS - 1)) begin
            if (failing)
              state <= FAILED;
            else
              state <= PASSED;
            clear <= 1'b0;
            test  <= 1'b0;
            done  <= !failing;
            error <= failing;
          end
        end

        default: ;
      endcase
    end
  end

endmodule

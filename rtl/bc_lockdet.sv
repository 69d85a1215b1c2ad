// ============================================================================
// bc_lockdet.sv : lock and loss-of-lock detector
// ============================================================================

module bc_lockdet (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fb,

  // loop
  input  logic        active,
  input  logic        early,
  input  logic [16:0] level,

  // settings
  input  logic [7:0]  spread_band,
  input  logic [3:0]  imbalance_limit,
  input  logic [1:0]  imbalance_block,
  input  logic [1:0]  rail_guard,

  output logic [7:0]  wraps,
  output logic        lock,
  output logic        lock_lost,
  output logic        lock_block_held
);

  localparam int unsigned WINDOW_CYCLES = 64;
  localparam int unsigned LOCK_WINDOWS  = 4;

  // Largest decision sum over the four lock windows. A loop that still slews
  // with 20 early and 44 late decisions a window sums to 96. In the model at
  // ss (the plant fitted by the model bench at ss on commit aa301c7) the
  // locked loop's own 256-cycle sums have a median of 96 in seed 1's long
  // run, so the limit cannot sit above the noise. Over the cold starts of
  // seeds 1 to 4 and the long runs of seeds 1 and 2, 64 lengthened the mean
  // lock time by 1.2 us at ss and 0.5 us at tt with no false loss, and 48
  // took the worst at tt to 19.2 us.
  localparam logic [8:0]  BALANCE_LIMIT = 9'd64;

  // ---------------------------------------------------------------------------
  // Wrap counter and its capture
  // ---------------------------------------------------------------------------
  logic [7:0] wrap_count;

  // The wrap counter's clock is stopped in reset, so only an asynchronous
  // clear can start it from zero.
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n)
      wrap_count <= '0;
    else
      wrap_count <= wrap_count + 8'd1;
  end
  /* verilator lint_on SYNCASYNCNET */

  // In lock fb rises on ref's rising edge, so the count is captured on ref's
  // falling edge, half a period from any change. The path on to the rising
  // edge is a half-cycle path in the flow's constraints.
  always_ff @(negedge clk) begin
    if (!rst_n)
      wraps <= '0;
    else
      wraps <= wrap_count;
  end

  // ---------------------------------------------------------------------------
  // Windows
  // ---------------------------------------------------------------------------
  logic [5:0]  window_cycle;
  logic [7:0]  window_wraps;
  logic        seen_early;
  logic        seen_late;
  logic [16:0] spread_low;
  logic [16:0] spread_high;
  logic [2:0]  good_windows;
  logic signed [7:0] window_sum;
  logic signed [7:0] window_sum_next;
  logic signed [7:0] window_sums [LOCK_WINDOWS - 1];
  logic signed [9:0] lock_sum;
  logic [8:0]        lock_sum_magnitude;
  logic              lock_balanced;

  logic        window_end;
  logic        count_exact;
  logic        both_signs;
  logic        spread_ok;
  logic        window_good;
  logic        at_rail;
  logic [8:0]  code;
  logic [8:0]  guard;

  // The first window counts from the capture before activation, so it is
  // already a whole window.
  assign code        = level[16:8];
  assign guard       = {4'd0, rail_guard, 3'd0};
  assign window_end  = window_cycle == 6'(WINDOW_CYCLES - 1);
  assign count_exact = wraps - window_wraps == 8'(WINDOW_CYCLES);
  assign both_signs  = (seen_early || early) && (seen_late || !early);
  assign spread_ok   = max17(spread_high, level) - min17(spread_low, level) <= {9'd0, spread_band};
  assign window_good = count_exact && both_signs && spread_ok;
  assign at_rail     = code < guard || code > 9'd511 - guard;

  // A tracking loop that still slews passes every window test, because its
  // integral moves a few steps a window and both signs still appear, but its
  // decisions lean one way over the lock windows.
  assign window_sum_next    = window_sum + (early ? -8'sd1 : 8'sd1);
  assign lock_sum           = 10'(window_sum_next) + 10'(window_sums[0]) + 10'(window_sums[1])
                              + 10'(window_sums[2]);
  assign lock_sum_magnitude = lock_sum < 0 ? 9'(-lock_sum) : 9'(lock_sum);
  assign lock_balanced      = lock_sum_magnitude <= BALANCE_LIMIT;

  // ---------------------------------------------------------------------------
  // Decision imbalance over a block
  // ---------------------------------------------------------------------------
  // Runs of equal decisions are normal in a noise-dominated loop, so the sum
  // is taken over a block of 256 to 2048 cycles, where a frequency step
  // stands well clear of the noise. The limit is in sixteenths of the block.
  logic [10:0]        block_cycle;
  logic [10:0]        block_last;
  logic signed [12:0] block_sum;
  logic signed [12:0] block_sum_next;
  logic [11:0]        sum_magnitude;
  logic [11:0]        sum_limit;
  logic               balanced;

  assign block_last     = 11'((256 << imbalance_block) - 1);
  assign block_sum_next = block_sum + (early ? -13'sd1 : 13'sd1);
  assign sum_magnitude  = block_sum_next < 0 ? 12'(-block_sum_next) : 12'(block_sum_next);
  assign sum_limit      = {8'd0, imbalance_limit} << (3'd4 + {1'b0, imbalance_block});
  assign balanced       = sum_magnitude <= sum_limit;

  always_ff @(posedge clk) begin
    lock_lost       <= 1'b0;
    lock_block_held <= 1'b0;
    if (!rst_n || !active) begin
      window_cycle <= '0;
      window_wraps <= wraps;
      seen_early   <= 1'b0;
      seen_late    <= 1'b0;
      spread_low   <= level;
      spread_high  <= level;
      good_windows <= '0;
      window_sum   <= '0;
      window_sums[0] <= '0;
      window_sums[1] <= '0;
      window_sums[2] <= '0;
      lock         <= 1'b0;
      block_cycle  <= '0;
      block_sum    <= '0;
    end else begin
      window_cycle <= window_cycle + 6'd1;
      seen_early   <= seen_early || early;
      seen_late    <= seen_late || !early;
      spread_low   <= min17(spread_low, level);
      spread_high  <= max17(spread_high, level);
      window_sum   <= window_sum_next;

      block_cycle <= block_cycle + 11'd1;
      block_sum   <= block_sum_next;
      if (block_cycle >= block_last) begin
        block_cycle     <= '0;
        block_sum       <= '0;
        lock_block_held <= lock && balanced;
      end

      if (window_end) begin
        window_wraps <= wraps;
        seen_early   <= 1'b0;
        seen_late    <= 1'b0;
        spread_low   <= level;
        spread_high  <= level;
        window_sum   <= '0;
        window_sums[0] <= window_sum_next;
        window_sums[1] <= window_sums[0];
        window_sums[2] <= window_sums[1];

        // the imbalance block starts with lock
        if (!lock) begin
          if (!window_good) begin
            good_windows <= '0;
          end else if (good_windows == 3'(LOCK_WINDOWS - 1) && !lock_balanced) begin
            good_windows <= 3'(LOCK_WINDOWS - 1);
          end else if (good_windows == 3'(LOCK_WINDOWS - 1)) begin
            lock        <= 1'b1;
            block_cycle <= '0;
            block_sum   <= '0;
          end else begin
            good_windows <= good_windows + 3'd1;
          end
        end
      end

      // loss of lock
      if (lock && (at_rail || !balanced || (window_end && !count_exact))) begin
        lock         <= 1'b0;
        lock_lost    <= 1'b1;
        good_windows <= '0;
      end
    end
  end

  function automatic logic [16:0] min17(input logic [16:0] a, input logic [16:0] b);
    return a < b ? a : b;
  endfunction

  function automatic logic [16:0] max17(input logic [16:0] a, input logic [16:0] b);
    return a > b ? a : b;
  endfunction

endmodule

// ============================================================================
// bc_search.sv : band search, DAC gain and integral preset
// ============================================================================

module bc_search (
  input  logic        clk,
  input  logic        rst_n,

  // control
  input  logic        start,
  input  logic        run,
  input  logic        follow_presets,
  input  logic [3:0]  coarse_preset,
  input  logic [3:0]  medium_preset,
  output logic        done,
  output logic        failed,
  output logic        counted,

  // divider as a counter
  input  logic [3:0]  q,
  input  logic [7:0]  wraps,
  output logic        div_gate,
  output logic        div_rst,

  // codes
  output logic [3:0]  coarse,
  output logic [3:0]  medium_bank,
  output logic [8:0]  dac_park,

  // results
  output logic [24:0] integral_preset,
  output logic [15:0] dac_gain,
  output logic        dac_gain_load
);

  // count lengths and parked codes
  localparam int unsigned SETTLE_CYCLES     = 4;
  localparam int unsigned DAC_SETTLE_CYCLES = 8;
  localparam int unsigned DRAIN_CYCLES      = 2;
  localparam logic [8:0]  DAC_MID           = 9'd256;
  localparam logic [8:0]  DAC_HIGH          = 9'd384;
  localparam logic [8:0]  DAC_LOW           = 9'd128;
  localparam logic [3:0]  BANK_MID          = 4'd8;
  localparam logic [3:0]  CENTRE_SHIFTS     = 4'd3;

  // One count of a 128-cycle gate is 1.953125 MHz of DCO frequency. Over the
  // 128 codes between two gain counts, a difference of one count is 65.536
  // codes per MHz, which is 16777 in the 8.8 format of DAC_GAIN.
  localparam logic [15:0] GAIN_NUMERATOR = 16'd16777;

  // 1.953125 MHz times 2^16 / 256: preset offset in 2^-16 codes for one count
  // of error and one unit of DAC gain
  localparam logic [9:0]  PRESET_SCALE   = 10'd500;

  typedef enum logic [3:0] {
    JOB_COARSE,
    JOB_COARSE_NEAREST,
    JOB_MEDIUM,
    JOB_MEDIUM_NEAREST,
    JOB_CHECK,
    JOB_HIGH,
    JOB_LOW,
    JOB_DIVIDE,
    JOB_PRESET,
    JOB_OFFSET,
    JOB_IDLE,
    JOB_CENTRE,
    JOB_RECHECK
  } job_t;

  typedef enum logic [2:0] {
    COUNT_OFF,
    COUNT_SETTLE,
    COUNT_OPEN,
    COUNT_DRAIN,
    COUNT_READ
  } count_state_t;

  job_t         job;
  count_state_t count_state;

  logic [7:0]  cycle;
  logic [7:0]  count_cycles;
  logic [7:0]  settle_last;
  logic [7:0]  wraps_start;
  logic [11:0] count;
  logic [12:0] target;
  logic        too_fast;
  logic        count_ready;

  // binary search
  logic [1:0]  bit_index;
  logic [3:0]  decided;
  logic [3:0]  trial;
  logic [3:0]  trial_last;
  logic [3:0]  trial_previous;
  logic [11:0] count_last;
  logic [11:0] count_previous;

  // nearest code
  logic signed [13:0] remainder;
  logic signed [13:0] step;
  logic signed [5:0]  shift;
  logic signed [5:0]  nearest;
  logic signed [5:0]  centred;
  logic [3:0]         nearest_iterations;

  // gain and preset
  logic [11:0]        count_mid;
  logic [11:0]        count_high;
  logic signed [12:0] gain_counts;
  logic [15:0]        quotient;
  logic [12:0]        division_remainder;
  logic [13:0]        division_shifted;
  logic signed [12:0] count_error;
  logic [4:0]         division_bit;
  logic               division_for_preset;
  logic [12:0]        divisor;
  logic signed [29:0] error_product;
  logic signed [39:0] preset_offset;
  logic signed [40:0] preset_sum;

  // ---------------------------------------------------------------------------
  // Count of one gated window
  // ---------------------------------------------------------------------------
  // fb follows q[3], so it rises as the divider passes 8. Every rise since
  // reset stands for 16 counts once a high q[3] is taken off.
  always_comb begin
    count  = {wraps - wraps_start, 4'd0} + {8'd0, q} - (q[3] ? 12'd16 : 12'd0);
    target = {1'b0, count_cycles, 4'd0};
  end

  assign too_fast    = {1'b0, count} > target;
  assign count_ready = count_state == COUNT_READ;

  // gate length of the step in hand
  always_comb begin
    case (job)
      JOB_MEDIUM:
        case (bit_index)
          2'd3:    count_cycles = 8'd32;
          2'd2:    count_cycles = 8'd64;
          default: count_cycles = 8'd128;
        endcase
      JOB_COARSE: count_cycles = 8'd32;
      default:    count_cycles = 8'd128;
    endcase
  end

  // A bank switch settles within the tank's own time, and a DAC step needs
  // its filter to settle, so only the two gain counts wait the longer time.
  assign settle_last = job == JOB_HIGH || job == JOB_LOW || job == JOB_RECHECK ? 8'(DAC_SETTLE_CYCLES - 1)
                                                                              : 8'(SETTLE_CYCLES - 1);

  // divider control
  assign div_rst  = count_state == COUNT_SETTLE || count_state == COUNT_OFF;
  assign div_gate = count_state == COUNT_OPEN;

  always_ff @(posedge clk) begin
    if (!rst_n || !job_counting(job) || start || !run) begin
      count_state <= COUNT_OFF;
      cycle       <= '0;
      wraps_start <= '0;
    end else begin
      case (count_state)
        COUNT_OFF: begin
          count_state <= COUNT_SETTLE;
          cycle       <= '0;
        end
        COUNT_SETTLE: begin
          cycle <= cycle + 8'd1;
          if (cycle == settle_last) begin
            count_state <= COUNT_OPEN;
            cycle       <= '0;
            wraps_start <= wraps;
          end
        end
        COUNT_OPEN: begin
          cycle <= cycle + 8'd1;
          if (cycle == count_cycles - 8'd1) begin
            count_state <= COUNT_DRAIN;
            cycle       <= '0;
          end
        end
        COUNT_DRAIN: begin
          cycle <= cycle + 8'd1;
          if (cycle == 8'(DRAIN_CYCLES - 1))
            count_state <= COUNT_READ;
        end
        default: begin
          count_state <= COUNT_SETTLE;
          cycle       <= '0;
        end
      endcase
    end
  end

  function automatic logic job_counting(job_t value);
    return value == JOB_COARSE || value == JOB_MEDIUM || value == JOB_CHECK
        || value == JOB_HIGH || value == JOB_LOW || value == JOB_RECHECK;
  endfunction

  // ---------------------------------------------------------------------------
  // Search sequence
  // ---------------------------------------------------------------------------
  assign trial = decided | (4'd1 << bit_index);

  always_ff @(posedge clk) begin
    done          <= 1'b0;
    failed        <= 1'b0;
    counted       <= 1'b0;
    dac_gain_load <= 1'b0;

    if (!rst_n) begin
      job                <= JOB_IDLE;
      coarse             <= BANK_MID;
      medium_bank        <= BANK_MID;
      dac_park           <= DAC_MID;
      bit_index          <= 2'd3;
      decided            <= '0;
      trial_last         <= '0;
      trial_previous     <= '0;
      count_last         <= '0;
      count_previous     <= '0;
      remainder          <= '0;
      step               <= '0;
      shift              <= '0;
      nearest_iterations <= '0;
      count_mid          <= '0;
      count_high         <= '0;
      gain_counts        <= '0;
      quotient           <= '0;
      division_remainder <= '0;
      division_bit       <= '0;
      division_for_preset <= 1'b0;
      error_product      <= '0;
      preset_offset      <= '0;
      integral_preset    <= {DAC_MID, 16'd0};
      dac_gain           <= '0;
    end else if (start) begin
      job         <= JOB_COARSE;
      coarse      <= BANK_MID;
      medium_bank <= BANK_MID;
      dac_park    <= DAC_MID;
      bit_index   <= 2'd3;
      decided     <= '0;
    end else if (!run || job == JOB_IDLE) begin
      // a stop or start during the search ends it at once
      job <= JOB_IDLE;
      if (follow_presets) begin
        coarse      <= coarse_preset;
        medium_bank <= medium_preset;
      end
    end else begin
      case (job)

        // binary search, higher codes add capacitance
        JOB_COARSE, JOB_MEDIUM: begin
          if (count_ready) begin
            if (too_fast)
              decided <= trial;
            trial_last     <= trial;
            trial_previous <= trial_last;
            count_previous <= count_last;
            count_last     <= count;
            if (bit_index == 2'd0) begin
              if (job == JOB_COARSE)
                job <= JOB_COARSE_NEAREST;
              else
                job <= JOB_MEDIUM_NEAREST;
              remainder          <= $signed({2'b00, count}) - $signed({1'b0, target});
              shift              <= '0;
              nearest_iterations <= '0;
            end else begin
              bit_index <= bit_index - 2'd1;
              if (job == JOB_COARSE)
                coarse <= (too_fast ? trial : decided) | (4'd1 << (bit_index - 2'd1));
              else
                medium_bank <= (too_fast ? trial : decided) | (4'd1 << (bit_index - 2'd1));
            end
          end
        end

        // nearest code from the last two counts, one code apart
        JOB_COARSE_NEAREST, JOB_MEDIUM_NEAREST: begin
          if (nearest_iterations == 4'd0)
            step <= nearest_step(count_previous, count_last, trial_previous, trial_last);
          nearest_iterations <= nearest_iterations + 4'd1;
          if (nearest_iterations != 4'd0) begin
            if (2 * abs14(remainder) > step && nearest_iterations != 4'd15) begin
              if (remainder > 0) begin
                remainder <= remainder - step;
                shift     <= shift + 6'sd1;
              end else begin
                remainder <= remainder + step;
                shift     <= shift - 6'sd1;
              end
            end else if (nearest < 0 || nearest > 15) begin
              job    <= JOB_IDLE;
              failed <= 1'b1;
            end else if (job == JOB_COARSE_NEAREST) begin
              job         <= JOB_MEDIUM;
              coarse      <= nearest[3:0];
              medium_bank <= BANK_MID;
              bit_index   <= 2'd3;
              decided     <= '0;
            end else begin
              job         <= JOB_CHECK;
              medium_bank <= nearest[3:0];
            end
          end
        end

        // frequency at mid-code, then a quarter of the range either side
        JOB_CHECK: begin
          if (count_ready) begin
            count_mid <= count;
            dac_park  <= DAC_HIGH;
            job       <= JOB_HIGH;
          end
        end
        JOB_HIGH: begin
          if (count_ready) begin
            count_high <= count;
            dac_park   <= DAC_LOW;
            job        <= JOB_LOW;
          end
        end
        // The steeper half sets the gain, so that the tracking step stays
        // small enough where the varactor's curve is steepest.
        JOB_LOW: begin
          if (count_ready) begin
            gain_counts        <= max13($signed({1'b0, count_high}) - $signed({1'b0, count_mid}),
                                        $signed({1'b0, count_mid}) - $signed({1'b0, count}));
            dac_park           <= DAC_MID;
            remainder          <= $signed({2'b00, count_high}) + $signed({2'b00, count}) - 14'sd4096;
            shift              <= '0;
            nearest_iterations <= '0;
            job                <= JOB_CENTRE;
          end
        end

        // The fine curve need not be centred on code 256, so the medium code
        // moves by whole steps until the target sits nearest the middle of
        // the frequencies counted at codes 128 and 384, three steps at most.
        // The remainder holds twice the offset of that middle, in counts.
        JOB_CENTRE: begin
          nearest_iterations <= nearest_iterations + 4'd1;
          if (abs14(remainder) > step && nearest_iterations != CENTRE_SHIFTS) begin
            if (remainder > 0) begin
              remainder <= remainder - 2 * step;
              shift     <= shift + 6'sd1;
            end else begin
              remainder <= remainder + 2 * step;
              shift     <= shift - 6'sd1;
            end
          end else if (centred == $signed({2'b00, medium_bank})) begin
            start_division();
          end else begin
            medium_bank <= centred[3:0];
            job         <= JOB_RECHECK;
          end
        end

        // frequency at mid-code on the moved medium code
        JOB_RECHECK: begin
          if (count_ready) begin
            count_mid <= count;
            start_division();
          end
        end

        // Restoring division, one quotient bit a cycle. The first pass
        // gives the gain for the preset, the second the loaded DAC_GAIN.
        JOB_DIVIDE: begin
          if (gain_counts <= 0) begin
            job    <= JOB_IDLE;
            failed <= 1'b1;
          end else if (division_bit != 5'd0) begin
            division_bit <= division_bit - 5'd1;
            if (division_shifted >= {1'b0, divisor}) begin
              division_remainder <= 13'(division_shifted - {1'b0, divisor});
              quotient           <= {quotient[14:0], 1'b1};
            end else begin
              division_remainder <= division_shifted[12:0];
              quotient           <= {quotient[14:0], 1'b0};
            end
          end else if (division_for_preset) begin
            error_product       <= 30'(count_error) * 30'($signed({1'b0, quotient}));
            division_for_preset <= 1'b0;
            quotient            <= GAIN_NUMERATOR;
            division_remainder  <= '0;
            division_bit        <= 5'd16;
          end else begin
            dac_gain <= quotient;
            job      <= JOB_PRESET;
          end
        end

        JOB_PRESET: begin
          preset_offset <= 40'(error_product) * $signed({1'b0, PRESET_SCALE});
          job           <= JOB_OFFSET;
        end

        // preset must stay inside the DAC's range
        JOB_OFFSET: begin
          job <= JOB_IDLE;
          if (preset_sum < 0 || preset_sum > 41'sh1ffffff) begin
            failed <= 1'b1;
          end else begin
            integral_preset <= preset_sum[24:0];
            done            <= 1'b1;
            dac_gain_load   <= 1'b1;
          end
        end

        default: job <= JOB_IDLE;
      endcase
    end
  end

  assign division_shifted = {division_remainder, quotient[15]};

  // Each count may be one off, so the measured difference may read one under
  // the DCO's own. The loaded gain divides by one count more, which keeps the
  // tracking step's ratio to the prop step at or above its design value.
  assign divisor = division_for_preset ? 13'(gain_counts) : 13'(gain_counts) + 13'd1;
  assign count_error      = 13'sd2048 - $signed({1'b0, count_mid});
  assign centred          = clamp_code($signed({2'b00, medium_bank}) + shift);
  assign nearest          = $signed({2'b00, job == JOB_COARSE_NEAREST ? coarse : medium_bank}) + shift;
  assign preset_sum       = $signed({16'd0, DAC_MID, 16'd0}) + 41'(preset_offset);

  // Counts per code, at least one, so that a bank that hardly moves the
  // frequency still rounds to a code and fails at its end.
  function automatic logic signed [13:0] nearest_step(
    input logic [11:0] count_a,
    input logic [11:0] count_b,
    input logic [3:0]  code_a,
    input logic [3:0]  code_b
  );
    logic signed [13:0] difference;
    difference = $signed({2'b00, count_a}) - $signed({2'b00, count_b});
    if (code_b < code_a)
      difference = -difference;
    return difference < 1 ? 14'sd1 : difference;
  endfunction

  task automatic start_division();
    quotient            <= GAIN_NUMERATOR;
    division_remainder  <= '0;
    division_bit        <= 5'd16;
    division_for_preset <= 1'b1;
    counted             <= 1'b1;
    job                 <= JOB_DIVIDE;
  endtask

  function automatic logic signed [5:0] clamp_code(input logic signed [5:0] code);
    return code < 0 ? 6'sd0 : code > 15 ? 6'sd15 : code;
  endfunction

  function automatic logic signed [12:0] max13(input logic signed [12:0] a, input logic signed [12:0] b);
    return a > b ? a : b;
  endfunction

  function automatic logic signed [13:0] abs14(input logic signed [13:0] value);
    return value < 0 ? -value : value;
  endfunction

endmodule

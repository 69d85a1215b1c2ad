// ============================================================================
// bc_filter.sv : geared proportional-integral filter with settle test
// ============================================================================

module bc_filter (
  input  logic        clk,
  input  logic        rst_n,

  // control
  input  logic        run,
  input  logic        load,
  input  logic [24:0] load_value,
  input  logic        hold,
  input  logic [2:0]  gear,
  input  logic        slew,
  input  logic        early,

  // gains
  input  logic [1:0]  ptrim,
  input  logic [9:0]  acquisition_step,
  input  logic [2:0]  acquisition_ratio,
  input  logic [7:0]  tracking_step,
  input  logic [15:0] dac_gain,
  input  logic [3:0]  settle_band,

  output logic [16:0] level,
  output logic [20:0] dac_value,
  output logic        prop,
  output logic        settled,
  output logic        returned
);

  localparam logic [2:0]  GEAR_TRACK       = 3'd4;
  localparam logic [24:0] INTEGRAL_MAX     = 25'h1ffffff;
  localparam logic [24:0] PROPORTIONAL_MIN = 25'd16;
  localparam int unsigned SETTLE_WINDOW    = 16;
  localparam int unsigned SETTLE_PASSES    = 3;
  localparam int unsigned RETURN_SPAN      = 31;     // decisions between the two changes, see below
  localparam logic [5:0]  RETURN_BAND      = 6'd5;    // largest decision sum over the span

  logic [24:0] integral;
  logic        tracking;
  logic        moving;
  logic [2:0]  ptrim_factor;
  logic [25:0] acquisition_product;
  logic [24:0] acquisition_proportional;
  logic [26:0] tracking_product;
  logic [24:0] tracking_integral;
  logic [24:0] gear_proportional;
  logic [24:0] gear_integral;
  logic [24:0] proportional_step;
  logic [24:0] integral_step;
  logic [26:0] integral_sum;
  logic [24:0] integral_next;
  logic [26:0] value_sum;
  logic [24:0] value_next;

  assign tracking = gear == GEAR_TRACK;
  assign moving   = run && !hold;

  // ---------------------------------------------------------------------------
  // Gains from the DAC gain
  // ---------------------------------------------------------------------------
  // acquisition_step is in 2^-8 MHz and dac_gain in 2^-8 codes per MHz, so
  // their product is already in 2^-16 codes. tracking_step is in 2^-20 MHz
  // and ptrim scales it by (ptrim + 1) / 2.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      acquisition_proportional <= '0;
      tracking_integral        <= 25'd1;
    end else begin
      acquisition_proportional <= acquisition_product[25] ? INTEGRAL_MAX
                                                          : acquisition_product[24:0];
      tracking_integral        <= tracking_product < 27'h2000 ? 25'd1
                                                              : 25'(tracking_product >> 13);
    end
  end

  assign acquisition_product = acquisition_step * dac_gain;
  assign ptrim_factor        = {1'b0, ptrim} + 3'd1;
  assign tracking_product    = tracking_step * ptrim_factor * dac_gain;

  // Every gear below tracking keeps a proportional term of at least one
  // fraction LSB ahead of the modulator, and an integral step of at least one.
  always_comb begin
    gear_proportional = acquisition_proportional >> {gear[1:0], 1'b0};
    if (gear_proportional < PROPORTIONAL_MIN)
      gear_proportional = PROPORTIONAL_MIN;
    gear_integral = gear_proportional >> acquisition_ratio;
    if (gear_integral == '0)
      gear_integral = 25'd1;

    if (tracking) begin
      proportional_step = '0;
      integral_step     = tracking_integral;
    end else if (slew) begin
      proportional_step = acquisition_proportional > (INTEGRAL_MAX >> 3) ? INTEGRAL_MAX
                                                                        : acquisition_proportional << 3;
      integral_step     = '0;
    end else begin
      proportional_step = gear_proportional;
      integral_step     = gear_integral;
    end
  end

  // ---------------------------------------------------------------------------
  // Integral, early lowers the frequency
  // ---------------------------------------------------------------------------
  always_comb begin
    if (early)
      integral_sum = {2'b00, integral} - {2'b00, integral_step};
    else
      integral_sum = {2'b00, integral} + {2'b00, integral_step};

    if (!moving)
      integral_next = integral;
    else if (integral_sum[26])
      integral_next = '0;
    else if (integral_sum[25])
      integral_next = INTEGRAL_MAX;
    else
      integral_next = integral_sum[24:0];
  end

  // Proportional term in the fraction bits, ahead of the modulator. The prop
  // varactor follows the decisions in every gear, so that the integral
  // settles around the varactor's mean and the hand-over to tracking does
  // not move the frequency by half a prop step.
  always_comb begin
    value_sum = {2'b00, integral_next};
    if (moving && !tracking) begin
      if (early)
        value_sum = value_sum - {2'b00, proportional_step};
      else
        value_sum = value_sum + {2'b00, proportional_step};
    end

    if (value_sum[26])
      value_next = '0;
    else if (value_sum[25])
      value_next = INTEGRAL_MAX;
    else
      value_next = value_sum[24:0];
  end

  assign dac_value = 21'(value_next >> 4);
  assign level     = integral[24:8];

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      integral <= load_value;
      prop     <= 1'b0;
    end else if (load) begin
      integral <= load_value;
      prop     <= 1'b0;
    end else begin
      integral <= integral_next;
      if (!run)
        prop <= 1'b0;
      else if (!hold)
        prop <= !early;
    end
  end

  // ---------------------------------------------------------------------------
  // Settle test
  // ---------------------------------------------------------------------------
  // A window passes when the decisions changed sign at least twice and their
  // sum stayed within the band, which bounds the integral's movement.
  logic [2:0]        gear_last;
  logic [3:0]        window_cycle;
  logic [4:0]        sign_changes;
  logic [4:0]        sign_changes_next;
  logic signed [5:0] decision_sum;
  logic signed [5:0] decision_sum_next;
  logic [5:0]        sum_magnitude;
  logic [1:0]        passes;
  logic              window_pass;
  // decisions of the last RETURN_SPAN + 1 cycles, history[0] the last; the
  // settle test and the phase return below share it
  logic [RETURN_SPAN:0] history;

  always_comb begin
    decision_sum_next = decision_sum + (early ? -6'sd1 : 6'sd1);
    sign_changes_next = sign_changes;
    if (early != history[0] && window_cycle != 4'd0)
      sign_changes_next = sign_changes + 5'd1;
    sum_magnitude = decision_sum_next < 0 ? 6'(-decision_sum_next) : 6'(decision_sum_next);
    window_pass   = sign_changes_next >= 5'd2 && sum_magnitude <= {2'b00, settle_band};
  end

  always_ff @(posedge clk) begin
    settled <= 1'b0;
    if (!rst_n || !moving || slew || gear != gear_last) begin
      gear_last    <= gear;
      window_cycle <= '0;
      sign_changes <= '0;
      decision_sum <= '0;
      passes       <= '0;
    end else begin
      window_cycle <= window_cycle + 4'd1;
      sign_changes <= sign_changes_next;
      decision_sum <= decision_sum_next;

      if (window_cycle == 4'(SETTLE_WINDOW - 1)) begin
        sign_changes <= '0;
        decision_sum <= '0;
        passes       <= '0;
        if (window_pass) begin
          if (passes == 2'(SETTLE_PASSES - 1))
            settled <= 1'b1;
          else
            passes <= passes + 2'd1;
        end
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Phase return
  // ---------------------------------------------------------------------------
  // The mean frequency over a span is the phase's movement over it. A change
  // of decision marks the phase at the BBPD's threshold, to within the
  // reference's jitter, so a change now and one RETURN_SPAN decisions ago,
  // with the decisions between them balanced, show that the phase came back
  // to where it was and the mean frequency over the span is near zero. The
  // tracking gear's entry is judged on the mean over the 32 cycles up to its
  // first edge, a cycle after this decision. In the model a span of 31 took
  // fewer entries over half the prop step than 29, 30 or 32, and bands of 3
  // and 5 did equally well, where 1 gave more (design notes, section
  // 32). The 100 fs of reference jitter at each end leaves about 2.2 kHz rms
  // on the measured mean at 4.0 GHz.
  logic signed [6:0]    span_sum;
  logic signed [6:0]    return_sum;
  logic [6:0]           return_magnitude;

  assign return_sum       = span_sum + (early ? -7'sd1 : 7'sd1);
  assign return_magnitude = return_sum < 0 ? 7'(-return_sum) : 7'(return_sum);
  assign returned         = early != history[0]
                            && history[RETURN_SPAN - 1] != history[RETURN_SPAN]
                            && return_magnitude <= {1'b0, RETURN_BAND};

  // span_sum holds the last RETURN_SPAN - 1 decisions
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      history  <= '0;
      span_sum <= 7'(RETURN_SPAN - 1);
    end else begin
      history  <= {history[RETURN_SPAN - 1:0], early};
      span_sum <= return_sum - (history[RETURN_SPAN - 2] ? -7'sd1 : 7'sd1);
    end
  end

endmodule

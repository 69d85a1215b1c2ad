// ============================================================================
// bc_filter.sv : geared proportional-integral loop filter
// ============================================================================

module bc_filter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        hold,
  input  logic [2:0]  gear,
  input  logic [1:0]  ptrim,
  input  logic [19:0] integral_preset,
  input  logic [5:0]  kp_acq,
  input  logic [11:0] ki_acq,
  input  logic [11:0] ki_track,
  output logic [7:0]  integral_code,
  output logic [11:0] fraction_next,
  output logic [7:0]  code_next,
  output logic        prop
);

  localparam logic [2:0]  GEAR_TRACK   = 3'd4;
  localparam logic [19:0] INTEGRAL_MAX = 20'hfffff;

  logic [19:0] integral;
  logic [19:0] integral_next;
  logic        tracking;
  logic [5:0]  kp_gear;
  logic [11:0] ki_gear;
  logic [12:0] ki_trim;
  logic [12:0] step;
  logic [21:0] sum;
  logic [9:0]  code_sum;

  assign tracking = gear >= GEAR_TRACK;

  // gains of the gear
  always_comb begin
    kp_gear = kp_acq >> {gear[1:0], 1'b0};
    ki_gear = ki_acq >> {gear[1:0], 1'b0};
    step    = tracking ? ki_trim : {1'b0, ki_gear};
  end

  // tracking step scaled by 0.5, 1, 1.5 or 2
  always_comb begin
    case (ptrim)
      2'd0:    ki_trim = {2'b00, ki_track[11:1]};
      2'd1:    ki_trim = {1'b0, ki_track};
      2'd2:    ki_trim = {1'b0, ki_track} + {2'b00, ki_track[11:1]};
      default: ki_trim = {ki_track, 1'b0};
    endcase
  end

  // integral step, early lowers the frequency
  always_comb begin
    if (early)
      sum = {2'b00, integral} - {9'd0, step};
    else
      sum = {2'b00, integral} + {9'd0, step};

    if (hold)
      integral_next = integral;
    else if (sum[21])
      integral_next = '0;
    else if (sum[20])
      integral_next = INTEGRAL_MAX;
    else
      integral_next = sum[19:0];
  end

  // proportional term through the DAC code
  always_comb begin
    code_sum = {2'b00, integral_next[19:12]};
    if (!tracking && !hold) begin
      if (early)
        code_sum = code_sum - {4'd0, kp_gear};
      else
        code_sum = code_sum + {4'd0, kp_gear};
    end

    if (code_sum[9])
      code_next = 8'd0;
    else if (code_sum[8])
      code_next = 8'd255;
    else
      code_next = code_sum[7:0];
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      integral <= integral_preset;
      prop     <= 1'b0;
    end else begin
      integral <= integral_next;
      if (!tracking)
        prop <= 1'b0;
      else if (!hold)
        prop <= !early;
    end
  end

  assign integral_code = integral[19:12];
  assign fraction_next = integral_next[11:0];

endmodule

// ============================================================================
// bc_regs.sv : eight 16-bit registers on the synchronous bus
// ============================================================================

module bc_regs (
  input  logic        clk,
  input  logic        rst_n,

  // bus
  input  logic [2:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  // control
  output logic        start,
  output logic        stop,
  output logic        preset_mode,
  output logic        hold,
  output logic        gear_fixed,
  output logic [2:0]  gear_set,
  output logic [1:0]  ptrim_set,
  output logic [2:0]  vtrim_set,

  // presets
  output logic [3:0]  coarse_preset,
  output logic [3:0]  medium_preset,
  output logic [24:0] integral_preset,

  // gains
  output logic [9:0]  acquisition_step,
  output logic [2:0]  acquisition_ratio,
  output logic [7:0]  tracking_step,
  output logic [3:0]  settle_band,
  output logic [15:0] dac_gain,

  // lock settings
  output logic [7:0]  spread_band,
  output logic [3:0]  imbalance_limit,
  output logic [1:0]  imbalance_block,
  output logic [1:0]  rail_guard,

  // calibration result
  input  logic        dac_gain_load,
  input  logic [15:0] dac_gain_measured,

  // status and codes
  input  logic [2:0]  phase,
  input  logic [3:0]  coarse,
  input  logic [3:0]  medium_bank,
  input  logic [8:0]  integral_code,
  input  logic [2:0]  gear,
  input  logic        lock,
  input  logic        calibration_failed,
  input  logic        lock_lost,
  input  logic        vgood_timeout,
  output logic        clear_lock_lost,
  output logic        clear_vgood_timeout
);

  // addresses
  localparam logic [2:0] ADDR_CONTROL  = 3'd0;
  localparam logic [2:0] ADDR_PRESET   = 3'd1;
  localparam logic [2:0] ADDR_INTEGRAL = 3'd2;
  localparam logic [2:0] ADDR_GAIN     = 3'd3;
  localparam logic [2:0] ADDR_TRACK    = 3'd4;
  localparam logic [2:0] ADDR_DAC_GAIN = 3'd5;
  localparam logic [2:0] ADDR_LOCK     = 3'd6;
  localparam logic [2:0] ADDR_STATUS   = 3'd7;

  // reset values
  localparam logic [12:0] CONTROL_RESET  = 13'h1100;
  localparam logic [7:0]  PRESET_RESET   = 8'h88;
  localparam logic [15:0] INTEGRAL_RESET = 16'h8000;
  localparam logic [12:0] GAIN_RESET     = 13'h1500;
  localparam logic [11:0] TRACK_RESET    = 12'h62c;
  localparam logic [15:0] DAC_GAIN_RESET = 16'h0800;
  localparam logic [15:0] LOCK_RESET     = 16'h7f40;

  // Below 1.0 code per MHz the smallest steps of the intermediate gears
  // would round to zero, so smaller values act as 1.0.
  localparam logic [15:0] DAC_GAIN_MIN = 16'h0100;

  logic [12:0] control;
  logic [7:0]  preset;
  logic [15:0] integral;
  logic [12:0] gain;
  logic [11:0] track;
  logic [15:0] dac_gain_register;
  logic [15:0] lock_settings;

  logic write_control;

  assign write_control = we && addr == ADDR_CONTROL;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      control           <= CONTROL_RESET;
      preset            <= PRESET_RESET;
      integral          <= INTEGRAL_RESET;
      gain              <= GAIN_RESET;
      track             <= TRACK_RESET;
      dac_gain_register <= DAC_GAIN_RESET;
      lock_settings     <= LOCK_RESET;
    end else begin
      if (write_control)               control       <= {wdata[12:2], 2'b00};
      if (we && addr == ADDR_PRESET)   preset        <= wdata[7:0];
      if (we && addr == ADDR_INTEGRAL) integral      <= wdata;
      if (we && addr == ADDR_GAIN)     gain          <= wdata[12:0];
      if (we && addr == ADDR_TRACK)    track         <= wdata[11:0];
      if (we && addr == ADDR_LOCK)     lock_settings <= wdata;

      // a calibration result wins over a bus write in the same cycle
      if (dac_gain_load)
        dac_gain_register <= dac_gain_measured;
      else if (we && addr == ADDR_DAC_GAIN)
        dac_gain_register <= wdata;
    end
  end

  // commands, a cycle after their write
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      start <= 1'b0;
      stop  <= 1'b0;
    end else begin
      start <= write_control && wdata[0];
      stop  <= write_control && wdata[1] && !wdata[0];
    end
  end

  assign clear_lock_lost     = we && addr == ADDR_STATUS && wdata[2];
  assign clear_vgood_timeout = we && addr == ADDR_STATUS && wdata[3];

  // fields
  assign preset_mode       = control[2];
  assign hold              = control[3];
  assign gear_fixed        = control[4];
  assign gear_set          = control[7:5];
  assign ptrim_set         = control[9:8];
  assign vtrim_set         = control[12:10];
  assign coarse_preset     = preset[3:0];
  assign medium_preset     = preset[7:4];
  assign integral_preset   = {integral, 9'd0};
  assign acquisition_step  = gain[9:0];
  assign acquisition_ratio = gain[12:10];
  assign tracking_step     = track[7:0];
  assign settle_band       = track[11:8];
  assign dac_gain          = dac_gain_register < DAC_GAIN_MIN ? DAC_GAIN_MIN : dac_gain_register;
  assign spread_band       = lock_settings[7:0];
  assign imbalance_limit   = lock_settings[11:8];
  assign imbalance_block   = lock_settings[13:12];
  assign rail_guard        = lock_settings[15:14];

  // read back
  always_comb begin
    case (addr)
      ADDR_CONTROL:  rdata = {phase, control};
      ADDR_PRESET:   rdata = {medium_bank, coarse, preset};
      ADDR_INTEGRAL: rdata = integral;
      ADDR_GAIN:     rdata = {3'd0, gain};
      ADDR_TRACK:    rdata = {4'd0, track};
      ADDR_DAC_GAIN: rdata = dac_gain_register;
      ADDR_LOCK:     rdata = lock_settings;
      default:       rdata = {integral_code, gear, vgood_timeout, lock_lost,
                              calibration_failed, lock};
    endcase
  end

endmodule

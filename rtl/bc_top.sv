// ============================================================================
// bc_top.sv : loop logic top level
// ============================================================================

module bc_top (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        early,

  // presets and gains
  input  logic [3:0]  coarse_preset,
  input  logic [3:0]  medium_preset,
  input  logic [19:0] integral_preset,
  input  logic [2:0]  gear,
  input  logic [5:0]  kp_acq,
  input  logic [11:0] ki_acq,
  input  logic [11:0] ki_track,
  input  logic [1:0]  ptrim_set,
  input  logic        hold,

  // analog controls
  input  logic        en_set,
  input  logic        fast_set,
  input  logic        boost_set,
  input  logic        div_gate_set,
  input  logic        div_rst_set,

  output logic [3:0]  coarse,
  output logic [3:0]  medium_bank,
  output logic        prop,
  output logic [1:0]  ptrim,
  output logic [7:0]  dac,
  output logic        en,
  output logic        fast,
  output logic        boost,
  output logic        div_gate,
  output logic        div_rst,
  output logic [7:0]  integral_code
);

  logic [11:0] fraction_next;
  logic [7:0]  code_next;

  logic [7:0] dac_running;
  logic [7:0] integral_running;

  // Band and control settings pass straight through, because the register
  // block that drives them holds them in its own flops.
  assign coarse      = coarse_preset;
  assign medium_bank = medium_preset;
  assign ptrim       = ptrim_set;
  assign en          = en_set;
  assign fast        = fast_set;
  assign boost       = boost_set;
  assign div_gate    = div_gate_set;
  assign div_rst     = div_rst_set;

  // In reset the DAC shows the preset code at once, so the analog side's
  // operating point and its DAC filter start from it rather than from zero.
  assign dac           = rst_n ? dac_running : integral_preset[19:12];
  assign integral_code = rst_n ? integral_running : integral_preset[19:12];

  // The filter hands its next state to the modulator, whose register drives
  // the DAC, to keep the loop delay at one reference cycle.
  bc_filter filter (
    .clk             (ref_clk),
    .rst_n           (rst_n),
    .early           (early),
    .hold            (hold),
    .gear            (gear),
    .ptrim           (ptrim),
    .integral_preset (integral_preset),
    .kp_acq          (kp_acq),
    .ki_acq          (ki_acq),
    .ki_track        (ki_track),
    .integral_code   (integral_running),
    .fraction_next   (fraction_next),
    .code_next       (code_next),
    .prop            (prop)
  );

  bc_dsm dsm (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .enable     (!hold),
    .code       (code_next),
    .fraction   (fraction_next),
    .dac_preset (integral_preset[19:12]),
    .dac        (dac_running)
  );

endmodule

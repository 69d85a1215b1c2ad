// ============================================================================
// bc_cosim.sv : d_cosim wrapper with one vector each way
// ============================================================================

// Simulation only, so synthesis skips it and keeps bc_top as its top.
`ifndef SYNTHESIS

// The d_cosim shim packs a vector bit with a C int shift, so neither vector may
// exceed 32 bits. Presets and gains are therefore parameters, set at build time
// as plain integers (e.g. -GINTEGRAL_PRESET=454656).
module bc_cosim #(
  parameter int unsigned COARSE_PRESET   = 8,
  parameter int unsigned MEDIUM_PRESET   = 8,
  parameter int unsigned INTEGRAL_PRESET = 524288,
  parameter int unsigned KP_ACQ          = 16,
  parameter int unsigned KI_ACQ          = 2048,
  parameter int unsigned KI_TRACK        = 4
) (
  input  logic [13:0] d_in,
  output logic [31:0] d_out
);

  logic [3:0] coarse;
  logic [3:0] medium_bank;
  logic       prop;
  logic [1:0] ptrim;
  logic [7:0] dac;
  logic       en;
  logic       fast;
  logic       boost;
  logic       div_gate;
  logic       div_rst;
  logic [7:0] integral_code;

  bc_top top (
    .ref_clk         (d_in[13]),
    .rst_n           (d_in[12]),
    .early           (d_in[11]),
    .gear            (d_in[10:8]),
    .ptrim_set       (d_in[7:6]),
    .hold            (d_in[5]),
    .en_set          (d_in[4]),
    .fast_set        (d_in[3]),
    .boost_set       (d_in[2]),
    .div_gate_set    (d_in[1]),
    .div_rst_set     (d_in[0]),
    .coarse_preset   (4'(COARSE_PRESET)),
    .medium_preset   (4'(MEDIUM_PRESET)),
    .integral_preset (20'(INTEGRAL_PRESET)),
    .kp_acq          (6'(KP_ACQ)),
    .ki_acq          (12'(KI_ACQ)),
    .ki_track        (12'(KI_TRACK)),
    .coarse          (coarse),
    .medium_bank     (medium_bank),
    .prop            (prop),
    .ptrim           (ptrim),
    .dac             (dac),
    .en              (en),
    .fast            (fast),
    .boost           (boost),
    .div_gate        (div_gate),
    .div_rst         (div_rst),
    .integral_code   (integral_code)
  );

  // first d_cosim pin is the most significant bit
  assign d_out = {dac, prop, ptrim, coarse, medium_bank,
                  en, fast, boost, div_gate, div_rst, integral_code};

endmodule

`endif

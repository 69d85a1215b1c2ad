// ============================================================================
// bc_cosim.sv : d_cosim wrapper with one vector each way
// ============================================================================

// Simulation only, so synthesis skips it and keeps bc_top as its top.
`ifndef SYNTHESIS

// vlnggen reorders separate ports, so every pin travels in one of two vectors,
// the first d_cosim pin being the most significant bit. The shim packs a
// vector with a C int shift, so neither may exceed 32 bits.
module bc_cosim (
  input  logic [28:0] d_in,
  output logic [31:0] d_out
);

  // The deck only writes the bus, so the read data stays inside.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] rdata;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [3:0]  coarse;
  logic [3:0]  medium_bank;
  logic        prop;
  logic [1:0]  ptrim;
  logic [8:0]  dac;
  logic [2:0]  vtrim;
  logic        en;
  logic        fast;
  logic        boost;
  logic        div_gate;
  logic        div_rst;
  logic        lock;
  logic [2:0]  gear;

  bc_top top (
    .ref_clk  (d_in[28]),
    .rst_n    (d_in[27]),
    .early    (d_in[26]),
    .fb       (d_in[25]),
    .q        (d_in[24:21]),
    .vgood    (d_in[20]),
    .we       (d_in[19]),
    .addr     (d_in[18:16]),
    .wdata    (d_in[15:0]),
    .rdata    (rdata),
    .coarse   (coarse),
    .\medium (medium_bank),
    .prop     (prop),
    .ptrim    (ptrim),
    .dac      (dac),
    .vtrim    (vtrim),
    .en       (en),
    .fast     (fast),
    .boost    (boost),
    .div_gate (div_gate),
    .div_rst  (div_rst),
    .lock     (lock),
    .gear     (gear)
  );

  assign d_out = {dac, prop, ptrim, coarse, medium_bank, vtrim,
                  en, fast, boost, div_gate, div_rst, lock, gear};

endmodule

`endif

// ============================================================================
// bc_top_unknown.sv : stand-in logic with four unknown output bits
// ============================================================================

// The gear never leaves x, coarse[0] floats, and register 5 reads x in its
// low byte, so the reset test must count 4 output bits and 8 read bits.
module bc_top (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        fb,
  input  logic [3:0]  q,
  input  logic        vgood,
  input  logic [2:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  output logic [3:0]  coarse,
  output logic [3:0]  \medium ,
  output logic        prop,
  output logic [1:0]  ptrim,
  output logic [8:0]  dac,
  output logic [2:0]  vtrim,
  output logic        en, fast, boost, div_gate, div_rst,
  output logic        lock,
  output logic [2:0]  gear
);

  assign rdata    = addr == 3'd5 ? 16'h00xx : 16'h0000;
  assign coarse   = 4'b000z;
  assign \medium  = 4'd0;
  assign prop     = 1'b0;
  assign ptrim    = 2'd1;
  assign dac      = 9'd256;
  assign vtrim    = 3'd4;
  assign en       = 1'b0;
  assign fast     = 1'b0;
  assign boost    = 1'b0;
  assign div_gate = 1'b0;
  assign div_rst  = 1'b1;
  assign lock     = 1'b0;
  assign gear     = 3'bxxx;

endmodule

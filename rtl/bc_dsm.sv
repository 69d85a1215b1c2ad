// ============================================================================
// bc_dsm.sv : first-order delta-sigma onto the DAC LSB
// ============================================================================

module bc_dsm (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [7:0]  code,
  input  logic [11:0] fraction,
  input  logic [7:0]  dac_preset,
  output logic [7:0]  dac
);

  logic [11:0] accumulator;
  logic [12:0] sum;
  logic [7:0]  dac_next;

  assign sum = {1'b0, accumulator} + {1'b0, fraction};

  // carry onto the code, held at full scale
  always_comb begin
    if (sum[12] && code != 8'd255)
      dac_next = code + 8'd1;
    else
      dac_next = code;
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      accumulator <= '0;
      dac         <= dac_preset;
    end else if (enable) begin
      accumulator <= sum[11:0];
      dac         <= dac_next;
    end
  end

endmodule

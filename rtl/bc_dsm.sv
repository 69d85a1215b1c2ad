// ============================================================================
// bc_dsm.sv : first-order delta-sigma onto the DAC LSB
// ============================================================================

module bc_dsm (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        park,
  input  logic [8:0]  park_code,
  input  logic        enable,
  input  logic [20:0] value,
  output logic [8:0]  dac
);

  logic [11:0] accumulator;
  logic [12:0] sum;
  logic [8:0]  dac_next;

  assign sum = {1'b0, accumulator} + {1'b0, value[11:0]};

  // carry onto the code, held at full scale
  always_comb begin
    if (sum[12] && value[20:12] != 9'd511)
      dac_next = value[20:12] + 9'd1;
    else
      dac_next = value[20:12];
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      accumulator <= '0;
      dac         <= park_code;
    end else if (park) begin
      accumulator <= '0;
      dac         <= park_code;
    end else if (enable) begin
      accumulator <= sum[11:0];
      dac         <= dac_next;
    end
  end

endmodule

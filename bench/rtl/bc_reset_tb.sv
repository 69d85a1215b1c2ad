// ============================================================================
// bc_reset_tb.sv : unknown outputs of the logic after reset
// ============================================================================
`timescale 1ps / 1ps

module bc_reset_tb;

  localparam int RESET_CYCLES = 4;
  localparam int AFTER_CYCLES = 16;

  logic        ref_clk, rst_n, early, fb, vgood, we;
  logic [3:0]  q;
  logic [2:0]  addr;
  logic [15:0] wdata;
  logic [15:0] rdata;
  logic [3:0]  coarse, medium_bank;
  logic        prop;
  logic [1:0]  ptrim;
  logic [8:0]  dac;
  logic [2:0]  vtrim;
  logic        en, fast, boost, div_gate, div_rst;
  logic        lock;
  logic [2:0]  gear;

  bc_top dut (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .early    (early),
    .fb       (fb),
    .q        (q),
    .vgood    (vgood),
    .addr     (addr),
    .wdata    (wdata),
    .we       (we),
    .rdata    (rdata),
    .coarse   (coarse),
    .\medium  (medium_bank),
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

  // every output but the read data, which is checked at every address
  logic [31:0] outputs;
  assign outputs = {dac, prop, ptrim, coarse, medium_bank, vtrim,
                    en, fast, boost, div_gate, div_rst, lock, gear};

  logic [31:0] unknown_outputs;
  logic [15:0] unknown_rdata [8];

  function automatic int count_ones32(logic [31:0] value);
    int count = 0;
    for (int index = 0; index < 32; index++) count += value[index] ? 1 : 0;
    return count;
  endfunction

  function automatic logic [31:0] unknown_bits32(logic [31:0] value);
    logic [31:0] bits;
    for (int index = 0; index < 32; index++) bits[index] = value[index] === 1'bx || value[index] === 1'bz;
    return bits;
  endfunction

  // 125 MHz reference
  initial begin
    ref_clk = 1'b0;
    forever #4000 ref_clk = !ref_clk;
  end

  initial begin
    int          total;
    logic [31:0] read_unknown;

    rst_n = 1'b0;
    early = 1'b0;
    fb    = 1'b0;
    vgood = 1'b0;
    q     = 4'd0;
    we    = 1'b0;
    addr  = 3'd7;
    wdata = 16'd0;
    unknown_outputs = '0;
    foreach (unknown_rdata[address]) unknown_rdata[address] = '0;

    repeat (RESET_CYCLES) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;

    for (int cycle = 0; cycle < AFTER_CYCLES; cycle++) begin
      @(negedge ref_clk);
      addr = 3'(cycle % 8);
      #1000;
      unknown_outputs = unknown_outputs | unknown_bits32(outputs);
      read_unknown = unknown_bits32({16'd0, rdata});
      unknown_rdata[cycle % 8] = unknown_rdata[cycle % 8] | read_unknown[15:0];
    end

    total = count_ones32(unknown_outputs);
    foreach (unknown_rdata[address]) begin
      if (unknown_rdata[address] != 0)
        $display("register %0d reads unknown bits %04h", address, unknown_rdata[address]);
      total += count_ones32({16'd0, unknown_rdata[address]});
    end
    if (unknown_outputs != 0)
      $display("unknown output bits %08h of {dac, prop, ptrim, coarse, medium, vtrim, en, fast, boost, div_gate, div_rst, lock, gear}",
               unknown_outputs);
    $display("reset_unknown = %0d", total);
    $finish;
  end

endmodule

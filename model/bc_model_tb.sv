// ============================================================================
// bc_model_tb.sv : real logic closed around the real-number plant
// ============================================================================
`timescale 1ps / 1fs

module bc_model_tb;

  import bc_plant_pkg::*;

  logic        ref_clk, early, fb, vgood;
  logic [3:0]  q;
  logic        rst_n;
  logic [2:0]  addr;
  logic [15:0] wdata;
  logic        we;
  logic [15:0] rdata;
  logic [3:0]  coarse, medium_bank;
  logic        prop;
  logic [1:0]  ptrim;
  logic [8:0]  dac;
  logic [2:0]  vtrim;
  logic        en, fast, boost, div_gate, div_rst;
  logic        lock;
  logic [2:0]  gear;
  real         phase_error_s, freq_error_hz;

  bc_top logic_top (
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
    .\medium    (medium_bank),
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

  bc_plant plant (
    .ref_clk       (ref_clk),
    .early         (early),
    .fb            (fb),
    .vgood         (vgood),
    .q             (q),
    .coarse        (coarse),
    .\medium         (medium_bank),
    .prop          (prop),
    .ptrim         (ptrim),
    .dac           (dac),
    .vtrim         (vtrim),
    .en            (en),
    .fast          (fast),
    .boost         (boost),
    .div_gate      (div_gate),
    .div_rst       (div_rst),
    .phase_error_s (phase_error_s),
    .freq_error_hz (freq_error_hz)
  );

  // --------------------------------------------------------------------------
  // Run settings
  // --------------------------------------------------------------------------
  longint cycles, reset_cycles, trace_from, trace_to;
  string  script_file, trace_file;
  int     trace_fd;
  int     failures;

  // bus writes from the script, "cycle address data" a line
  localparam int WRITES = 256;
  longint write_cycle [WRITES];
  int     write_addr  [WRITES];
  int     write_data  [WRITES];
  int     writes, next_write;

  initial begin
    int fd, fields;
    string line;
    longint when;
    int address, data;

    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "bc_model_tb: +cycles=N missing");
    if (!$value$plusargs("reset_cycles=%d", reset_cycles)) reset_cycles = 4;
    if (!$value$plusargs("trace_from=%d", trace_from)) trace_from = 0;
    if (!$value$plusargs("trace_to=%d", trace_to)) trace_to = cycles;
    trace_fd = 0;
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace_fd = $fopen(trace_file, "w");
      if (trace_fd == 0) $fatal(1, "bc_model_tb: cannot write %s", trace_file);
    end

    writes = 0;
    if ($value$plusargs("script=%s", script_file)) begin
      fd = $fopen(script_file, "r");
      if (fd == 0) $fatal(1, "bc_model_tb: script %s not found", script_file);
      while ($fgets(line, fd) != 0) begin
        if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
        fields = $sscanf(line, "%d %d %d", when, address, data);
        if (fields != 3 || address < 0 || address > 7 || data < 0 || data > 65535)
          $fatal(1, "bc_model_tb: %s: garbled line: %s", script_file, line);
        if (writes > 0 && when <= write_cycle[writes - 1])
          $fatal(1, "bc_model_tb: %s: writes out of order at cycle %0d", script_file, when);
        if (writes == WRITES) $fatal(1, "bc_model_tb: %s: more than %0d writes", script_file, WRITES);
        write_cycle[writes] = when;
        write_addr[writes]  = address;
        write_data[writes]  = data;
        writes++;
      end
      $fclose(fd);
    end
    next_write = 0;
    failures   = 0;
  end

  // --------------------------------------------------------------------------
  // Reset and bus
  // --------------------------------------------------------------------------
  // The bus idles on the status register, which the trace records. Writes
  // change on ref's falling edge so that the logic samples settled values.
  initial begin
    rst_n = 1'b0;
    addr  = 3'd7;
    wdata = 16'd0;
    we    = 1'b0;
  end

  always @(negedge ref_clk) begin
    rst_n <= plant.cycle >= reset_cycles;
    if (next_write < writes && plant.cycle == write_cycle[next_write]) begin
      addr       <= 3'(write_addr[next_write]);
      wdata      <= 16'(write_data[next_write]);
      we         <= 1'b1;
      next_write <= next_write + 1;
    end else begin
      addr  <= 3'd7;
      wdata <= 16'd0;
      we    <= 1'b0;
    end
  end

  // --------------------------------------------------------------------------
  // Mean frequency error over the last 32 cycles
  // --------------------------------------------------------------------------
  real    error_window [32];
  real    error_sum;
  real    prop_step_hz;
  logic   frequency_settled;

  // the plant posts its errors one femtosecond after the edge
  initial forever begin
    @(posedge ref_clk);
    #(0.002);
    error_sum = error_sum - error_window[5'(plant.cycle % 32)] + freq_error_hz;
    error_window[5'(plant.cycle % 32)] = freq_error_hz;
    prop_step_hz = plant.prop_half_step_hz;
    frequency_settled = (error_sum / 32.0) * (error_sum / 32.0) < prop_step_hz * prop_step_hz;
  end

  initial begin
    error_sum = 0.0;
    frequency_settled = 1'b0;
    for (int index = 0; index < 32; index++) error_window[index] = 0.0;
  end

  // --------------------------------------------------------------------------
  // Assertions
  // --------------------------------------------------------------------------
  localparam logic [2:0] GEAR_TRACKING = 3'd4;

  tracking_entry: assert property (@(posedge ref_clk) disable iff (!rst_n)
      (gear == GEAR_TRACKING && $past(gear) != GEAR_TRACKING) |-> frequency_settled)
    else begin
      failures++;
      $display("assertion tracking_entry failed at cycle %0d: mean frequency error %.3e Hz, prop step %.3e Hz",
               plant.cycle, error_sum / 32.0, prop_step_hz);
    end

  banks_still_in_lock: assert property (@(posedge ref_clk) disable iff (!rst_n)
      (lock && $past(lock)) |-> ($stable(coarse) && $stable(medium_bank)))
    else begin
      failures++;
      $display("assertion banks_still_in_lock failed at cycle %0d", plant.cycle);
    end

  dac_off_rail_in_lock: assert property (@(posedge ref_clk) disable iff (!rst_n)
      lock |-> (dac != 9'd0 && dac != 9'd511))
    else begin
      failures++;
      $display("assertion dac_off_rail_in_lock failed at cycle %0d: dac %0d", plant.cycle, dac);
    end

  // --------------------------------------------------------------------------
  // fb's first rising edge after each divider release
  // --------------------------------------------------------------------------
  realtime    release_time;
  logic [2:0] release_phase;

  initial forever begin
    @(negedge div_rst);
    release_time  = $realtime;
    release_phase = logic_top.phase;
    @(posedge fb or posedge div_rst);
    if (!div_rst)
      $display("first fb %.1f ps after a release in phase %0d at cycle %0d", $realtime - release_time,
               release_phase, plant.cycle);
  end

  // --------------------------------------------------------------------------
  // Trace, lock events and the end of the run
  // --------------------------------------------------------------------------
  logic lock_seen;
  initial lock_seen = 1'b0;

  initial forever begin
    @(posedge ref_clk);
    #(0.003);
    if (lock !== lock_seen) begin
      $display("lock %0d at cycle %0d", lock, plant.cycle);
      lock_seen = lock;
    end
    if (trace_fd != 0 && plant.cycle >= trace_from && plant.cycle < trace_to)
      $fwrite(trace_fd, "%0d %.9e %.9e %.9e %.6e %0d %0d %0d %0d %0d %0d %0d %0d %0d\n",
              plant.cycle, plant.ref_deviation_s, plant.output_error_s, phase_error_s,
              freq_error_hz, early, prop, dac, coarse, medium_bank, gear, lock, vgood, rdata);
    if (plant.cycle >= cycles) begin
      if (trace_fd != 0) $fclose(trace_fd);
      // loop gains at the end, for the linearised jitter transfer
      $display("tracking integral step %0d", logic_top.filter.tracking_integral);
      $display("prop half step hz %.6e", plant.prop_half_step_hz);
      $display("dac code step hz %.6e", plant.code_step_hz);
      $display("cycles %0d", plant.cycle);
      $display("assertion failures %0d", failures);
      $finish;
    end
  end

endmodule

// ============================================================================
// bc_rtl_tb.sv : self-checking cases of the logic around the plant
// ============================================================================
`timescale 1ps / 1fs

module bc_rtl_tb;

  import bc_plant_pkg::*;

  // register addresses and control bits
  localparam logic [2:0] ADDR_CONTROL  = 3'd0;
  localparam logic [2:0] ADDR_PRESET   = 3'd1;
  localparam logic [2:0] ADDR_INTEGRAL = 3'd2;
  localparam logic [2:0] ADDR_DAC_GAIN = 3'd5;
  localparam logic [2:0] ADDR_LOCK     = 3'd6;
  localparam logic [2:0] ADDR_STATUS   = 3'd7;

  localparam logic [15:0] CONTROL_START      = 16'h0001;
  localparam logic [15:0] CONTROL_STOP       = 16'h0002;
  localparam logic [15:0] CONTROL_PRESET     = 16'h0004;
  localparam logic [15:0] CONTROL_HOLD       = 16'h0008;
  localparam logic [15:0] CONTROL_GEAR_FIXED = 16'h0010;
  localparam logic [15:0] CONTROL_RESET      = 16'h1100;

  // trims of the cases' starts, +control=HEX to try others
  logic [15:0] start_control;
  initial if (!$value$plusargs("control=%h", start_control)) start_control = CONTROL_RESET;

  localparam logic [2:0] GEAR_TRACK = 3'd4;
  localparam logic [2:0] GEAR_NONE  = 3'd7;
  localparam real        TARGET_HZ  = 4.0e9;

  // --------------------------------------------------------------------------
  // Logic and plant
  // --------------------------------------------------------------------------
  logic        ref_clk, early, fb, fb_logic, vgood;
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

  bc_top dut (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .early    (early),
    .fb       (fb_logic),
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

  bc_plant plant (
    .ref_clk       (ref_clk),
    .early         (early),
    .fb            (fb),
    .vgood         (vgood),
    .q             (q),
    .coarse        (coarse),
    .\medium       (medium_bank),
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
  // fb into the logic
  // --------------------------------------------------------------------------
  // With skew_fb set, every fb edge reaches the logic moved from the
  // detector's decision point onto ref's edge and then by up to skew_ps
  // either way, while the plant's own detector still sees the true edge.
  logic   skew_fb;
  real    skew_ps;
  real    last_ref_ps;
  longint fb_after_ref, fb_before_ref;

  initial begin
    skew_fb       = 1'b0;
    skew_ps       = 0.0;
    last_ref_ps   = 0.0;
    fb_after_ref  = 0;
    fb_before_ref = 0;
  end

  always @(posedge ref_clk) last_ref_ps = $realtime;

  always @(fb) begin
    if (!skew_fb) begin
      fb_logic = fb;
    end else begin
      fork
        begin
          automatic logic level    = fb;
          automatic real  delay_ps = -plant.params.bbpd_threshold_s * 1.0e12
                                   + skew_ps * (real'($urandom_range(2000, 0)) / 1000.0 - 1.0);
          #(delay_ps);
          fb_logic = level;
        end
      join_none
    end
  end

  always @(posedge fb_logic) begin
    if (skew_fb && dut.lockdet.active) begin
      if ($realtime - last_ref_ps < 4000.0) fb_after_ref++;
      else fb_before_ref++;
    end
  end

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  string case_name;
  int    failures;
  int    checks;

  function automatic void check(bit condition, string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s at cycle %0d: %s", case_name, plant.cycle, what);
    end
  endfunction

  function automatic void note(string what);
    $display("%s: %s", case_name, what);
  endfunction

  // --------------------------------------------------------------------------
  // Bus, driven on ref's falling edge
  // --------------------------------------------------------------------------
  longint write_cycle;

  task automatic write(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    addr  <= address;
    wdata <= data;
    we    <= 1'b1;
    @(posedge ref_clk);
    write_cycle = plant.cycle;
    @(negedge ref_clk);
    addr  <= ADDR_STATUS;
    wdata <= 16'd0;
    we    <= 1'b0;
  endtask

  task automatic read(input logic [2:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    addr <= address;
    we   <= 1'b0;
    #(1.0);
    data = rdata;
    addr <= ADDR_STATUS;
  endtask

  // cold start from reset, waiting up to 8000 cycles for lock
  task automatic cold_start_lock(output longint lock_cycle);
    reset_logic();
    write(ADDR_CONTROL, start_control | CONTROL_START);
    wait_lock(8000, lock_cycle);
    check(lock_cycle >= 0, "no lock within 8000 cycles of the start");
  endtask

  // preset start in gear 0, with the divider's release and the filter's start
  task automatic preset_start_timed(output longint release_cycle, output real release_ps,
                                    output longint gear_cycle);
    fork
      write(ADDR_CONTROL, 16'h1a00 | CONTROL_START | CONTROL_PRESET | CONTROL_GEAR_FIXED);
      begin
        @(negedge div_rst);
        release_cycle = plant.cycle;
        release_ps    = $realtime - last_ref_ps;
        wait (gear == 3'd0);
        gear_cycle = plant.cycle;
      end
    join
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  // waits for lock; the cycle of lock, or -1 after limit cycles
  task automatic wait_lock(input int limit, output longint lock_cycle);
    lock_cycle = -1;
    for (int cycle = 0; cycle < limit; cycle++) begin
      @(posedge ref_clk);
      #(0.01);
      if (lock) begin
        lock_cycle = plant.cycle;
        return;
      end
    end
  endtask

  task automatic reset_logic();
    rst_n = 1'b0;
    cycles(4);
    @(negedge ref_clk);
    rst_n = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Monitors in every case
  // --------------------------------------------------------------------------
  logic       lock_last;
  logic [3:0] coarse_last, medium_last;
  logic       lock_ever;
  longint     lock_losses;
  longint     window_count_errors;
  longint     fast_errors;
  longint     balance_blocks;
  longint     first_blocked_cycle;

  initial begin
    fast_errors         = 0;
    balance_blocks      = 0;
    lock_last           = 1'b0;
    lock_ever           = 1'b0;
    lock_losses         = 0;
    window_count_errors = 0;
  end

  always @(posedge ref_clk) begin
    #(0.01);
    if (rst_n) begin
      // no bank switch in lock (S1)
      if (lock && lock_last && (coarse != coarse_last || medium_bank != medium_last))
        check(1'b0, "a bank switched while locked");

      // every gear below tracking keeps a proportional term (T1)
      if (dut.filter.run && gear < GEAR_TRACK)
        check(dut.filter.proportional_step >= 25'd16,
              $sformatf("gear %0d proportional step %0d below one fraction LSB",
                        gear, dut.filter.proportional_step));

      // fast from en through the search's counts, and never with the loop running
      if ((dut.seq.state inside {4'd1, 4'd2, 4'd3}
           || (dut.seq.state == 4'd4 && dut.search.count_state != 3'd0)) && !fast) begin
        fast_errors++;
        if (fast_errors <= 3) $display("%s: fast low in state %0d at cycle %0d", case_name, dut.seq.state, plant.cycle);
      end
      if (gear != GEAR_NONE && fast) begin
        fast_errors++;
        if (fast_errors <= 3) $display("%s: fast high in gear %0d at cycle %0d", case_name, gear, plant.cycle);
      end

      if (lock) lock_ever = 1'b1;
      if (lock_last && !lock) lock_losses++;
      lock_last   = lock;
      coarse_last = coarse;
      medium_last = medium_bank;
    end
  end

  // per-cycle trace, with +trace
  logic trace;
  initial trace = $test$plusargs("trace");

  always @(posedge ref_clk) begin
    #(0.02);
    if (trace && rst_n)
      $display("trace %0d phase %0d gear %0d lock %0d coarse %0d medium %0d dac %0d level %0d early %0d prop %0d fb-ref %.2f ps df %.1f kHz",
               plant.cycle, dut.phase, gear, lock, coarse, medium_bank, dac, dut.level, early, prop,
               phase_error_s * 1.0e12, freq_error_hz / 1.0e3);
  end

  // Windows of the lock detector in tracking (S2), read a nanosecond after
  // ref's falling edge, once the capture has settled
  always @(negedge ref_clk) begin
    #(1000.0);
    if (trace && rst_n && dut.lockdet.active && dut.lockdet.window_end)
      $display("window at cycle %0d: count %0d both signs %0d spread %0d good %0d", plant.cycle,
               dut.lockdet.count_exact, dut.lockdet.both_signs, dut.lockdet.spread_ok,
               dut.lockdet.good_windows);
    if (rst_n && dut.lockdet.active && dut.lockdet.window_end && dut.lockdet.window_good && !lock
        && dut.lockdet.good_windows == 3'd3 && !dut.lockdet.lock_balanced) begin
      if (balance_blocks == 0) first_blocked_cycle = plant.cycle;
      balance_blocks++;
    end
    if (rst_n && dut.lockdet.active && dut.lockdet.window_end && !dut.lockdet.count_exact) begin
      window_count_errors++;
      if (trace) $display("count error at cycle %0d: %0d wraps in the window", plant.cycle,
                          8'(dut.lockdet.wraps - dut.lockdet.window_wraps));
    end
  end

  always @(posedge ref_clk) begin
    #(0.02);
    if (trace && dut.search.done)
      $display("search done at cycle %0d: coarse %0d medium %0d preset %.3f dac gain %04h counts %0d %0d",
               plant.cycle, coarse, medium_bank, real'(dut.search.integral_preset) / 65536.0,
               dut.search.dac_gain, dut.search.count_mid, dut.search.count_high);
  end

  // A count of the search can be forced once for each job: the first medium
  // count (job 2, bit 3), the check count (job 4), the gain counts at DAC 384
  // and 128 (jobs 5 and 6) and the check count after centring (job 12).
  logic [15:0] forced_jobs;
  logic [11:0] forced_counts [16];
  initial forced_jobs = '0;

  always @(negedge ref_clk) begin
    if (forced_jobs[dut.search.job] && dut.search.count_state == 3'd4
        && (dut.search.job != 4'd2 || dut.search.bit_index == 2'd3)) begin
      force dut.search.count = forced_counts[dut.search.job];
      forced_jobs[dut.search.job] = 1'b0;
      @(negedge ref_clk);
      release dut.search.count;
    end
  end

  // --------------------------------------------------------------------------
  // Plant helpers
  // --------------------------------------------------------------------------
  // DCO frequency at a code with the DAC and the regulator settled and the
  // prop varactor at its low level, from the plant's own curve
  function automatic real plant_frequency(logic [3:0] coarse_code, logic [3:0] medium_code, int dac_code);
    real share, vdco;
    share = plant.params.dac_offset + plant.params.dac_gain * real'(dac_code) / 512.0;
    vdco  = plant.params.ldo_vdco_v
          * (1.0 + plant.params.vtrim_step * (real'(dut.vtrim) - plant.params.vtrim_mid));
    return dco_frequency(plant.params, coarse_code, medium_code, share, vdco, 0.0)
         + plant.params.fshift_hz;
  endfunction

  // mean frequency error over a number of cycles, from the plant's windows
  task automatic mean_frequency_error(input int count, output real mean_hz, output real worst_phase_s);
    real sum = 0.0;
    worst_phase_s = 0.0;
    for (int cycle = 0; cycle < count; cycle++) begin
      @(posedge ref_clk);
      #(0.01);
      sum += freq_error_hz;
      if (phase_error_s * phase_error_s > worst_phase_s * worst_phase_s) worst_phase_s = phase_error_s;
    end
    mean_hz = sum / count;
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------
  // Cold start to lock, then lock held with the banks still
  task automatic case_cold_start();
    longint     lock_cycle;
    real        mean_hz, worst_phase_s;
    logic [15:0] status;
    logic [2:0] gear_seen;
    logic [3:0] coarse_locked, medium_locked;

    reset_logic();
    write(ADDR_CONTROL, start_control | CONTROL_START);

    // gears in order
    gear_seen = GEAR_NONE;
    lock_cycle = -1;
    for (int cycle = 0; cycle < 8000 && lock_cycle < 0; cycle++) begin
      @(posedge ref_clk);
      #(0.01);
      if (gear != gear_seen && gear != GEAR_NONE) begin
        check(gear_seen == GEAR_NONE ? gear == 3'd0 : gear == gear_seen + 3'd1,
              $sformatf("gear %0d followed gear %0d", gear, gear_seen));
        note($sformatf("gear %0d at cycle %0d, frequency error %.1f kHz", gear, plant.cycle,
                       freq_error_hz / 1.0e3));
        gear_seen = gear;
      end
      if (lock) lock_cycle = plant.cycle;
    end
    check(lock_cycle >= 0, "no lock within 8000 cycles of the start");
    if (lock_cycle < 0) return;
    note($sformatf("lock at cycle %0d (%.2f us), coarse %0d medium %0d dac %0d", lock_cycle,
                   real'(lock_cycle) / plant.params.f_ref_hz * 1.0e6, coarse, medium_bank, dac));

    read(ADDR_STATUS, status);
    check(status[0] && !status[1] && !status[2], $sformatf("status %04h after lock", status));

    coarse_locked = coarse;
    medium_locked = medium_bank;
    mean_frequency_error(1024, mean_hz, worst_phase_s);
    note($sformatf("over 1024 locked cycles: mean frequency error %.2f kHz, worst phase error %.2f ps",
                   mean_hz / 1.0e3, worst_phase_s * 1.0e12));
    check(lock, "lock lost in the 1024 cycles after lock");
    check(lock_losses == 0, "lock lost at least once");
    check(coarse == coarse_locked && medium_bank == medium_locked, "banks moved after lock");
    check(mean_hz * mean_hz < 20.0e3 * 20.0e3, "mean frequency error above 20 kHz in lock");
    check(worst_phase_s * worst_phase_s < 30.0e-12 * 30.0e-12, "phase error above 30 ps in lock");
  endtask

  // The DCO cannot reach the target: the flag rises and lock never does
  task automatic case_no_target();
    logic [15:0] status;
    logic        flagged = 1'b0;

    reset_logic();
    write(ADDR_CONTROL, start_control | CONTROL_START);
    for (int cycle = 0; cycle < 3000 && !flagged; cycle++) begin
      @(posedge ref_clk);
      #(0.01);
      flagged = dut.calibration_failed;
    end
    check(flagged, "calibration failure not flagged within 3000 cycles");
    read(ADDR_STATUS, status);
    check(status[1], $sformatf("status %04h lacks the calibration failure bit", status));
    note($sformatf("flagged at cycle %0d with coarse %0d medium %0d", plant.cycle, coarse, medium_bank));
    cycles(2000);
    check(!lock_ever, "lock asserted although the target is out of range");
    check(gear == GEAR_NONE, $sformatf("gear %0d after a failed calibration", gear));
  endtask

  // A 1 MHz step in lock must raise loss of lock (T3)
  task automatic case_step_in_lock();
    longint      lock_cycle, step_cycle, relock_cycle;
    logic [15:0] status;
    int          lost_after = -1;

    cold_start_lock(lock_cycle);
    if (lock_cycle < 0) return;
    cycles(512);
    check(lock && lock_losses == 0, "lock not held for 512 cycles before the step");

    step_cycle = plant.cycle + 1;
    plant.params.step_hz    = 1.0e6;
    plant.params.step_cycle = step_cycle;
    for (int cycle = 0; cycle < 6144 && lost_after < 0; cycle++) begin
      @(posedge ref_clk);
      #(0.01);
      if (!lock) lost_after = cycle;
    end
    check(lost_after >= 0, "lock held for 6144 cycles after a 1 MHz step");
    note($sformatf("loss of lock %0d cycles after the step", lost_after));
    cycles(2);
    read(ADDR_STATUS, status);
    check(status[2], $sformatf("status %04h lacks the sticky loss-of-lock bit", status));

    wait_lock(8000, relock_cycle);
    check(relock_cycle >= 0, "no relock within 8000 cycles after the rerun search");
    read(ADDR_STATUS, status);
    check(!status[1], $sformatf("status %04h flags calibration failure after one loss", status));
    note($sformatf("relocked at cycle %0d", relock_cycle));
  endtask

  // fb on either side of ref's edge, so the count must be captured away
  // from it (S2)
  task automatic case_fb_jitter();
    longint lock_cycle;

    skew_fb = 1'b1;
    skew_ps = 2.5;
    cold_start_lock(lock_cycle);
    cycles(2048);
    note($sformatf("in tracking fb reached the logic after ref's edge %0d times, before it %0d times",
                   fb_after_ref, fb_before_ref));
    check(fb_after_ref > 200 && fb_before_ref > 200, "fb did not fall either side of ref's edge");
    check(window_count_errors == 0, $sformatf("%0d windows with a count error in tracking",
                                               window_count_errors));
    check(lock && lock_losses == 0, "lock not held over 2048 cycles with fb on ref's edge");
  endtask

  // The first medium count reads one count above the target although the
  // DCO sits 1.6 medium steps below it, so the binary search keeps bit 3
  // wrongly. The code chosen from the counts must still be within half a
  // step and one count of the target (T2).
  task automatic case_medium_high();
    longint lock_cycle;
    real    step_hz, shift_hz, allowed_hz, chosen_hz, binary_hz;

    reset_logic();
    write(ADDR_CONTROL, start_control | CONTROL_START);

    // placed once the coarse search is over
    wait (dut.search.job == 4'd2);
    step_hz  = plant_frequency(coarse, 4'd7, 256) - plant_frequency(coarse, 4'd8, 256);
    shift_hz = TARGET_HZ - 1.6 * step_hz - plant_frequency(coarse, 4'd8, 256);
    plant.params.fshift_hz += shift_hz;
    allowed_hz = 0.5 * step_hz + 2.0 * plant.params.f_ref_hz / 128.0;

    forced_counts[2] = 12'd513;
    forced_jobs[2]   = 1'b1;
    wait (dut.search.job == 4'd4);
    chosen_hz = plant_frequency(coarse, medium_bank, 256) - TARGET_HZ;
    binary_hz = plant_frequency(coarse, dut.search.decided, 256) - TARGET_HZ;
    note($sformatf("binary search kept %0d (%.2f MHz off), code %0d chosen (%.2f MHz off, %.2f allowed)",
                   dut.search.decided, binary_hz / 1.0e6, medium_bank, chosen_hz / 1.0e6,
                   allowed_hz / 1.0e6));
    check(forced_jobs == '0, "the first medium count was not forced");
    check(dut.search.decided[3], "the forced count did not keep medium bit 3");
    check(binary_hz * binary_hz > allowed_hz * allowed_hz, "the binary search alone was close enough, so the case proves nothing");
    check(chosen_hz * chosen_hz <= allowed_hz * allowed_hz,
          $sformatf("medium %0d chosen, %.2f MHz from the target", medium_bank, chosen_hz / 1.0e6));

    wait_lock(8000, lock_cycle);
    check(lock_cycle >= 0, "no lock after the search");
  endtask

  // Lock held for 50000 cycles of the plant's noise, with the margins of the
  // loss-of-lock tests (R2)
  task automatic case_long_lock();
    longint      lock_cycle;
    int          worst_sum = 0, worst_spread = 0, sum_limit;
    int          magnitude, spread, lock_cycles;
    logic [15:0] track;

    reset_logic();
    if ($value$plusargs("track=%h", track)) write(3'd4, track);
    write(ADDR_CONTROL, start_control | CONTROL_START);
    wait_lock(8000, lock_cycle);
    check(lock_cycle >= 0, "no lock within 8000 cycles of the start");
    if (lock_cycle < 0) return;
    sum_limit = int'(dut.lockdet.sum_limit);
    if (!$value$plusargs("lock_cycles=%d", lock_cycles)) lock_cycles = 50000;
    for (int cycle = 0; cycle < lock_cycles; cycle++) begin
      @(negedge ref_clk);
      magnitude = int'(dut.lockdet.block_sum) < 0 ? -int'(dut.lockdet.block_sum) : int'(dut.lockdet.block_sum);
      if (magnitude > worst_sum) worst_sum = magnitude;
      spread = int'(dut.lockdet.spread_high) - int'(dut.lockdet.spread_low);
      if (spread > worst_spread) worst_spread = spread;
    end
    note($sformatf("over %0d locked cycles: largest decision sum %0d of %0d allowed, largest window spread %0d of %0d",
                   lock_cycles, worst_sum, sum_limit, worst_spread, dut.lockdet.spread_band));
    check(lock && lock_losses == 0, $sformatf("%0d losses of lock in %0d locked cycles", lock_losses, lock_cycles));
  endtask

  // The integral is put within a rail's guard while locked, which must drop
  // lock and rerun the search (R11). After the relock the same at the other
  // rail is a second loss, which sets the calibration failure.
  task automatic case_rail_guard();
    longint      lock_cycle;
    logic [15:0] status;
    logic [24:0] rails [2] = '{25'h1f90000, 25'h0060000};

    reset_logic();
    write(ADDR_CONTROL, start_control | CONTROL_START);
    foreach (rails[rail]) begin
      wait_lock(8000, lock_cycle);
      check(lock_cycle >= 0, $sformatf("no lock before rail %0d", rail));
      if (lock_cycle < 0) return;
      cycles(300);

      @(negedge ref_clk);
      force dut.filter.integral = rails[rail];
      @(negedge ref_clk);
      release dut.filter.integral;
      cycles(2);
      #(0.01);
      check(!lock, $sformatf("lock held with the integral at code %0d", rails[rail] >> 16));
      read(ADDR_STATUS, status);
      note($sformatf("integral put at code %0d: status %04h", rails[rail] >> 16, status));
      check(status[2], "loss of lock not flagged");
      check(status[1] == (rail == 1), $sformatf("calibration failure flag %0d after loss %0d",
                                                status[1], rail + 1));
    end
  endtask

  // The counts show a DAC that moves the DCO by one count over its middle
  // half while the check count reads three counts slow, also after any
  // centring, so the preset would leave the DAC's range: the flag rises and
  // lock never does.
  task automatic case_preset_range();
    logic [15:0] status;
    logic        flagged = 1'b0;

    reset_logic();
    forced_counts[4]  = 12'd2045;
    forced_counts[5]  = 12'd2046;
    forced_counts[6]  = 12'd2045;
    forced_counts[12] = 12'd2045;
    forced_jobs       = 16'h1070;
    write(ADDR_CONTROL, start_control | CONTROL_START);
    for (int cycle = 0; cycle < 3000 && !flagged; cycle++) begin
      @(posedge ref_clk);
      #(0.01);
      flagged = dut.calibration_failed;
    end
    check(forced_jobs[6:4] == '0, "the check and gain counts were not all forced");
    forced_jobs = '0;
    check(flagged, "calibration failure not flagged for a preset outside the DAC's range");
    read(ADDR_STATUS, status);
    note($sformatf("flagged at cycle %0d, status %04h", plant.cycle, status));
    cycles(1000);
    check(!lock_ever, "lock asserted after a failed calibration");
  endtask

  // Gains at both ends of the DAC gain register (T1, T7)
  task automatic case_gain_ends();
    logic [15:0] gains [2] = '{16'h0100, 16'hffff};
    logic [1:0]  trims [2] = '{2'd0, 2'd3};
    real         codes_per_hz, proportional_hz, integral_hz, prop_hz, scale;
    int unsigned expected;

    reset_logic();
    foreach (gains[g]) begin
      foreach (trims[t]) begin
        codes_per_hz = real'(gains[g]) / 256.0 / 1.0e6;
        scale        = (real'(trims[t]) + 1.0) / 2.0;
        prop_hz      = 0.5 * plant.params.dco_prop_hz * scale;
        write(ADDR_DAC_GAIN, gains[g]);
        write(ADDR_CONTROL, CONTROL_STOP | (16'(trims[t]) << 8) | 16'h1000);
        cycles(3);

        // a free acquisition gear opens with its slew
        write(ADDR_CONTROL, CONTROL_START | CONTROL_PRESET | (16'(trims[t]) << 8) | 16'h1000);
        for (int cycle = 0; cycle < 300 && gear != 3'd0; cycle++) begin
          @(posedge ref_clk);
          #(0.01);
        end
        cycles(2);
        #(0.01);
        expected = 2048 * int'(gains[g]);
        if (expected > 32'h1ffffff) expected = 32'h1ffffff;
        check(dut.slew, "no slew at the start of the acquisition gear");
        check(dut.filter.proportional_step == 25'(expected) && dut.filter.integral_step == '0,
              $sformatf("gain %04h slew: steps %0d and %0d, expected %0d and 0", gains[g],
                        dut.filter.proportional_step, dut.filter.integral_step, expected));
        for (int cycle = 0; cycle < 200 && dut.slew; cycle++) begin
          @(posedge ref_clk);
          #(0.01);
        end
        check(!dut.slew, "slew longer than 200 cycles");

        for (int level = 0; level <= 4; level++) begin
          write(ADDR_CONTROL, CONTROL_START | CONTROL_PRESET | CONTROL_GEAR_FIXED
                              | 16'(level << 5) | (16'(trims[t]) << 8) | 16'h1000);
          cycles(3);
          for (int cycle = 0; cycle < 300 && gear != 3'(level); cycle++) begin
            @(posedge ref_clk);
            #(0.01);
          end
          cycles(2);
          #(0.01);

          // a fixed gear runs without the acquisition slew
          check(!dut.slew, $sformatf("slew in the fixed gear %0d", level));

          check(gear == 3'(level), $sformatf("gear %0d after a preset start in gear %0d", gear, level));
          proportional_hz = real'(dut.filter.proportional_step) / 65536.0 / codes_per_hz;
          integral_hz     = real'(dut.filter.integral_step) / 65536.0 / codes_per_hz;
          if (level < 4) begin
            expected = (256 * int'(gains[g])) >> (2 * level);
            if (expected < 16) expected = 16;
            check(dut.filter.proportional_step == 25'(expected),
                  $sformatf("gain %04h gear %0d: proportional step %0d, expected %0d",
                            gains[g], level, dut.filter.proportional_step, expected));
            check(dut.filter.proportional_step >= 25'd16,
                  $sformatf("gain %04h gear %0d: proportional term under one fraction LSB", gains[g], level));
            check(dut.filter.integral_step >= 25'd1
                  && dut.filter.proportional_step >= 32 * dut.filter.integral_step,
                  $sformatf("gain %04h gear %0d: ratio %0d / %0d below 32", gains[g], level,
                            dut.filter.proportional_step, dut.filter.integral_step));
          end else begin
            check(prop_hz >= 128.0 * integral_hz,
                  $sformatf("gain %04h ptrim %0d: prop step %.1f Hz, integral step %.2f Hz, ratio below 128",
                            gains[g], trims[t], prop_hz, integral_hz));
            expected = (int'(dut.tracking_step) * (int'(trims[t]) + 1) * int'(gains[g])) >> 13;
            if (expected < 1) expected = 1;
            check(dut.filter.integral_step == 25'(expected),
                  $sformatf("gain %04h ptrim %0d: integral step %0d, expected %0d",
                            gains[g], trims[t], dut.filter.integral_step, expected));
          end
          if (level == 0 || level == 4)
            note($sformatf("gain %04h ptrim %0d gear %0d: proportional %.1f kHz, integral %.3f kHz",
                           gains[g], trims[t], level, proportional_hz / 1.0e3, integral_hz / 1.0e3));
        end
      end
    end
  endtask

  // Register writes, read back, and analog settings that act only while idle
  task automatic case_registers();
    longint      release_cycle, gear_cycle;
    real         release_ps;
    logic [15:0] value;
    logic [15:0] expected [8] = '{16'h1100, 16'h8888, 16'h8000, 16'h1500,
                                  16'h062c, 16'h0800, 16'h7f40, 16'h8070};

    reset_logic();
    for (int address = 0; address < 8; address++) begin
      read(3'(address), value);
      check(value == expected[address], $sformatf("register %0d reads %04h after reset, expected %04h",
                                                  address, value, expected[address]));
    end

    // in idle the outputs follow their registers
    write(ADDR_PRESET, 16'h005a);
    write(ADDR_INTEGRAL, 16'h6180);
    write(ADDR_CONTROL, 16'h1a00);
    cycles(2);
    check(coarse == 4'd10 && medium_bank == 4'd5, "banks do not follow the preset register in idle");
    check(dac == 9'd195, $sformatf("dac %0d in idle, expected the preset's 195", dac));
    check(vtrim == 3'd6 && ptrim == 2'd2, "trims do not follow the control register in idle");
    check(!en && div_rst && !div_gate, "analog side not off in idle");

    // a preset start from idle skips the search but not the DCO start
    write(ADDR_CONTROL, 16'h1a00 | CONTROL_START | CONTROL_PRESET | CONTROL_GEAR_FIXED);
    for (int cycle = 0; cycle < 400 && dut.seq.state != 4'd6; cycle++) begin
      @(posedge ref_clk);
      #(0.01);
      check(dut.seq.state inside {4'd1, 4'd2, 4'd3, 4'd5, 4'd6},
            $sformatf("sequencer state %0d after a preset start", dut.seq.state));
      check(en && boost == (dut.seq.state == 4'd2), "regulator or DCO start controls wrong after a preset start");
    end
    cycles(2);
    #(0.01);
    check(gear == 3'd0 && coarse == 4'd10 && medium_bank == 4'd5, "preset start not in gear 0 on the presets");
    check(!div_rst && div_gate, "divider not running after a preset start");

    // With vgood high a preset start releases the divider on the rising
    // edge three cycles after the write, and the filter takes its first
    // decision four cycles after it.
    preset_start_timed(release_cycle, release_ps, gear_cycle);
    cycles(2);
    note($sformatf("preset start: write at cycle %0d, divider released %.0f ps into cycle %0d, gear 0 from cycle %0d",
                   write_cycle, release_ps, release_cycle, gear_cycle));
    check(release_cycle == write_cycle + 3 && (release_ps < 1.0 || release_ps > 7999.0),
          "divider not released on the rising edge three cycles after the start write");
    check(gear_cycle == write_cycle + 4, "filter not running four cycles after the start write");

    // writes while running wait for idle
    write(ADDR_PRESET, 16'h0033);
    write(ADDR_CONTROL, 16'h0800 | CONTROL_PRESET | CONTROL_GEAR_FIXED);
    cycles(20);
    check(coarse == 4'd10 && medium_bank == 4'd5, "a preset write moved the banks while running");
    check(vtrim == 3'd6 && ptrim == 2'd2, "a trim write acted while running");
    read(ADDR_PRESET, value);
    check(value == 16'h5a33, $sformatf("preset register reads %04h, expected 5a33", value));

    // hold freezes the DAC
    write(ADDR_CONTROL, 16'h1a00 | CONTROL_PRESET | CONTROL_GEAR_FIXED | CONTROL_HOLD);
    cycles(2);
    value = 16'(dac);
    for (int cycle = 0; cycle < 32; cycle++) begin
      @(posedge ref_clk);
      #(0.01);
      check(16'(dac) == value, "dac moved under hold");
    end

    // stop, then the new settings act
    write(ADDR_CONTROL, 16'h0800 | CONTROL_STOP);
    cycles(3);
    #(0.01);
    check(!en && coarse == 4'd3 && medium_bank == 4'd3, "banks did not take the new presets in idle");
    check(vtrim == 3'd2 && ptrim == 2'd0, "trims did not take the new setting in idle");

    // sticky status bits clear by writing ones
    force dut.seq.vgood_timeout = 1'b1;
    cycles(1);
    release dut.seq.vgood_timeout;
    write(ADDR_STATUS, 16'h0008);
    read(ADDR_STATUS, value);
    check(!value[3], "vgood timeout not cleared by a write of one");

    // With vgood high, as in the transistor loop, a preset start from idle
    // runs boost and class C and releases the divider 67 cycles after it.
    force dut.vgood = 1'b1;
    cycles(3);
    preset_start_timed(release_cycle, release_ps, gear_cycle);
    release dut.vgood;
    note($sformatf("preset start from idle: write at cycle %0d, divider released %.0f ps into cycle %0d, gear 0 from cycle %0d",
                   write_cycle, release_ps, release_cycle, gear_cycle));
    check(release_cycle == write_cycle + 67 && (release_ps < 1.0 || release_ps > 7999.0),
          "divider not released on the rising edge 67 cycles after a preset start from idle");
    check(gear_cycle == write_cycle + 68, "filter not running 68 cycles after a preset start from idle");
  endtask

  // Start directly in the acquisition gear from presets, as the transistor
  // loop does
  task automatic case_preset_start();
    longint lock_cycle;
    int     best_coarse, best_medium;
    real    best_error, error_hz, slope_hz, integral_code;

    reset_logic();
    best_error = 1.0e12;
    for (int c = 0; c < 16; c++)
      for (int m = 0; m < 16; m++) begin
        error_hz = plant_frequency(4'(c), 4'(m), 256) - TARGET_HZ;
        if (error_hz * error_hz < best_error * best_error) begin
          best_error  = error_hz;
          best_coarse = c;
          best_medium = m;
        end
      end
    slope_hz      = (plant_frequency(4'(best_coarse), 4'(best_medium), 288)
                   - plant_frequency(4'(best_coarse), 4'(best_medium), 224)) / 64.0;
    integral_code = 256.0 - best_error / slope_hz;
    note($sformatf("presets coarse %0d medium %0d integral %.2f", best_coarse, best_medium, integral_code));

    write(ADDR_PRESET, 16'((best_medium << 4) | best_coarse));
    write(ADDR_INTEGRAL, 16'(int'(integral_code * 128.0)));
    write(ADDR_DAC_GAIN, 16'(int'(256.0e6 / slope_hz)));
    write(ADDR_CONTROL, start_control | CONTROL_START | CONTROL_PRESET);
    wait_lock(3000, lock_cycle);
    check(lock_cycle >= 0, "no lock within 3000 cycles of a preset start");
    check(dut.seq.relocked == 1'b0, "the preset start needed a band search");
    note($sformatf("lock at cycle %0d", lock_cycle));
  endtask

  // --------------------------------------------------------------------------
  // fast, boost and the lock timeout
  // --------------------------------------------------------------------------
  // Watches fast from the first cycle that meets the trigger (en high, or the
  // search state after a loss) until lock: it must be high from there
  // through the last count of the search and low from a few cycles later.
  task automatic watch_fast(input string what, input bit after_loss, input int limit,
                            output longint lock_cycle);
    longint start_cycle = -1, fall_cycle = -1, last_count = -1;
    bit     rose_again = 1'b0;

    lock_cycle = -1;
    for (int cycle = 0; cycle < limit && lock_cycle < 0; cycle++) begin
      @(posedge ref_clk);
      #(0.01);
      if (start_cycle < 0 && (after_loss ? dut.seq.state == 4'd4 : en)) begin
        start_cycle = plant.cycle;
        check(fast, $sformatf("%s: fast low as the step starts", what));
      end
      if (start_cycle >= 0) begin
        if (fall_cycle < 0 && !fast) fall_cycle = plant.cycle;
        if (fall_cycle >= 0 && fast) rose_again = 1'b1;
        if (dut.search.count_state != 3'd0) last_count = plant.cycle;
      end
      if (lock) lock_cycle = plant.cycle;
    end
    note($sformatf("%s: fast from cycle %0d to %0d, last count ends at cycle %0d, lock at %0d",
                   what, start_cycle, fall_cycle, last_count, lock_cycle));
    check(start_cycle >= 0 && lock_cycle >= 0, $sformatf("%s: no start or no lock", what));
    check(last_count > start_cycle, $sformatf("%s: no search count seen", what));
    check(fall_cycle > last_count && fall_cycle <= last_count + 8,
          $sformatf("%s: fast fell at cycle %0d, last count at %0d", what, fall_cycle, last_count));
    check(!rose_again && !fast, $sformatf("%s: fast rose again before lock", what));
  endtask

  // fast held over a cold start's calibration and over the rerun after a loss
  task automatic case_fast_held();
    longint lock_cycle, relock_cycle;

    reset_logic();
    write(ADDR_CONTROL, start_control | CONTROL_START);
    watch_fast("cold start", 1'b0, 8000, lock_cycle);
    if (lock_cycle < 0) return;
    cycles(512);
    check(lock && !fast, "not locked with fast low 512 cycles after lock");

    plant.params.step_hz    = 1.0e6;
    plant.params.step_cycle = plant.cycle + 1;
    for (int cycle = 0; cycle < 6144 && lock; cycle++) begin
      @(posedge ref_clk);
      #(0.01);
    end
    check(!lock, "lock held for 6144 cycles after a 1 MHz step");
    watch_fast("search after the loss", 1'b1, 8000, relock_cycle);
    cycles(256);
    check(lock && !fast, "not locked with fast low 256 cycles after the relock");
  endtask

  // Presets of the band nearest the target, as a bench that starts from
  // presets computes them from the plant's curve
  task automatic write_best_presets(output logic [3:0] coarse_code, output logic [3:0] medium_code,
                                    output logic [15:0] gain_word);
    real best_error, error_hz, slope_hz, integral_code;

    best_error = 1.0e12;
    coarse_code = '0;
    medium_code = '0;
    for (int c = 0; c < 16; c++)
      for (int m = 0; m < 16; m++) begin
        error_hz = plant_frequency(4'(c), 4'(m), 256) - TARGET_HZ;
        if (error_hz * error_hz < best_error * best_error) begin
          best_error  = error_hz;
          coarse_code = 4'(c);
          medium_code = 4'(m);
        end
      end
    slope_hz      = (plant_frequency(coarse_code, medium_code, 288)
                   - plant_frequency(coarse_code, medium_code, 224)) / 64.0;
    integral_code = 256.0 - best_error / slope_hz;
    gain_word     = 16'(int'(256.0e6 / slope_hz));
    write(ADDR_PRESET, 16'({medium_code, coarse_code}));
    write(ADDR_INTEGRAL, 16'(int'(integral_code * 128.0)));
    write(ADDR_DAC_GAIN, gain_word);
  endtask

  // A preset start from idle on a core that starts only with boost (U6)
  task automatic case_preset_boost();
    longint      lock_cycle, boost_cycles = 0, class_c_cycles = 0, running_cycle = -1;
    logic [3:0]  coarse_code, medium_code;
    logic [15:0] gain_word, status;

    reset_logic();
    check(plant.params.dco_noboost_rate == 0.0, "the plant's core starts without boost");
    write_best_presets(coarse_code, medium_code, gain_word);
    write(ADDR_CONTROL, start_control | CONTROL_START | CONTROL_PRESET);
    for (int cycle = 0; cycle < 600 && dut.seq.state != 4'd5; cycle++) begin
      @(posedge ref_clk);
      #(0.01);
      if (boost) boost_cycles++;
      if (dut.seq.state == 4'd3) class_c_cycles++;
      if (running_cycle < 0 && plant.dco_running) running_cycle = plant.cycle;
      if (dut.seq.state != 4'd5) check(en && fast, "en or fast low during the start");
      else check(!fast, "fast still high at the divider restart");
    end
    note($sformatf("boost %0d cycles, class C %0d cycles, core running from cycle %0d, divider restart at cycle %0d",
                   boost_cycles, class_c_cycles, running_cycle, plant.cycle));
    check(boost_cycles == 32 && class_c_cycles == 32, "the preset start did not pass through boost and class C");
    check(running_cycle >= 0 && plant.dco_running, "the core did not start");
    check(coarse == coarse_code && medium_bank == medium_code, "bands are not the presets");

    wait_lock(3000, lock_cycle);
    check(lock_cycle >= 0, "no lock within 3000 cycles of a preset start");
    check(!dut.seq.relocked && dut.search.job == 4'd10, "the preset start ran a band search");
    read(ADDR_STATUS, status);
    check(status[2:0] == 3'b001, $sformatf("status %04h after the preset start", status));
    read(ADDR_DAC_GAIN, status);
    check(status == gain_word, "DAC_GAIN changed by a preset start");
    note($sformatf("lock at cycle %0d", lock_cycle));
  endtask

  // Two losses of lock 10^4 cycles apart each rerun the search and relock,
  // because the first relock held lock for a whole imbalance block (U7)
  task automatic case_relock_twice();
    longint      lock_cycle, loss_cycle [2], relock_cycle;
    logic [15:0] status;
    real         steps [2] = '{1.0e6, 0.0};

    cold_start_lock(lock_cycle);
    if (lock_cycle < 0) return;
    cycles(512);

    foreach (steps[loss]) begin
      if (loss == 1) begin
        // the second step comes 10^4 cycles after the first loss
        cycles(int'(loss_cycle[0] + 10000 - plant.cycle));
        check(!dut.seq.relocked, "the relock bit still set 10^4 cycles after the loss");
      end
      plant.params.step_hz    = steps[loss];
      plant.params.step_cycle = plant.cycle + 1;
      loss_cycle[loss] = -1;
      for (int cycle = 0; cycle < 6144 && loss_cycle[loss] < 0; cycle++) begin
        @(posedge ref_clk);
        #(0.01);
        if (!lock) loss_cycle[loss] = plant.cycle;
      end
      check(loss_cycle[loss] >= 0, $sformatf("no loss of lock %0d", loss + 1));
      if (loss_cycle[loss] < 0) return;
      write(ADDR_STATUS, 16'h0004);
      wait_lock(8000, relock_cycle);
      check(relock_cycle >= 0, $sformatf("no relock after loss %0d", loss + 1));
      read(ADDR_STATUS, status);
      note($sformatf("loss %0d at cycle %0d, relock at cycle %0d, status %04h", loss + 1,
                     loss_cycle[loss], relock_cycle, status));
      check(status[0] && !status[1], $sformatf("status %04h after relock %0d", status, loss + 1));
    end
    cycles(2048 + 64);
    check(lock && !dut.seq.relocked, "relock bit not cleared one imbalance block after the second relock");
  endtask

  // Hold set and released in lock. Hold drops lock without the sticky bit,
  // freezes the loop, and the lock timeout starts again at its release.
  task automatic case_hold_in_lock();
    longint      lock_cycle, relock_cycle, release_cycle, restart_cycle = -1;
    logic [15:0] status;
    logic [8:0]  held_dac;
    bit          searched = 1'b0;

    cold_start_lock(lock_cycle);
    if (lock_cycle < 0) return;
    cycles(300);
    check(dut.seq.cycle == '0, $sformatf("lock timeout at %0d in lock", dut.seq.cycle));

    write(ADDR_CONTROL, start_control | CONTROL_HOLD);
    cycles(2);
    #(0.01);
    held_dac = dac;
    check(!lock, "lock held under hold");
    for (int cycle = 0; cycle < 1000; cycle++) begin
      @(posedge ref_clk);
      #(0.01);
      if (dac != held_dac || dut.seq.cycle != '0 || dut.seq.state != 4'd7) begin
        check(1'b0, $sformatf("under hold: dac %0d, lock timeout %0d, state %0d", dac, dut.seq.cycle, dut.seq.state));
        break;
      end
    end
    read(ADDR_STATUS, status);
    check(status[2:0] == 3'b000, $sformatf("status %04h under hold", status));

    // The phase has wandered under hold, so the tracking gear may stall and
    // restart the divider, but only after a whole lock timeout.
    write(ADDR_CONTROL, start_control);
    release_cycle = write_cycle;
    relock_cycle = -1;
    for (int cycle = 0; cycle < 4000 && relock_cycle < 0; cycle++) begin
      @(posedge ref_clk);
      #(0.01);
      if (restart_cycle < 0 && dut.seq.state == 4'd5) restart_cycle = plant.cycle;
      if (dut.seq.state == 4'd4) searched = 1'b1;
      if (lock) relock_cycle = plant.cycle;
    end
    note($sformatf("lock at cycle %0d, hold released at cycle %0d, first divider restart at cycle %0d, lock again at cycle %0d",
                   lock_cycle, release_cycle, restart_cycle, relock_cycle));
    check(relock_cycle >= 0 && !searched, "no lock without a search after hold was released");
    check(restart_cycle < 0 || restart_cycle >= release_cycle + 799,
          "the lock timeout ran out less than 800 cycles after the release of hold");
    read(ADDR_STATUS, status);
    check(status[2:0] == 3'b001, $sformatf("status %04h after the release", status));
  endtask

  // --------------------------------------------------------------------------
  // Search stopped in each step
  // --------------------------------------------------------------------------
  // A stop written in each step of the search must return the search to
  // idle at once and leave DAC_GAIN as written (U8). A preset start then
  // runs on the presets and the written gain.
  task automatic case_stop_in_search();
    logic [3:0]  jobs [6] = '{4'd0, 4'd2, 4'd4, 4'd5, 4'd6, 4'd7};
    logic [3:0]  coarse_code, medium_code;
    logic [15:0] gain_word, value;
    longint      lock_cycle;
    bit          moved;
    int          loads;

    reset_logic();
    write_best_presets(coarse_code, medium_code, gain_word);
    foreach (jobs[step]) begin
      write(ADDR_CONTROL, start_control | CONTROL_START);
      for (int cycle = 0; cycle < 3000; cycle++) begin
        @(posedge ref_clk);
        #(0.01);
        if (dut.search.job == jobs[step]
            && (jobs[step] == 4'd7 ? dut.search.division_bit == 5'd8 : dut.search.count_state == 3'd2))
          break;
      end
      check(dut.search.job == jobs[step], $sformatf("search step %0d not reached", jobs[step]));
      write(ADDR_CONTROL, start_control | CONTROL_STOP);
      cycles(2);
      #(0.01);
      check(dut.search.job == 4'd10 && dut.search.count_state == 3'd0 && !en && div_rst && !div_gate,
            $sformatf("stop in search step %0d: job %0d, en %0d", jobs[step], dut.search.job, en));
      check(coarse == coarse_code && medium_bank == medium_code,
            $sformatf("stop in search step %0d: bands %0d %0d, not the presets", jobs[step], coarse, medium_bank));
      moved = 1'b0;
      for (int cycle = 0; cycle < 400; cycle++) begin
        @(posedge ref_clk);
        #(0.01);
        if (dut.search.job != 4'd10 || dut.search.dac_gain_load) moved = 1'b1;
      end
      read(ADDR_DAC_GAIN, value);
      check(!moved && value == gain_word, $sformatf("stop in search step %0d: search ran on, DAC_GAIN %04h",
                                                    jobs[step], value));
    end

    // a new cold start during the medium search starts the search afresh
    write(ADDR_CONTROL, start_control | CONTROL_START);
    wait (dut.search.job == 4'd2 && dut.search.count_state == 3'd2);
    write(ADDR_CONTROL, start_control | CONTROL_START);
    cycles(2);
    #(0.01);
    check(dut.search.job == 4'd10 && dut.seq.state == 4'd1,
          $sformatf("start in the medium search: job %0d, state %0d", dut.search.job, dut.seq.state));
    loads = 0;
    for (int cycle = 0; cycle < 3000 && !dut.search.done; cycle++) begin
      @(posedge ref_clk);
      #(0.01);
      if (dut.search.dac_gain_load) loads++;
    end
    @(posedge ref_clk);
    #(0.01);
    check(dut.search.done || dut.seq.state == 4'd5, "the search after the second start did not complete");
    check(loads == 1, $sformatf("DAC_GAIN loaded %0d times by one completed search", loads));
    write(ADDR_CONTROL, start_control | CONTROL_STOP);
    write(ADDR_DAC_GAIN, gain_word);

    write(ADDR_CONTROL, start_control | CONTROL_START | CONTROL_PRESET);
    wait_lock(3000, lock_cycle);
    read(ADDR_DAC_GAIN, value);
    note($sformatf("preset start after the stops: bands %0d %0d, DAC_GAIN %04h, lock at cycle %0d",
                   coarse, medium_bank, value, lock_cycle));
    check(lock_cycle >= 0, "no lock after the preset start");
    check(coarse == coarse_code && medium_bank == medium_code && value == gain_word,
          "preset start not on the presets and the written DAC_GAIN");
  endtask

  // --------------------------------------------------------------------------
  // DAC gain count one off
  // --------------------------------------------------------------------------
  // Steepest slope of the plant's fine curve, Hz per code
  function automatic real steepest_slope_hz();
    real slope, steepest = 0.0;
    for (int code = 0; code < 504; code += 8) begin
      slope = (plant_frequency(coarse, medium_bank, code + 8) - plant_frequency(coarse, medium_bank, code)) / 8.0;
      if (slope > steepest) steepest = slope;
    end
    return steepest;
  endfunction

  // The two gain counts are forced so that each half reads one count under
  // the lower whole count of the plant's own difference, or one over the
  // upper, which is the worst a count one off can do after the counts' own
  // rounding (U9). The tracking ratio must stay at 128 or more.
  task automatic gain_count_off(input int offset);
    longint      lock_cycle;
    logic [15:0] value;
    real         prop_hz, integral_hz, ratio, upper, lower, count_hz;
    int          upper_counts, lower_counts;

    reset_logic();
    write(ADDR_CONTROL, start_control | CONTROL_START);
    wait (dut.search.job == 4'd5);
    count_hz = 2.0 * plant.params.f_ref_hz / 128.0;
    upper = (plant_frequency(coarse, medium_bank, 384) - plant_frequency(coarse, medium_bank, 256)) / count_hz;
    lower = (plant_frequency(coarse, medium_bank, 256) - plant_frequency(coarse, medium_bank, 128)) / count_hz;
    upper_counts = offset < 0 ? $floor(upper) + offset : $ceil(upper) + offset;
    lower_counts = offset < 0 ? $floor(lower) + offset : $ceil(lower) + offset;
    forced_counts[5] = 12'(int'(dut.search.count_mid) + upper_counts);
    forced_counts[6] = 12'(int'(dut.search.count_mid) - lower_counts);
    forced_jobs[6:5] = 2'b11;
    wait (dut.search.job == 4'd7);
    note($sformatf("gain counts forced to differences of %0d and %0d against the plant's %.2f and %.2f, difference %0d taken",
                   upper_counts, lower_counts, upper, lower, dut.search.gain_counts));
    check(forced_jobs[6:5] == 2'b00, "the gain counts were not forced");
    wait_lock(8000, lock_cycle);
    check(lock_cycle >= 0, "no lock within 8000 cycles of the start");
    read(ADDR_DAC_GAIN, value);
    prop_hz     = 0.5 * plant.params.dco_prop_hz * (real'(dut.ptrim) + 1.0) / 2.0;
    integral_hz = real'(dut.filter.tracking_integral) / 65536.0 * steepest_slope_hz();
    ratio       = prop_hz / integral_hz;
    note($sformatf("DAC_GAIN %04h, tracking step %.2f Hz at the steepest code, prop step %.0f Hz, ratio %.1f, lock at %.2f us",
                   value, integral_hz, prop_hz, ratio, real'(lock_cycle) / plant.params.f_ref_hz * 1.0e6));
    check(ratio >= 128.0, $sformatf("ratio %.1f below 128 with the gain counts moved by %0d", ratio, offset));
  endtask

  task automatic case_gain_count_low();
    gain_count_off(-1);
  endtask

  task automatic case_gain_count_high();
    gain_count_off(1);
  endtask

  // --------------------------------------------------------------------------
  // Lock of a slewing tracking loop
  // --------------------------------------------------------------------------
  // The logic's decisions are taken over after a hold in lock: first 20
  // early and 44 late in every 64-cycle window, as in a tracking loop that
  // still slews, then early and late in turn. Every window test passes on
  // both, but lock must wait for the balanced decisions (U12).
  task automatic case_slew_lock();
    longint lock_cycle, balanced_cycle, relock_cycle = -1;
    int     good_windows = 0;

    cold_start_lock(lock_cycle);
    if (lock_cycle < 0) return;
    cycles(512);
    write(ADDR_CONTROL, start_control | CONTROL_HOLD);
    cycles(4);

    // five early in every sixteen cycles
    @(negedge ref_clk);
    force dut.early = 1'b0;
    write(ADDR_CONTROL, start_control);
    for (int cycle = 0; cycle < 12 * 64; cycle++) begin
      @(negedge ref_clk);
      force dut.early = cycle % 16 < 5;
      #(1000.0);
      if (dut.lockdet.window_end && dut.lockdet.window_good) good_windows++;
      if (lock) relock_cycle = plant.cycle;
    end
    note($sformatf("20 early and 44 late decisions a window: %0d of 12 windows passed the window tests, lock %s",
                   good_windows, relock_cycle < 0 ? "not declared" : $sformatf("at cycle %0d", relock_cycle)));
    check(good_windows >= 8, "the window tests alone did not pass on the leaning decisions, so the case proves nothing");
    check(relock_cycle < 0, "lock declared while the decisions lean one way in every window");

    balanced_cycle = plant.cycle;
    for (int cycle = 0; cycle < 8 * 64 && relock_cycle < 0; cycle++) begin
      @(negedge ref_clk);
      force dut.early = cycle % 2 == 0;
      #(1000.0);
      if (lock) relock_cycle = plant.cycle;
    end
    release dut.early;
    note($sformatf("balanced decisions from cycle %0d, lock at cycle %0d", balanced_cycle, relock_cycle));
    check(relock_cycle >= 0, "lock not declared within eight windows of balanced decisions");
  endtask

  // --------------------------------------------------------------------------
  // Run one case
  // --------------------------------------------------------------------------
  initial begin
    rst_n     = 1'b0;
    addr      = ADDR_STATUS;
    wdata     = 16'd0;
    we        = 1'b0;
    failures  = 0;
    checks    = 0;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "bc_rtl_tb: +case=NAME missing");

    case (case_name)
      "cold_start":    case_cold_start();
      "no_target":     case_no_target();
      "preset_range":  case_preset_range();
      "step_in_lock":  case_step_in_lock();
      "fb_jitter":     case_fb_jitter();
      "medium_high":   case_medium_high();
      "gain_ends":     case_gain_ends();
      "registers":     case_registers();
      "preset_start":  case_preset_start();
      "long_lock":     case_long_lock();
      "rail_guard":    case_rail_guard();
      "fast_held":       case_fast_held();
      "preset_boost":    case_preset_boost();
      "relock_twice":    case_relock_twice();
      "hold_in_lock":    case_hold_in_lock();
      "stop_in_search":  case_stop_in_search();
      "gain_count_low":  case_gain_count_low();
      "gain_count_high": case_gain_count_high();
      "slew_lock":       case_slew_lock();
      default: $fatal(1, "bc_rtl_tb: unknown case %s", case_name);
    endcase

    check(fast_errors == 0, $sformatf("fast wrong in %0d cycles", fast_errors));
    $display("result %s checks=%0d failures=%0d cycles=%0d", case_name, checks, failures, plant.cycle);
    $finish;
  end

endmodule

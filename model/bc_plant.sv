// ============================================================================
// bc_plant.sv : real-number plant of the analog blocks
// ============================================================================
`timescale 1ps / 1fs

module bc_plant (
  output logic        ref_clk,
  output logic        early,
  output logic        fb,
  output logic        vgood,
  output logic [3:0]  q,
  input  logic [3:0]  coarse,
  input  logic [3:0]  \medium ,
  input  logic        prop,
  input  logic [1:0]  ptrim,
  input  logic [8:0]  dac,
  input  logic [2:0]  vtrim,
  input  logic        en,
  input  logic        fast,
  input  logic        boost,
  input  logic        div_gate,
  input  logic        div_rst,
  output real         phase_error_s,
  output real         freq_error_hz
);

  import bc_plant_pkg::*;

  // --------------------------------------------------------------------------
  // Parameters and noise sources
  // --------------------------------------------------------------------------
  plant_params_t params;
  longint unsigned seed;

  // Lint counts neither the harness's hierarchical reads nor the generators'
  // inout use, so it is off for these declarations.
  /* verilator lint_off UNUSEDSIGNAL */
  rng_t rng_reference;
  rng_t rng_dco;
  rng_t rng_flicker;
  rng_t rng_bbpd;
  rng_t rng_meta;

  real flicker_state [FLICKER_POLES];
  real flicker_rho   [FLICKER_POLES];
  real flicker_sigma [FLICKER_POLES];

  // --------------------------------------------------------------------------
  // State, visible to the harness
  // --------------------------------------------------------------------------
  longint     cycle;            // reference edges so far
  real        ref_edge_s;       // time of the last reference rising edge
  real        ref_deviation_s;  // its deviation from the ideal grid
  real        dco_phase;        // DCO cycles since time zero
  real        dco_frequency_hz; // mean frequency over the last window
  real        output_error_s;   // output clock time error at the last edge
  /* verilator lint_on UNUSEDSIGNAL */
  real        phase_at_edge;
  real        flicker_fraction;
  real        vdco_v;
  real        vref_share;
  real        dac_share;        // filtered vfine as a share of VDCO
  real        dac_bit_level [DAC_BITS]; // each bit after its own path, 0 to 1
  real        prop_half_step_hz; // half the prop step at the present codes and ptrim
  real        code_step_hz;      // one DAC code at the present codes
  real        temperature_c;
  logic       dco_running;
  real        dco_start_s;
  longint     divider_count;
  longint     div2_edge;        // last div2 edge counted, in DCO cycles over two
  longint     open_count;       // counter when the gate last opened
  logic       divider_running;
  logic       fb_level;         // last level posted on fb
  longint     lag_edges;        // retimer's lag behind the counter, in div2 edges
  real        fb_edge_time  [FB_HISTORY];
  logic       fb_edge_level [FB_HISTORY];
  int         fb_edges;
  real        dac_time [DAC_HISTORY]; // DAC codes, newest last, for the bits' delays
  int         dac_code [DAC_HISTORY];

  // pending output events, kept in time order
  real        event_time  [EVENTS];
  int         event_kind  [EVENTS];
  int         event_value [EVENTS];
  int         events;

  localparam int EVENT_FB    = 0;
  localparam int EVENT_EARLY = 1;
  localparam int EVENT_Q     = 2;

  // --------------------------------------------------------------------------
  // Event queue
  // --------------------------------------------------------------------------
  function automatic void post(real when, int kind, int value);
    int slot;
    if (events >= EVENTS) $fatal(1, "bc_plant: event queue full at cycle %0d", cycle);
    slot = events;
    while (slot > 0 && event_time[slot - 1] > when) begin
      event_time[slot]  = event_time[slot - 1];
      event_kind[slot]  = event_kind[slot - 1];
      event_value[slot] = event_value[slot - 1];
      slot--;
    end
    event_time[slot]  = when;
    event_kind[slot]  = kind;
    event_value[slot] = value;
    events++;
  endfunction

  function automatic void pop();
    for (int index = 1; index < events; index++) begin
      event_time[index - 1]  = event_time[index];
      event_kind[index - 1]  = event_kind[index];
      event_value[index - 1] = event_value[index];
    end
    events--;
  endfunction

  // --------------------------------------------------------------------------
  // fb edge history
  // --------------------------------------------------------------------------
  function automatic void remember_fb(real when, logic level);
    if (fb_edges == FB_HISTORY) begin
      for (int index = 1; index < FB_HISTORY; index++) begin
        fb_edge_time[index - 1]  = fb_edge_time[index];
        fb_edge_level[index - 1] = fb_edge_level[index];
      end
      fb_edges--;
    end
    fb_edge_time[fb_edges]  = when;
    fb_edge_level[fb_edges] = level;
    fb_edges++;
  endfunction

  // fb level at a time, from the edges known so far
  function automatic logic fb_level_at(real when);
    logic level = 1'b0;
    for (int index = 0; index < fb_edges; index++)
      if (fb_edge_time[index] <= when) level = fb_edge_level[index];
    return level;
  endfunction

  function automatic real nearest_fb_edge(real when);
    real distance = 1.0;
    for (int index = 0; index < fb_edges; index++)
      if (fb_edge_level[index] && (fb_edge_time[index] - when) * (fb_edge_time[index] - when) < distance * distance)
        distance = fb_edge_time[index] - when;
    return distance;
  endfunction

  function automatic void remember_dac(real when, int code);
    for (int index = 1; index < DAC_HISTORY; index++) begin
      dac_time[index - 1] = dac_time[index];
      dac_code[index - 1] = dac_code[index];
    end
    dac_time[DAC_HISTORY - 1] = when;
    dac_code[DAC_HISTORY - 1] = code;
  endfunction

  function automatic int dac_code_at(real when);
    for (int index = DAC_HISTORY - 1; index > 0; index--)
      if (dac_time[index] <= when) return dac_code[index];
    return dac_code[0];
  endfunction

  function automatic real dac_share_of(real levels [DAC_BITS]);
    real sum = 0.0;
    for (int place = 0; place < DAC_BITS; place++) sum += levels[place] * real'(1 << place);
    return params.dac_offset + params.dac_gain * sum / 512.0;
  endfunction

  // The ripple's delay is taken at the edge's own time, where the fit reads it
  function automatic real fb_edge_at(real crossing_s);
    return crossing_s + fb_delay_at(params, crossing_s + params.div_delay_s);
  endfunction

  function automatic void set_fb(real crossing_s, logic level);
    real edge_s;
    if (level != fb_level) begin
      edge_s = fb_edge_at(crossing_s);
      post(edge_s, EVENT_FB, int'(level));
      remember_fb(edge_s, level);
      fb_level = level;
    end
  endfunction

  // --------------------------------------------------------------------------
  // One reference window
  // --------------------------------------------------------------------------
  // The controls are sampled just after each reference edge, rising and
  // falling, and held for the half cycle that follows. The DAC filter, the
  // regulator and the DCO phase are integrated in SUBSTEPS pieces.
  task automatic evaluate_window(real start_s, real stop_s, logic first_half);
    real step_s, substep_s, frequency_hz, mean_share;
    real target, vdco_target, vref_target, ldo_alpha, vref_alpha;
    real bit_alpha [DAC_BITS];
    real bit_weight [DAC_BITS];
    real bit_mean [DAC_BITS];
    real white_s, ptrim_scale, prop_units, extra_hz;
    longint count_start, count_stop;
    logic running_divider;

    step_s    = stop_s - start_s;
    substep_s = step_s / SUBSTEPS;

    // temperature and free-running offsets
    temperature_c = temperature_at(params, cycle);
    extra_hz = params.fshift_hz
             + params.dco_drift_hz_per_k * (temperature_c - params.dco_temp_c);
    if (params.step_cycle >= 0 && cycle >= params.step_cycle) extra_hz += params.step_hz;

    // prop varactor
    case (ptrim)
      2'd0:    ptrim_scale = 0.5;
      2'd1:    ptrim_scale = 1.0;
      2'd2:    ptrim_scale = 1.5;
      default: ptrim_scale = 2.0;
    endcase
    prop_units = prop ? ptrim_scale : 0.0;

    // flicker of the DCO frequency, one draw a reference cycle
    if (first_half) begin
      flicker_fraction = 0.0;
      for (int pole = 0; pole < FLICKER_POLES; pole++) begin
        flicker_state[pole] = flicker_rho[pole] * flicker_state[pole]
                            + flicker_sigma[pole] * gaussian(rng_flicker);
        flicker_fraction += flicker_state[pole];
      end
    end

    // white frequency noise as a random walk of the DCO time
    white_s = $sqrt(params.dco_white_c_s * step_s) * gaussian(rng_dco);

    vdco_target  = en ? params.ldo_vdco_v * (1.0 + params.vtrim_step * (real'(vtrim) - params.vtrim_mid)) : 0.0;
    vref_target  = en ? 1.0 : 0.0;
    vref_alpha   = $exp(-substep_s / (fast ? params.vref_tau_fast_s : params.vref_tau_slow_s));
    ldo_alpha    = $exp(-substep_s / params.ldo_tau_s);
    remember_dac(start_s, int'(dac));
    for (int place = 0; place < DAC_BITS; place++) begin
      bit_alpha[place]  = $exp(-substep_s * 2.0 * PI * params.dac_bit_pole_hz[place]);
      bit_weight[place] = (1.0 - bit_alpha[place]) / (-$ln(bit_alpha[place]));
    end
    // fb follows the counter through the retimer while the gate is open, and
    // the counter itself at once while the gate is shut or in reset
    running_divider = div_gate && !div_rst;
    if (div_rst) divider_count = 0;
    if (!running_divider) set_fb(start_s, divider_count % 16 >= 8);
    if (running_divider && !divider_running) open_count = divider_count;
    divider_running = running_divider;
    post(fb_edge_at(start_s), EVENT_Q, int'(divider_count % 16));

    for (int piece = 0; piece < SUBSTEPS; piece++) begin
      real piece_start_s = start_s + piece * substep_s;
      real phase_before  = dco_phase;

      // regulator and DAC filter
      vref_share = vref_target + (vref_share - vref_target) * vref_alpha;
      if (en)
        vdco_v = vdco_target * vref_share + (vdco_v - vdco_target * vref_share) * ldo_alpha;
      else
        vdco_v = vdco_v > params.ldo_droop_v_per_s * substep_s ? vdco_v - params.ldo_droop_v_per_s * substep_s : 0.0;
      // each bit reaches vfine through its own delay and pole
      for (int place = 0; place < DAC_BITS; place++) begin
        target = real'((dac_code_at(piece_start_s + substep_s / 2.0 - params.dac_bit_delay_s[place]) >> place) & 1);
        bit_mean[place] = target + (dac_bit_level[place] - target) * bit_weight[place];
        dac_bit_level[place] = target + (dac_bit_level[place] - target) * bit_alpha[place];
      end
      mean_share = dac_share_of(bit_mean);
      dac_share  = dac_share_of(dac_bit_level);

      // DCO start with the boosted gate bias
      if (vdco_v < params.dco_min_vdco_share * params.ldo_vdco_v) begin
        dco_running = 1'b0;
        dco_start_s = 0.0;
      end else if (!dco_running) begin
        dco_start_s += boost ? substep_s : substep_s * params.dco_noboost_rate;
        if (dco_start_s >= params.dco_start_s) dco_running = 1'b1;
      end

      if (dco_running) begin
        frequency_hz = dco_frequency(params, coarse, \medium , mean_share, vdco_v, prop_units) + extra_hz;
        frequency_hz = frequency_hz * (1.0 + flicker_fraction);
        dco_phase   += frequency_hz * substep_s;
      end

      // divider edges inside this piece; a div2 edge is counted once even when
      // a forced phase step takes the phase back over it
      count_stop = longint'($floor(dco_phase / 2.0));
      if (!running_divider) div2_edge = count_stop;
      if (running_divider && count_stop > div2_edge) begin
        count_start = div2_edge;
        div2_edge   = count_stop;
        for (longint crossing = count_start + 1; crossing <= count_stop; crossing++) begin
          longint retimed;
          divider_count++;
          retimed = divider_count - lag_edges > open_count ? divider_count - lag_edges : open_count;
          if ((retimed % 16 >= 8) != fb_level)
            set_fb(piece_start_s + (2.0 * real'(crossing) - phase_before) / (dco_phase - phase_before) * substep_s,
                   retimed % 16 >= 8);
        end
      end
    end

    if (first_half) begin
      prop_half_step_hz = (dco_frequency(params, coarse, \medium , dac_share, vdco_v, ptrim_scale)
                         - dco_frequency(params, coarse, \medium , dac_share, vdco_v, 0.0)) / 2.0;
      code_step_hz = dco_frequency(params, coarse, \medium , dac_share + params.dac_gain / 512.0, vdco_v, 0.0)
                   - dco_frequency(params, coarse, \medium , dac_share, vdco_v, 0.0);
    end

    // white noise enters as a phase step at the window's end
    if (dco_running) dco_phase += white_s * dco_frequency_hz_nominal(params);
  endtask

  // --------------------------------------------------------------------------
  // Bang-bang decision on the last reference edge
  // --------------------------------------------------------------------------
  task automatic decide(real edge_s, real period_s);
    real sample_s, nearest_s;
    logic decision;

    sample_s  = edge_s + params.bbpd_threshold_s + params.bbpd_noise_s * gaussian(rng_bbpd);
    nearest_s = nearest_fb_edge(sample_s);
    decision  = fb_level_at(sample_s);
    if (nearest_s * nearest_s < params.bbpd_meta_s * params.bbpd_meta_s)
      decision = uniform(rng_meta) < 0.5;
    else
      void'(uniform(rng_meta));

    // retimed on ref's falling edge
    post(edge_s + period_s / 2.0 + params.bbpd_delay_s, EVENT_EARLY, int'(decision));
  endtask

  // Waits shorter than half the time precision are skipped, because Verilator
  // loses a process that is resumed by a delay that rounds to zero.
  task automatic wait_until(real when_s);
    real wait_ps = (when_s - $realtime * 1e-12) * 1e12;
    if (wait_ps >= 0.0005) #(wait_ps);
  endtask

  // --------------------------------------------------------------------------
  // Main loop
  // --------------------------------------------------------------------------
  initial begin
    string params_file;
    real period_s, next_edge_s, falling_s, stimulus_s, pole_hz, last_phase, last_edge_s;

    params = default_params();
    if ($value$plusargs("params=%s", params_file)) load_params(params_file, params);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    rng_reference = rng_seed(seed, 1);
    rng_dco       = rng_seed(seed, 2);
    rng_flicker   = rng_seed(seed, 3);
    rng_bbpd      = rng_seed(seed, 4);
    rng_meta      = rng_seed(seed, 5);

    period_s = 1.0 / params.f_ref_hz;
    for (int pole = 0; pole < FLICKER_POLES; pole++) begin
      pole_hz = FLICKER_LOW_HZ * (10.0 ** (real'(pole) / FLICKER_PER_DECADE));
      flicker_rho[pole]   = $exp(-2.0 * PI * pole_hz * period_s);
      flicker_sigma[pole] = $sqrt(2.0 * params.dco_white_c_s * params.dco_flicker_corner_hz
                                  * $ln(10.0) / FLICKER_PER_DECADE
                                  * (1.0 - flicker_rho[pole] * flicker_rho[pole]));
      flicker_state[pole] = 0.0;
    end

    ref_clk       = 1'b0;
    early         = 1'b0;
    fb            = 1'b0;
    vgood         = 1'b0;
    q             = 4'd0;
    phase_error_s = 0.0;
    freq_error_hz = 0.0;
    cycle         = 0;
    dco_phase     = 0.0;
    vdco_v        = 0.0;
    vref_share    = 0.0;
    dac_share     = 0.5;
    prop_half_step_hz = params.dco_prop_hz / 2.0;
    code_step_hz      = 0.0;
    for (int index = 0; index < DAC_HISTORY; index++) begin
      dac_time[index] = 0.0;
      dac_code[index] = 256;
    end
    for (int place = 0; place < DAC_BITS; place++) dac_bit_level[place] = place == DAC_BITS - 1 ? 1.0 : 0.0;
    dco_running   = 1'b0;
    dco_start_s   = 0.0;
    divider_count = 0;
    div2_edge     = 0;
    open_count    = 0;
    divider_running = 1'b0;
    fb_level      = 1'b0;
    lag_edges     = longint'(retime_edges(params));
    fb_edges      = 0;
    events        = 0;
    ref_edge_s    = 0.0;
    temperature_c = params.dco_temp_c;
    dco_frequency_hz = 0.0;
    flicker_fraction = 0.0;
    phase_at_edge = 0.0;
    next_edge_s   = period_s;

    #(next_edge_s * 1e12);
    forever begin
      // reference rising edge
      last_edge_s     = ref_edge_s;
      ref_edge_s      = next_edge_s;
      ref_deviation_s = ref_edge_s - real'(cycle + 1) * period_s;
      ref_clk         = 1'b1;
      cycle++;

      // A forced phase step moves the DCO, so fb comes late by step_s. The
      // phase moves at the last cycle's frequency, because the acquisition can
      // run megahertz off and the nominal one would miss by a picosecond.
      if (params.phase_step_cycle >= 0 && cycle == params.phase_step_cycle)
        dco_phase -= params.phase_step_s * dco_frequency_hz;

      // next edge with white jitter and the stimulus tones
      stimulus_s  = stimulus_at(params, cycle + 1);
      next_edge_s = real'(cycle + 1) * period_s + params.ref_jitter_s * gaussian(rng_reference) + stimulus_s;
      if (next_edge_s < ref_edge_s + period_s / 4.0)
        $fatal(1, "bc_plant: reference jitter too large at cycle %0d", cycle);

      #(0.001);
      last_phase       = phase_at_edge;
      phase_at_edge    = dco_phase;
      dco_frequency_hz = (phase_at_edge - last_phase) / (ref_edge_s - last_edge_s);
      falling_s        = ref_edge_s + period_s / 2.0;
      evaluate_window(ref_edge_s, falling_s, 1'b1);
      decide(ref_edge_s, period_s);

      // true errors at this edge
      output_error_s = ref_edge_s - phase_at_edge / dco_frequency_hz_nominal(params);
      freq_error_hz  = dco_running ? dco_frequency_hz - dco_frequency_hz_nominal(params) : 0.0;
      phase_error_s  = (div_gate && !div_rst) ? nearest_fb_edge(ref_edge_s) : 0.0;
      if (phase_error_s * phase_error_s > period_s * period_s / 4.0) phase_error_s = 0.0;
      vgood = vdco_v > params.ldo_vgood_share * params.ldo_vdco_v;

      // first half, then the falling edge and the second half
      play_until(falling_s);
      wait_until(falling_s);
      ref_clk = 1'b0;
      #(0.001);
      evaluate_window(falling_s, next_edge_s, 1'b0);
      play_until(next_edge_s);
      wait_until(next_edge_s);
    end
  end

  task automatic play_until(real stop_s);
    while (events > 0 && event_time[0] < stop_s) begin
      wait_until(event_time[0]);
      case (event_kind[0])
        EVENT_FB:    fb    = event_value[0][0];
        EVENT_EARLY: early = event_value[0][0];
        default:     q     = event_value[0][3:0];
      endcase
      pop();
    end
  endtask

endmodule

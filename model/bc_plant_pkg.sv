// ============================================================================
// bc_plant_pkg.sv : plant parameters, noise generators and block curves
// ============================================================================
`timescale 1ps / 1fs

package bc_plant_pkg;

  // --------------------------------------------------------------------------
  // Sizes
  // --------------------------------------------------------------------------
  localparam real PI                 = 3.14159265358979323846;
  localparam int  SUBSTEPS           = 8;
  localparam int  FB_HISTORY         = 8;
  localparam int  EVENTS             = 16;
  localparam int  FINE_POINTS        = 9;
  localparam int  STIMULUS_TONES     = 32;
  localparam int  FLICKER_POLES      = 11;
  localparam real FLICKER_LOW_HZ     = 1.0e3;
  localparam real FLICKER_PER_DECADE = 2.0;
  localparam int  DAC_HISTORY        = 8;
  localparam int  DAC_BITS           = 9;

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------
  // Built-in values are the typical corner's. Their sources are given in
  // default_params; a params file from model/fit.py replaces them.
  typedef struct {
    real    f_ref_hz;
    real    ref_jitter_s;

    real    dco_f_hz;                // reference band, fine share 0.5, dco_vdco_v
    int     dco_ref_coarse;          // reference band
    int     dco_ref_medium;
    real    dco_coarse_rel;          // capacitance share of one coarse LSB
    real    dco_medium_rel;          // capacitance share of one medium LSB
    real    dco_fine_hz [FINE_POINTS]; // offset at fine share k/8, reference band
    real    dco_prop_hz;             // between prop states at ptrim 1, reference band
    real    dco_push_hz_per_v;       // VDCO at a fixed DAC code, reference band
    real    dco_vdco_v;              // VDCO of the fits
    real    dco_drift_hz_per_k;
    real    dco_temp_c;
    real    dco_white_c_s;           // white FM, time variance per second
    real    dco_flicker_corner_hz;   // 1/f^3 to 1/f^2 corner
    real    dco_min_vdco_share;
    real    dco_start_s;
    real    dco_noboost_rate;

    real    dac_gain;
    real    dac_offset;
    real    dac_bit_pole_hz [DAC_BITS]; // each bit's path through the ladder and the filter
    real    dac_bit_delay_s [DAC_BITS]; // ahead of its pole

    real    bbpd_threshold_s;        // fb minus ref at which the decision flips
    real    bbpd_noise_s;
    real    bbpd_meta_s;
    real    bbpd_delay_s;

    real    div_delay_s;             // counted div2 edge to fb's edge
    real    div_first_fb_s;          // release to fb's first rising edge at 4.0 GHz, transistors
    real    div_supply_hz;           // frequency of the slope's fit
    real    div_supply_s_per_v;      // fb delay per volt of VDD, peak, at div_supply_hz
    real    div_supply_phase_rad;    // of the delay against VDD's ripple

    real    ldo_vdco_v;
    real    ldo_tau_s;
    real    ldo_droop_v_per_s;       // VDCO's fall with the regulator off
    real    ldo_vgood_share;
    real    vref_tau_fast_s;
    real    vref_tau_slow_s;
    real    vtrim_step;
    real    vtrim_mid;

    // test conditions
    real    fshift_hz;
    real    step_hz;
    longint step_cycle;
    real    phase_step_s;
    longint phase_step_cycle;
    real    temp_low_c;
    real    temp_high_c;
    longint temp_ramp_start;
    longint temp_ramp_cycles;
    real    stimulus_amplitude_s;
    longint stimulus_length;
    longint stimulus_start;
    int     stimulus_bins;
    longint stimulus_bin [STIMULUS_TONES];
    real    supply_ripple_v;         // peak-to-peak on VDD at div_supply_hz
  } plant_params_t;

  function automatic plant_params_t default_params();
    plant_params_t p;

    // reference, the specification
    p.f_ref_hz     = 125.0e6;
    p.ref_jitter_s = 100.0e-15;

    // Blocks: the model bench's fits at tt (model/fit.py on the schematics of
    // the DCO core, DAC, BBPD, regulator and bias, the drift bench's runs and
    // the phase-noise estimate). vref_tau_slow_s comes from an earlier fit of
    // the regulator with fast low. A params file from a fit replaces them.
    p.dco_f_hz              = 3.88197e+09;
    p.dco_ref_coarse        = 8;
    p.dco_ref_medium        = 8;
    p.dco_coarse_rel        = 0.0247222;
    p.dco_medium_rel        = 0.00239417;
    p.dco_fine_hz[0]        = -26.5942e6;
    p.dco_fine_hz[1]        = -21.4083e6;
    p.dco_fine_hz[2]        = -14.1161e6;
    p.dco_fine_hz[3]        =  -7.51292e6;
    p.dco_fine_hz[4]        =   0.0;
    p.dco_fine_hz[5]        =   6.81288e6;
    p.dco_fine_hz[6]        =  12.9095e6;
    p.dco_fine_hz[7]        =  16.549e6;
    p.dco_fine_hz[8]        =  17.0901e6;
    p.dco_prop_hz           = 13346.3;
    p.dco_push_hz_per_v     = -1.10831e+07;
    p.dco_vdco_v            = 1.0;
    p.dco_drift_hz_per_k    = -11513.6;
    p.dco_temp_c            = 27.0;
    p.dco_white_c_s         = 1.75431e-19;
    p.dco_flicker_corner_hz = 541898;

    // DCO start, not fitted: a margin on the class-C core's start with boost
    p.dco_min_vdco_share    = 0.8;
    p.dco_start_s           = 50.0e-9;
    p.dco_noboost_rate      = 1.0;

    p.dac_gain    = 1.00005;
    p.dac_offset  = -7.91503e-05;
    for (int place = 0; place < DAC_BITS; place++) begin
      p.dac_bit_pole_hz[place] = 7.89691e+06;
      p.dac_bit_delay_s[place] = 0.0;
    end

    // BBPD threshold fitted; noise from the architecture's budget
    p.bbpd_threshold_s = -7.47366e-12;
    p.bbpd_noise_s     = 50.0e-15;
    p.bbpd_meta_s      = 1.0e-15;
    p.bbpd_delay_s     = 100.0e-12;

    // divider: the model bench's div run at tt
    p.div_delay_s    = 0.7046e-9;
    p.div_first_fb_s = 8.1001e-9;

    // not fitted: no supply slope on fb
    p.div_supply_hz        = 10.0e6;
    p.div_supply_s_per_v   = 0.0;
    p.div_supply_phase_rad = 0.0;

    p.ldo_vdco_v      = 0.988727;
    p.ldo_tau_s       = 2e-08;
    p.ldo_vgood_share = 0.961278;
    p.vref_tau_fast_s = 2.93477e-07;
    p.vref_tau_slow_s = 1.03431e-5;
    p.vtrim_step      = 0.01;
    p.vtrim_mid       = 4.0;

    // not fitted: the DCO's 3.2 mA on the regulator's 1.9 nF output capacitor
    p.ldo_droop_v_per_s = 1.7e6;

    p.fshift_hz            = 0.0;
    p.step_hz              = 0.0;
    p.step_cycle           = -1;
    p.phase_step_s         = 0.0;
    p.phase_step_cycle     = -1;
    p.temp_low_c           = 27.0;
    p.temp_high_c          = 27.0;
    p.temp_ramp_start      = -1;
    p.temp_ramp_cycles     = 0;
    p.stimulus_amplitude_s = 0.0;
    p.stimulus_length      = 1;
    p.stimulus_start       = 0;
    p.stimulus_bins        = 0;
    for (int tone = 0; tone < STIMULUS_TONES; tone++) p.stimulus_bin[tone] = 0;
    p.supply_ripple_v      = 0.0;
    return p;
  endfunction

  // div2 edges by which the retimed fb follows the counter. The release's own
  // synchroniser adds to the retimer's pipeline, and div16 restarts on the
  // first whole ck pulse after the release, so the fit's first edge, less the
  // delay from its clock edge, is rounded up to whole div2 periods.
  function automatic int retime_edges(plant_params_t p);
    return int'($ceil((p.div_first_fb_s - p.div_delay_s) * 16.0 * p.f_ref_hz - 1.0e-6)) - 8;
  endfunction

  // --------------------------------------------------------------------------
  // Params file
  // --------------------------------------------------------------------------
  // One "name value" pair a line, # starts a comment. An unknown name, a
  // line that does not parse or a missing file stops the run.
  function automatic void load_params(string file, inout plant_params_t p);
    int     fd, fields, tone;
    string  line, name;
    real    value;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "bc_plant: params file %s not found", file);
    while ($fgets(line, fd) != 0) begin
      if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields != 2) $fatal(1, "bc_plant: %s: garbled line: %s", file, line);
      if (name.len() > 9 && name.substr(0, 8) == "dco_fine_") begin
        tone = name.substr(12, name.len() - 1).atoi();
        if (name.substr(9, 11) != "hz_" || tone < 0 || tone >= FINE_POINTS)
          $fatal(1, "bc_plant: %s: unknown parameter %s", file, name);
        p.dco_fine_hz[tone] = value;
        continue;
      end
      if (name.len() > 16 && (name.substr(0, 14) == "dac_bit_pole_hz" || name.substr(0, 14) == "dac_bit_delay_s")) begin
        tone = name.substr(16, name.len() - 1).atoi();
        if (name.substr(15, 15) != "_" || tone < 0 || tone >= DAC_BITS)
          $fatal(1, "bc_plant: %s: unknown parameter %s", file, name);
        if (name.substr(8, 8) == "p") p.dac_bit_pole_hz[tone] = value;
        else p.dac_bit_delay_s[tone] = value;
        continue;
      end
      if (name.len() > 13 && name.substr(0, 12) == "stimulus_bin_") begin
        tone = name.substr(13, name.len() - 1).atoi();
        if (tone < 0 || tone >= STIMULUS_TONES)
          $fatal(1, "bc_plant: %s: unknown parameter %s", file, name);
        p.stimulus_bin[tone] = longint'(value);
        if (tone + 1 > p.stimulus_bins) p.stimulus_bins = tone + 1;
        continue;
      end
      case (name)
        "f_ref_hz":              p.f_ref_hz              = value;
        "ref_jitter_s":          p.ref_jitter_s          = value;
        "dco_f_hz":              p.dco_f_hz              = value;
        "dco_ref_coarse":        p.dco_ref_coarse        = int'(value);
        "dco_ref_medium":        p.dco_ref_medium        = int'(value);
        "dco_coarse_rel":        p.dco_coarse_rel        = value;
        "dco_medium_rel":        p.dco_medium_rel        = value;
        "dco_prop_hz":           p.dco_prop_hz           = value;
        "dco_push_hz_per_v":     p.dco_push_hz_per_v     = value;
        "dco_vdco_v":            p.dco_vdco_v            = value;
        "dco_drift_hz_per_k":    p.dco_drift_hz_per_k    = value;
        "dco_temp_c":            p.dco_temp_c            = value;
        "dco_white_c_s":         p.dco_white_c_s         = value;
        "dco_flicker_corner_hz": p.dco_flicker_corner_hz = value;
        "dco_min_vdco_share":    p.dco_min_vdco_share    = value;
        "dco_start_s":           p.dco_start_s           = value;
        "dco_noboost_rate":      p.dco_noboost_rate      = value;
        "dac_gain":              p.dac_gain              = value;
        "dac_offset":            p.dac_offset            = value;
        "bbpd_threshold_s":      p.bbpd_threshold_s      = value;
        "bbpd_noise_s":          p.bbpd_noise_s          = value;
        "bbpd_meta_s":           p.bbpd_meta_s           = value;
        "bbpd_delay_s":          p.bbpd_delay_s          = value;
        "div_delay_s":           p.div_delay_s           = value;
        "div_first_fb_s":        p.div_first_fb_s        = value;
        "div_supply_hz":         p.div_supply_hz         = value;
        "div_supply_s_per_v":    p.div_supply_s_per_v    = value;
        "div_supply_phase_rad":  p.div_supply_phase_rad  = value;
        "ldo_vdco_v":            p.ldo_vdco_v            = value;
        "ldo_tau_s":             p.ldo_tau_s             = value;
        "ldo_droop_v_per_s":     p.ldo_droop_v_per_s     = value;
        "ldo_vgood_share":       p.ldo_vgood_share       = value;
        "vref_tau_fast_s":       p.vref_tau_fast_s       = value;
        "vref_tau_slow_s":       p.vref_tau_slow_s       = value;
        "vtrim_step":            p.vtrim_step            = value;
        "vtrim_mid":             p.vtrim_mid             = value;
        "fshift_hz":             p.fshift_hz             = value;
        "step_hz":               p.step_hz               = value;
        "step_cycle":            p.step_cycle            = longint'(value);
        "phase_step_s":          p.phase_step_s          = value;
        "phase_step_cycle":      p.phase_step_cycle      = longint'(value);
        "temp_low_c":            p.temp_low_c            = value;
        "temp_high_c":           p.temp_high_c           = value;
        "temp_ramp_start":       p.temp_ramp_start       = longint'(value);
        "temp_ramp_cycles":      p.temp_ramp_cycles      = longint'(value);
        "stimulus_amplitude_s":  p.stimulus_amplitude_s  = value;
        "stimulus_length":       p.stimulus_length       = longint'(value);
        "stimulus_start":        p.stimulus_start        = longint'(value);
        "supply_ripple_v":       p.supply_ripple_v       = value;
        default: $fatal(1, "bc_plant: %s: unknown parameter %s", file, name);
      endcase
    end
    $fclose(fd);
    if (p.f_ref_hz <= 0.0 || p.dco_f_hz <= 0.0 || p.ldo_tau_s <= 0.0
        || p.vref_tau_fast_s <= 0.0 || p.vref_tau_slow_s <= 0.0 || p.stimulus_length < 1
        || p.ldo_droop_v_per_s < 0.0 || p.div_supply_hz <= 0.0 || p.supply_ripple_v < 0.0)
      $fatal(1, "bc_plant: %s: a frequency, time constant, length or ripple is not positive", file);
    if (p.dco_ref_coarse < 0 || p.dco_ref_coarse > 15 || p.dco_ref_medium < 0 || p.dco_ref_medium > 15)
      $fatal(1, "bc_plant: %s: reference band outside the banks' codes", file);
    if (retime_edges(p) < 0)
      $fatal(1, "bc_plant: %s: fb's first edge %.3g s after a release comes before the counter's eighth",
             file, p.div_first_fb_s);
    for (int place = 0; place < DAC_BITS; place++)
      if (p.dac_bit_pole_hz[place] <= 0.0 || p.dac_bit_delay_s[place] < 0.0
          || p.dac_bit_delay_s[place] > (DAC_HISTORY - 2) / 2.0 / p.f_ref_hz)
        $fatal(1, "bc_plant: %s: DAC bit %0d needs a positive pole and a delay of 0 to %0d half cycles",
               file, place, DAC_HISTORY - 2);
  endfunction

  // --------------------------------------------------------------------------
  // Random numbers
  // --------------------------------------------------------------------------
  // xorshift64* with one stream a noise source, so that a source draws the
  // same sequence whatever the loop does.
  typedef longint unsigned rng_t;

  function automatic rng_t rng_seed(longint unsigned seed, int stream);
    rng_t state = seed * 64'h9E3779B97F4A7C15 + longint'(stream) * 64'hBF58476D1CE4E5B9 + 64'h1;
    for (int round = 0; round < 8; round++) begin
      state ^= state >> 12;
      state ^= state << 25;
      state ^= state >> 27;
    end
    return state == 0 ? 64'h1 : state;
  endfunction

  function automatic real uniform(inout rng_t state);
    longint unsigned scrambled;
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    scrambled = state * 64'h2545F4914F6CDD1D;
    return (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(inout rng_t state);
    real first  = uniform(state);
    real second = uniform(state);
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

  // --------------------------------------------------------------------------
  // DCO curve
  // --------------------------------------------------------------------------
  // 1/f^2 is linear in the switched capacitance. The fine curve, the prop
  // step and the pushing are held as frequency offsets in the reference band
  // and turned into capacitance shares, which then add to the banks', so a
  // fixed capacitance moves the frequency as f^3 across the bands.
  function automatic real fine_share_capacitance(plant_params_t p, real share);
    real position, weight, low, high;
    int  index;
    position = share * (FINE_POINTS - 1);
    if (position < 0.0) position = 0.0;
    if (position > FINE_POINTS - 1) position = FINE_POINTS - 1;
    index = int'($floor(position));
    if (index >= FINE_POINTS - 1) index = FINE_POINTS - 2;
    weight = position - index;
    low  = (p.dco_f_hz / (p.dco_f_hz + p.dco_fine_hz[index])) ** 2 - 1.0;
    high = (p.dco_f_hz / (p.dco_f_hz + p.dco_fine_hz[index + 1])) ** 2 - 1.0;
    return low + weight * (high - low);
  endfunction

  function automatic real prop_share_capacitance(plant_params_t p, real prop_units);
    return prop_units * ((p.dco_f_hz / (p.dco_f_hz + p.dco_prop_hz)) ** 2 - 1.0);
  endfunction

  function automatic real dco_frequency(plant_params_t p, logic [3:0] coarse_code, logic [3:0] medium_code,
                                        real fine_share, real vdco, real prop_units);
    real capacitance;
    capacitance = 1.0 + p.dco_coarse_rel * (real'(coarse_code) - p.dco_ref_coarse)
                      + p.dco_medium_rel * (real'(medium_code) - p.dco_ref_medium)
                      + fine_share_capacitance(p, fine_share)
                      + prop_share_capacitance(p, prop_units)
                      - 2.0 * p.dco_push_hz_per_v / p.dco_f_hz * (vdco - p.dco_vdco_v);
    return p.dco_f_hz / $sqrt(capacitance);
  endfunction

  function automatic real dco_frequency_hz_nominal(plant_params_t p);
    return 32.0 * p.f_ref_hz;
  endfunction

  // --------------------------------------------------------------------------
  // Test conditions
  // --------------------------------------------------------------------------
  // Temperature holds at temp_low_c, ramps to temp_high_c and back.
  function automatic real temperature_at(plant_params_t p, longint cycle);
    real share;
    if (p.temp_ramp_start < 0 || p.temp_ramp_cycles <= 0) return p.dco_temp_c;
    if (cycle < p.temp_ramp_start) return p.temp_low_c;
    share = real'(cycle - p.temp_ramp_start) / real'(p.temp_ramp_cycles);
    if (share > 2.0) share = 2.0;
    if (share > 1.0) share = 2.0 - share;
    return p.temp_low_c + share * (p.temp_high_c - p.temp_low_c);
  endfunction

  // fb's delay with VDD's ripple, a sine from time zero
  function automatic real fb_delay_at(plant_params_t p, real when_s);
    return p.div_delay_s + p.div_supply_s_per_v * p.supply_ripple_v / 2.0
                           * $sin(2.0 * PI * p.div_supply_hz * when_s + p.div_supply_phase_rad);
  endfunction

  // Tones on exact bins of a stimulus_length record, with Schroeder phases
  // so that their sum stays near its rms.
  function automatic real stimulus_at(plant_params_t p, longint cycle);
    real sum = 0.0;
    if (p.stimulus_bins == 0 || cycle < p.stimulus_start) return 0.0;
    for (int tone = 0; tone < p.stimulus_bins; tone++)
      sum += $sin(2.0 * PI * real'((p.stimulus_bin[tone] * (cycle - p.stimulus_start)) % p.stimulus_length)
                  / real'(p.stimulus_length)
                  + PI * real'(tone) * real'(tone) / real'(p.stimulus_bins));
    return p.stimulus_amplitude_s * sum;
  endfunction

endpackage

// ============================================================================
// bc_top.sv : loop logic top level
// ============================================================================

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

  // register fields
  logic        start;
  logic        stop;
  logic        preset_mode;
  logic        hold;
  logic        gear_fixed;
  logic [2:0]  gear_set;
  logic [1:0]  ptrim_set;
  logic [2:0]  vtrim_set;
  logic [3:0]  coarse_preset;
  logic [3:0]  medium_preset;
  logic [24:0] register_preset;
  logic [9:0]  acquisition_step;
  logic [2:0]  acquisition_ratio;
  logic [7:0]  tracking_step;
  logic [3:0]  settle_band;
  logic [15:0] dac_gain;
  logic [7:0]  spread_band;
  logic [3:0]  imbalance_limit;
  logic [1:0]  imbalance_block;
  logic [1:0]  rail_guard;
  logic        clear_lock_lost;
  logic        clear_vgood_timeout;

  // sequencer
  logic        search_start;
  logic        search_run;
  logic        search_counted;
  logic        follow_presets;
  logic        use_search_preset;
  logic        filter_load;
  logic        filter_run;
  logic        dac_park;
  logic        lock_active;
  logic        slew;
  logic [2:0]  phase;
  logic        calibration_failed;
  logic        lock_lost;
  logic        vgood_timeout;

  // search
  logic        search_done;
  logic        search_failed;
  logic        search_div_gate;
  logic        search_div_rst;
  logic [8:0]  search_dac;
  logic [24:0] search_preset;
  logic [15:0] dac_gain_measured;
  logic        dac_gain_load;

  // loop
  logic [24:0] load_value;
  logic [16:0] level;
  logic [20:0] dac_value;
  logic        settled;
  logic        returned;
  logic [8:0]  park_code;
  logic [7:0]  wraps;
  logic        lock_lost_event;
  logic        lock_block_held;

  bc_regs regs (
    .clk                 (ref_clk),
    .rst_n               (rst_n),
    .addr                (addr),
    .wdata               (wdata),
    .we                  (we),
    .rdata               (rdata),
    .start               (start),
    .stop                (stop),
    .preset_mode         (preset_mode),
    .hold                (hold),
    .gear_fixed          (gear_fixed),
    .gear_set            (gear_set),
    .ptrim_set           (ptrim_set),
    .vtrim_set           (vtrim_set),
    .coarse_preset       (coarse_preset),
    .medium_preset       (medium_preset),
    .integral_preset     (register_preset),
    .acquisition_step    (acquisition_step),
    .acquisition_ratio   (acquisition_ratio),
    .tracking_step       (tracking_step),
    .settle_band         (settle_band),
    .dac_gain            (dac_gain),
    .spread_band         (spread_band),
    .imbalance_limit     (imbalance_limit),
    .imbalance_block     (imbalance_block),
    .rail_guard          (rail_guard),
    .dac_gain_load       (dac_gain_load),
    .dac_gain_measured   (dac_gain_measured),
    .phase               (phase),
    .coarse              (coarse),
    .medium_bank         (\medium ),
    .integral_code       (level[16:8]),
    .gear                (gear),
    .lock                (lock),
    .calibration_failed  (calibration_failed),
    .lock_lost           (lock_lost),
    .vgood_timeout       (vgood_timeout),
    .clear_lock_lost     (clear_lock_lost),
    .clear_vgood_timeout (clear_vgood_timeout)
  );

  bc_seq seq (
    .clk                 (ref_clk),
    .rst_n               (rst_n),
    .start               (start),
    .stop                (stop),
    .preset_mode         (preset_mode),
    .hold                (hold),
    .gear_fixed          (gear_fixed),
    .gear_set            (gear_set),
    .clear_lock_lost     (clear_lock_lost),
    .clear_vgood_timeout (clear_vgood_timeout),
    .vgood               (vgood),
    .early               (early),
    .search_done         (search_done),
    .search_failed       (search_failed),
    .search_counted      (search_counted),
    .search_div_gate     (search_div_gate),
    .search_div_rst      (search_div_rst),
    .settled             (settled),
    .returned            (returned),
    .lock                (lock),
    .lock_lost_event     (lock_lost_event),
    .lock_block_held     (lock_block_held),
    .en                  (en),
    .fast                (fast),
    .boost               (boost),
    .div_gate            (div_gate),
    .div_rst             (div_rst),
    .search_start        (search_start),
    .search_run          (search_run),
    .follow_presets      (follow_presets),
    .use_search_preset   (use_search_preset),
    .filter_load         (filter_load),
    .filter_run          (filter_run),
    .dac_park            (dac_park),
    .lock_active         (lock_active),
    .gear                (gear),
    .slew                (slew),
    .phase               (phase),
    .calibration_failed  (calibration_failed),
    .lock_lost           (lock_lost),
    .vgood_timeout       (vgood_timeout)
  );

  bc_search search (
    .clk               (ref_clk),
    .rst_n             (rst_n),
    .start             (search_start),
    .run               (search_run),
    .follow_presets    (follow_presets),
    .coarse_preset     (coarse_preset),
    .medium_preset     (medium_preset),
    .done              (search_done),
    .failed            (search_failed),
    .counted           (search_counted),
    .q                 (q),
    .wraps             (wraps),
    .div_gate          (search_div_gate),
    .div_rst           (search_div_rst),
    .coarse            (coarse),
    .medium_bank       (\medium ),
    .dac_park          (search_dac),
    .integral_preset   (search_preset),
    .dac_gain          (dac_gain_measured),
    .dac_gain_load     (dac_gain_load)
  );

  assign load_value = use_search_preset ? search_preset : register_preset;

  bc_filter filter (
    .clk               (ref_clk),
    .rst_n             (rst_n),
    .run               (filter_run),
    .load              (filter_load),
    .load_value        (load_value),
    .hold              (hold),
    .gear              (gear),
    .slew              (slew),
    .early             (early),
    .ptrim             (ptrim),
    .acquisition_step  (acquisition_step),
    .acquisition_ratio (acquisition_ratio),
    .tracking_step     (tracking_step),
    .dac_gain          (dac_gain),
    .settle_band       (settle_band),
    .level             (level),
    .dac_value         (dac_value),
    .prop              (prop),
    .settled           (settled),
    .returned          (returned)
  );

  // DAC parked on the search's code while it counts
  assign park_code = phase == 3'd2 ? search_dac : load_value[24:16];

  bc_dsm dsm (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .park      (dac_park),
    .park_code (park_code),
    .enable    (filter_run && !hold),
    .value     (dac_value),
    .dac       (dac)
  );

  bc_lockdet lockdet (
    .clk             (ref_clk),
    .rst_n           (rst_n),
    .fb              (fb),
    .active          (lock_active),
    .early           (early),
    .level           (level),
    .spread_band     (spread_band),
    .imbalance_limit (imbalance_limit),
    .imbalance_block (imbalance_block),
    .rail_guard      (rail_guard),
    .wraps           (wraps),
    .lock            (lock),
    .lock_lost       (lock_lost_event),
    .lock_block_held (lock_block_held)
  );

  // Trims follow their register only while idle, so that a write in lock
  // cannot step the DCO.
  always_ff @(posedge ref_clk) begin
    if (!rst_n) begin
      ptrim <= 2'd1;
      vtrim <= 3'd4;
    end else if (follow_presets) begin
      ptrim <= ptrim_set;
      vtrim <= vtrim_set;
    end
  end

endmodule

// ============================================================================
// bc_seq.sv : start-up sequencer, gears and relock
// ============================================================================

module bc_seq (
  input  logic       clk,
  input  logic       rst_n,

  // commands
  input  logic       start,
  input  logic       stop,
  input  logic       preset_mode,
  input  logic       hold,
  input  logic       gear_fixed,
  input  logic [2:0] gear_set,
  input  logic       clear_lock_lost,
  input  logic       clear_vgood_timeout,

  // from the analog side and the other blocks
  input  logic       vgood,
  input  logic       early,
  input  logic       search_done,
  input  logic       search_failed,
  input  logic       search_counted,
  input  logic       search_div_gate,
  input  logic       search_div_rst,
  input  logic       settled,
  input  logic       returned,
  input  logic       lock,
  input  logic       lock_lost_event,
  input  logic       lock_block_held,

  // analog controls
  output logic       en,
  output logic       fast,
  output logic       boost,
  output logic       div_gate,
  output logic       div_rst,

  // to the other blocks
  output logic       search_start,
  output logic       search_run,
  output logic       follow_presets,
  output logic       use_search_preset,
  output logic       filter_load,
  output logic       filter_run,
  output logic       dac_park,
  output logic       lock_active,
  output logic [2:0] gear,
  output logic       slew,

  // status
  output logic [2:0] phase,
  output logic       calibration_failed,
  output logic       lock_lost,
  output logic       vgood_timeout
);

  // step lengths in reference cycles
  localparam logic [10:0] REGULATOR_CYCLES   = 11'd192;
  localparam logic [10:0] SHORT_CYCLES       = 11'd64;
  localparam logic [10:0] BOOST_CYCLES       = 11'd32;
  localparam logic [10:0] CLASS_C_CYCLES     = 11'd32;
  localparam logic [10:0] RESTART_CYCLES     = 11'd3;
  localparam logic [10:0] ACQUISITION_CYCLES = 11'd384;
  localparam logic [10:0] GEAR_CYCLES        = 11'd128;
  localparam logic [10:0] HANDOVER_CYCLES    = 11'd256;  // gear 3's time to its hand-over, at most 128 past its timeout
  localparam logic [10:0] LOCK_CYCLES        = 11'd800;
  localparam logic [10:0] SLEW_CYCLES        = 11'd192;

  localparam logic [1:0]  MAX_RESTARTS = 2'd2;
  localparam logic [2:0]  GEAR_TRACK   = 3'd4;
  localparam logic [2:0]  GEAR_NONE    = 3'd7;

  typedef enum logic [3:0] {
    STATE_IDLE,
    STATE_REGULATOR,
    STATE_BOOST,
    STATE_CLASS_C,
    STATE_SEARCH,
    STATE_RESTART,
    STATE_GEARS,
    STATE_TRACK,
    STATE_FAILED
  } state_t;

  state_t      state;
  logic [10:0] cycle;
  logic [2:0]  gear_in_hand;
  logic        relocked;
  logic        preset_run;
  logic        dco_start;
  logic        counts_over;
  logic        vgood_seen;
  logic [1:0]  vgood_sync;
  logic        gear_timeout;
  logic        stalled;
  logic [1:0]  restarts;
  logic [10:0] slew_cycle;
  logic        early_last;
  logic        div_gate_early;
  logic        div_rst_early;
  logic        div_rst_falling;
  logic        restart_hold;
  logic        handover_due;
  logic        handover;

  // regulator good, from the analog side
  always_ff @(posedge clk) begin
    if (!rst_n)
      vgood_sync <= '0;
    else
      vgood_sync <= {vgood_sync[0], vgood};
  end

  // Gear timeouts and stalls. The lock timeout falls between the lock
  // detector's 64-cycle window ends, so that it never meets a lock just
  // being declared.
  assign gear_timeout = gear_in_hand == 3'd0 ? cycle == ACQUISITION_CYCLES - 11'd1
                                             : cycle == GEAR_CYCLES - 11'd1;
  // The last intermediate gear hands over to tracking once it has settled or
  // reached its timeout, and then only on a decision that shows the phase
  // returned over the last 32 cycles (the filter's returned), so that the
  // tracking gear starts with its mean frequency error below half its prop
  // step. A loop that shows no return by HANDOVER_CYCLES hands over anyway.
  assign handover     = (handover_due || settled || gear_timeout)
                        && (returned || cycle == HANDOVER_CYCLES - 11'd1);
  assign stalled      = !hold && !gear_fixed
                        && ((state == STATE_GEARS && gear_in_hand == 3'd0 && gear_timeout && !settled && !slew)
                            || (state == STATE_TRACK && !lock && cycle == LOCK_CYCLES - 11'd1));

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk) begin
    search_start <= 1'b0;

    if (!rst_n) begin
      state              <= STATE_IDLE;
      cycle              <= '0;
      handover_due       <= 1'b0;
      gear_in_hand       <= '0;
      relocked           <= 1'b0;
      restarts           <= '0;
      slew               <= 1'b0;
      slew_cycle         <= '0;
      early_last         <= 1'b0;
      preset_run         <= 1'b0;
      dco_start          <= 1'b0;
      counts_over        <= 1'b0;
      vgood_seen         <= 1'b0;
      use_search_preset  <= 1'b0;
      calibration_failed <= 1'b0;
      lock_lost          <= 1'b0;
      vgood_timeout      <= 1'b0;
    end else begin
      early_last <= early;
      if (clear_lock_lost)     lock_lost     <= 1'b0;
      if (clear_vgood_timeout) vgood_timeout <= 1'b0;

      if (stop) begin
        state             <= STATE_IDLE;
        slew              <= 1'b0;
        use_search_preset <= 1'b0;
      end else if (start) begin
        cycle              <= '0;
        relocked           <= 1'b0;
        restarts           <= '0;
        slew               <= 1'b0;
        calibration_failed <= 1'b0;
        use_search_preset  <= 1'b0;
        preset_run         <= preset_mode;
        vgood_seen         <= 1'b0;
        counts_over        <= 1'b0;

        // A core that was off may not start without boost, so every start
        // from idle passes through the DCO start, a preset start included.
        dco_start <= !en || !preset_mode;
        if (preset_mode) begin
          if (!vgood_sync[1])
            state <= STATE_REGULATOR;
          else if (!en)
            state <= STATE_BOOST;
          else
            state <= STATE_RESTART;
          gear_in_hand <= gear_set > GEAR_TRACK ? GEAR_TRACK : gear_set;
        end else begin
          state        <= STATE_REGULATOR;
          gear_in_hand <= '0;
        end
      end else begin
        case (state)
          // The filter stays shorted for a while after vgood, because vgood
          // trips short of the final VDCO and the slow filter would leave the
          // search counting on a drifting supply.
          STATE_REGULATOR: begin
            cycle <= cycle + 11'd1;
            if (vgood_sync[1] && !vgood_seen) begin
              vgood_seen <= 1'b1;
              cycle      <= '0;
            end
            if ((vgood_seen && cycle == SHORT_CYCLES - 11'd1)
                || (!vgood_seen && cycle == REGULATOR_CYCLES - 11'd1)) begin
              if (!vgood_seen)
                vgood_timeout <= 1'b1;
              if (dco_start)
                state <= STATE_BOOST;
              else
                state <= STATE_RESTART;
              cycle <= '0;
            end
          end

          // DCO start with the boosted gate bias, then class-C
          STATE_BOOST: begin
            cycle <= cycle + 11'd1;
            if (cycle == BOOST_CYCLES - 11'd1) begin
              state <= STATE_CLASS_C;
              cycle <= '0;
            end
          end
          STATE_CLASS_C: begin
            cycle <= cycle + 11'd1;
            if (cycle == CLASS_C_CYCLES - 11'd1) begin
              cycle <= '0;
              if (preset_run) begin
                state <= STATE_RESTART;
              end else begin
                state        <= STATE_SEARCH;
                search_start <= 1'b1;
              end
            end
          end

          STATE_SEARCH: begin
            if (search_counted)
              counts_over <= 1'b1;
            if (search_failed) begin
              state              <= STATE_FAILED;
              calibration_failed <= 1'b1;
            end else if (search_done) begin
              state             <= STATE_RESTART;
              cycle             <= '0;
              gear_in_hand      <= '0;
              use_search_preset <= 1'b1;
            end
          end

          // divider held for a cycle and released on the rising edge that
          // starts the restart's last cycle (see the outputs below)
          STATE_RESTART: begin
            cycle        <= cycle + 11'd1;
            handover_due <= 1'b0;
            if (cycle == RESTART_CYCLES - 11'd1) begin
              cycle      <= '0;
              slew       <= gear_in_hand == 3'd0 && !gear_fixed;
              slew_cycle <= '0;
              if (gear_in_hand == GEAR_TRACK)
                state <= STATE_TRACK;
              else
                state <= STATE_GEARS;
            end
          end

          // The acquisition gear opens with a slew, eight times its
          // proportional step and the integral held, until the decisions
          // first change sign, so that a restart's phase error is taken out
          // without winding up the integral. The first two decisions still
          // come from before the restart, and the gear's timer waits for the
          // slew to end.
          STATE_GEARS: begin
            if (slew && !hold) begin
              slew_cycle <= slew_cycle + 11'd1;
              if ((slew_cycle >= 11'd2 && early != early_last) || slew_cycle == SLEW_CYCLES - 11'd1)
                slew <= 1'b0;
            end
            if (!hold && !gear_fixed && !slew) begin
              cycle <= cycle + 11'd1;
              if (gear_in_hand == GEAR_TRACK - 3'd1) begin
                if (settled || gear_timeout)
                  handover_due <= 1'b1;
                if (handover) begin
                  cycle        <= '0;
                  handover_due <= 1'b0;
                  gear_in_hand <= GEAR_TRACK;
                  state        <= STATE_TRACK;
                end
              end else if (settled || gear_timeout) begin
                cycle        <= '0;
                gear_in_hand <= gear_in_hand + 3'd1;
              end
            end
          end

          // The lock timeout starts again at lock and under hold. After
          // one imbalance block held in lock, a later loss counts as a first.
          STATE_TRACK: begin
            if (hold || lock)
              cycle <= '0;
            else
              cycle <= cycle + 11'd1;
            if (lock)
              restarts <= '0;
            if (lock && lock_block_held)
              relocked <= 1'b0;
          end

          default: ;
        endcase

        // An acquisition gear or a tracking gear that does not settle in
        // time restarts the divider and the acquisition gear from the same
        // preset and bands, twice at most. A loss of lock or a third stall
        // reruns the search, and a second failure ends in the failed state.
        if (stalled && restarts != MAX_RESTARTS) begin
          restarts     <= restarts + 2'd1;
          state        <= STATE_RESTART;
          gear_in_hand <= '0;
          cycle        <= '0;
        end else if (stalled || (state == STATE_TRACK && lock_lost_event)) begin
          lock_lost <= 1'b1;
          restarts  <= '0;
          cycle     <= '0;
          if (relocked) begin
            state              <= STATE_FAILED;
            calibration_failed <= 1'b1;
          end else begin
            relocked          <= 1'b1;
            counts_over       <= 1'b0;
            state             <= STATE_SEARCH;
            use_search_preset <= 1'b0;
            search_start      <= 1'b1;
          end
        end
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------
  always_comb begin
    div_rst_early  = 1'b1;
    div_gate_early = 1'b0;
    case (state)
      STATE_SEARCH: begin
        div_rst_early  = search_div_rst;
        div_gate_early = search_div_gate;
      end
      STATE_RESTART: begin
        div_rst_early  = cycle == '0;
        div_gate_early = cycle != '0;
      end
      STATE_GEARS, STATE_TRACK: begin
        div_rst_early  = 1'b0;
        div_gate_early = 1'b1;
      end
      default: ;
    endcase
  end

  // The search gates and resets the divider on ref's falling edges.
  always_ff @(negedge clk) begin
    if (!rst_n) begin
      div_rst_falling <= 1'b1;
      div_gate        <= 1'b0;
    end else begin
      div_rst_falling <= div_rst_early;
      div_gate        <= div_gate_early;
    end
  end

  // The retimed fb rises about 8.6 ns after the divider's release (15 div2
  // edges and the retimer's delay), so the restart holds the reset half a
  // cycle past its falling edge and releases it on ref's rising edge one
  // cycle before the gears start. fb's first edge then lands a few hundred
  // ps after the rising edge that starts them. The gate opens half a cycle
  // before the release, which div16's reset keeps from its clock.
  always_ff @(posedge clk) begin
    if (!rst_n)
      restart_hold <= 1'b0;
    else
      restart_hold <= state == STATE_RESTART && cycle == '0;
  end

  assign div_rst = div_rst_falling || restart_hold;

  assign en             = state != STATE_IDLE;
  // The vref filter and the tail gate filter stay bypassed from en through
  // the search's last count, so that neither sags into the counts.
  assign fast           = state == STATE_REGULATOR || state == STATE_BOOST || state == STATE_CLASS_C
                          || (state == STATE_SEARCH && !counts_over);
  assign boost          = state == STATE_BOOST;
  assign search_run     = state == STATE_SEARCH;
  assign follow_presets = state == STATE_IDLE;
  assign filter_load    = state == STATE_IDLE || state == STATE_RESTART;
  assign filter_run     = state == STATE_GEARS || state == STATE_TRACK;
  assign dac_park       = state == STATE_IDLE || state == STATE_SEARCH || state == STATE_RESTART;
  assign lock_active    = state == STATE_TRACK && !hold;
  assign gear           = filter_run ? gear_in_hand : GEAR_NONE;

  always_comb begin
    case (state)
      STATE_IDLE:                                  phase = 3'd0;
      STATE_REGULATOR, STATE_BOOST, STATE_CLASS_C: phase = 3'd1;
      STATE_SEARCH:                                phase = 3'd2;
      STATE_RESTART:                               phase = 3'd3;
      STATE_GEARS:                                 phase = 3'd4;
      STATE_TRACK:                                 phase = lock ? 3'd6 : 3'd5;
      default:                                     phase = 3'd7;
    endcase
  end

endmodule

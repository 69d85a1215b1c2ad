===============
Design review
===============

The plan was reviewed three times, before and during the build. Each finding below gives the
failing case, its severity, the fix or the reason for none, and the test or run that covers it.
A finding that no run covers yet says so. The figures of a failing case are the reviews' own
arithmetic on the plan, not simulation. The figures of the last column name their bench and come
from schematics, except those of benches model and rtl, which come from the real-number model
fitted to the schematics at each corner. They are signoff sim runs of the named bench made
during the build; the CI figures are in the README's section 2.

1. Findings of the first review
===============================

The first review worked concrete cases through the plan by arithmetic and per-cycle phase models.
Its findings and their state are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The gears' proportional term passes the DAC filter. With a 1 to 2 MHz pole and a loop
       delay of two cycles, acquisition limit-cycles at 0.5 ns or slips, so cold-start lock
       misses 20 us.
     - blocker
     - DAC filter pole placed at 6 to 10 MHz at every corner. kp/ki of 32 in acquisition. Gear
       shifts on a settle test with a timeout.
     - Row dac_pole: 7.90, 6.55 and 9.54 MHz at tt, ss and ff (bench dac). The gears shift on
       settle tests with timeouts in the logic. The model's cold-start sweep across one medium
       step with four seeds (bench model, row lock_time) gives 16.94 us at tt and 14.84 us at ff,
       and at ss 15 of 16 starts do not hold lock within 32 us, so the row is listed in
       signoff/pending. The assertion that tracking starts below the prop step (row
       model_assertions) holds at tt and fails at ss (8) and ff (1). With the filter capacitor
       ten times too large (planted fault dac_filter_cap_x10) the model loses lock in the
       temperature ramp at every corner (row model_drift_lock). Figures from the CI run of the
       README's section 2.
   * - R2
     - Lock limits made for a limit-cycling loop fail a noise-dominated one, so lock is rarely
       declared and soon lost.
     - blocker
     - Lock judged on the integral code's spread and an exact count. Thresholds from the seeded
       model at the noisiest corner.
     - The lock detector needs both decision signs in each of four 64-cycle windows, an integral
       spread within its band and an exact count, and drops lock on a count error, the rail guard
       or a decision imbalance over 2048 cycles. Row model_false_losses: no false loss over at
       least 2.7e5 locked cycles at each corner (bench model). The rtl bench's long-lock case
       replays noisy decisions for 5e4 cycles (row rtl_failures, 0 failures).
   * - R3
     - The vref filter leaves VDCO at 0.47 V when the 1 us start count ends, so the coarse
       search runs 17 to 39 MHz low.
     - serious
     - The bias block shorts vref's filter resistor while fast is high, and the LDO has a
       VDCO-good comparator.
     - Row ldo_start: VDCO 1.0 us after enable 0.989, 0.990 and 0.987 V at tt, ss and ff, and
       0.987 V at ss and -40 C (row ldo_start_slow_cold), with the vref filter's shorting switch
       now a transmission gate (bench ldo). The model's cold start uses the fitted regulator
       start (vgood after 0.37 us at tt).
   * - R4
     - A class-C core at 3.5 mA swings 1.3 V pk differential, and the devices see 1.7 to 2.0 V
       at ff.
     - serious
     - Tail current sized for 0.8 V pk differential, coupling ratio and vb chosen so that no
       device sees more than 1.5 V.
     - Row dco_stress: 1.271, 1.176 and 1.396 V at tt, ss and ff (.ci/run, commit 867f17f). The
       fast-cold crossing at 1.26 V is the ff corner itself.
   * - R5
     - The search can leave one medium step plus the count resolution, 7.4 MHz at ss, against
       5.9 MHz of fine half-span.
     - serious
     - Fine span of at least three medium steps at the worst corner.
     - Row dco_fine_span: 8.04, 6.93 and 9.49 medium steps at tt, ss and ff, and row
       dco_fine_span_mhz: 45.62, 42.21 and 49.33 MHz against 40 (bench dco, CI run of commit
       a932ce5). The model's
       sweep across one medium step is part of row lock_time. The rtl bench has a case in which
       the first medium count reads one high.
   * - R6
     - The benches sum to about five CPU hours against CI's 30-minute aim.
     - serious
     - Per-bench budgets, short loop runs, five mismatch samples at tt only.
     - .ci/run prints each configuration's wall time and core-minutes. The CI run of commit
       a932ce5 took 3055 s and 293.8 core-minutes on eight cores (3379 s and 342 before the second
       cut of the benches). The loop bench (35 to 40 minutes a corner), the model bench (16 to 17)
       and the div and buf benches are over their budgets and are listed in signoff/pending.
   * - R7
     - Trap at 50 steps a cycle reads the tank about 1300 ppm slow, and a small change in the
       mean step moves that by more than the prop step.
     - serious
     - One fixed maximum step in every bench that sets or measures the DCO frequency. The
       transistor loop starts in the acquisition gear, and its sign comes from two runs from one
       settled state.
     - The loop bench's transistor run and its fits use one fixed step of 5 ps. make loop-steps
       repeats the transistor run at 200 and 400 steps a cycle after refitting the low run at that
       step. The refit reads the whole top level 1090 ppm (200 steps) and 1140 ppm (400 steps)
       faster than at 50. At 200 steps the count, the sign and the late-minus-early response from
       the second cycle on agree with the 50-step run within 3 %, and the first cycle's response
       is 117 kHz smaller (README's section 2). The 400-step runs were stopped unfinished.
   * - R8
     - A prop step quoted between states is half the gain that the loop analysis assumes.
     - serious
     - df_p defined as 7 kHz per decision, 14 kHz between states.
     - Row dco_prop_step: 6.60, 5.47 and 6.55 kHz a decision at tt, ss and ff (bench dco). The
       model's jitter transfer (rows jtf_bandwidth and jtf_peaking): 1.05 MHz and 1.32 dB at tt,
       1.59 MHz and 0.84 dB at ff, and 0.272 MHz and 2.57 dB at ss, where both rows are listed in
       signoff/pending (CI run of commit a932ce5).
   * - R9
     - Switch off capacitance cuts the switched range to 350 fF, so row 1 fails at ff or ss.
     - serious
     - Units sized for on-minus-off capacitance, with off capacitance in the all-off tank.
     - Bench dco: one medium unit is 4.28 fF on and 1.76 fF off with a Q of 28 at tt. Rows
       dco_fmin and dco_fmax: 3.709 GHz at ff and 4.290 GHz at ss, with the tank loaded by 28 fF
       a side (.ci/run, commit 867f17f).
   * - R10
     - Behind 100 pF the LDO rejects only 3.6 to 9 dB at 10 MHz at ss.
     - serious
     - At least 0.5 nF on VDCO and a pass gate that follows VDD.
     - Row ldo_psrr: 28.7, 23.0 and 29.9 dB at 10 MHz at tt, ss and ff with 1.9 nF on VDCO (bench
       ldo). The supply bench is not built.
   * - R11
     - After lock at -40 C a temperature rise pins the DAC at a rail, and acquisition restarts
       without a search or a flag.
     - serious
     - Band tracking with a guard near each rail, and a new search on loss of lock.
     - Band tracking was dropped (second review, S1). A loss of lock reruns the band search and a
       second loss sets the calibration failure (rtl bench, row rtl_failures). Row
       model_drift_lock: lock holds through a -40 to 125 C ramp and back at tt and ff (bench
       model); at ss the drift bench's trim deck stops with a singular matrix, so the drift is
       not measured there and the row is listed in signoff/pending.

No finding has been run at the crossings of corners (slow and cold, fast and hot at the low
supply) except where the table says so.

2. Findings of the second review
================================

The second review read the plan and the specification again. Its cases, their state and the
runs that cover them are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A band-tracking step in lock moves the medium bank by 5.2 MHz at once, while the
       cancelling DAC step passes the 6 to 10 MHz filter, so the locked clock jumps by tens of
       ps. A 10 % error in the stored offset leaves 520 kHz that takes about 1,100 cycles and
       540 ps to remove.
     - serious
     - Band tracking must not switch a bank in lock. The fine range is to cover the whole
       temperature drift from any search result, so the banks stay put once locked.
     - No bank switches while locked (logic, and the model's assertion of row model_assertions).
       The fine span is 42.21 MHz or more at every corner (row dco_fine_span_mhz), and the drift
       behind the LDO and bias is -1.36 MHz from -40 to 125 C at tt (bench drift). Row
       model_drift_lock holds at tt, ss and ff (CI run of commit a932ce5).
   * - S2
     - In lock the fb edge sits on the ref edge, so the ref-clocked lock detector samples the
       fb-clocked wrap counter while it changes and reads N-1, N or N+1.
     - serious
     - The running count is captured on ref's falling edge, half a period from fb's edge, with
       that path constrained. A logic case has fb jitter either side of ref's edge.
     - The running count is captured on ref's falling edge. The rtl bench's case with fb
       jittering either side of ref's edge passes, and the planted fault that captures on the
       rising edge (tests/faults/count_on_rising_edge.patch) fails it with 14 to 19 windows that
       count wrong. The flow's constraint on that path waits for the flow.
   * - S3
     - The search may leave 7.2 MHz (119 LSB), which acquisition at 0.5 LSB a cycle removes
       only after about 1,500 cycles, against 400 budgeted.
     - serious
     - After the search, take the nearer medium code and preset the integral from the count.
       The lock-time run sweeps the DCO across one medium step and reports the worst.
     - The logic takes the nearest medium code from the counts, checks it with a 128-cycle count
       and presets the integral from it. In the rtl bench's case the binary search alone ends
       8.04 MHz off and the chosen code 3.01 MHz off. Row lock_time sweeps the DCO across one
       medium step (bench model).
   * - S4
     - Tracking can start 1 MHz off, and both the integral spread and the whole-wrap count
       miss it, so lock is declared about 145 us early.
     - serious
     - Lock also needs both decision signs in each of several successive windows, and the
       lock time is taken from the model's true phase and frequency error.
     - Lock needs both decision signs in each of four 64-cycle windows, and lock_time is taken
       from the model's true phase and frequency error (bench model).
   * - S5
     - A fast part at 1.14 V with VDCO near 1.08 V leaves the pass device little headroom and
       the PSRR collapses.
     - serious
     - vref to be trimmed so that VDCO can be set at or below 1.00 V on every part.
     - vtrim sets VDCO to 0.989, 0.983 and 0.987 V at tt, ss and ff (row ldo_trim), and row
       ldo_psrr_fast_low_supply reads 25.3 dB at -40 C and 22.1 dB at 125 C on the fast process
       at 1.14 V (bench ldo). Met.

3. Findings of the review of revision 2 and the first loop
==========================================================

A third review read the revised plan against the specification, and the first loop's netlists,
benches and CI log as a designer would. Its findings, their state and the runs that cover them
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The intermediate gears shift an integer proportional term to zero, so they run
       integral-only, never settle, and cold-start lock takes about 24 us.
     - blocker
     - Every gear below tracking adds its proportional term in the 12 fraction bits ahead of the
       delta-sigma modulator, at least one fraction LSB.
     - rtl bench, cases with the DAC-gain register at both ends of its range: every gear below
       tracking has a non-zero proportional term (row rtl_failures, 0 failures). Row lock_time:
       see R1.
   * - T2
     - A 32-cycle first medium count can keep a wrong bit, the best code is never tried, and the
       DAC runs out of range after a cool-down, so a good part flags calibration failure.
     - serious
     - Nearest medium code from the counts, checked by a 128-cycle count, integral preset from
       it. Fine span of at least 40 MHz at every corner.
     - rtl bench case with a first medium count one high: the chosen code ends 3.01 MHz off. Row
       dco_fine_span_mhz: 45.62, 42.21 and 49.33 MHz at tt, ss and ff (bench dco, CI run of commit
       a932ce5). The model sweeps the DCO across one medium step (row lock_time) and ramps -40 to 125 C after
       lock (row model_drift_lock, held at every corner).
   * - T3
     - Only whole fb wraps are counted in lock, so a 1 MHz step slips the loop for about 8 ms
       with lock still asserted.
     - serious
     - Loss of lock also on a decision imbalance over a window. Writes to analog settings act
       only while calibration is idle.
     - rtl bench case with a 1 MHz step in lock: lock drops 2111 to 2175 cycles after the step.
       Row model_step_loss: 1 at tt, ss and ff, and row model_false_losses: 0 at tt and ff and 1
       at ss, where the slow tracking gear lost lock in a long run and the row is listed in
       signoff/pending (bench model, CI run of commit a932ce5). The rtl bench's register case checks that analog writes wait for idle.
   * - T4
     - The whole transistor deck costs 0.44 core-minutes a cycle, so the loop bench cannot fit
       its budget and CI exceeds 200 core-minutes.
     - serious
     - Two-run loop bench: a settling run with behavioural DCO and dividers in phase, then ten
       cycles on transistors. make loop-full keeps the whole-deck settle outside CI.
     - .ci/run prints each configuration's wall time and core-minutes. The loop bench's time and
       the make loop-full figures are in the README's section 2.
   * - T5
     - The div and buf benches drove 0.4 V pk a side, but the core swings only 0.26 to 0.32 V,
       so the divider and duty-cycle figures were unsupported.
     - serious
     - div and buf benches on the DCO core and coil in the lowest, middle and highest bands,
       with gain in the CML stages. The loop bench measures clk_out.
     - Rows div_ratio_min and div_ratio_max: 32 in every band at every corner. Rows buf_duty_min,
       buf_duty_max, buf_rise and buf_rise_slow: 53.4 to 54.3 %, 46.0 to 51.2 % and 52.3 to
       52.6 % with 32.2, 51.8 and 23.4 ps rise at tt, ss and ff (benches div and buf). At ss and
       -40 C the core stops oscillating in class C, so neither block sees a clock there; listed
       in signoff/pending.
   * - T6
     - The boost and vref precharge switches have too little gate drive at ss and -40 C, which
       the benches hid with an ideal vb and a tank kick.
     - serious
     - Boost switch a PMOS from VDCO and precharge switch a transmission gate. The dco bench
       starts the core from the bias block without a kick.
     - Rows ldo_vb and ldo_vb_boost: 0.650 and 0.798 to 0.799 of VDCO at tt, ss and ff, and
       0.797 at ss and -40 C (row ldo_vb_boost_slow_cold). Row dco_start: the core starts from
       the boosted bias in 5.3 to 10.9 ns at every corner, at -40 and 125 C (bench dcostart).
   * - T7
     - The tracking integral step left the prop-to-integral ratio at 52 to 61, so peaking
       reaches 2 dB.
     - serious
     - Every gain scaled from a DAC-gain register that the search loads.
     - rtl bench cases at both ends of the gain register's range. The ratio at the steepest code
       is about 160 at tt and 135 at ss, estimated from the model's fitted curves, not measured
       on transistors (listed in signoff/pending). Row jtf_peaking: see R8.
   * - T8
     - The output buffer's CMOS part runs on raw VDD, so 20 mV pp of ripple gives 1.3 to 2 ps pp
       at clk_out.
     - serious
     - The buffer's CMOS part on a regulated rail, or shown insensitive.
     - Not covered yet. It waits for the supply bench, which is not built.
   * - T9
     - The first loop bench called a transient that passed through its window locked.
     - serious
     - Lock in the settling run judged as the lock detector judges it, once the transient has
       died.
     - Bench loop, figure locked, defined in the README's section 5.1; its figures by corner are
       in the README's section 2.

4. Findings of the review of the logic and model landing
========================================================

A fourth review read the logic, the model and every analog netlist and bench after the logic and
model landed, by reading, hand arithmetic and two short ngspice decks, and a fifth read the plan's
revision 3 that followed. Their findings, their state and the runs that cover them are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - div2's CMOS stages, div16 and the BBPD run on raw VDD, so 20 mV moves fb by 30 to 47 ps
       and 10 MHz ripple sits on the BBPD as a pattern far above its random error.
     - blocker
     - A second ldo instance gives VDDC for div2's converter, div16 with its retimer, the BBPD
       and outbuf's CMOS chain, and fb is retimed inside div16 down the chain to ck. The model
       carries fb's delay slope on VDD.
     - Bench div, row div_fb_ripple: fb moves 31.9 and 49.4 ps pp at tt and ss for 20 mV pp at
       10 MHz on VDD before (build runs) and 0.685, 0.946 and 0.556 ps at tt, ss and ff after,
       with rows div_retime_slack at every corner and both crossings (CI run of commit 26bed52).
       Bench bufripple, row buf_clk_ripple: 0.93, 1.54 and 0.60 ps at clk_out against 2.0 (same
       run). Bench model, row jitter_ripple at tt. Bench bbpd, rows bbpd_resolve, bbpd_decide and
       bbpd_early_read. Bench loop: lock at tt, ss and ff on the new rails (same run).
   * - U2
     - The fixed class-C gate bias and the PTAT tail let the swing fall to 0.12 V a side at ss
       and -40 C and the stress reach 1.66 V at ff, 125 C and 1.14 V.
     - blocker
     - vb from replica fingers of the pair on a copy of the tail's target voltage, boost as an
       offset above it, and the tail reference from vref across an rppd less the current of a
       long NMOS held at vref, a share that follows process.
     - Bench ldo, rows ldo_vb and ldo_vb_boost at every corner and at ss and -40 C. Bench
       dcoswing, swing and stress rows at ss and -40 C and at ff, 125 C and 1.14 V. Bench dco,
       swing rows at tt, ss and ff, met since the tail reference's process-sensing share
       (design notes, section 30). Bench dcostart, rows dco_handover_swing and
       dco_handover_slope. All met in the CI run of commit 26bed52.
   * - U3
     - The tail mirror copies a small diode 110 times with no filter, so its flicker noise sets
       the slow corner's close-in noise and collapses the bang-bang gain.
     - serious
     - The diode is two of the tail's own fingers (a ratio of 22) on 130 uA, and the tail gate
       has a 4 MOhm and 20 pF filter that fast bypasses from en through the last calibration
       count.
     - Bench model, phase-noise estimate by source: the tail's share at 100 kHz from the
       carrier fell from -84.6 to -102.1 dBc/Hz at ss (build runs of the estimate before and after
       commit 92e7096), and the 1/f^3 corner of the sum is 60, 178 and 21 kHz at tt, ss and ff
       (CI run of commit 6380183). Bench tailstep at ss and -40 C, rows tail_gate_enable and
       tail_count_error.
   * - U4
     - The phase-noise estimate runs the core on ideal ibias, vb, vfine and VDCO.
     - serious
     - Each port's noise, simulated on its own block, times the core's measured sensitivity to
       that port, with the tail filter's transfer on the ibias port.
     - Bench model, phase noise by source with every port: -113.1, -111.6 and -114.2 dBc/Hz at
       1 MHz referred to 4.0 GHz at tt, ss and ff, the core alone -114.8, -112.8 and -116.6
       (CI run of commit 6380183).
   * - U5
     - The model's DCO was fitted at coarse 8 and medium 8 and the corner's vdco, with a fixed
       prop step in hertz, so at 4.0 GHz its prop step was 1.22 times too small at ss.
     - serious
     - The DCO is fitted in the band nearest 4.0 GHz at the trimmed VDCO, and prop and pushing
       enter as shares of the tank's capacitance.
     - Bench model prints every parameter with its band, VDCO and run. Row model_agreement: 7.4,
       7.6 and 12.0 % at tt, ss and ff (CI run of commit 6380183, bench loop).
   * - U6
     - A preset start from idle skipped the boosted start, so the core did not start at ss and
       -40 C.
     - serious
     - Every start that finds en low passes through boost and the class-C hand-over.
     - rtl bench case preset_boost, on a plant whose core starts only on boost.
   * - U7
     - The relock bit was never cleared, so a second loss of lock, however late, failed the
       calibration, and hold in lock left the lock timeout running.
     - serious
     - The relock bit clears after the relocked loop holds lock for one imbalance block, and
       the lock timeout restarts at lock and while hold is set.
     - rtl bench cases relock_twice and hold_in_lock.
   * - U8
     - A stop or start written during the search left it counting a held divider and loaded a
       wrong DAC_GAIN.
     - serious
     - The search returns to idle at once, and DAC_GAIN is loaded only when a search completes.
     - rtl bench case stop_in_search.
   * - U9
     - A gain count one off could take the ss prop-to-integral ratio below 128.
     - serious
     - DAC_GAIN is divided by one count more than the measured difference.
     - rtl bench gain-count cases at both ends. With a count one low the ratio is 136.2 on the
       bench's tt plant and 129.1 on the ff fit, and 115.5 on the ss fit taken at 3.745 GHz
       (signoff/pending, logic_t7_ratio). At the lock code the model prints 206.2, 166.2 and
       198.4 at tt, ss and ff (CI run of commit 6380183).
   * - U10
     - CI took 294 core-minutes, which a two-core machine could not finish in 120 minutes.
     - blocker
     - Every bench prints its own CPU time, the loop bench starts in the tracking gear at tt and
       ff, the DAC fault is caught by the DAC bench, and the model bench's fits are shorter.
     - .ci/run prints each bench's CPU time at each corner. The CI run of commit 6380183 took 1372 s and
       136.8 core-minutes, and that of commit 390f3ea, with the same figures, 1640 s and 165.9,
       against about 140 for today's benches (signoff/pending, ci_time). The loop and model benches are
       over their shares (signoff/pending, loop_bench_time and model_bench_time).
   * - U11
     - The coil's Q does not follow temperature.
     - minor
     - The crossings run once with a temperature coefficient on the coil.
     - Runs outside CI at commit 8ff8476 with 0.35 % a kelvin on the coil's resistors, recorded
       in the design notes (section 27): swing, stress and pn at ss and -40 C and at ff, 125 C
       and 1.14 V beside the plain coil's.
   * - U12
     - The lock detector's spread test could not fail in the tracking gear, so a slewing loop
       was declared locked.
     - minor
     - Lock also needs the decisions of the four lock windows to sum to at most 64 either way,
       a limit chosen from the model's cold starts and long locked runs at tt and ss.
     - rtl bench case slew_lock. Bench loop judges the settling run by the same balance: at ss
       its four lock windows held 108 early and 148 late decisions (CI run of commit 6380183).
   * - U13
     - Two decks and the run helper reached the kit through a fixed install path.
     - minor
     - Every deck names the standard cells through the kit's sourcepath under PDK_ROOT, and a
       missing PDK_ROOT is an error.
     - pytest tests/test_spicerun.py.
   * - U14
     - The retimed fb rose 3.4 ns ahead of ref after every restart, while the model put it 0.7 ns
       late.
     - major
     - Release on ref's rising edge, and the model's restart fitted from the div run.
     - Bench model, rows model_first_fb and lock_time.
   * - U15
     - Gear 3 handed over to tracking blind to the 32-cycle mean frequency error.
     - minor
     - Hand-over waits for a decision showing the phase returned over 31 decisions.
     - Bench model, row model_assertions (pending).

Of the review of revision 3, V1 is covered by the div bench's retimer slack rows at every corner
and at the two crossings, V2 by the div and buf benches at ss and by the div bench's timing run at
ss and -40 C, V3 by the rtl bench case fast_held and the tailstep bench, V4 by the restated ldo
rows, and V5 by the dcostart bench's short hand-over rows, the 1 us runs recorded outside CI, and
the CPU times that .ci/run prints.

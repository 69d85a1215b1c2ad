===============
Design review
===============

The plan was reviewed twice before and during the first build. Each finding below gives the
failing case, its severity, the fix or the reason for none, and the test or run that covers it.
A finding that no run covers yet says so. The figures of a failing case are the reviews' own
arithmetic on the plan, not simulation. The figures of the last column name their run, and all of
them come from schematics.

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
     - Row dac_pole of signoff/bracedclock.toml: 7.74, 6.38 and 9.44 MHz at tt, ss and ff
       (.ci/run, commit 867f17f). The model's cold-start sweep and the settle tests are not
       built, so no run covers the gear shifts yet.
   * - R2
     - Lock limits made for a limit-cycling loop fail a noise-dominated one, so lock is rarely
       declared and soon lost.
     - blocker
     - Lock judged on the integral code's spread and an exact count. Thresholds from the seeded
       model at the noisiest corner.
     - Not covered yet. The lock detector and the model are not built.
   * - R3
     - The vref filter leaves VDCO at 0.47 V when the 1 us start count ends, so the coarse
       search runs 17 to 39 MHz low.
     - serious
     - The bias block shorts vref's filter resistor while fast is high, and the LDO has a
       VDCO-good comparator.
     - Row ldo_start: 1.002, 0.951 and 1.045 V at tt, ss and ff (.ci/run, commit 867f17f). The
       model's cold start is not built.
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
     - Row dco_fine_span: 3.61, 3.30 and 4.19 medium steps at tt, ss and ff, each at the
       corner's vdco (.ci/run, commit 867f17f). The model case with the search one step off is
       not built.
   * - R6
     - The benches sum to about five CPU hours against CI's 30-minute aim.
     - serious
     - Per-bench budgets, short loop runs, five mismatch samples at tt only.
     - .ci/run prints each configuration's time: 2176 s for signoff/bracedclock.toml on commit
       867f17f. The loop bench took 35 minutes at tt, over its 25-minute budget, and is listed in
       signoff/pending.
   * - R7
     - Trap at 50 steps a cycle reads the tank about 1300 ppm slow, and a small change in the
       mean step moves that by more than the prop step.
     - serious
     - One fixed maximum step in every bench that sets or measures the DCO frequency. The
       transistor loop starts in the acquisition gear, and its sign comes from two runs from one
       settled state.
     - make loop-steps repeats the loop bench at 200 and 400 steps a cycle. At 200 steps (tt,
       commit b662ca9's bench, its waves judged again by the committed lock test) the count (32),
       the sign (1) and the power (9.06 against 9.07 mW) agree, but lock does not: the error
       still moved through a 28.6 ps band. The 400-step run has not been run. Listed in
       signoff/pending.
   * - R8
     - A prop step quoted between states is half the gain that the loop analysis assumes.
     - serious
     - df_p defined as 7 kHz per decision, 14 kHz between states.
     - Row dco_prop_step: 6.95, 5.90 and 6.80 kHz a decision at tt, ss and ff (.ci/run, commit
       867f17f). The model's jitter transfer is not built.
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
     - Row ldo_psrr: 24.2, 22.8 and 26.0 dB at 10 MHz at tt, ss and ff, with 1.25 nF on VDCO
       (.ci/run, commit 867f17f). The supply bench is not built.
   * - R11
     - After lock at -40 C a temperature rise pins the DAC at a rail, and acquisition restarts
       without a search or a flag.
     - serious
     - Band tracking with a guard near each rail, and a new search on loss of lock.
     - Not covered yet. Band tracking, the lock detector and the model are not built.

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
     - Not built yet. Listed as band_tracking in signoff/pending, with the drift run in the
       model.
   * - S2
     - In lock the fb edge sits on the ref edge, so the ref-clocked lock detector samples the
       fb-clocked wrap counter while it changes and reads N-1, N or N+1.
     - serious
     - The running count is captured on ref's falling edge, half a period from fb's edge, with
       that path constrained. A logic case has fb jitter either side of ref's edge.
     - Not built yet. Listed as lock_detector in signoff/pending.
   * - S3
     - The search may leave 7.2 MHz (119 LSB), which acquisition at 0.5 LSB a cycle removes
       only after about 1,500 cycles, against 400 budgeted.
     - serious
     - After the search, take the nearer medium code and preset the integral from the count.
       The lock-time run sweeps the DCO across one medium step and reports the worst.
     - Not built yet (search and model). Listed as search_preset in signoff/pending.
   * - S4
     - Tracking can start 1 MHz off, and both the integral spread and the whole-wrap count
       miss it, so lock is declared about 145 us early.
     - serious
     - Lock also needs both decision signs in each of several successive windows, and the
       lock time is taken from the model's true phase and frequency error.
     - Not built yet. Listed as lock_criteria in signoff/pending.
   * - S5
     - A fast part at 1.14 V with VDCO near 1.08 V leaves the pass device little headroom and
       the PSRR collapses.
     - serious
     - vref to be trimmed so that VDCO can be set at or below 1.00 V on every part.
     - Row ldo_psrr_fast_low_supply: 14.2 dB at -40 C and 18.5 dB at 125 C against 20 dB
       (.ci/run, commit 867f17f). The case holds, though less severely than estimated. Still
       open and listed in signoff/pending.

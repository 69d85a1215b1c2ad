==============
Design notes
==============

Each note records a design failure met while building the blocks and the loop, with its cause
and its fix. Every figure comes from a schematic. Unless a note names another run, the figures
of a block's section come from that block's bench deck (named under the section's title), run
outside signoff while the block was designed, at tt unless a corner is named.

1. DAC
======

The figures below come from runs of the dac bench (bench/dac.sp).

1.1 Code polarity reversed
--------------------------
With one switching inverter a bit, a higher code gave a lower vfine, because a passive ladder
cannot undo the inversion. A minimum-size inverter on VDCO was placed ahead of each switch,
which costs 16 transistors.

1.2 DNL at the mid-code carry
-----------------------------
The first ladder showed 0.25 LSB of DNL at tt and 0.33 LSB at ss (bench dac). The switch
on-resistance (0.3 % of 2R) sits only in the legs and upsets the 2:1 ratio. The series units were
lengthened by 0.5 um, about half a switch resistance, and the DNL fell to 0.02 to 0.07 LSB over
the three corners.

1.3 Mismatch of narrow resistors
--------------------------------
With 1 um wide rppd units, six fixed mismatch seeds at tt reached 0.38 LSB of DNL. The units
were widened to 2 um (0.21 LSB worst of the same six seeds), at a cost of about 7600 um2.

1.4 Filter pole margin
----------------------
rppd (about 10 % plus its temperature coefficient) and cap_cmim (10 %) spread the pole by 1.48
times from ss to ff against the 1.67 times that the 6 to 10 MHz window allows. The pole is centred
so that the ss and ff poles have a geometric mean near 7.7 MHz. The wider resistors added
capacitance that lowered the pole, so the filter capacitor was trimmed from 20.4 um to 20 um a side.

2. Output buffer
================

The figures below come from runs of the buf bench (bench/buf.sp).

2.1 First cut did not toggle
----------------------------
A 2 um pair at about 0.3 mA gave 0.28 V of CML swing, and inverters self-biased at mid-rail had
less than unity gain at 4 GHz, because the lv threshold of about 0.5 V leaves only 0.1 V of
overdrive there. A fanout-of-4 inverter delay of 124 ps at ss (ring oscillator at that corner) is
longer than half a 4.45 GHz period. The pair was widened to 4 um with 0.97 kohm loads and 0.8 mA,
the CML output is AC-coupled through 0.2 pF into a self-biased first inverter, and the chain tapers
by 2 or less.

2.2 Duty cycle at ss and 4.45 GHz
---------------------------------
The duty cycle wandered from 25 to 100 % and the output could stick, because signals that never
reached the rails let the mean level of the DC-coupled inverters drift. Keepers, a second CML
stage, a second coupled stage and local feedback resistors each lost gain or did no better. Making
the self-biased inverter and its copy larger with the same P/N ratio, so that their trip points
match, held the duty cycle at ss for 0.35 to 0.45 V pk a side.

2.3 Duty-cycle offset
---------------------
The resistor tail follows the higher gate, so the CML output is asymmetric and the duty cycle read
2 to 5 % high. An NMOS mirror tail did not remove it. The offset is trimmed with the P/N ratios of
the last two stages.

2.4 Short tail resistor
-----------------------
The 0.22 kohm tail resistor is only 0.6 um long, so contact resistance is about a third of it and
sets part of the tail current. This must be revisited when the block is drawn.

3. LDO and bias
===============

The figures below come from runs of the ldo bench (bench/ldo.sp).

3.1 Miller capacitor on a non-inverting stage
---------------------------------------------
The first error amplifier returned its Miller capacitor from VDCO onto an NMOS gate driver, which
does not invert, so the feedback was positive and VDCO swung between 0 and 1.1 V. The Miller path
now goes around an inverting stage.

3.2 Miller capacitor against a stage on VDD
-------------------------------------------
With the capacitor from VDCO onto a PMOS stage on VDD, the stage's gate was held to the quiet
VDCO while its source moved with VDD, and the PSRR at 10 MHz read 2 to 11 dB. The capacitor was
moved around a second stage that sits on VDD like the pass gate, so the output capacitor acts as
the loop's second integrator.

3.3 Pass device in triode
-------------------------
A 320 um pass device was in triode at 0.2 V of headroom (r_ds of 160 ohm) and rejected little
ripple. It was widened to 1500 um, and VDCO carries 1.25 nF of MOS capacitance.

3.4 Weak-inversion current sources
----------------------------------
In the kit's PSP models a weak-inversion source changes its current by 40 to 120 % per volt of
drain voltage, even at long L. The sink on the pass gate pulled the gate away from VDD, and a bias
taken from en put VDD ripple on every tail. The gate sink is now long and in strong inversion, and
the amplifier's bias is taken from vref with 0.3 V of degeneration.

3.5 MOS-only reference
----------------------
A reference that relied on process and temperature cancelling gave VDCO of 0.74 V at the fast
process, 1.14 V and 125 C. vref is now a divided Vbe of a kit pnpMPA plus a PTAT current, which
held VDCO within 5.5 % over every corner and crossing run (bench ldo and own runs of its deck).

3.6 Beta multiplier followed VDD
--------------------------------
The current moved by 50 to 100 mV per volt of VDD, because the degenerated device's drain followed
VDD, the start-up pull-down was too weak and the mirrors lacked headroom at 1.14 V and 125 C. A
cascode on the Vbe branch, a 10 um pull-down and 16 um mirrors bring it to 13 to 24 mV per volt.

3.7 vref sag and slow precharge
-------------------------------
Gate leakage of a MOS filter capacitor and of the amplifier's bias devices dropped 12 mV across the
1 Mohm filter resistor, so the capacitor is a cap_cmim and only one small device loads vref. vref
was still 2.5 % low when fast fell, so the divider impedance was halved to 12 kohm and the
shorting switch widened to 10 um.

3.8 Light-load ringing
----------------------
At 0.2 mA of load the phase margin was 30 degrees and VDCO rang from 1.17 V down to 0.92 V after
enable. The gate-to-VDD capacitor was dropped, since the pass device's own 4 pF already holds its
gate to VDD, and the compensation zero was lowered to 1.1 MHz. The margin is 23 to 38 degrees
with no external load, so VDCO must always carry the DAC and bias currents (about 0.15 mA).

3.9 Low amplifier gain
----------------------
A weak-inversion first stage with L of 0.5 um gave a gain of about 9 and limited the PSRR at
100 kHz. The pair and its load were lengthened to 2 um.

4. DCO core
===========

The figures below come from runs of the dco bench (bench/dco.py).

4.1 No class-C oscillation with the gate bias below threshold
-------------------------------------------------------------
With vb between 0.3 and 0.55 V the core did not start, or settled at a small swing. The sg13_lv
threshold is about 0.45 V, so the current pulses need the gate near 0.8 V while the tail stays
above about 0.15 V, and with 0.4 V a side and k below 1 the tail fell into triode. The pair was
widened to 200 um, k set to 0.77 with 0.94 pF coupling capacitors, the tail to 2.2 mA and vb to
0.65 VDCO. The stress still fits, because the gate-to-drain term falls as vb rises. The bias
block's divider was changed to give 0.65 VDCO, and 0.80 VDCO while boost is high.

4.2 Tail mirror filter
----------------------
An RC filter on the tail mirror's gate recovered slowly, because the tail device's gate-drain
capacitance kicked the filtered node whenever the tail moved, and the tail current sagged for tens
of ns after start-up. The filter was removed and the tail gate sits on the diode.

4.3 Non-binary banks
--------------------
Resistors scaled by length gave parasitics that were not binary, and the medium step at the
0111 to 1000 transition read 13 MHz instead of 5 MHz. Every bit is now made of whole units, with
the kit resistors repeated by 2^i and the junction areas scaled by 2^i.

4.4 Prop step spacing
---------------------
The ptrim switches' on-resistance was comparable to the divider segments and a 200 kohm string
settled slowly, so the ptrim settings were compressed. The string is now 40 kohm with 0.8 kohm
half-step segments and 32 um PMOS switches.

4.5 Prop step measured inside one run
-------------------------------------
Toggling prop within one run read about 3.6 kHz off, because the amplitude was still settling
in the window. The bench now runs two identical decks at prop 0 and prop 1, which share the time
grid and the mismatch draw.

4.6 Time steps not fixed
------------------------
With the default trtol 79 % of the steps fell below 5 ps, so trap's frequency error differed
between runs. With trtol=1000 some ff runs stopped on "Timestep too small". trtol=40 gives the
fixed 5 ps step at every corner, and the dco bench checks that the steps are fixed.

4.7 Weak swing at the slow-cold crossing
----------------------------------------
With vb at 0.6 VDCO the amplitude at fmin was 0.13 V at ss and -40 C. Raising vb to 0.65 VDCO
gave 0.31 V, and the stress at ff rose only to 1.395 V (bench dco).

5. Dividers
===========

The figures below come from runs of the div bench (bench/div.sp).

5.1 CML divider with a tail source would not divide
---------------------------------------------------
With a tail resistor or mirror, the latch outputs of div2 stuck equal. The kit NMOS threshold of
about 0.5 V rises with source voltage, so three stacked devices under the tank's 1.0 V common
mode left no headroom, the tail sat at 0.1 to 0.2 V and the off clock device stayed on. The clock
pair now goes straight to VSS, and the pairs and loads set the current.

5.2 Balanced state stable
-------------------------
div2 still stuck, and ss failed at 3.5 and 4.7 GHz, because the hold pair's gain was below one at
the balanced point. The hold pair was widened to 6 um and the loads raised to 1.1 kohm, then
checked with a small kick and over corners and frequencies (bench div).

5.3 Short clock pulses from the input gate
------------------------------------------
A pass-gate latch on the gate input gave internal clock pulses down to 134 ps at ss, and a keeper
made it worse (26 ps and one wrong count), because the latch closed on the edge that lets the
clock-gate NAND act. gate is now sampled by a two-stage synchroniser on the rising edge of ck, so
the enable settles in the high phase and holds through the low phase.

5.4 Reset release racing the clock
----------------------------------
A reset released while the clock ran left the first stage's output at 0.6 V for about 300 ps and
caused one miscount, because the small reset device loses to the first stage's precharge device.
rst now also clears the synchroniser's first stage, so the internal clock stops high in reset and
restarts with a full pulse. This and 5.3 take div16 to 63 transistors.

6. BBPD
=======

The figures below come from runs of the bbpd bench (bench/bbpd.sp).

6.1 Mid-rail reference
----------------------
Against a mid-rail level, the half-biased sampler input carried far less current than the
full-swing fb input over the long decision window, and fb read as early even 100 ps late. fb is
now compared with its own complement.

6.2 Winning side stuck
----------------------
The winning latch node stuck near 0.45 V, because fb's complement fell after the decision and cut
the winner's only path to ground. An always-on device between the two internal nodes holds it.

6.3 Both inputs low at once
---------------------------
Taking the complement ahead of the delayed fb left both inputs low together, which stalled the
latch and added 20 to 34 ps of offset. The complement is now taken after the delayed fb.

6.4 Aperture delay
------------------
The sampler decided 45 to 50 ps after ref's mid-point, because its tail node starts near 1.05 V,
which gave 40 to 50 ps of systematic offset. A matched delay chain on fb, an internal ref buffer, a
4 um tail and no reset on the internal nodes bring the offset to -3.3 to -7.3 ps over the three
corners (bench bbpd).

6.5 Ref pin loaded by the decision
----------------------------------
The retiming flop's clock inputs on the ref pin moved ref's edge by 1.9 ps with the last
decision. The flop is now clocked from the internal buffered clock.

6.6 Offset and its spread still open
------------------------------------
A 0.5 fF wire load added after trimming moved the offset by about -4.5 ps at every corner, and
the offset was not re-trimmed. Six fixed mismatch seeds at tt (own runs of the bbpd deck) gave
sigma of about 4.7 ps, or 13 ps at 3 sigma against the 5 ps budget, from the small devices of the
fb delay chain and the ref buffer. The loop locks around a static offset, so lock is not at risk,
but the budget is missed and listed in signoff/pending. Comparing fb against a buffered copy of
ref, which cancels the aperture delay by symmetry, and larger delay devices are the candidates.

7. Closed loop
==============

Figures in this section come from the loop bench at tt unless a corner is named, and those of
notes 7.5 and 7.9 from the CI run on commit 867f17f. The logic, the bridges and the loop's
polarity were first proved on the behavioural loop
(bench/loop_behav.sp with bench/behavioural.spice at tt): from fb 48 ps late and the DCO 1 MHz
fast, the phase error stayed within 10 ps after 54 cycles, and a forced late and early edge moved
the DAC code up and down. The transistor blocks then went in together rather than one at a time,
because each run of the whole deck takes about 20 minutes. The failures met on the way are listed
below.

7.1 d_cosim outputs at the operating point
------------------------------------------
d_cosim drives its outputs only after its first event, so the operating point saw every logic
output at 0. The LDO and bias were off, VDCO sat at 0 V and the DAC filter started empty. The
pass-through controls of the logic top are now combinational, the DAC code shows the preset while
in reset, and the loop bench holds each bridged line at its preset level through the operating
point with an XSPICE latch that opens at 0.1 ns.

7.2 The core did not start in the loop
--------------------------------------
With the bias block's first vb of 0.30 V the core never started from the bench's kick, and div2
free-ran on its own, which the trial run read as a 7.68 GHz tank. The core needs vb at 0.65 VDCO
(note 4.1), and the bias block's divider was changed to match.

7.3 DCO lower in the loop than on its bench
-------------------------------------------
In the whole deck the DCO ran 22 to 27 MHz below the frequency that its own bench predicted at
the same codes, from the real div2 and outbuf inputs, wire loads, the LDO's VDCO and the bias
block's vb and ibias. The loop bench now runs up to three trials of the whole deck with the filter
held, moves the medium code (carrying into coarse) until the DAC can reach 4.0 GHz, and corrects
the preset DAC code from the last trial. The dco bench's tank load was raised from 20 to 28 fF a
side, the measured div2 and outbuf inputs plus their wires.

7.4 Time steps shorter than the fixed maximum
---------------------------------------------
The dividers' and detector's edges hold the whole deck's median step at about 2.5 ps against the
5 ps maximum. Every run of the loop bench uses the same maximum, and make loop-steps repeats it at
200 and 400 steps a cycle.

7.5 Run time
------------
A first loop bench with 40 settling cycles from a 40 ps error ran past signoff's 30-minute limit
at tt. The settling was cut to 32 cycles from a 20 ps error and the bench's limit raised. In CI
(commit 867f17f, three corners in parallel) the bench takes 35 minutes at tt, of which the two
main runs take about 22, so it stays over its 25-minute budget and is listed in signoff/pending.
The same shortening leaves ss unsettled in the window (note 7.9).

7.6 Reference edge later than its source
----------------------------------------
The first realigned runs started 39 ps early instead of 30 ps late, because the reference reaches
the BBPD 46 to 85 ps after its source's edge (the kit inverter and the wire). The bench now takes
that delay from the trial's own ref edges.

7.7 Divider's first edge moved by a whole ck period
---------------------------------------------------
At ss the main runs' feedback edges came 493 ps away from the trial's, because the preset code
had been corrected after the trial, and div16 restarts on the first whole ck pulse after its
reset, so a small change of DCO phase at the release moved fb by a ck period. The trial is now
repeated at the corrected code, and the main runs copy the last trial exactly up to the
realignment.

7.8 Acquisition gains against the measured DAC step
---------------------------------------------------
The DAC moves the DCO by about 117 kHz an LSB at tt, twice the plan's 60 kHz, so the plan's 16 LSB
acquisition step gave 1.9 MHz a decision and a phase limit cycle of about 22 ps pk-pk at tt. The
bench now drives 8 LSB (the plan's 1 MHz) with kp/ki kept at 32.

7.9 Lock definition and the loop's static phase offset
------------------------------------------------------
The first definition bounded the fb-to-ref error at the BBPD's pins to 20 ps. The loop settles
22.6 ps (tt), 30.4 ps (ss) and 15.0 ps (ff) early, because the BBPD's threshold with the divider's
and the reference inverter's edges lies well below the 3 to 7 ps that its own bench shows. A
static offset does not unlock a clock generator, so lock is now judged on the band that the error
stays in (10 ps about its mean) with the offset bounded at 50 ps and printed. The offset itself
is listed against the BBPD's budget. At ss the 32 acquisition cycles leave the error still moving
through a 20.8 ps band, so the every-corner lock row stays unmet.

8. Phase-noise estimator
========================

The figures below come from runs of the estimator (bench/pnoise.py) on the DCO core and coil at
the middle band (coarse 8, medium 8, fine varactor at mid-scale), each at the corner named.

8.1 Pulse kicks gave a false phase step
---------------------------------------
With PULSE sources as the charge kicks, the ISF scattered by 2 to 5 % and a doubled kick read
10 to 17 % non-linear. The pulses' breakpoints shortened the time steps around each kick, which
moved trap's own phase error by a few fs. The kicks are now Gaussian behavioural currents that set
no breakpoints, and the fit corrects for their known width.

8.2 Kick phases clustered
-------------------------
Kicks placed from an assumed 4 GHz period left a gap from 40 to 198 degrees of the cycle, because
the core runs at 3.75 to 4.04 GHz in the middle band. A first run now measures the period up to the
first kick, and the kicks land within about 1 degree of their target phases.

8.3 A delay rounded onto a time step
------------------------------------
A kick delay printed with six digits fell on a time step and stopped the run with "Timestep too
small". Times are now written at full precision.

8.4 Transfer runs read the noise source
---------------------------------------
The low-frequency transfers that give each device's flicker sign read -0.26 A/A too much, because
the 1 V AC of the noise deck's input source stayed on in them. The noise and transfer runs now
use separate decks.

8.5 Unprobed devices understated
--------------------------------
A device whose flicker modulation was not probed could be understated by an unsigned estimate.
Such devices are now bounded with the ISF's own sign, and devices are probed until the bounds that
remain stay within 1 % of the white term at 10 kHz.

9. Logic
========

The figures below come from the rtl bench (bench/rtl/run_rtl.py) around the real-number plant
with its built-in parameters, which are the tt fits of the model bench.

9.1 A reserved word as a port
-----------------------------
The port named medium did not compile, because medium is a SystemVerilog keyword. bc_top keeps
the name as the escaped identifier ``\medium``, and the plant and the testbenches use it too.

9.2 Start ignored the preset bit
--------------------------------
A start written together with the preset bit ran a normal cold start, because the start pulse read
the register's old value. Commands now act one cycle after their write.

9.3 Lock lost as soon as it was declared
----------------------------------------
The decision-imbalance sum had built up during acquisition and tripped loss of lock in the first
cycles of lock. The imbalance block now restarts when lock is declared.

9.4 Tracking entered one prop step off
--------------------------------------
prop was held low in every gear below tracking, so the hand-over to tracking shifted the DCO by half
a prop step. prop now follows the decisions in every gear, and tracking starts within 2.5 kHz at tt
against the 6.95 kHz step.

9.5 Acquisition rang from late restart phases
---------------------------------------------
From divider restart phases of 300 to 500 ps the acquisition gear rang instead of settling. It now
opens with a slew at eight times its step, with the integral held, until the decisions first
change sign, and a stalled acquisition restarts at most twice.

9.6 Lock timeout on a window end
--------------------------------
The lock timeout could expire in the same cycle that lock was declared. It was set to 800 cycles,
away from the 64-cycle window ends.

9.7 DAC gain read as half the steepest slope
--------------------------------------------
The DAC gain counted over codes 128 to 384 was half the steepest slope of the fitted fine curve,
which broke the prop-to-integral ratio of 128. The gain is now taken from the steeper of the two
128-code halves.

9.8 False loss of lock from flicker at ss
-----------------------------------------
With the slow corner's flicker noise the decisions drifted far enough from balance to trip loss
of lock in long locked runs. The imbalance is now taken over blocks of 2048 cycles with a limit of
15/16, and the tracking integral step was raised to 44 (2^-12 LSB).

9.9 Fine curve off centre
-------------------------
The fine curve of the tt fit spans -3 to +15 MHz about code 256, so a preset from the counts left
little room on one side. The search now moves the medium code by up to three steps so that the
lock point lies near the middle of the counted fine range, and checks the moved code with a new
128-cycle count.

9.10 Feedback edges 500 ps off in the plant
-------------------------------------------
An early plant counted one 2 GHz edge twice in the divider, so fb jumped by 500 ps and the
wrap count read one high. The plant's divider now counts each edge once.

10. Fine range and 9-bit DAC
============================

The figures below come from the dco, dac and drift benches (bench/dco.py, bench/dac.sp,
bench/drift.py) run through ``signoff sim`` at the corner named, on schematics with the bias block
in place.

10.1 One varactor pair too steep
--------------------------------
A single fine varactor pair swept its whole range within about 0.4 V of vfine, with its steepest
slope three times its mean, so a 40 MHz span would have put one DAC step near 290 kHz against
160 kHz. The fine varactor is now three equal pairs whose gates sit at VDCO, 0.7 VDCO and
0.4 VDCO, the lower two AC-coupled through 256 fF and fed from an rppd divider off VDCO. The span
near 4.0 GHz is 46.3, 42.6 and 50.1 MHz at tt, ss and ff, with a steepest step of 132, 118 and
145 kHz an LSB.

10.2 Shared bit buffers in the bench
------------------------------------
With one buffer driving several bank bits, the tank ripple on the switches' gates coupled into
the prop string and the prop step read 253 kHz. Every control bit now has its own sg13g2_buf_1, as
on the top level, and the step reads 6.67 kHz at tt. The real buffers also lower the frequency by
about 9 MHz against ideal sources.

10.3 Tank start forced current into VDCO
----------------------------------------
An initial condition on the tank at the nominal vdco drove current through the coil's centre tap
into the regulated VDCO, which then fell by 1.2 mV/ns. The tank benches now start from its kT/C
charge, a 0.67 uA pulse of 100 ps, with no initial condition.

10.4 DAC pole pulled down by the larger varactor
------------------------------------------------
The three varactor pairs load the DAC's filter more, and the pole fell to 6.00 MHz at ss. The
ladder's unit resistor was lowered from 19.7 to 17.7 kohm, and the pole reads 7.90, 6.55 and
9.54 MHz at tt, ss and ff.

10.5 Drift behind the regulator
-------------------------------
The bare core drifts by +12 MHz from -40 to 125 C at a fixed 1.0 V. With the LDO and bias in place
it drifts by -1.9 MHz (3.8824 to 3.8805 GHz at coarse 8, medium 8, DAC code 256, tt), because the
bias block's tail reference is PTAT and the swing grows from 0.45 to 0.73 V pk. The model takes
the measured figure.

10.6 Stress at the fast-hot crossing
------------------------------------
At ff, 125 C, VDD 1.14 V and vdco 1.08 V the PTAT tail reference lets the tank swing 1.24 V pk in
the highest band, and XM2 sees 1.66 V against the 1.5 V limit (1.55 V at coarse 8, medium 8). The
case is open: the tail reference must be flatter over temperature, or the swing limited, and
either must be checked against start-up at ss and -40 C.

11. Bias trim, dividers and buffer on the core's own tank
=========================================================

The figures below come from the ldo, div, buf and bbpd benches run through ``signoff sim`` at the
corner named, on schematics.

11.1 vref drift beyond the trim
-------------------------------
vref fell by 6.4 % from -40 to 125 C, more than eight 1 % trim steps could correct. The PTAT share
was raised and the divider rescaled, and the trim scales the whole bottom resistor so that the
temperature balance holds at every code. vref now stays within 0.5 % over the range (dc sweeps of
the bias block over temperature at tt).

11.2 Rejection lost once trimmed
--------------------------------
Trimming VDCO up to 0.985 V left the pass device less headroom, and the rejection at 10 MHz fell
to 19.0 dB at ss and 18.4 dB at ff, 125 C and 1.14 V. The capacitor on VDCO was raised from 1.25 to
1.9 nF, and the rejection at 10 MHz reads 28.7, 23.0 and 29.9 dB at tt, ss and ff, and 22.1 and
25.3 dB at ff on 1.14 V at 125 and -40 C.

11.3 div2 on the core's own swing
---------------------------------
Driven by the tank in its lowest band at ss (0.18 V a side), div2 ran at 1.30 GHz instead of
1.72 GHz, because its clock devices on the tank lost their current contrast. div2 now has an
AC-coupled CML preamplifier with a tail source, latch clocks biased near threshold by a replica,
6 um clock devices and a three-stage CMOS converter. It divides by 32 in every band at every corner.

11.4 Output buffer gain near one
--------------------------------
At ss the output never reached 80 % of VDD, because the resistor-tailed pair had a gain near one
at 0.17 to 0.33 V a side. The buffer now has two AC-coupled CML stages with tail sources. The ss
highest band then showed a 42 % duty cycle, which a 32 um output PMOS (from 28 um) corrected.

11.5 A long PMOS finger
-----------------------
A first PMOS-input preamplifier drawn as one 64 um finger gave about a tenth of its expected
current. Fingers of 20 um or less behave as expected, and an NMOS preamplifier replaced it.

11.6 A tank crossing next to an fb edge
---------------------------------------
Counting tank crossings between fb edges read 31.5 at tt, because a crossing fell within one step
of an fb edge. The div bench now divides the fb period by the interpolated tank period.

11.7 Tank load in the dco bench
-------------------------------
The new div2 and outbuf inputs load each tank side with 18.1 and 18.7 fF at tt, against 11.6 and
12.1 fF before, so the dco bench's load capacitor per side was raised from 28 to 43 fF, with the
6 fF wire. The inputs' conductance (105 and 114 uS a side) is not in the dco bench.

12. Real-number model
=====================

The figures below come from the model bench (bench/model.py) run through ``signoff sim`` at the
corner named: the model around the real logic, fitted to the schematics at that corner.

12.1 A process lost on a zero delay
-----------------------------------
Verilator dropped a plant process when a computed edge delay rounded to zero. The plant now skips
waits shorter than 0.5 fs.

12.2 Divider release missed
---------------------------
The logic releases the divider on ref's falling edge, and the plant sampled the controls on rising
edges only, so the release came a cycle late. The plant now samples its controls on both edges.

12.3 Detector fit stopped at a reference edge
---------------------------------------------
The BBPD fit deck stopped with "Timestep too small" at some maximum steps. The fit's sources are
now rounded by 1 kohm and 20 fF, the deck integrates with gear, and a short chain of maximum steps
is tried in a fixed order.

12.4 A div2 edge counted twice
------------------------------
A forced phase step counted one div2 edge twice and put fb a div2 period off. Each edge is now
counted once.

12.5 VDCO collapsed with the regulator off
------------------------------------------
VDCO fell to zero the moment en dropped, which no real regulator output does. It now droops at the
load current over the output capacitor.

12.6 Fine curve from a polynomial
---------------------------------
A polynomial fit of the fine curve oscillated between its points, and one stimulus file name was
read off by one. The fine curve is now the dco bench's single vfine ramp, read point by point.

12.7 Acquisition timed out on the old fine curve
------------------------------------------------
With the first loop's 17 MHz, strongly bent fine curve, acquisition often timed out into tracking
with about 1 MHz of error. The 40 MHz fine range cured this at tt and ff.

12.8 Bank presets load only while idle
--------------------------------------
The logic accepts bank presets only while calibration is idle, so the phase-step case stops the
logic for one cycle before starting it from its presets.

13. Two-run loop bench
======================

The figures below come from the loop bench (bench/loop.py) run through ``signoff sim`` at the
corner named.

13.1 The header's coil replaced a stand-in
------------------------------------------
The settling run's first phase-domain tank was a subcircuit named coil, and the sign-off header,
which includes the real coil model first, replaced it. The real coil shorted VDCO (about 0.02 V and
26 mA) into the tank's frequency sources. The phase-domain cells now have names of their own
(dco_core_phase, coil_phase, div2_phase, div16_phase, outbuf_phase).

13.2 Large solver steps moved fb's edges
----------------------------------------
With a 500 ps maximum step the phase-domain divider placed single fb edges up to 270 ps off, and
the loop showed a false -35 ps offset. The settling run now adds solver timepoints 20 ps apart
within 120 ps of every reference edge.

13.3 Whole deck slower than the core's fit
------------------------------------------
The whole top level ran 17.6 MHz below the DCO core with its loads at the same codes at tt, with
a 7 % different swing, and separate runs ruled out the bias block, the LDO and the DAC. The fits
are now taken on the whole top level with the logic's lines held at fixed codes, and the settled
code then lands 1.2 MHz from 4.0 GHz on transistors, which is the fine curve's extrapolation from
codes 256 and 384.

13.4 XSPICE tightened the step
------------------------------
XSPICE parts set ngspice's step tolerance to 1, so the transistor run took about 96 steps a DCO
cycle instead of 50 and read the tank with another integration error than the fits. The
transistor run sets ``xtrtol=40``, which also makes it about 2.4 times faster.

13.5 A stop read as a failure
-----------------------------
ngspice reports a run stopped by its control section in the same words as one that failed to
converge. The bench tells the two apart by the order of the log lines, and the check is tested.

13.6 Settling run ended short of lock
-------------------------------------
The first tt settling run sat at -11.4 ps with only early decisions up to its 900-cycle limit, on
older fits. The limit was raised to 1600 cycles, and later runs locked at edges 625 (tt) and 781
(ss) of the settling run.

13.7 Sign lost between the two runs
-----------------------------------
At tt both transistor runs moved the DCO by +393 kHz after a 20 ps forced edge, because the
phase-domain fb edge meets the BBPD's threshold 10 to 20 ps away from where the real divider's
edge does, so the settled phase is not the transistors' own lock point. The forced edge was raised
to 50 ps, and the late and early runs then move by +392.8 and -166.1 kHz. The cause stays open,
and it also leaves the model's response 58.3 % from the transistors' at tt.

13.8 Settling run aborted at ff
-------------------------------
A build run of the settling run at ff (-40 C) stopped with "simulation aborted" at 1.78 us. In the
CI run, whose fits had moved with the dco bench's larger tank load (section 11.7), the ff settling
run locked at edge 622. The cause of the abort was not found.

14. Run time, step size and the model's harness
===============================================

The benches were cut to fit the CI run's time. The figures below come from ``signoff sim`` runs
of the bench named at the corner named, and from ``make loop-full`` and ``make loop-steps`` runs at
commit 10c6ac3.

14.1 A model run that never locked stopped the bench
----------------------------------------------------
With the DAC's filter capacitor ten times too large, every corner's model bench stopped on its
first long run ("seed 1 never locked"), and no row was printed. A run that never locks is now
reported, and the bench goes on to print every figure that does not need lock.

14.2 The ss drift runs were thrown away
---------------------------------------
The drift runs of the model's fit searched for a trim code, and one of their operating points at
ss printed a recovered "singular matrix" warning at the DAC's ladder, which the run wrapper treats
as a failure. The search was dropped and the runs use vtrim 4, the logic's reset code, so the ss
drift is measured (-7462 Hz/K, bench model at ss) and lock holds through the ramp there.

14.3 The ss phase-noise estimate stopped on its linearity check
---------------------------------------------------------------
Kicks scheduled from the dco run's period drifted 0.15 rad in phase over the transient, so the
double kick departed 12 % from twice the single one. The double kick is now read against the
fitted ISF at its own measured phase. Shorter settling (2 ns) and spacing (4.8 ns) between kicks
kept the ISF within 0.1 % but moved the flicker corner by 8 % at tt and 17 % at ss, so they were
not taken.

14.4 The model answered two cycles late
---------------------------------------
The model's late-minus-early response to the forced edge came two reference cycles after the
transistors' (bench loop at tt, CI run of commit 46d09b7). The model is now stepped on the first
edge at which the late and early transistor runs part, and its model_error_pct fell from 66.1 to
6.7 % at tt (bench loop at tt, commit 22b8395).

14.5 A tracking-gear start did not lock at ss
---------------------------------------------
Starting the settling run in the tracking gear locked at edge 257 at tt, but not within 800 edges
at ss, where the decisions kept a one-in-three pattern while the phase drifted from -7 to -11 ps.
The settling run starts in the acquisition gear again. The phase-domain fb also jumps when the
deck stops to realign the reference (+44 to +46 ps at tt, -9.4 ps at ss), so a two-cycle probe run
now measures the jump and the reference is placed to make up for it.

14.6 A short fit run moved the divider's latency
------------------------------------------------
A 30 ns whole-top fit run with the divider released at 12 ns read a latency 11.3 ps shorter than
the 40 ns run. The fit runs are 32 ns with the release kept at 18 ns, and agree with the 40 ns runs
within 8 kHz (f0), 0.1 % (fine gain), 0.2 % (prop step) and 0.1 ps (latency) at tt.

14.7 The step-size check started off frequency
----------------------------------------------
``make loop-steps`` at 200 steps a DCO cycle started from the state settled at 50 steps, and the
DCO ran 4.4 MHz faster (+4.63 against +0.25 MHz in the first fb period), because trap's frequency
error falls with the step. Every decision of both runs was late, and both moved the DCO by
-713 kHz. The transistor stage now repeats the low fit run at its own step and moves the DAC code
by the frequency change before it runs.

14.8 A steady divider read 31 and 33
------------------------------------
In the whole-deck settle at ss the cycle count read 31 and 33 DCO cycles in two fb periods of the
late run while the phase error moved smoothly, because fb's edge sat 5 ps after a rising tank
edge. The count's windows are now moved half a DCO period from the tank's edges on average, and
read 32 in every period of the three corners' runs.

14.9 The sign read a long settle's slewing
------------------------------------------
The shifts after the forced edges were taken against the frequency from the first realigned edge
to the forced one. Over the whole-deck settle's 48 cycles that average holds the acquisition
slewing, and at ss it read -80 and -1458 kHz. The reference is now the three cycles just before
the forced edge, which leaves the loop bench's own ten-cycle runs unchanged.

14.10 Shorter DCO runs
----------------------
The dco bench's frequency runs were cut from 50 to 35 ns with the window from 25 ns, and the drift
bench's from 80 to 60 ns. At a fixed 5 ps step a shorter run is the start of the longer one, so the
cut was checked on the CI run's raw files at tt, ss and ff, and new runs matched those figures
(frequencies within 0.2 MHz except fmin at ss, 0.35 MHz low against a 491 MHz margin, prop step
within 0.03 kHz, stress within 2 mV).

15. Second cut of the run time
==============================

The block, model and loop benches were cut again. Each change was run at tt with the old and the
new settings, and the figures below come from those ``signoff sim`` build runs at the commits
named.

15.1 Early windows moved the fine curve's band
----------------------------------------------
The dco bench's runs now start from a 0.3 pC kick across the tank. Reading the coarse runs 6 to
12 ns after the kick moved the band of the fine curve at tt from coarse 6, medium 3 to coarse 5,
medium 13, because the two bands lie 0.9 MHz apart in their distance from 4.0 GHz. The coarse
runs, fmax and the prop runs keep a window of 15 to 25 ns, and only fmin, the medium band edges
and the mismatch samples' runs use the short one (commit 6f3b3cd).

15.2 The short runs overstated the stress
-----------------------------------------
The tank's swing overshoots by about 7 % early in a kicked run, so the short runs read 1.426 V of
stress at ff against 1.410 V settled. The stress is judged on the long runs and the fine curve
only, and now reads 1.413 V at ff (commit 6f3b3cd).

15.3 A fast vfine ramp raised the LSB
-------------------------------------
A ramp twice as fast with 8-cycle windows read the steepest DAC step at ff as 146.5 kHz against
144.1 kHz. A ramp 1.33 times as fast with 12-cycle windows reads 145.0 kHz and was taken.

15.4 New mismatch draws
-----------------------
The core's control bits are now driven by sg13g2_inv_1, the output stage of the logic's
sg13g2_buf_1, fed the inverted level. The netlist's device count changed, so each fixed seed draws
a different mismatch sample. The overlap over the five samples reads 40.3 to 41.8 %, and on the
first new draw the old thermal start with the 25 to 35 ns window reads 40.28 % against 40.3 %.

15.5 The phase-noise estimate in one paused run
-----------------------------------------------
The estimate's start-up run and kicked run were merged: ngspice pauses at 36 ns, the kicks are
placed from the run's own crossings and the run resumes. Its 24 frozen points run as one
``.noise`` run and one transfer run of the chosen probes. The frozen points in a single run with
every probe's transfer took 106 CPU-seconds, because each ``ac`` recomputes the operating point,
so the probes' transfers have their own run (11 CPU-seconds). Taking the base frequency from the
kicked run's start-up moved it by 27 kHz, twice the 13 kHz prop step that is read against it,
so the base run stays. Twelve frozen points moved the flicker corner by +15 % at tt and +65 % at ff, so 24 stay.
The estimate reads -114.07 dBc/Hz at 1 MHz at tt against -114.02 before (commit 4290e07).

15.6 A loss of lock at ss after the fits moved
----------------------------------------------
With the new fits the model's ss long run with seed 1 lost lock 1921 cycles after lock was
declared (bench model at ss, commit 878bf6f). The tracking gear was entered with about -12 kHz of
frequency error against a 5.47 kHz prop step, every decision read late while fb drifted from -5 to
+148 ps, and the decision-imbalance rule fired. The CI fit of commit ae9f411 drew no such loss.
The cause is the slow ss tracking gear that also sets lock_time and the tracking-entry assertions
at ss. No single reset value of ptrim meets the rows at all three corners (ptrim 2 gives 2.06 MHz
of bandwidth at tt and 2.66 at ff, above 2 MHz, and still one ss loss), so the loop needs its gain
set per corner or from its own decisions. This is listed in the pending list.

15.7 The settling deck stopped on a tiny time step
--------------------------------------------------
A settling run with its set-up 10 ns shorter stopped with "timestep too small" at 1.53, 4.77 and
0.63 us in three tt build runs, each time 0.35 to 0.39 ns after a realigned reference edge, and at
the same point on a rerun. The cause was not found. Only the transistor runs take the shorter
set-up, which cut their time steps by 17 % (commit 878bf6f).

15.8 The guards around the reference edges stay
-----------------------------------------------
Of the settling run's 105 time steps a reference cycle, 63 fall in the guard windows around each
reference edge. Without the guard breakpoints the phase-domain fb edge was stepped over in 500 ps
steps, and the run locked at edge 797 instead of 548 with a phase band of -38 to +19 ps. Guards at
30 or 40 ps spacing ran no faster. The prop step cannot be read within the low fit run by switching
prop halfway, because that run's own frequency moves by 7 to 28 kHz between the two halves.

15.9 The model's DAC pole at ss
-------------------------------
The model takes its DAC pole from an AC run from VDCO at code 256, the MSB's short path. The ss
loop's step in the loop bench (code 315 to 293, bits 1 to 4) crosses the R-2R ladder and reaches
0.042, 0.265 and 0.474 of its step over the first three reference cycles on the DAC's own bench
with the fine varactor as its load, against 0.148, 0.387 and 0.559 for the fitted 6.55 MHz pole,
and the transistor loop's late-minus-early response follows the DAC (0.046, 0.269, 0.473). This
is why the model leads the transistors at ss (model_error_pct 27.3 %). The DAC fit must take its
pole from a step on the middle bits, which section 20.2 does.

15.10 The slow corner's tracking gear
-------------------------------------
Two causes were found for the ss model rows, in cases-only runs of the model on the parameters
that the CI run of commit a932ce5 fitted at each corner. First, vref's filter is released 64 cycles
after vgood, at about 96 % of its final value, and its slow settling (10.3 us in the plant) moves
VDCO through the gears. With the ss pushing of -57.8 MHz/V the DCO then drifts by about 100 Hz a
reference cycle at tracking entry and 42 Hz a cycle at 30 us, as fast as the tracking integral can
slew at ptrim 1, so cold starts stall and long one-sign runs of decisions fire the imbalance rule.
Second, at ptrim 1 the ss loop is noise-dominated: fb minus ref is 0.97 ps rms against 0.20 ps at
tt, the lag-1 correlation of the decisions is 0.72 (0.43 at tt, 0.26 at ff), and the BBPD's gain
falls about five times, which sets the bandwidth, peaking and spur at ss.

In a copy of the logic, holding vref's filter shorted through the DCO start and the band search
brought 15 of the 16 ss cold starts to lock in 15.0 to 18.9 us and removed the false loss. Adding
a prop gain that starts at ptrim 3 through the gears and drops to the register's value once the
lag-1 correlation over the first 4096 locked cycles falls below 0.38 met every model row at tt,
ss and ff on those parameters: bandwidth 1.05, 1.55 and 1.54 MHz, peaking 1.11, 0.93 and
0.84 dB, lock time 14.96, 16.97 and 14.52 us, no loss and no failed assertion. The rtl bench
passed it (11 cases). A servo that starts at ptrim 1 and steps up could not be used, because ff at
ptrim 1 and tt at ptrim 3 show the same correlation with bandwidths two times apart. The threshold
sits about 3.3 standard deviations from the ss mean, and the change is not yet in the logic, because
its ptrim choice still has to be run through the loop bench. With the DAC filter fault applied,
the model with this logic still loses the drift case at tt, ss and ff (model_drift_lock 0), so the
fault stays caught. The loop bench's settling run with it stopped at ss on a time step of
6.25e-22 s at 0.89 us, the failure of section 15.7, so the settling deck's time-step hazard must be
found first. At tt the same run locked at edge 772 against 548 with the present logic, with a
settled phase of -7.86 ps (build runs of the loop bench on a copy of commit adbd40f with the studied logic).

16. Logic repairs for start-up, relock and lock
===============================================

The logic was changed for fast, the preset start, the relock rule, the search's stop, the DAC
gain and the lock test. The figures below are model figures from build runs of the rtl bench and
cases-only runs of the model, with the logic of commit 4b786c0. At ss and ff they use the plant
parameters that ``signoff sim`` model runs fitted on the netlists of commit aa301c7, and at tt the
plant's built-in tt parameters.

16.1 The gain count's margin at ss
----------------------------------
DAC_GAIN was 16777 divided by the larger count difference, about 7.8 counts in the steeper half.
Each count may read one count off, so the difference may read up to one count under the DCO's own,
and the tracking step then grows by up to 1/7. DAC_GAIN now divides by one count more than the
measured difference, which keeps the ratio at or above its value with exact counts, and the preset
still uses the measured difference. The rtl cases (commit 68a8715) force each half one count under
the lower whole count of the plant's own difference (6 for 7.89), or one over the upper. The ratio
of prop step to tracking step at the steepest code is then 136.2 low and 189.2 high on the rtl
bench's tt plant, where the old divisor gives 113.5 low, and 129.1 and 179.3 on the ff fit. On the
ss fit it is 115.5 and 160.4, because that fit's prop step (5.47 kHz) was taken at 3.745 GHz, and
exact counts would give about 126 there (estimate). Referred to 4.0 GHz, where a fixed capacitance
moves the frequency 1.22 times as far, the low ss figure is about 141. A tracking step lowered to
35.3 Hz met 128 on the ss fit (137.5), but the ss model's jitter-transfer measurement then stopped
on a lowest tone of -2.0 dB, so the step stays at 42 Hz until the model's prop step is fitted at 4.0
GHz.

16.2 A decision-sum limit cannot sit above the locked noise
-----------------------------------------------------------
In the model the locked loop's decisions lean one way for long stretches, because the integral
follows the DCO's flicker. The sums over 256 locked cycles have a median of 44 and 52 at tt (seeds
1 and 2) and 96 at ss (seed 1), with 95th percentiles of 134 to 256, so the ss settling run's 96
is typical of a locked loop at ss. The limit was chosen by lock time instead. Over the 16 cold
starts of the lock-time case and the two long locked runs, no limit, 96, 64 and 48 gave worst lock
times of 16.17, 16.17, 16.68 and 19.15 us at tt and mean lock times of 19.49, 19.81, 20.65 and
21.47 us at ss, with no false loss at either corner. 64 was taken. The rtl case slew_lock drives
the settling run's 20 early and 44 late decisions a window into the logic, which passes every
window test but is not declared locked.

16.3 A long hold in lock ends in a stall
----------------------------------------
Under hold the DCO runs on a frozen integral and its phase wanders. After 1000 held cycles on the
rtl bench's plant the tracking gear did not lock within its 800-cycle timeout, so the divider and
the acquisition gear restarted and lock returned 1455 cycles after the release, without a search.
The lock timeout now starts again at the release, so the stall comes only after a whole timeout.

17. Tail mirror and its gate filter
===================================

The tail mirror's diode is two fingers of the tail device (10 by 0.5 um each), so the mirror is 22,
and the bias block supplies 130 uA. The tail gate is filtered by 4 MOhm of rppd and 20 pF of MIM,
and an NMOS switch driven by fast shorts the resistor through start-up and calibration. The figures
below come from ``signoff sim`` build runs at commit 92e7096 (schematic), from direct calls of the
phase-noise estimator of bench/pnoise.py on the same netlist and corner headers (schematic
estimate), and from operating points of the core and the bias block.

17.1 The matched diode lowered the tail current
-----------------------------------------------
At 100 uA the two-finger diode sits 20 mV below the 4 um diode at 20 uA, because the narrow device
has a higher threshold, so the old mirror ran near 121 instead of 110. With the bias block's ibias
mirror at six times, the core's current at its operating point fell by 7 % at tt, 9 % at ff and
17 % at ss and -40 C. XM17 is 6.5 times XM16, which gives -1 % at tt, +3 % at ss and -4 % at ff.
The new mirror follows the bias block's PTAT current exactly, so the swing spreads more over
temperature than before. The dcostart bench's settled swing at -40 and 125 C reads 0.454 and
0.803 V at tt against 0.496 and 0.758 V before, and 0.282 and 0.543 V at ss against 0.332 and
0.525 V.

17.2 A MOS filter capacitor leaks
---------------------------------
A 20 by 20 um sg13_lv_nmos capacitor at 0.5 V draws 0.8 nA at ss and 125 C and 15 nA at ff, 125 C
and 1.14 V, so 20 pF of it would drop tens of mV across the filter's resistor. The capacitor is
MIM. Only the tail device's own gate current (0.06 nA at ss and 125 C, 0.47 nA at ff, 125 C and
1.14 V, with 0.2 V on its drain) crosses the resistor, which moves the gate by 2 mV at most.

17.3 The filter resistor's noise and the estimator
--------------------------------------------------
Above the filter's pole the resistor's thermal current into the capacitor sets the gate noise, at
sqrt(4kT/R) / (2 pi f C). It falls below the diode's flicker only when R C squared is large, so
both elements are large. At ss and 125 C the gate noise at 100 kHz is about 4.6 nV/rtHz from the
resistors, against 17.6 nV/rtHz from the two-finger diode unfiltered and 39 nV/rtHz from the old
4 um diode. The estimator fits each device as white plus flicker noise from ``.noise`` at 10 and
100 kHz. The resistors' noise, white but filtered, falls as 1/f^4 in phase noise, and the fit reads
it as flicker and extrapolates it as 1/f^3, which overstates it by about 10 dB at 100 kHz and
20 dB at 1 MHz. The four resistors (XRF1 to XRF4) are nevertheless the largest flicker term of the
estimate at ss and tt. The estimate by source before and after the change is listed in the
following table, in dBc/Hz at the oscillation frequency, with the corner in kHz.

=================================== ========= ========= ========= ========= ========= =========
Figure                              ss before ss after  tt before tt after  ff before ff after
=================================== ========= ========= ========= ========= ========= =========
L(100 kHz), all sources             -84.10    -90.55    -88.34    -93.12    -94.33    -96.02
L(1 MHz), all sources               -111.08   -113.37   -114.07   -115.10   -116.82   -116.54
L(1 MHz) referred to 4.0 GHz        -110.50   -112.79   -113.78   -114.81   -116.85   -116.58
Tail mirror, L(100 kHz)             -84.60    -102.14   -89.18    -104.17   -97.04    -105.55
Filter resistors, L(100 kHz)                  -93.82              -97.45              -105.52
Tail mirror, L(1 MHz)               -114.43   -126.37   -118.63   -126.13   -124.27   -125.90
Filter resistors, L(1 MHz)                    -123.82             -127.45             -135.52
1/f^3 corner                        795.9     113.1     438.0     68.7      94.0      14.4
=================================== ========= ========= ========= ========= ========= =========

The tail mirror's rows hold XMD and XMT. At ff the white term rose by 15 %, because the swing is
5 % lower, so L(1 MHz) is 0.3 dB higher there.

17.4 Band and DAC steps with the filter
---------------------------------------
An RC filter tried on the first core sagged after every tail movement, because the tail device's
gate-drain capacitance kicked the filtered node (section 4.2). With 20 pF on the gate the kick is
small. The tailstep bench (bench/tailstep.py) steps coarse 8 to 12 and then vfine by 128 codes at
ss and -40 C, with fast held high and held low. With fast high the gate moves by at most 0.25 mV
and is within 0.11 mV of its value before the step after the search's 8-cycle settle (64 ns).
With fast low it moves by the same amount and returns as slowly as the filter's 105 us time
constant allows, and the frequency counted in the 24 ns after the settle differs from the
bypassed run's by 1.8 kHz after the band step and 8.9 kHz after the DAC step. The release of fast
steps the gate by 0.29 mV, which the filter returns over its time constant. With the bias block
enabled at 5 ns and fast high, the gate settles within 0.5 mV of the diode 262 ns later. The
filter's pole is 1.52 kHz with fast low and 15.6 MHz with fast high.

17.5 The loop model and the drift with the quieter core
-------------------------------------------------------
The model bench fits the new estimate at each corner. Its ss figures moved from the CI run of
commit a932ce5 to the build run of commit 92e7096 as listed in the following table. The cold
starts at ss still stall in the slow tracking gear of section 15.10.

=================================== ================ ================
Figure at ss                        Commit a932ce5   Commit 92e7096
=================================== ================ ================
Flicker corner of the estimate, kHz 796              113
Jitter, ps rms                      1.044            0.230
Jitter-transfer bandwidth, MHz      0.272            0.750
Jitter-transfer peaking, dB         2.57             1.63
Limit-cycle spur, dBc               -39.9            -56.4
False losses of lock                1                0
Cold starts not locked within 32 us 9 of 16          15 of 16
Failed assertions                   9                9
=================================== ================ ================

At tt the model gives 0.135 ps, 1.365 MHz, 0.88 dB and a lock time of 15.56 us, and at ff 0.104 ps,
1.642 MHz, 0.89 dB and 15.86 us. Because the tail now follows the bias block's PTAT current, the
drift bench's frequency change from -40 to 125 C at tt grew from -1.36 MHz (CI run of commit
a932ce5) to -4.97 MHz (build run of commit 92e7096), well inside the 40 MHz fine span.

18. Third cut of the run time
=============================

The loop bench's settling start and the bbpd bench were cut. The figures below come from
``signoff sim`` build runs of the bench and corner named, on a machine shared with other runs at
a load of six to ten on eight cores, so their CPU times read higher than on an idle machine.

18.1 A tracking-gear start at ss slewed through its lock windows
----------------------------------------------------------------
Started in the tracking gear with fb at the BBPD bench's threshold (-5.79 ps), the ss settling run
was declared locked at edge 257, but the mean phase error of its four lock windows moved from
-5.86 to -7.47, -9.29 and -11.17 ps, with 55, 56, 58 and 35 of the 64 decisions late (build run
of commit e955e54 with the fit runs cut to 26 ns and this start at ss). The deck's decisions
balance near -11.3 ps there, 5.5 ps from the bench's threshold, and the tracking gear slews at
about one prop step, so the run had not settled when the lock detector's present rules declared
lock. The ss run keeps the acquisition start. At ff the same start held -6.1 to -6.6 ps from the
first window and locked at edge 257, against 689 from the acquisition start. At tt it moved from
-7.9 to -9.5 ps over the first 160 edges, held -9.44 to -9.52 ps through its lock windows and
locked at edge 385, against 548 (build runs of commit 5a7a034). Those two corners start in the
tracking gear. Note that this start sits at the BBPD bench's threshold, so at tt and ff it settles
only the 0.1 to 2 ps between that threshold and the deck's lock point.

18.2 The settling run stopped on a tiny time step after shorter fits
--------------------------------------------------------------------
With the whole-top fit runs cut from 32 to 26 ns and the core-alone band runs read 6 to 12 ns after
a kick, the ss settling run from the acquisition start stopped with "timestep too small" (6.25e-22
s) at 2.97 us, about 0.4 ns after realigned edge 366 (build run of commit e955e54 with those cuts),
the failure of section 15.7. Read from the same 32 ns runs at ss, the shorter window moved f0 by
-17 kHz, the fine gain by -0.09 %, the prop step by -0.12 % and the pushing's magnitude by -0.9 %,
with the same latency. At tt its own runs against those of commit aa301c7 moved them by +3 kHz,
-0.1 %, -0.1 % and -0.3 %. The band runs kept their codes at tt and ss, but the early window read
the ss core's power 4.6 % high (2.571 against 2.459 mW). Because the cause of the time-step failure
is not found, the fit and band runs keep their lengths, with which the settling deck has run at
every corner. The failing deck rerun with itl4 raised from 10 to 40 stopped at the same time point
after the same 83075 time points, so the failure is not the transient iteration limit.

19. Phase noise through the core's ports
========================================

The phase-noise estimate now counts the bias block, the DAC and the regulator. The core's
sensitivity to ibias, VDCO and vb comes from one kicked run on ideal ports, in which the three are
stepped in turn, and its sensitivity to vfine from the slope of the model bench's fine ramp at
mid-scale. The three blocks run in one ``.noise`` deck, wired as on the top level with the core and
coil as their load, and a noiseless node sums each port's value times its sensitivity, so a source
that reaches the core through two ports (the regulator through VDCO, vb and vfine) is counted once
and with its sign. The figures below are schematic estimates from build runs of the model bench at
commit 3125e4e.

The core's sensitivities to its ports are given below.

=========  ==============  ==============  ==============
Port       tt              ss              ff
=========  ==============  ==============  ==============
ibias      -1.194 MHz/uA   -1.285 MHz/uA   -0.825 MHz/uA
vb         -56.3 MHz/V     -77.7 MHz/V     -62.6 MHz/V
vfine      +61.6 MHz/V     +53.1 MHz/V     +66.4 MHz/V
VDCO       +9.6 MHz/V      +1.3 MHz/V      +22.1 MHz/V
=========  ==============  ==============  ==============

19.1 The tail reference sets the phase noise
--------------------------------------------
The bias block's ibias output carries about 10 pA/sqrt(Hz) at 100 kHz and 6.7 pA/sqrt(Hz) at
1 MHz at tt. The tail mirror copies it 110 times into the pair, and the swing's load turns the
current into frequency at -1.19 MHz per uA. The ibias port alone then gives -81.3 dBc/Hz at
100 kHz and -105.0 dBc/Hz at 1 MHz from the carrier at tt, against -114.1 dBc/Hz at 1 MHz for the
core's own devices. The sums at each corner are listed below, in dBc/Hz from the carrier (f0).

=====================  ================  ================  ================
Source                 tt, 100k / 1M     ss, 100k / 1M     ff, 100k / 1M
=====================  ================  ================  ================
core's own devices     -88.3 / -114.1    -84.1 / -111.1    -94.3 / -116.8
port ibias             -81.3 / -105.0    -80.7 / -104.6    -84.9 / -108.4
port vb                -94.1 / -119.9    -89.4 / -114.9    -94.6 / -121.5
port vfine             -95.4 / -116.5    -94.8 / -115.5    -96.2 / -118.3
port VDCO              -107.0 / -128.6   -122.8 / -143.7   -101.2 / -124.6
ports together         -81.3 / -104.7    -80.3 / -104.5    -84.8 / -107.9
core and ports         -80.5 / -104.2    -78.8 / -103.7    -84.3 / -107.4
=====================  ================  ================  ================

Referred to 4.0 GHz, the ss estimate is -103.1 dBc/Hz against the -104 dBc/Hz limit, and the
1/f^3 corner of the sum is 179, 298 and 130 kHz at tt, ss and ff against 200 kHz. With these
terms the model's loop at tt reads 2.24 ps rms of jitter, a 0.165 MHz bandwidth and 4.18 dB of
peaking, and at ss 5.30 ps, 0.237 MHz and 14.8 dB. The tail reference's noise must be filtered
before it reaches the tail's gate (the quiet tail mirror of the architecture's budget). A filter
inside the core slows the ibias step, and the port run then fails on its settling check until the
filter is bypassed for the step or its transfer is taken into the sum.

19.2 The regulator's paths nearly cancel
----------------------------------------
The regulator's noise reaches the core through VDCO, through vb (0.65 of VDCO by the bias block's
divider) and through vfine (half of VDCO at mid-code), and the vb and vfine terms have opposite
signs. Summed with their signs they give -130.1 dBc/Hz at 1 MHz at tt, against -121.4 and
-118.8 dBc/Hz for the regulator's vb and vfine paths counted alone. At ss the core's own VDCO sensitivity falls to about
+1 MHz/V, after a 4 MHz dip that recovers within 35 ns, so the port run steps VDCO by 50 mV and
judges its settling against a 25 kHz floor.

19.3 The tail gate filter in the estimate
-----------------------------------------
In lock the core's fast port is low, and the tail gate (tg) sits behind its 4 MOhm and 20 pF filter,
so the bias block's ibias noise reaches the tail only through it. The kicked run, the frozen points
and the port noise deck hold fast low. The port step run holds it high, because through the filter
the gate follows an ibias step with a pole at 1.8 kHz at tt and 1.5 kHz at ss (86 and 107 us). With
the bypass the pole moves to 9.1 and 6.0 MHz (17 and 26 ns) and the DC sensitivity is the same, so
the ibias step is given 140 ns before its window. These poles come from AC runs of the core alone on
an ideal 130 uA at commit 56e0f91 (schematic).

The port noise deck's ibias node reads the tail gate, scaled by the ibias sensitivity over the
gate's DC transfer from the port current. That transfer comes from an AC run of the same circuit
with a test current beside the bias block's output, read at 1 Hz. The ibias term's noise is then
the port current's noise times the filter's \|H(f)\|^2 relative to DC, and its phase is kept in the
coherent sum. The diode's and the filter resistors' own noise at the gate is left out with the rest
of the core's noise, because the frozen points count it. The filter falls faster than one pole
above 100 kHz, because the long rppd resistors carry their own capacitance. The gate also carries
noise of the three blocks that does not come through the port current, so the ibias term reads
2.7 dB above the current's noise times \|H\|^2 at 100 kHz and 23 dB above it at 1 MHz at tt, still
more than 20 dB under the sum. The filter and the ibias port are given below, in dB and in dBc/Hz
from the carrier (schematic estimates, build runs of the model bench at commit 56e0f91).

==========================  ================  ================  ================
Quantity                    tt, 100k / 1M     ss, 100k / 1M     ff, 100k / 1M
==========================  ================  ================  ================
DC transfer from ibias      605 Ohm           736 Ohm           510 Ohm
filter \|H\|^2              -34.9 / -63.1     -36.8 / -66.2     -33.0 / -60.2
port ibias without filter   -82.5 / -105.9    -82.8 / -106.3    -84.9 / -108.3
port ibias through filter   -114.7 / -145.5   -114.6 / -142.3   -116.0 / -149.7
==========================  ================  ================  ================

The sums by source from the same runs are listed below, referred to 4.0 GHz in dBc/Hz.

=====================  ================  ================  ================
Source                 tt, 100k / 1M     ss, 100k / 1M     ff, 100k / 1M
=====================  ================  ================  ================
core's own devices     -92.8 / -114.8    -90.0 / -112.8    -96.1 / -116.6
port ibias             -114.5 / -145.2   -114.1 / -141.7   -116.0 / -149.7
port vb                -93.9 / -119.9    -89.6 / -115.0    -94.5 / -121.6
port vfine             -95.1 / -116.3    -94.1 / -114.8    -96.0 / -118.3
port VDCO              -107.1 / -128.8   -131.7 / -152.6   -101.9 / -125.4
ports together         -96.4 / -117.6    -92.1 / -117.3    -96.9 / -117.8
core and ports         -91.2 / -113.0    -87.9 / -111.5    -93.4 / -114.1
=====================  ================  ================  ================

The ss estimate is -111.5 dBc/Hz at 1 MHz against the -104 dBc/Hz limit, and the 1/f^3 corner of the
sum is 58, 166 and 20 kHz at tt, ss and ff. The ibias sensitivity is -0.170, -0.168 and -0.134
MHz/uA, about a seventh of the unfiltered figure, as the tail mirror's ratio fell from 110 to 22.

The frozen points read each device's low-frequency noise at 10 and 100 kHz and extend it as 1/f,
which overstates noise that falls faster behind the filter. By that fit the four filter resistors
give -97.4 dBc/Hz at 100 kHz from the carrier at tt and -93.8 at ss. Their density read at 100 kHz
itself, from the same runs' frozen-point files, gives -107.4 and -103.8, so the core's own figure at
100 kHz errs high by about 1.7 dB at tt and 2.4 dB at ss, and the corner with it.

With these terms the model's loop reads the figures below (model, same runs).

=====================  ==========  ==========  ==========
Figure                 tt          ss          ff
=====================  ==========  ==========  ==========
jitter, ps rms         0.181       0.332       0.146
JTF bandwidth, MHz     1.006       0.638       1.21
JTF peaking, dB        1.01        2.16        0.81
spur, dBc              -60.5       -51.5       -63.0
lock time, us          15.82       32.00       15.82
false losses           0           0           0
failed assertions      0           9           0
=====================  ==========  ==========  ==========

At ss 14 of the 16 cold starts do not settle and hold lock within 32 us. Of the 9 failed
assertions, 5 are cold starts' tracking entries with a mean frequency error of 5.5 to 11.6 kHz in
magnitude against a 5.39 kHz prop step, the slow ss tracking gear of section 15.10, and 4 come from
the long locked runs, whose log does not name them. Lock holds through the drift case and a 1 MHz
step raises loss of lock at every corner. The spur figures are detection limits.

20. The model fitted at the lock point
======================================

The model's DCO is fitted in the band nearest 4.0 GHz at the VDCO of the trim code that the ldo
bench chooses, and the prop step and the pushing enter the plant as shares of the tank's
capacitance. The figures below come from ``signoff sim`` runs of the model bench at the corner
named, on schematics, at the commits named.

20.1 Pushing fitted 60 mV from the lock point
---------------------------------------------
At coarse 8, medium 8 and the corner's vdco of 0.92 V the ss core read -57.8 MHz/V of pushing and
a prop step of 10.94 kHz at 3.744 GHz. At the trimmed VDCO (vtrim 5, 0.9825 V) in the band nearest
4.0 GHz (coarse 3, medium 9) it reads -1.04 MHz/V and 12.35 kHz, so vref's slow settling no longer
moves the ss DCO by about 100 Hz a cycle. The fits at the lock point are listed below (commit
8dd56f4 at ss and tt, 1350f8d at ff).

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - VDCO
     - vtrim
     - Prop step at 4.0 GHz
     - Pushing at 4.0 GHz
   * - ss
     - coarse 3, medium 9
     - 0.9825 V
     - 5
     - 12.30 kHz
     - -1.03 MHz/V
   * - tt
     - coarse 6, medium 2
     - 0.9887 V
     - 4
     - 14.03 kHz
     - -0.79 MHz/V
   * - ff
     - coarse 8, medium 11
     - 0.9867 V
     - 2
     - 14.11 kHz
     - -1.86 MHz/V

20.2 One DAC pole led the transistors
-------------------------------------
The AC pole at code 256 follows the MSB's short path. A bit further down the R-2R ladder reaches
vfine later, because each series rppd and its substrate capacitance form a section of a delay
line. Steps of single bits on the DAC bench with the fine varactor as load read 1.36, 2.57, 3.99,
5.48 and 6.86 ns of delay for bits 8, 6, 4, 2 and 0 at ss, each ahead of a 6.4 to 6.7 MHz pole,
and 1.19 to 6.04 ns at tt. The plant now gives every bit its own delay and pole, interpolated for
the odd bits. On the step from code 315 to 293 the bits' paths give cycle means of 0.037, 0.276
and 0.483 at ss against 0.042, 0.266 and 0.473 simulated, where the AC pole alone gave 0.148,
0.386 and 0.558. The loop bench's late-minus-early response at ss then reads +0.0, +93.5, +589.4,
+1026.1 and +1368.1 kHz in the model against +4.8, +93.6, +573.2, +1016.1 and +1353.4 kHz on
transistors, and model_error_pct falls from 27.3 to 1.4 % (build run of bench loop at ss, commit
9e92b9e). At tt and ff it reads 8.3 and 11.6 % (7.6 and 10.0 % before), where the model's response
in the first cycle after the step is 130 and 69 kHz larger than the transistors' (build runs of
bench loop, commits c9c3c48 and a62044a).

20.3 One delay for every bit stalled the ss acquisition
-------------------------------------------------------
A first plant gave every bit the 4.37 ns delay fitted to the step on bits 1 to 4. At ss the
acquisition gear then rang at ±9 codes about code 258, where the MSB toggles, never passed its
settle test and restarted every 460 cycles, so 15 of the 16 cold starts did not lock (commit
be32549). With its own delay on each bit, 12 of the 16 ss cold starts lock in 15.5 to 21.6 us.

20.4 The acquisition still restarts at some ss codes
----------------------------------------------------
Four of the 16 ss cold starts (seed 1 at +4.29 MHz, seed 2 at +2.86 MHz, seed 4 at +2.86 and
+4.29 MHz) do not settle within 32 us (commit 8dd56f4). In seed 1 at +4.29 MHz the acquisition
gear holds the phase at -5.8 ps with 3.9 ps rms and no frequency error about DAC code 220, where
bits 5 to 7 carry with different delays, yet its settle test does not pass, and the logic restarts
every 455 cycles. The acquisition's settle test, or its gains, must allow for the DAC's delays.

20.5 The divider's delay after a restart
----------------------------------------
The divider's delay from the counted tank crossing to fb, fitted on an ideal tank whose frequency
steps from 3.9 to 4.1 GHz, is 1.050 ns at ss, 0.799 ns at tt and 0.578 ns at ff. Every restart
of the divider therefore puts fb about that much late, 628 ps at ss in one run, and the
acquisition must first pull it in. Without the delay the ss cold starts locked sooner (worst
24.5 against 26.4 us, in cases-only runs with the first plant's single DAC pole on the parameters
of the ss run of commit be32549).

20.6 A forced phase step missed by a picosecond
-----------------------------------------------
The phase-step harness moved the DCO's phase at the nominal 4.0 GHz, while the acquisition after a
preset start ran 7.3 MHz fast, so fb landed 1.09 ps off the asked phase. The step now moves the
phase at the DCO's frequency over the last cycle and lands within 0.4 ps. The harness also loads
the DAC-gain register that the transistor run writes, and its step now shows on the first traced
edge. With the reset value instead of 9.4 codes a MHz, the late-minus-early response at ss was
15 to 20 % smaller.

20.7 Tones against the linearised loop
--------------------------------------
The linearised loop (section 5 of the architecture, with the model's own sigma at the BBPD, prop
step, integral ratio, one cycle of delay and bit 0's path through the DAC) and the tones on the
reference agree within 25 % except for the ss bandwidth (0.358 against 0.487 MHz) and the
peaking at tt (0.62 against 1.20 dB) and ff (0.51 against 0.81 dB). At ss the error at the BBPD is dominated by slow flicker wander
(decisions' lag-1 correlation 0.70), so its density at the threshold is 2.1 to 2.2 times that of
a Gaussian of the same sigma. A gain taken from that density gives 0.65 MHz, so the tones lie
between the two linear estimates. At tt the tones near the peak scatter by about 0.5 dB from one
to the next (0.46, 0.46, 1.08, 0.59 and 0.29 dB from 0.1 to 0.4 MHz, two seeds), and the peaking
is their largest, while the linear curve is smooth. The same holds at ff.

20.8 Run time of the model bench
--------------------------------
The fits at the lock point add a trim run, three 12 ns band runs, the DAC's step run, two start
runs and the divider run, and drop the two 35 ns bank runs. Their costs and the cuts that pay for
them are listed below, from the runs of section 20.1 and build runs at ss of the same commits.

.. list-table::
   :header-rows: 1

   * - Run
     - Seconds of one simulator
     - Effect on the figures
   * - base, prop and push, 15 to 25 ns after a kick instead of 25 to 35 ns after a thermal start
     - 14 to 19 each
     - base 74 kHz lower and prop step 0.7 % lower at ss
   * - three band runs, 6 to 12 ns after a kick, in place of two 35 ns bank runs
     - 5 to 11 each
     - the bank shares come from the band runs (overlap and coarse step within 0.05 %, section 15.1)
   * - DAC steps, six DACs in one run at a 100 ps maximum step instead of 20 ps
     - 21 to 22
     - every printed delay, pole and cycle mean unchanged at ss
   * - start without boost, 40 ns
     - 20 to 27
     - none, the ss, tt and ff cores start within 7.3 ns
   * - divider, 34 ns on an ideal tank
     - 23 to 25
     - none, four fb edges fix the delay within 1 ps

The bench took 481, 516 and 499 CPU-seconds at ss, tt and ff at a load of about eight, against
385 at ss for the head it started from at a load of about three. The phase-noise run (77 to
121 s), the drift bench's two runs (40 to 46 s each) and the fine ramp (42 to 53 s) remain the
longest. The model's own runs take about 50 s of it and are not shortened. The 16 cold starts of
4000 cycles (1.6 times the 20 us limit) take 2 s. Each long run needs 6000 cycles to lock and two
records of 2^16 cycles, because the jitter from 10 kHz is read in segments of 2^15 cycles and the
lowest tone, at 0.1 MHz, needs 2^16 cycles to sit on its own bin; the four take 16 s. The drift
run's 2.4 million cycles set its ramp rate, which is the test itself, and take about 30 s.

20.9 The DAC filter fault with the bit paths
--------------------------------------------
With the planted DAC filter fault (capacitor ten times too large) the bit steps read poles of
0.758 to 0.765 MHz at ss with the same delays, and on those fits all 16 ss cold starts miss lock
and lock is not held through the drift run (cases-only build run on the ss fits of commit
8dd56f4), so the fault stays caught.

21. Loop bench after the boosted preset start
=============================================

The loop bench starts the logic from its presets through the register bus. A preset start that
finds en low now runs the sequencer's 32 boost and 32 class-C cycles before its restart, so the
divider is released on the falling edge after set-up edge 70 instead of edge 6. The bench's
set-up reference now runs at 0.2 ns up to edge 70 and at 2 ns from it, so edge 70 falls at 16 ns,
where edge 7 fell before, and the alignment and the length of every run are unchanged. The
latches that hold the logic's lines at their preset levels open 0.5 ns after edge 70, after fast
and boost have fallen, so the analog side never sees them. The bench stops with an error when the
release is more than 0.5 ns from its expected time.

The kit inverter that drives ref, loaded by the BBPD and Cw_ref, passes every 0.2 ns edge. In the
loop bench's transistor runs it swings 0.11 to 0.76 V at ss (1.14 V, 125 C) and 0.05 to 0.91 V at
tt, and its delay is 67.7 ps on the fast edges at ss against 85.2 ps after a settled low phase,
so the reference inverter's delay is read on a 2 ns edge (build runs of bench loop at tt, commit
4d86cec, and at ss, commit 9f0210d, schematic).

21.1 The model's probe run ended before the restart
---------------------------------------------------
The model's phase-step case ends its probe run 64 cycles plus the response's length after the
preset load. With boost and class C ahead of the restart, the loop bench's 8-cycle response
stopped with "the divider did not restart after the preset load" (build run of bench loop at tt,
commit deecc2f). The bench now asks for a response 64 cycles longer and uses its first 8 cycles.
The case's own probe run now runs 64 cycles longer for the boost and class C ahead of the
restart, and the bench asks for its own length again. The model's traces at tt and every figure
of the loop bench were unchanged by that repair (build run of bench loop at tt on the tree after
commit afb74cd, against the CI run of commit 6380183).

22. Integration of the restart, tail, noise and fit repairs
===========================================================

The repairs of sections 16 to 21 were built apart and joined in one tree. The first clean-clone
run of `.ci/run` on the joined tree (commit 7c16031) ended SIGNOFF FAIL on three faults of the
join, each mended before the next run.

22.1 The ports' noise fell out of the fit
-----------------------------------------
The lock-point fits and the ports' phase noise both rewrote `model/fit.py`, and the join kept the
fits' version of its noise stage, so the model ran on the core's own noise alone. The joined
tree's model bench printed -113.37 dBc/Hz at ss with no port lines. The stage was put back, and
because the fine ramp now runs in the band nearest 4.0 GHz while the estimate runs at coarse 8 and
medium 8, the vfine slope is carried over as a fixed capacitance, scaled by the cube of the two
frequencies (0.904, 0.815 and 1.009 at tt, ss and ff). With the ports, the ss model's cold starts
left 4 of 16 unsettled where the run without them had settled all 16 within 24.95 us (build runs
of bench model at commit 6380183 and CI run of commit 7c16031).

22.2 The rtl bench did not build
--------------------------------
The plant's DCO equation gained the prop level as an argument, and the rtl testbench's helper,
written at the same time against the older equation, did not pass it. Verilator stopped, so the
rtl rows had no value and the planted count fault could catch nothing. The helper now passes the
prop varactor's low level.

22.3 A bench with no row
------------------------
The bbpd bench is declared but no row takes a figure from it, so signoff does not run it, and the
CPU report of `.ci/run` counted its missing folder as an error. The report now reads the rows of
the configuration and its locked limits and prints such a bench as not run. The bbpd bench's rows
come with the clock path's own rail.

23. fb's supply slope in the model
==================================

div2's CML stages stay on VDD, while its CMOS stages, div16 and the BBPD run on VDDC from the clock
path's own regulator. The model bench fits how fb's delay follows 20 mV pp at 10 MHz on VDD from a
run of its own. div2 and div16 are driven from an ideal 4.0 GHz tank at the base run's swing about
the trimmed VDCO and are loaded by the BBPD, on the bias block, the VDCO regulator under its 3.2 mA
load and the clock path's own ldo instance, all from the netlist. Each rising fb edge from 10 to 210
ns is read against its own tank crossing, 32 cycles after the last, and the delay's amplitude and
phase at 10 MHz are fitted by least squares beside a slow parabolic drift. The plant then moves
every fb edge by the fitted slope times the ripple at the edge's own time, with the parameters
listed below.

============================ ==================================================================
Parameter                    Meaning
============================ ==================================================================
``div_supply_hz``            frequency of the fit, which is also the plant's ripple frequency
``div_supply_s_per_v``       peak delay per volt of peak ripple on VDD
``div_supply_phase_rad``     phase of the delay against VDD's ripple
``supply_ripple_v``          peak-to-peak ripple on VDD in a run, 0 unless a case sets it
============================ ==================================================================

The ripple case runs the locked loop with 20 mV pp at 10 MHz on VDD and the same seeded noise as the
jitter case, and reports ``model.jitter_ripple_ps``, an estimate. It includes fb's delay term alone.
The DCO's own ripple through the regulator and its pushing, the BBPD's threshold on its rail and the
output buffer are left to the supply bench.

The figures at tt are listed below (bench model at tt, commit 2cc2459, on the schematic netlists of
commit 28acdcf; the jitter figures are model estimates).

=============================================== ============================
Figure                                          tt
=============================================== ============================
Slope of fb's delay on VDD at 10 MHz            407.2 ps/V
fb's delay swing for 20 mV pp                   8.145 ps pp
Phase of the delay against VDD                  +179.5 degrees
Fit residual over 25 edges                      0.049 ps rms
Ripple left on VDDC                             0.019 mV pk
Jitter without ripple (``jitter_ps``)           0.177 ps rms
Jitter with ripple (``jitter_ripple_ps``)       0.890 ps rms
fb minus ref at the BBPD, without and with      0.20 and 3.04 ps rms
Linearised bandwidth, without and with          1.32 and 0.15 MHz
Time of the ripple run, one thread              81.5 s
CPU time of the model bench                     698.1 s
=============================================== ============================

The linearised bandwidth with ripple comes from a cases-only build run on the fits of the same run.
The delay falls as VDD rises. The clock rail carries 54 dB less ripple than VDD, so the swing on fb
comes through div2's own VDD port. With that port alone fed from a clean 1.2 V source the swing
falls to 0.23 ps pp, while clean reset and gate buffers change nothing (build runs of the bench
run's ripple deck at tt, commit 2cc2459). The tone itself barely reaches the output (a noiseless run
with ripple gives 49 fs rms, as without it). The jitter rises because the 8 ps pattern at the BBPD
lowers its gain and with it the loop's bandwidth, so the DCO's own noise is less suppressed, and
nearly all of the rise lies below 5 MHz. With seed 2 the same case gives 0.977 ps (cases-only build
runs on the fits of the run above).

A rerun of bench model at tt at commit 57b9e7a gave every figure above unchanged, with the ripple
run at 97.6 s and the bench at 660.9 CPU-s on the shared machine.

23.1 A singular matrix at the clock rail's start
-------------------------------------------------
The first deck's operating point met a singular matrix at the zero node of the clock path's
regulator. gmin stepping recovered it, but the fit treats the warning as a failed run. The deck sets
the clock rail's initial guess to the trimmed VDCO, and the warning is gone with the operating point
unchanged (0.9903 V).

23.2 The clock rail droops as the dividers start
------------------------------------------------
At its operating point the clock rail carries no current. When the dividers start, VDDC fell by 0.1
mV/ns and was still falling after 240 ns, 13 mV in all, and fb's delay drifted by 40 ps, which
buried the tone (2.7 ps rms of residual). The regulator answers a load step at this light load only
in a few hundred ns. The deck therefore draws the clock path's mean current from the rail at its
operating point and ramps it off as the dividers start (0.242 mA at tt, taken from the stepped tank
run between its two frequencies). The rail then drifts by 1.6 mV over the run and the delay by 4.8
ps, which the parabola takes up, and the residual is 0.05 ps rms.

23.3 Time step of the ripple run
--------------------------------
With 5 ps steps the 240 ns run took about five minutes on one thread. In a 36 ns run fb's edge
spacings at 5 and 10 ps agreed within 0.04 ps, and the slope at 10, 12.5, 16 and 20 ps steps was
402.4, 402.6, 406.6 and 417.8 ps/V in 115, 102, 70 and 56 CPU-s (build runs of the ripple deck at tt
on the netlists of commit 28acdcf, with the machine shared). The run uses 16 ps, so the slope lies
within 1 % of the 10 ps figure. Note that the ideal tank is computed exactly at every step, so the
coarse step touches only the dividers' own edges.

23.4 The other decks keep an ideal clock rail
---------------------------------------------
The real rail costs 75 % more CPU per simulated ns than an ideal source (16.5 against 9.5 s for 12
ns at 5 ps steps), and the stepped-tank run would need the same preload. The divider's stepped-tank
run therefore keeps an ideal source, now at the trimmed VDCO's level (0.9887 V at tt) instead of 1.0
V, because the clock rail sits 3 mV from VDCO and fb's delay moves about 3 ps per mV of VDDC. The
BBPD deck keeps 1.0 V, because the loop bench takes its threshold from the same run at its own trim.

23.5 No fb edge at ss
---------------------
At ss the model bench stops in the divider's stepped-tank run, because fb never toggles there on the
netlists of commit 28acdcf, with the clock rail held at the trimmed VDCO (0.982 V) or at 1.0 V, and
the ripple run finds no fb edge either (build run of bench model at ss, commit 2cc2459, and a
rerun of its stepped-tank deck at 1.0 V). The slope therefore has no ss figure yet.

24. Detector, output buffer and regulator on the clock rail
===========================================================

The detector runs on VDDC and has rows of its own. The output buffer's CMOS stages stay on VDD,
because they stop toggling on a 1.0 V rail, and its supply figure is therefore unmet. The VDDC
regulator has its own bench and meets its rows once about 1 mA is held on the rail. Every figure
below is from a schematic run of the bench named, and "build run" marks one made outside CI.

24.1 Detector bench
-------------------
The bbpd bench (bench/bbpd.sp) drives fb from a kit flop on VDDC through an inverter of div16's
fb driver size, ref from a kit inverter on 1.2 V, and loads the pins with the top level's wires,
the logic's input buffer on fb and early and the logic's flop that samples early. A pin skew is
fb's crossing of half VDDC less ref's crossing of half VDD. A calibration run cancels the flop's
clock-to-Q delay, a decision run checks fb 40 ps early and late, and seven halvings of a +/-80 ps
span find the threshold. The resolution time is the slowest, over the runs within 1 ps of the
threshold, from ref's edge to a latch split of 0.9 VDDC, and every such run must have set its SR
latch before ref falls. The rows and the figures of commit 0c9c253 are listed in the following
table.

+--------------------------+-------+-------+-------+-------------+-----------------+
| Figure                   | tt    | ss    | ff    | ss, -40 C   | Row             |
+==========================+=======+=======+=======+=============+=================+
| resolve_time_ps          | 893   | 927   | 689   | 1351        | 4000 at most    |
+--------------------------+-------+-------+-------+-------------+-----------------+
| decide_40ps_ok           | 1     | 1     | 1     | 1           | 1               |
+--------------------------+-------+-------+-------+-------------+-----------------+
| early_read_ok            | 1     | 1     | 1     | 1           | 1               |
+--------------------------+-------+-------+-------+-------------+-----------------+
| threshold_ps             | -13.1 | -0.6  | -14.4 | -15.6       | printed only    |
+--------------------------+-------+-------+-------+-------------+-----------------+

The slow-cold column is a build run at commit f93184a, whose detector and bench differ from
commit 0c9c253 only in comments. With an eighth halving, whose last run lands nearer the
threshold, the same crossing gave 1846 ps and -15.9 ps (build run, commit 4abe62a). At that
crossing the logic's 1.2 V input buffer and flop
read early's 1.0 V level as the detector decided, in every run. The bench took 67, 58 and
53 CPU-seconds at tt, ss and ff.

24.2 The detector's threshold at the real pins
----------------------------------------------
With fb from a flop and driver on VDDC, the threshold sat at -47.8 ps at tt, so fb 40 ps early
read as late (build run of the bench of section 24.1 on the detector of commit 28acdcf). The driver's edge on 1.0 V is slower than
that of the 1.2 V kit inverter that the bench used before, and fb took 158 ps from its pin to the
sampler's input against 93 ps from ref's pin to the sampler's clock. Two inverters of the clock
buffer's size were added ahead of the clock buffer, which moved the threshold to +36.6 ps, and
the fb input resistor was lengthened from 8 to 28 um, which brought it to -12.8 ps at tt,
-0.3 ps at ss and -14.1 ps at ff (build runs, commit 4abe62a). The previous bench, with fb from a
1.2 V kit inverter and ref read at 0.5 V, had printed -8.24 ps at tt and -16.60 ps at ss, with a
resolution time of 1181 and 1282 ps (build runs, commit 28acdcf).

24.3 Run time of the detector bench
-----------------------------------
The previous bench took 278 and 291 CPU-seconds at tt and ss, because every run stepped at 1 ps.
The bench now steps at up to 50 ps with a grid of breakpoints every 4 ps from 600 ps before each
ref rising edge to 300 ps after it, so the flop's clock edge and the sampling instant stay on
a fine grid. With a grid of +/-400 ps the calibration missed by 0.83 ps at tt and 1.35 ps at ss,
because the flop's clock edge fell outside it in one pass, and a 20 ps step with no grid missed by
2.2 ps. The flop's clock-to-Q delay is first taken as 300 ps, so that the first pass lands inside
the grid. With the bufripple and ldoc benches the new rows take about 4.9 CPU-minutes over the
three corners (commits 0c9c253, b6fcb87 and 0522c9d).

24.4 The output buffer on a 1.0 V rail
--------------------------------------
With its CML-to-CMOS stage and chain on VDDC at 1.0 V, the buffer gave no clk_out edge in the
highest and middle bands at tt, and 55.72 % duty and a 73.5 ps rise in the lowest (build run of
bench buf at tt, commit 28acdcf). The self-biased converter and each inverter gain less than one
at 4.3 GHz near mid-rail on 1.0 V, so the signal never reaches the rails and the duty cycle
collapses along the chain. The following attempts were made on an ideal tank of 0.26 V a side
(build runs), and none holds the highest band at ss.

+----------------------------------------------------------+------------------------------------+
| Attempt on VDDC at 1.0 V                                 | Result                             |
+==========================================================+====================================+
| P/N ratio 1.8, first stages 1.5 to 3 times wider         | tt and ff pass, ss fails at 4.3 GHz|
+----------------------------------------------------------+------------------------------------+
| Chain of 3/6, 3/6, 6/12, 12/24, 24/48 um, ideal input    | passes at ss, 125 C and -40 C      |
+----------------------------------------------------------+------------------------------------+
| The same chain behind the self-biased converter          | fails at tt 4.45 GHz and ss        |
+----------------------------------------------------------+------------------------------------+
| Converter and one inverter on VDD, AC-coupled,           | tt, ff and ss at 3.5 GHz pass, ss  |
| self-biased chain on VDDC                                | fails at 4.3 GHz, 125 C and -40 C  |
+----------------------------------------------------------+------------------------------------+

The CMOS stages were therefore returned to VDD. There the first buffer gave no clk_out edge in any
band at the slow-cold crossing (ss, -40 C; build run of bench buf, commit 4abe62a), where the
core's tank swings only about 0.1 V a side (slow_cold_tank), and on an ideal tank of 0.26 V a
side it failed above 3.4 GHz with 71.6 % duty at 3.4 GHz, in the same collapse (build runs). Its
CML stage now swings 0.7 V pp a side at that crossing (0.96 kohm loads), the converter drives a
second inverter of its own width that is AC-coupled into a second self-biased stage, and the
chain is wider, with a P/N ratio of 2 and of 1.5 at the output. On the ideal tank this holds
51.9 % duty at 3.76 GHz and 54.5 % at 4.3 GHz at the crossing (build runs). A first cut with a
narrower converter (3/8 um) and a 28 um output NMOS gave 53.7 and 59.7 % there (commit 5d6e125).
On the core at the crossing the buffer now gives 52.25 % in the highest band (4.28 GHz), 50.85 %
in the middle band and no edge in the lowest, whose tank decays (build run, commit b6fcb87). The
buf bench's figures before (CI run of commit 6380183, the same buffer but for the standing load)
and after (commit b6fcb87) are listed in the following table.

+-------------------------------+---------------------+---------------------+------------------+
| Figure                        | Before, tt/ss/ff    | After, tt/ss/ff     | Row              |
+===============================+=====================+=====================+==================+
| duty_min_pct, %               | 53.4/47.9/52.3      | 48.87/48.93/48.80   | 45 at least      |
+-------------------------------+---------------------+---------------------+------------------+
| duty_max_pct, %               | 54.3/51.9/52.6      | 48.89/48.99/48.82   | 55 at most       |
+-------------------------------+---------------------+---------------------+------------------+
| rise_max_ps, ps               | 32.2/50.9/23.4      | 23.1/32.1/16.8      | 40, 60 at ss     |
+-------------------------------+---------------------+---------------------+------------------+

The bench's power, the buffer's with its standing load counted at VDD, is 7.38, 5.84 and 9.15 mW
at tt, ss and ff (commit b6fcb87), against 6.07 and 4.58 mW at tt and ss for the first buffer,
which also counted div2's VDDC current of about 0.16 mW (commit 0522c9d). The buffer alone
therefore takes about 6.2 mW at tt against the 5 mW budget. The highest band's duty cycle at ss,
which read 47.86 % and was still falling (buf_duty_settle), now reads 48.93 %, and over four
cycles from 18, 22, 26 and 28 ns it reads 48.95, 48.93, 48.92 and 48.93 % (build run, commit
b6fcb87).

24.5 Supply ripple at clk_out
-----------------------------
The bufripple bench (bench/buf_ripple.sp) drives the buffer from an ideal 4.0 GHz tank of 0.26 V
a side and puts 20 mV pp at 10 MHz on VDD, with the bias block, both regulators, the DCO's load
on VDCO and the clock path's mean current on VDDC. clk_out's rising edges are read against the
tank's zero crossings over one ripple period. With the CMOS stages on VDD, which is also how they
ran before this change, the modulation is far over the 2.0 ps row, as listed below.

+------------------------------------------+-------+-------+------+
| Buffer, run                              | tt    | ss    | ff   |
+==========================================+=======+=======+======+
| first buffer, commit 0522c9d, ps pp      | 6.58  | 12.61 | 4.92 |
+------------------------------------------+-------+-------+------+
| present buffer, commit b6fcb87, ps pp    | 6.93  | 8.53  | 4.83 |
+------------------------------------------+-------+-------+------+

The first run at tt, with div2, div16 and the detector on the ideal tank in place of their mean
current, gave 6.40 ps (build run of an early form of the bench, buffer of commit 28acdcf with its VDDC pin
on VDD). Two supply
steps of 10 mV on an ideal 4.0 GHz tank split the first buffer's slope as follows (build runs).

+--------+-----------------------------+----------------------------------+
| Corner | CML stages, ps per 10 mV    | CMOS stages, ps per 10 mV        |
+========+=============================+==================================+
| tt     | -0.62                       | -2.46                            |
+--------+-----------------------------+----------------------------------+
| ss     | -1.85                       | -3.56                            |
+--------+-----------------------------+----------------------------------+

The CML term alone takes 3.7 ps pp at ss. Feeding the CML tail reference from VDDC moved the
whole slope at ss from -5.31 to -4.42 ps per 10 mV and was not kept, and moving the CML stages'
loads and bias onto VDDC stopped the buffer at ss and 4.3 GHz. Meeting the row needs the CMOS
stages on a regulated rail with more headroom than 1.0 V, or a converter that works on 1.0 V at
ss and -40 C.

24.6 The VDDC regulator under the clock path
--------------------------------------------
The ldoc bench (bench/ldoc.sp) starts the bias block and both regulators from en, with the DCO's
load on VDCO and the clock path's mean current of 0.25 mA on VDDC, then steps that current up
from a tenth of it in 1 ns at 2 us. Its figures before (commit 4abe62a) and after (commits 0522c9d
and b6fcb87, equal) the standing load below are listed in the following table.

+------------------------------+---------------------+---------------------+----------------+
| Figure                       | Before, tt/ss/ff    | After, tt/ss/ff     | Row            |
+==============================+=====================+=====================+================+
| vddc_1us_v, V                | 1.071/1.093/1.044   | 0.989/0.980/1.010   | 0.92 to 1.08   |
+------------------------------+---------------------+---------------------+----------------+
| step_ring_pct, %             | 1.6/40.9/7.7        | 0.09/1.5/0.12       | 20 at most     |
+------------------------------+---------------------+---------------------+----------------+
| step_dip_mv, mV              | 136/178/37          | 5.2/8.2/3.3         | printed only   |
+------------------------------+---------------------+---------------------+----------------+

With 0.23 mA on VDDC the pass device sits in weak inversion and its output pole falls near
0.5 MHz at ss (hand estimate), so the start overshoot drains slowly and the load step rings. A sweep of the load
at ss gave 1.088 V and 1.8 % at 0.5 mA, 1.078 V and 6.1 % at 1 mA and 1.058 V and 1.4 % at 2 mA
(build runs), so the rail needs about 1 mA. A 1 kohm standing load inside the ldo subcircuit met
both rows but took the VDCO regulator's rejection at 10 MHz from 28.4 to 25.4 dB at tt and to
19.2 dB at ss, under the 20 dB row (build runs of bench ldo), and was removed. The resistor now
sits in the output buffer on its VDDC pin, which the buffer's CMOS stages no longer use, and costs
about 1.2 mW from VDD.

25. Output buffer's CMOS stages on the clock rail
=================================================

The output buffer's converter and inverter chain run on VDDC. Its second CML pair's load resistors
and the tail reference run on VDDC as well, and only the first pair's loads and its input bias stay
on VDD. The converter on ``on`` is a class-AB stage whose NMOS and PMOS gates are AC-coupled on
their own and held just above threshold by replica diodes, with a copy on ``op`` that keeps the CML
pair's loads equal. Its output is AC-coupled into a self-biased inverter, so the tapered chain
behind it (6/12, 6/12, 10/20, 16/32, 26/52 and 40/64 um) starts from its own trip point. The 1 mA
standing load is gone, because the buffer itself draws 4 to 5 mA from VDDC while clk_out runs. Every
figure below is from a schematic run, and "build run" marks one made outside CI.

25.1 Attempts on the supply figure
----------------------------------
The row asks for 2.0 ps pp at clk_out for 20 mV pp at 10 MHz on VDD. The two attempts are listed
in the following table (bench bufripple).

+-------------------------------------------------------------+-------+-------+-------+---------+
| Attempt                                                     | tt    | ss    | ff    | Commit  |
+=============================================================+=======+=======+=======+=========+
| 1: CML stages and CMOS stages on VDD, ps pp                 | 6.93  | 8.53  | 4.83  | b6fcb87 |
+-------------------------------------------------------------+-------+-------+-------+---------+
| 2: CMOS stages, second CML pair's loads and tail reference  | 1.01  | 1.55  | 0.62  | 86b7dc8 |
| on VDDC, ps pp                                              |       |       |       |         |
+-------------------------------------------------------------+-------+-------+-------+---------+

Attempt 1 missed because the CMOS chain's delay followed raw VDD (-2.46 and -3.56 ps per 10 mV
at tt and ss) and the CML tail current followed it through a resistor from VDD (section 24.5).
Attempt 2 meets the row at every corner, so no third attempt was made. The 10 MHz part alone
(``clk_ripple_tone_pp_ps``) is 1.02, 1.49 and 0.67 ps. VDDC sits at 0.987, 0.969 and 1.009 V
in the run, and the buffer draws 4.79, 4.06 and 5.37 mA from it. The bench took 39.9, 37.3 and
43.3 CPU-seconds.

25.2 A converter for the 1.0 V rail
-----------------------------------
A self-biased inverter on 0.98 V passed the CML swing (0.44 V pp a side) with a gain near one at
4.3 GHz at ss, and every inverter behind it did the same, so the swing never reached the rails
(x1 0.24 to 0.74 V, build runs on an ideal 0.26 V tank at ss, 125 C). With each gate of the
converter AC-coupled and replica-biased, x1 swings from about 0.05 to 0.85 V, but its level is set
by the two devices' strengths and sat 0.04 to 0.1 V below the chain's trip point, so the chain's
duty cycle collapsed within three stages. A weak cross-coupled pair between the converter and its
copy on ``op`` made it worse (build runs). The AC-coupled, self-biased first inverter centres the
chain, and one stage of taper 1 followed by a taper of 1.6 keeps the duty cycle within 49 to 52 %
in the three bands at tt, ss and ff (section 25.5).

25.3 Where the ripple enters
----------------------------
The first cut of attempt 2 kept both CML pairs' loads and the input bias on VDD and gave 2.18 ps
at ss. Runs at ss with one of the buffer's two supply pins on an ideal DC source and the other on
its real rail split the figure as listed below (build runs of the bufripple deck of commit 86b7dc8
with crossings read at half of VDD). The tail reference is on VDDC in every row, and the tails are
0.3 um long except in attempt 2.

+--------------------------------------------------------+----------+-----------+-------+
| CML supply arrangement at ss, ps pp                    | VDD only | VDDC only | Both  |
+========================================================+==========+===========+=======+
| both pairs' loads and the input bias on VDD            | 2.12     | 0.80      | 2.18  |
+--------------------------------------------------------+----------+-----------+-------+
| second pair's loads on VDDC (attempt 2)                | 0.80     | 1.08      | 1.54  |
+--------------------------------------------------------+----------+-----------+-------+
| both pairs' loads on VDDC, first pair's at 0.6 kohm    | 0.89     |           | 2.20  |
+--------------------------------------------------------+----------+-----------+-------+
| second pair's loads and the input bias on VDDC         |          | 1.44      | 1.77  |
+--------------------------------------------------------+----------+-----------+-------+
| both pairs' loads and the input bias on VDDC           |          |           | 1.74  |
+--------------------------------------------------------+----------+-----------+-------+

With the second pair's loads on VDD, the CML output's common mode carries the whole ripple, and
the converter's coupling networks (corners near 70 and 110 MHz, hand estimate) pass about a tenth
of it to the gates at 10 MHz. Moving those loads to VDDC removed most of that path, and the
remaining VDD term is about what the first pair's input bias gives alone (0.89 ps with nothing else
on VDD). With that bias on VDDC as well the buffer draws nothing from VDD. The longer tails (0.6
um) took the figure from 1.60 to 1.54 ps. Whatever runs on VDDC meets VDDC's own ripple, which
grows with the rail's load (section 25.7), so moving more of the CML stage onto VDDC made the
figure worse.

25.4 Bench changes
------------------
The buffer draws 2.3 to 2.6 mA more from VDDC while clk_out runs than at the operating point, and
the regulator takes about 100 ns to follow such a step at ss. In the first run VDDC fell from 0.975
to 0.922 V over the first 80 ns and clk_out moved by 21.6 ps (build run at ss). The bufripple
bench now measures the step in a 10 ns run and holds it on the rail at the operating point with a
sink that ramps off over the first nanosecond. Without ripple, clk_out's delay still fell by 2.6 ps
between 10 and 30 ns at ss as the buffer's bias nodes settled (build run), so the ripple period
now starts at 40 ns. clk_out swings on VDDC, so the buf bench reads its 20-80 % edges and its duty
cycle against VDDC's level, and the bufripple bench reads its crossings at half of VDDC's mean.
The ldoc bench steps that extra current (2.6 mA, as measured at tt) onto the rail with the
dividers' share, as when the DCO starts.

25.5 Rows and power
-------------------
The buf rows at commit 86b7dc8 are listed in the following table (bench buf, three bands on the
core).

+-------------------------------+-------------+-------------+-------------+------------------+
| Figure                        | tt          | ss          | ff          | Row              |
+===============================+=============+=============+=============+==================+
| duty_min_pct, %               | 49.39       | 49.31       | 49.30       | 45 at least      |
+-------------------------------+-------------+-------------+-------------+------------------+
| duty_max_pct, %               | 49.48       | 51.81       | 49.58       | 55 at most       |
+-------------------------------+-------------+-------------+-------------+------------------+
| rise_max_ps, ps               | 26.5        | 33.3        | 20.6        | 40, 60 at ss     |
+-------------------------------+-------------+-------------+-------------+------------------+
| power_mw, mW                  | 6.69        | 5.47        | 7.99        | printed only     |
+-------------------------------+-------------+-------------+-------------+------------------+

The power counts the buffer's VDD and VDDC currents at VDD. At tt the buffer therefore takes
6.69 mW against 7.38 mW for attempt 1 and the 5 mW budget. Turning the converter's copy on ``op``
into bare gate loads saved 0.14 mW at tt and took the ss figure of section 25.1 to 1.60 ps (build
runs), so the copy stays. The highest band's duty cycle at ss
reads 51.35, 51.81, 52.03 and 52.10 % over four cycles from 18, 22, 26 and 28 ns (build runs), so
it settles near 52.2 %. The ldoc rows at the same commit are listed below.

+------------------------------+-------------+-------------+-------------+----------------+
| Figure                       | tt          | ss          | ff          | Row            |
+==============================+=============+=============+=============+================+
| vddc_1us_v, V                | 0.989       | 0.977       | 1.011       | 0.92 to 1.08   |
+------------------------------+-------------+-------------+-------------+----------------+
| step_ring_pct, %             | 1.91        | 0.85        | 2.86        | 20 at most     |
+------------------------------+-------------+-------------+-------------+----------------+
| step_dip_mv, mV              | 48.2        | 73.8        | 30.8        | printed only   |
+------------------------------+-------------+-------------+-------------+----------------+

The dip is about nine times that of attempt 1, because the step now carries the buffer's 2.6 mA.

25.6 Slow-cold crossing
-----------------------
At ss and -40 C the buffer now gives clk_out in all three bands on the core, with 60.11 % duty in
the highest band (4.28 GHz), 50.88 % in the middle band and 49.60 % in the lowest, and 32.4 ps rises
(build run of bench buf, commit 86b7dc8). Read over four cycles from 18, 22, 30 and 36 ns the
highest band gives 55.96, 60.11, 63.25 and 63.94 %, so it settles near 64 % (build runs). Attempt 1
gave 52.25 and 50.85 % and no edge in the lowest band. On the 1.0 V rail at -40 C the chain runs at
its speed limit at 4.3 GHz, so a small drift of the converter's bias grows along the DC-coupled
stages into a pulse-width error of 10 % or more. On an ideal 0.26 V tank at 4.3 GHz and 0.98 V, x1's
duty cycle drifted from 51.6 to 49.0 % over 20 ns while clk_out's wandered between 16 and 79 % with
edges missing, and a quarter more width in the NMOS or the PMOS devices of the chain's last two
inner stages did not hold it (build runs). On the core, a 52 um output NMOS in place of 40 um gave
60.94 % from 30 ns, and with a 32 um NMOS in the stage before it as well clk_out lost its edges
(build runs at ss and -40 C, highest band).

25.7 The clock rail's ripple under the buffer's load
----------------------------------------------------
VDDC's ripple at 10 MHz grows with its load, because the pass device's output resistance falls with
its current while its gate follows VDD. For 20 mV pp at 10 MHz on VDD, with the bias block, both
regulators and a DC sink on VDDC, the rail's ripple was as listed below (build runs, 300 to 400 ns).

+--------------------+---------+---------+---------+---------+
| Load on VDDC       | 0.25 mA | 1 mA    | 2 mA    | 3.5 mA  |
+====================+=========+=========+=========+=========+
| tt, mV pp          | 0.056   | 0.226   | 0.469   | 0.838   |
+--------------------+---------+---------+---------+---------+
| ss, mV pp          | 0.081   | 0.242   | 0.595   | 1.292   |
+--------------------+---------+---------+---------+---------+

With the buffer's 4 to 5 mA on VDDC the rail carries over ten times the ripple that the dividers
alone leave on it, and fb's delay moved about 3 ps per mV of VDDC on the dividers of
section 23.4. Benches that put only the dividers' and detector's current on VDDC therefore
understate fb's ripple in the top level. A further 1 nF MOS capacitor on VDDC inside the buffer took
the ss figure of section 25.1 to 4.66 ps, because the rail was then still settling in the ripple
period (its mean fell to 0.958 V, build run), and it was not kept.

26. Clock path on VDDC and fb retimed on div2's clock
=====================================================

The clock path runs on VDDC, the second ldo instance of the top level, fed from the same vref as
VDCO. Its level is the ldo's own 1.00 V at vtrim 4 (0.990 V at tt and 0.975 V at ss on the div
bench), because the 140 mV dropout at 1.14 V leaves no room above 1.0 V. The ldo netlist is
therefore unchanged, and the stages were made to work at that level. The rail of each stage is
given in the following table.

==================================================  =======  =================================================
Stage                                               Rail     Reason
==================================================  =======  =================================================
div2 preamplifier and CML latches                   VDD      no clock at ss on 0.97 V as drawn (section 26.8)
div2 CML-to-CMOS converter, three stages            VDDC     sets ck's edge
div16, its gate synchroniser and the fb retimer     VDDC     sets fb's edge
bbpd                                                VDDC     samples fb
outbuf CML stages                                   VDD      unchanged
outbuf CMOS chain                                   VDDC     unchanged
==================================================  =======  =================================================

fb is retimed down the chain inside div16. o3 is sampled on o1, that flop's output on o0, and
that one's on cki delayed by two inverters (ckd), so each flop samples a signal launched by the
next slower clock from the same cki edge, and fb's edge carries one flop's delay from ck. Every
flop reads high in reset like o3, and fb is taken from r0 while the gate is open and from o3 while
it is shut or in reset. The logic counts an fb edge for every pass of q through 8, and a change of
o3 that the stopped retimer has not yet passed on would otherwise be lost when the gate shuts. A
consensus term (r0 and o3) keeps fb free of a glitch while gl changes. fb's first rising edge
after the release of div_rst now comes on the 15th cki edge instead of the 8th, 8.60 ns after the
release instead of 5.31 ns at tt on an ideal 4.0 GHz tank (build runs on the netlists of commits
28acdcf and 400d629 with VDDC at 0.99 V, schematic). The logic releases the divider on ref's
falling edge so that this edge lands near ref's next rising edge, which it now misses by about
4.6 ns. q[3:0] and the gate and reset behaviour are unchanged.

The div bench (bench/div.sp) now runs the dividers behind the bias block and both ldo instances.
The band runs keep the DCO core on VDCO. A second part replaces the core by a resistor drawing
its measured current and the tank by a sine at the middle band's swing about VDCO, puts 20 mV pp
at 10 MHz on VDD, and writes the retimer's nodes and fb for bench/div_timing.py, which reads the
retimer's margins and fb's delay modulation. With `crossing = 1` the bench runs that part alone
for 30 ns, which the two crossing rows use.

26.1 fb's delay under supply ripple
-----------------------------------
The following table gives fb's delay modulation for 20 mV pp at 10 MHz on VDD, with ck's share
and the ripple left on VDDC. The figures before the change come from build runs of a ripple deck
on the netlists of commit 28acdcf with fb on raw VDD (ideal 4.0 GHz tank at 0.28 V a side, VDCO
from the ldo loaded with 2.7 mA, 24 to 25 fb edges over 200 ns against the tank's phase). The
figures after it come from the div bench at commit 6bab5e8 (ideal tank, 25 fb edges, each edge
against the same edge of a run without ripple, tone fitted at 10 MHz). All are schematic.

======  ==============  ==============  ===========  ===============
Corner  fb before (ps)  fb after (ps)   ck (ps)      VDDC (mV pp)
======  ==============  ==============  ===========  ===============
tt      31.9            2.94            2.97         2.30
ss      49.4            6.69            5.10         0.25
ff      not run         2.16            3.53         0.50
======  ==============  ==============  ===========  ===============

Before the change, ck alone moved 10.0 ps at tt and 10.2 ps at ss. The 1 ps row is not met
(section 26.8).

26.2 Retimer margins
--------------------
The following table gives each retiming flop's smallest margin, the distance of its data's change
from the clock edge after it (setup side) and before it (hold side), on the ideal 4.0 GHz tank
(div bench at commit 6bab5e8, schematic). The row judges the smallest of them at 100 ps.

====================  ===============  ==============  ===============  ==============
Condition             on o1 (ps)       on o0 (ps)      on ckd (ps)      worst (ps)
====================  ===============  ==============  ===============  ==============
tt                    1400 / 530       561 / 383       271 / 171        171
ss                    1247 / 671       465 / 462       212 / 213        212
ff                    1534 / 398       657 / 295       320 / 133        133
ss, -40 C             1114 / 743       431 / 502       197 / 232        197
ff, 125 C, 1.14 V     1594 / 360       688 / 265       333 / 121        121
====================  ===============  ==============  ===============  ==============

The hop onto ckd is the tightest at every corner. Its clock delay centres the data's change at
the slow-cold crossing and sets the hold side at the fast-hot one.

26.3 The converter gave no clock on VDDC at ss
----------------------------------------------
On 0.97 V the self-biased CML-to-CMOS inverters had a gain below one at 2 GHz at ss and 125 C
(xp swung 0.35 to 0.72 V for 0.46 V pp at its input) and sat below both thresholds at ss and
-40 C, so ck stayed high (build runs on an ideal tank, netlists between commits 28acdcf and ccc45a9).
Doubling them cured 125 C but not -40 C.
Each input device of the first stage is now AC-coupled on its own and biased one threshold from
its rail by a replica diode, so the stage switches in class AB at every corner, and the two later
stages are doubled.

26.4 Stage 0 and the retimer at ss
----------------------------------
On VDDC stage 0 did not toggle at 2 GHz at ss, and with stage 0 doubled cki reached only 0.75 V.
Stage 0 was doubled and the clock gate's four devices made four times wider. A flop on o0 at
twice its size then slowed o0 so far at ss and -40 C that the counter dropped two counts in 16
(fb every 9 ns), so that flop keeps stage 0's first size and the last flop's clock was delayed
instead. Without the delay its setup side was 49 ps at ss and -40 C. A faster first delay
inverter later raised the fast-hot hold side from 104 to 121 ps at a cost of 25 ps of setup side
at the slow-cold crossing (build runs on an ideal tank, netlists between commits 28acdcf and
6bab5e8).

26.5 The gated count read one short at ss
-----------------------------------------
With the wider clock gate, the minimum-size gl driver no longer settled within ck's high phase at
ss, so gl fell during a low phase and cut the last cki pulse to a runt that stage 0 did not count.
The bench counted 44 gated edges against a count of 11. The gl driver and the slave's pass gate
were made larger, and the bench reads 43 edges and 11.

26.6 The ripple run read the regulator's settling
-------------------------------------------------
The VDDC regulator starts from an operating point without the clock path's switching current and
drooped about 25 mV over 150 ns with a slow ring, which a tone fitted to fb's edges read as 22 ps
at tt. The clock path's average current is now drawn by a resistor until the dividers start, and
every fb edge is read against the same edge of a second run without ripple, which shares the
settling. With the subtraction the edges' spread equals the fitted tone to within 0.04 ps at tt.

26.7 The band ratios read 31.86 to 32.05
----------------------------------------
With the real rail the fb period over one period drifted by up to 14 ps while VDDC settled, so a
ratio read from the fb period gave 32.05 at tt and 31.86 at ss. Tracing each fb edge back to the
latch crossing that clocked it gave 30 in the lowest band at ss, where the converter's delay
most likely exceeded a period during the core's start. The ratio is now the count of tank cycles between the
two fb edges, read in a window moved by half a tank period when an fb edge lies within a quarter
period of a tank crossing, and it reads 32 in every band.

26.8 fb's ripple row is not met
-------------------------------
Two terms set fb's modulation. div2's preamplifier and latches run on VDD, and their bias
currents follow it, so ck moves 2.97 ps at tt, 5.10 ps at ss and 3.53 ps at ff. The ripple left
on VDDC (2.30 mV at tt) moves the clock path's CMOS delay at about 2.4 ps/mV: with div2 wholly on VDDC at tt, fb
moved 5.30 ps for 2.22 mV, and the same div2 gives no clock at ss. The two terms partly cancel
at tt. Biasing the CML stages from VDDC cut ck's share at tt from 2.98 to 2.27 ps but raised fb's
from 3.26 to 5.50 ps, because it removed the cancellation (build runs of the ideal tank's part at
tt on the netlists between commits ccc45a9 and 6bab5e8). Meeting 1 ps needs the
CML stages' delay off VDD and either VDDC's 10 MHz ripple below about 0.4 mV or a clock path slope
below about 0.45 ps/mV.

26.9 Bench time
---------------
The div bench took 382, 376 and 424 CPU-seconds at tt, ss and ff and 22 s for each crossing,
20.4 CPU-minutes in all (commit 6bab5e8), against 6.9 CPU-minutes for the three corners before
and an aim of about 9.9. The ideal tank's
two 212 ns runs take about 200 s a corner at 10 ps steps, and the band runs with both regulators
and the core take most of the rest.

27. Class-C bias held over process, supply and temperature
==========================================================

The class-C gate bias vb comes from a replica of the pair. Eight copies of one pair finger (4 by
0.13 um, body on VSS, as in the pair's 50 fingers) carry 1.5 uA each, half the finger's
constant-current threshold of 100 nA times W/L, and stand on a copy of the tail's target voltage,
about 0.28 V. vb therefore sits a fixed distance below the pair's threshold above the tail and
follows it over process and temperature. Boost adds about 150 mV to the replica's vb through a
resistor that is shorted outside boost. The core's tail reference is vref forced across an rppd by a small
amplifier, 20 uA mirrored 6.5 times into the core's two-finger diode, so it is flat over
temperature and follows the rppd's process spread. The quiet tail (two-finger diode, 4 MOhm
and 20 pF, bypassed by fast) is unchanged. vb passes a 4 MOhm and 2.5 pF filter that fast also
bypasses. The figures below are schematic results of ``signoff sim`` build runs of the bench named,
at commit 79082ab for the ldo bench and 3acaa5e for the others.

The bias block's levels on the ldo bench are listed in the following table.

======================================  ========  ========  ========  ==========  =================
Figure                                  tt        ss        ff        ss, -40 C   ff, 125 C, 1.14 V
======================================  ========  ========  ========  ==========  =================
vb, V                                   0.674     0.645     0.680     0.762       0.554
vb below the finger's threshold, mV     20.1      29.2      12.7      21.7        19.5
Boost offset, mV                        147.2     138.9     156.8     129.1       153.2
Finger threshold above the target, V    0.418     0.404     0.411     0.516       0.294
Tail target, V                          0.276     0.271     0.281     0.268       0.279
ibias, uA                               129.9     115.0     145.5     119.2       141.8
Bias block power, mW                    0.414     0.399     0.447     0.315       0.519
======================================  ========  ========  ========  ==========  =================

27.1 Why a replica
------------------
An amplitude loop needs a peak detector on the tank, which loads it at 4 GHz and whose noise
reaches the tail, and its loop must settle before every band-search count, because the tail moves
the frequency. A digital tail code needs the same detector and a calibration step ahead of the band
search, and each code step moves the frequency by the tail's pushing. The replica is open-loop,
adds nothing to the tank, costs no sequence time and keeps the tail filter quiet. It holds the
conduction angle only as well as the finger matches the pair, so it copies the pair's finger and
body, and it does not correct the tail current's process spread.

27.2 The vb rows
----------------
The rows ldo_vb and ldo_vb_boost judged vb as a share of VDCO (0.63 to 0.67, and 0.78 to 0.82 with
boost), which a tracking vb no longer keeps. They now judge the two quantities that the replica
sets, each within a band of 35 to 40 mV, no wider than the 40 mV that the ratio rows allowed: vb
between 0 and 35 mV below a pair finger's threshold read in the same deck on the bias block's tail
target, and the boost offset between 125 and 165 mV. Both hold at every corner and at ss and -40 C
(ldo_vb_slow_cold, ldo_vb_boost_slow_cold). The boost offset's spread comes from the two mirrors
that turn the reference onto VDD.

27.3 Swing and stress
---------------------
The swing a side in the lowest, middle and highest bands (coarse and medium 15 with vfine at 0, 8
at mid-scale, 0 with vfine at VDCO) is listed in the following table against the 25 % band around
tt, with the largest device stress. The corners run at their own vdco on the dco bench, the
crossings at 0.97 V (swing) and 1.00 V (stress) on the dcoswing bench.

=============================  ===============  ===============  ===============  ==========
Run                            Lowest, V        Middle, V        Highest, V       Stress, V
=============================  ===============  ===============  ===============  ==========
tt, 1.00 V                     0.2164           0.2590           0.3432           1.274
ss, 0.92 V                     0.1373 (-36.6%)  0.1877 (-27.5%)  0.2709 (-21.1%)  1.175
ff, 1.08 V                     0.2884 (+33.3%)  0.3338 (+28.9%)  0.4335 (+26.3%)  1.417
ss, -40 C                      0.1740 (-19.6%)  0.2121 (-18.1%)  0.2820 (-17.8%)  1.224
ff, 125 C, 1.14 V              0.2584 (+19.4%)  0.3078 (+18.8%)  0.4139 (+20.6%)  1.332
=============================  ===============  ===============  ===============  ==========

The stress holds at every corner and crossing, and the fast-hot crossing that read 1.66 to 1.71 V
now reads 1.332 V. The swing holds at both crossings but not at the ss and ff corners. There the
process and the temperature push the same way (the slow corner is hot, the fast one cold). On an
ideal 130 uA tail the middle band swings 0.227 to 0.240 V at ss and 0.291 to 0.303 V at ff for vb
from 0.62 to 0.68 V, 1.27 times as much at ff (own runs of the dco bench's deck on ideal sources,
without the inputs' conductance). The rppd's own 10 % spread adds to it, because its wcs corner
lowers the current at ss. A tail
reference with a process-sensing share (about 12 % more current at ss and 5 % less at ff than
vref across an rppd gives) is needed to meet the corners, and is not built.

27.4 Hand-over to class C
-------------------------
The dcostart bench releases boost at the end of its 30 ns start-up run and reads the swing and
the slope of its envelope over the next 50 ns, with the tail filter bypassed as in the sequence.
The figures are listed in the following table.

=============  ==========  ==========  ==============  ==============
Corner         Start, ns   Start, V    Swing, V        Slope, %/10 ns
=============  ==========  ==========  ==============  ==============
tt, -40 C      7.03        0.579       0.2629          +0.21
tt, 125 C      9.31        0.540       0.2472          +0.17
ss, -40 C      8.07        0.461       0.2067          +0.21
ss, 125 C      12.56       0.416       0.1856          +0.15
ff, -40 C      5.78        0.732       0.3354          +0.17
ff, 125 C      7.23        0.697       0.3239          +0.16
=============  ==========  ==========  ==============  ==============

Start is the time to 90 % of the boosted swing and its pk differential amplitude, swing is a side.
The rows dco_handover_swing (0.15 V or more) and dco_handover_slope (-2 %/10 ns or more) judge them.
The dcostart bench's six runs took 37 to 48 CPU-seconds each and the dcoswing bench's four runs 44
to 53 (build runs on a shared machine), 7.5 CPU-minutes together against 1.6 for the six start runs
before.
The 1 us run after the hand-over was run once per corner outside CI, with a script that calls the
dco bench's deck on the dcostart bench's header and netlist of commit 3acaa5e (coarse and medium 8,
boost released at 30 ns, fast high). Its swing a side is listed in the following table, each value
the mean of the cycle peaks over 50 ns.

==================  ===========  ===========  ===========  ===========  ==============
Run                 30 to 80 ns  100 to 150   300 to 350   950 to 1000  Slope, %/10 ns
==================  ===========  ===========  ===========  ===========  ==============
tt, 27 C            0.2582       0.2587       0.2591       0.2595       +0.001
ss, -40 C, 0.92 V   0.2071       0.2078       0.2082       0.2086       +0.002
ff, 125 C, 1.08 V   0.3242       0.3248       0.3254       0.3258       +0.001
==================  ===========  ===========  ===========  ===========  ==============

The times count from the release, and the slope is fitted over the last 500 ns. Each run took
about 10 CPU-minutes.

27.5 Tank load, fine span and drift
-----------------------------------
The dco bench's tank now carries div2's and outbuf's input conductance as well as their
capacitance, as a 4.56 kOhm rppd from each tank side to VDCO (105 and 114 uS). The fine span is
46.16, 43.36 and 48.94 MHz at tt, ss and ff (dco bench), against the 40 MHz row. The drift bench's frequency
change from -40 to 125 C at tt is +17.3 MHz (3.8619 to 3.8792 GHz at coarse 8, medium 8 and DAC code
256, build run at commit 951d52f), against -4.97 MHz with the PTAT tail (commit 92e7096). The tail
current no longer rises with temperature, and with the core's pushing of -1.19 MHz/uA on ibias
(section 19) that rise had lowered the frequency at 125 C. The drift stays inside half the fine
span at tt, which a search that parks the DAC at mid-code leaves on either side.

27.6 The coil's temperature coefficient
---------------------------------------
The coil keeps the specification's Q of 10 at every temperature. The two crossings were run once
outside CI on a copy of the coil whose two series resistors carry a temperature coefficient of
0.35 % a kelvin about 27 C, so Q is about 13 at -40 C and 7.5 at 125 C. The following table gives
the swing a side at a VDCO of 0.97 V and the stress at 1.00 V (dcoswing bench), and the phase-noise
estimate of bench/pnoise.py at coarse and medium 8 and 0.97 V, as the model bench runs it, referred
to 4.0 GHz. The plain coil's swing and stress are those of section 27.3, and the estimates come from
runs at commit 8ff8476 (schematic, the phase noise an estimate).

==============================  ============  ============  ============  ============
Figure                          ss, -40 C     ss, -40 C     ff, 125 C     ff, 125 C
                                plain coil    0.35 %/K      plain coil    0.35 %/K
==============================  ============  ============  ============  ============
Swing, lowest band, V           0.1740        0.2392        0.2584        0.1661
Swing, middle band, V           0.2121        0.2833        0.3078        0.2168
Swing, highest band, V          0.2820        0.3716        0.4139        0.3044
Stress, V                       1.224         1.295         1.332         1.246
Phase noise at 1 MHz, dBc/Hz    -113.65       -116.10       -108.92       -109.67
1/f^3 corner, kHz               48.5          29.6          1277.5        69.6
==============================  ============  ============  ============  ============

With the coefficient the slow-cold swing rises by 30 to 37 % and the fast-hot swing falls by 26 to
36 %, so the two crossings trade places and both stay within 25 % of tt (+10.5 % and -23.2 % in the
lowest band). In the plain fast-hot estimate the tail filter's last resistor (XRF4) reads
-111.7 dBc/Hz at 1 MHz and sets the 1.28 MHz corner, while with the coefficient it reads -130.6,
a difference that the coil's resistance does not explain. That corner is therefore not trusted, and
the fit of these resistors is an open item of the estimator.

27.7 Failures met on the way
----------------------------
A boost current steered into vb and drawn back off the replica's gate needs a sink that never
exceeds the source. At tt the sink drew 23.8 uA against the source's 21.4 uA, the finger starved
and vb fell to 0.28 V, and with the sink set 40 % short the offset spread from 77 to 213 mV over
the corners and crossings. The offset now comes from the replica's own current through a resistor
that is shorted outside boost.

One finger at 2 uA charged vb slowly. At ss and -40 C vb reached 0.71 V only 1.1 us after en,
and the 150 mV boost step into the core's 2.5 pF of gate load took about 200 ns of the 256 ns boost
state. Eight fingers and a capacitor from boost onto vb, which steps vb by the offset on boost's
own edges, now set it within the state.

The amplifier that forces vref across the rppd first had a 2 by 4 um load for its 8 uA. At 125 C
its operating point settled with the sensed node at 0.92 V and 630 uA of ibias, and the ldo bench
read vb at 1.09 V. The load is now 16 by 2 um.

The mirrors that feed the replica put 89 nV/rtHz at 1 MHz on vb at tt (100 nV at ss), against
12 nV for the old divider, and the pair turns vb into frequency at 60 to 80 MHz/V, so vb alone
would have set the phase noise. Behind the bypassed 4 MOhm and 2.5 pF it carries 13 nV/rtHz at
100 kHz and 1.9 nV/rtHz at 1 MHz (``.noise`` of the bias block on the core's diode and 2.5 pF, tt,
commit 79082ab, schematic). With the filter, eight fingers instead of one let vb charge within
0.4 us of en.

The NMOS mirror that turns the copy onto VDD sat 0.3 V apart in drain voltage, and drain-induced
barrier lowering moved its copy by 13 to 17 % in weak inversion, so a resistor now sets its drain
near the diode's.

A tt run of the dco bench stopped on a singular first operating-point iteration at a tail filter
node, which ngspice recovered from but the bench does not accept. The dco and drift decks now carry
a 1 TOhm shunt on every node, as the tailstep bench already did.

The tailstep bench's enable run held the bias block's fast low, so vref charged through its 1 MOhm
filter, and ibias, which now follows vref, had not started 1.1 us after en. The run now raises the
bias block's fast with en, as the start sequence does, and lasts 800 ns. At ss and -40 C the tail
gate then settles within 0.5 mV of the diode 639.8 ns after en, against 262 ns with the PTAT
reference, inside the row's 1000 ns, and the largest count error is 54.8 kHz (build run of the
tailstep bench at commit 7572a68, 8.9 CPU-minutes).

27.8 The replica's length fault
-------------------------------
The second circuit fault draws the replica's fingers at 0.5 um instead of 0.13 um. In this kit the
longer finger has the lower threshold, so vb falls 122.5, 141.6 and 109.4 mV below the pair
finger's threshold at tt, ss and ff, and the ldo bench's row ldo_vb (at most 35 mV) fails at every
corner (``signoff sim`` of the ldo bench on a patched copy of commit 79082ab).

27.9 The loop model at ss
-------------------------
The model bench at ss (build run at commit 951d52f) is compared with the CI run of commit 6380183
in the following table.

=======================================  ================  ================
Figure at ss                             Commit 6380183    Commit 951d52f
=======================================  ================  ================
Phase noise at 1 MHz with the ports      -112.14 dBc/Hz    -111.05 dBc/Hz
The core's own devices                   -113.37 dBc/Hz    -111.64 dBc/Hz
1/f^3 corner of the sum                  178 kHz           79.6 kHz
Integrated jitter, ps rms                0.297             0.275
Jitter-transfer bandwidth, tones, MHz    0.744             0.764
Jitter-transfer peaking, tones, dB       1.18              1.42
Largest limit-cycle spur, dBc            -53.0             -55.1
Cold starts not locked within 32 us      4 of 16           2 of 16
Failed assertions                        1                 3
Drift fitted from -40 to 125 C           (not listed)      19.5 MHz, lock held
=======================================  ================  ================

The phase noise is read at about 3.75 GHz from the carrier, a schematic estimate. The core's own
noise rose because the tail at ss and 125 C is now 115 uA where the PTAT tail gave 150 uA. One
failed assertion is a cold start's tracking entry (a mean frequency error of 9.68 kHz against a
7.34 kHz prop step), and the bench counts the other two in its long locked runs without naming
them. Note that the estimate's
kicked and frozen runs take the core's ibias from an ideal 130 uA and its port steps from ideal
levels at 0.65 VDCO, while its kicked run, the port noise and the fits use the bias block itself.

28. fb's supply figure and the div bench's time
===============================================

fb's delay modulation for 20 mV pp at 10 MHz on VDD now meets the 1 ps row at every corner. Three
changes carry it. The output buffer's CMOS chain draws its 4 to 5 mA from a third ldo instance
(VDDO) off the same vref, so the clock rail carries only the clock path. div2's latch loads, its
tail reference and its latch-clock replica run from VDDC, and only the preamplifier and its input
bias stay on VDD. fb is driven by NAND gates of the complements of r0, o3 and gl, so that its
rising edge comes through one PMOS. The rails are listed in the following table.

==================================================  =======  =================================================
Stage                                               Rail     Reason
==================================================  =======  =================================================
div2 preamplifier and its input bias                VDD      headroom for 0.6 V pp a side
div2 tail reference, latch-clock replica            VDDC     tail current off VDD
div2 latch loads (1.43 kohm)                        VDDC     latch delay off VDD
div2 converter, div16, retimer, bbpd                VDDC     unchanged
outbuf CML stages                                   VDD      unchanged
outbuf CMOS chain and second pair's loads           VDDO     own regulator, 4 to 5 mA at 4 GHz
==================================================  =======  =================================================

Every figure below is from a schematic run. "Build run" marks a run made outside CI, and the
decks named d2 and d3 hold div2 alone, or div2, div16 and the detector, on an ideal tank with
VDD or VDDC from an ideal source.

28.1 Attempts on the supply figure
----------------------------------
The row asks for 1 ps pp at every corner (bench div, ideal 4.0 GHz tank, bias block and
regulators in place). The attempts are listed in the following table.

+--------------------------------------------------------------+-------+-------+-------+---------+
| Attempt, fb ripple in ps pp                                  | tt    | ss    | ff    | Commit  |
+==============================================================+=======+=======+=======+=========+
| 1: retimed fb, clock path on VDDC, div2's CML on VDD         | 2.94  | 6.69  | 2.16  | 6bab5e8 |
+--------------------------------------------------------------+-------+-------+-------+---------+
| 1 after the merge, buffer's CMOS chain on VDDC (build runs)  | 11.7  | 13.8  |       | 349afa1 |
+--------------------------------------------------------------+-------+-------+-------+---------+
| 2: buffer on VDDO, div2's latch loads, reference and replica | 1.20  | 1.38  |       | none    |
| on VDDC, latch-clock coupling at 5 kohm (build runs)         |       |       |       |         |
+--------------------------------------------------------------+-------+-------+-------+---------+
| 3: as 2, fb from NAND gates of the complements               | 0.67  | 0.81  | 0.57  | 50002e8 |
+--------------------------------------------------------------+-------+-------+-------+---------+

The run after the merge is a 130 ns build run of the ideal tank's part with the whole running
current preloaded, read with a parabola beside the tone, so it overstates the settled figure.
It shows what the buffer did to the rail, which carried 3.37 mV pp at tt and 1.83 mV at ss under
5.23 and 4.37 mA. Attempt 2 was not committed, and its figures are build runs of bench div on its
netlists, read from the second fb edge at tt (1.20 ps) and from the first at ss (1.38 ps). No ff
run was made. Attempt 2 missed because fb's output gate moved 2.9 ps per mV of VDDC (see
section 28.4) against 0.39 and 0.43 mV pp left on VDDC.
In attempt 3 ck moves 0.09, 0.29 and 0.09 ps, and VDDC carries 0.39, 0.43 and 0.44 mV pp.
The tone fit's rms residual is 0.03, 0.13 and 0.02 ps. The same netlists on the bench of commit
5e2b33f, with 10 ps steps on the ideal tank, gave 0.68, 0.82 and 0.58 ps.

28.2 The clock rail's ripple at tt
----------------------------------
Attempt 1 left 2.30 mV pp on VDDC at tt and 0.25 mV at ss. In divrail's bench the first output
buffer's CMOS chain sat on VDDC, which then carried 1.40 mA at tt and 0.65 mA at ss (div bench,
commit 6bab5e8). The pass device's output resistance falls with its current while its gate
follows VDD (section 25.7), and the buffer's own current moves with VDD through its CML stages,
by 24.5 uA pp at tt for the present buffer (build run). With the buffer on VDDO and div2 as at
commit 349afa1, VDDC carried 0.13 mV pp at tt under 0.60 mA (build run). The rail's 0.39 to 0.44 mV
in attempt 3 comes from its larger load, 1.25 to 1.77 mA with the latches on it. With the slope
of section 28.4 it leaves fb within the row.

28.3 div2's terms on VDD
------------------------
d2 build runs at tt, with VDDC ideal and 20 mV pp at 10 MHz on VDD, put ck's movement in the
latch loads. With the tail reference and replica already on VDDC, ck moved as listed below.

+--------------------------------------------------------------+----------+----------+---------------+
| Supply of the latches' and preamplifier's parts, ck ps pp    | tt       | ss       | ss, -40 C     |
+==============================================================+==========+==========+===============+
| all on VDD                                                   | 2.82     | 3.20     |               |
+--------------------------------------------------------------+----------+----------+---------------+
| preamplifier loads on a clean supply                         | 2.92     |          |               |
+--------------------------------------------------------------+----------+----------+---------------+
| latch loads on a clean supply                                | 0.63     |          |               |
+--------------------------------------------------------------+----------+----------+---------------+
| latch loads on VDDC, 1.1 kohm                                | 0.60     | 5.78     |               |
+--------------------------------------------------------------+----------+----------+---------------+
| latch loads on VDDC, 1.43 kohm                               | 0.51     | 1.33     | 1.21          |
+--------------------------------------------------------------+----------+----------+---------------+
| as above, latch-clock coupling at 5 kohm (kept)              |          | 0.86     | 0.76          |
+--------------------------------------------------------------+----------+----------+---------------+

With 1.1 kohm on 0.975 V at ss the latches swung 0.26 V pp a side and ck lost edges, and
1.43 kohm restores 0.34 V pp. The rest at ss is clkp's common mode, which follows VDD through the
preamplifier's loads and reaches the latch clocks through their AC coupling (0.29 ps with those
loads on a clean supply). A 5 kohm bias resistor moves the coupling's corner from 106 to 420 MHz.
Lowering the converter's coupling resistors as well (16 to 5.3 kohm) stopped the divider at ss.
Splitting each latch load between VDD and VDDC gave 1.49 ps at tt and 3.22 ps at ss.

28.4 The clock path's slope on VDDC
-----------------------------------
d3 build runs with 2 mV pp at 10 MHz on an ideal VDDC and a clean VDD read each stage's edge as
listed below (ps pp).

+------------------------------+-------+-------+-------+-------+-------------------+
| Corner and fb gate           | ck    | cki   | ckd   | r0    | fb                |
+==============================+=======+=======+=======+=======+===================+
| tt, complex gate             | 0.92  | 1.40  | 1.98  | 2.25  | 5.88              |
+------------------------------+-------+-------+-------+-------+-------------------+
| tt, NAND gates               | 0.92  | 1.40  | 1.98  | 2.13  | 3.56              |
+------------------------------+-------+-------+-------+-------+-------------------+
| ss, NAND gates               | 1.36  | 0.63  | 1.15  | 1.55  | 3.21              |
+------------------------------+-------+-------+-------+-------+-------------------+

The output gate carried more than half of the slope. The last retiming flop holds r0 low
dynamically while ckd is low, and r0 drifts up to about 0.2 V, so the three PMOS in series rose
fb 420 ps after r0 fell at tt. Two inverters behind that gate left fb at 5.95 ps. As NAND gates
of the complements (r0 through an inverter), fb rises through one PMOS, and the slope fell from
2.9 to 1.8 ps per mV at tt. The converter's replica bias is not the term: xp moved 0.12 ps.

28.5 Bench changes
------------------
The bench reads one rippled run of 222 ns on the ideal tank and fits each fb edge's delay from the
tank's grid with a parabola beside the 10 MHz tone, from the second fb edge after the release,
whose first edge lands a few ps off the others. The second run without ripple is gone. The
preload on VDDC is now the clock path's running current less its resting current, taken from
each band's run, because a preload of the whole current left VDDC rising 11 mV over 120 ns at ss
(build run). The preload run is gone, and the middle band's figure loads the ideal tank's run.
The output buffer runs on its own ldo instance in the band runs and is left out on the ideal
tank, as is the DAC, which only sets the core's vfine. The ideal tank's run takes 16 ps steps,
which read fb's tone 2 % lower than 10 ps steps at tt and ff (0.667 against 0.682 ps and 0.571
against 0.583 ps, build runs on the netlists of commit 5e2b33f), and the band runs take 10 ps
steps, which count the same cycles as 5 ps steps. On the ideal tank the bias block's ibias output
is loaded with a diode, as the core's tail mirror loads it, because with it open the bias block
once settled with vref at 0.36 V and both rails at 0.65 V (build run at tt). Each stage prints
its CPU time.

28.6 Retimer, ratio and gate checks
-----------------------------------
Every ratio reads 32 and the gate and count checks pass at tt, ss and ff (bench div, commit
50002e8). The retimer's margins, setup side and hold side as in section 26.2, are listed in the
following table (same runs, ideal 4.0 GHz tank). The row judges the smallest at 100 ps.

====================  ===============  ==============  ===============  ==============
Condition             on o1 (ps)       on o0 (ps)      on ckd (ps)      worst (ps)
====================  ===============  ==============  ===============  ==============
tt                    1467 / 522       559 / 388       270 / 173        173
ss                    1320 / 660       462 / 469       208 / 218        208
ff                    1597 / 397       657 / 298       320 / 135        135
ss, -40 C             1248 / 745       422 / 514       188 / 241        188
ff, 125 C, 1.14 V     1638 / 350       689 / 263       333 / 121        121
====================  ===============  ==============  ===============  ==============

28.7 The clock-rail regulator under its new load
------------------------------------------------
The ldoc bench now steps VDDC's sink from a tenth of the clock path's running current to 1.5 mA
and puts the buffer's step on VDDO. Its figures are listed below (bench ldoc, commit 5e2b33f).

+------------------------------+-------------+-------------+-------------+----------------+
| Figure                       | tt          | ss          | ff          | Row            |
+==============================+=============+=============+=============+================+
| vddc_1us_v, V                | 1.034       | 1.067       | 1.003       | 0.92 to 1.08   |
+------------------------------+-------------+-------------+-------------+----------------+
| step_ring_pct, %             | 0.93        | 3.55        | 0.01        | 20 at most     |
+------------------------------+-------------+-------------+-------------+----------------+
| step_dip_mv, mV              | 31.4        | 211.7       | 33.7        | printed only   |
+------------------------------+-------------+-------------+-------------+----------------+

At ss the pass device carries only 0.15 mA before the step and sits in weak inversion, so VDDC
falls for 289 ns before the loop catches it. The clock path's latches and converter draw most of
their current at rest, so the real step at the DCO's start is far smaller than the bench's.
The ldo netlist is unchanged. The ldo bench gives 28.4 and 22.5 dB of rejection at 10 MHz at tt
and ss against the 20 dB row, and VDCO at 0.988 and 0.981 V (bench ldo, commit 993e9ca).

28.8 Bench time
---------------
The div bench took 183.1, 171.1 and 181.9 CPU-seconds at tt, ss and ff and 14.4 and 12.9 s for the
two crossings, 9.4 CPU-minutes in all (commit 50002e8), against 20.4 for attempt 1 and an aim
of about 9.9. At 10 ps steps on the ideal tank and 5 ps in the bands (commit 5e2b33f) it took
14.7 CPU-minutes. The band runs with the core, the bias block and three regulators take about
100 s a corner, and the ideal tank's single 222 ns run about 80 s.

29. Loop bench on the clock path's rails
========================================

The loop bench was run at one corner at a time while the clock path's rails were joined. Each
failure met is listed below with its cause and the fix, where one was found. All runs are build
runs of bench loop, schematic, with the settling run's DCO and dividers in the phase domain.

29.1 The BBPD's threshold fitted on a 1.2 V fb driver
-----------------------------------------------------
At tt (commit 28acdcf) the settling run placed the reference for a threshold of 0.16 ps, while the
detector on VDDC decided about -48 ps, so the tracking gear slewed for 6 us and the deck then
stopped on a time step too small. The model's BBPD run drove fb from a kit inverter on VDD. fb's
driver now sits on the clock rail, as div16's does, and the run at commit a6d15c5 locked at edge
514 with the settled phase at 2.55 ps, a transistor-run power of 14.57 mW and a model error of
7.8 %.

29.2 Two fb edges in the fit runs
---------------------------------
The retimer puts fb's first edge about 9 ns after the divider's release (section 26), so the
loop bench's 32 ns fit runs saw one fb edge and the model's divider run three. The fit runs now
release the divider at 10 ns instead of 18 ns, and the model's divider run stops at 44 ns instead
of 34 ns (commit 38ba097).

29.3 Threshold outside the BBPD fit's skews
-------------------------------------------
At ff (commit 8e53529) every decision of the fit's eight skews, 11.3 to 35.3 ps at the pins, read
late. The skews now span -24 to 40 ps at the source in sixteen cycles (commit 839ea05).

29.4 No lock at ss and ff
-------------------------
At ff (commit 839ea05) the tracking gear held fb within -16 to -9.6 ps of ref, but its decisions
then ran all late for over 300 cycles while the phase moved by 14 fs a cycle, the prop step's own
slew, so the lock detector's decision balance never passed. A loss of lock at 6.5 us restarted
the divider and the bench stopped on a missing fb edge. At ss (commit 8e53529) the settling deck
stopped on a time step too small in the bias block's pnp at 1.33 us, and again at 11.1 us when it
was run once more with a 320 ps maximum step, after the phase had slewed from 0 to 88 ps late
under all-late decisions. A decision that stays on one side while the phase crosses back over the
point where it last changed points at a threshold that moves faster than the tracking gear can
follow, or at a fault of the bench. Neither has been shown, and the rows stand in signoff/pending.
The bias block alone at ss, from its operating point with fast falling at 100 ns, holds vb, ibias,
vref and VDCO within 0.05 mV over 2 us (own deck at commit 595d4e8).

29.5 Hysteresis of the BBPD on VDDC
-----------------------------------
A sweep of the skew at the detector's pins, 40 ps up over 160 reference cycles and back, on the
ff netlists of commit 839ea05 (the model's BBPD deck, own runs), flipped the decision at -0.08 ps
going up and at -3.32 ps coming down, so the detector kept about 3 ps of memory of its last
decisions. Precharging the sampler's internal nodes as well moved the threshold but left the
hysteresis at 3.5 ps. The SR latch's NAND inputs loaded lfb and lfbb with a gate capacitance that
changes with the latch's state, so the latch is now of NOR gates behind two small inverters whose
outputs reset every cycle, and the same sweep flips at -1.57 and -2.10 ps, within two cycles of
the sweep (commit of this section). A tracking gear that slews 14 fs a cycle crosses 3 ps of
hysteresis in over 200 cycles, longer than a lock window, which is what the settling runs of
section 29.4 show. The clean-clone CI run of commit 79a58af, which has this change, still stopped
the loop bench's settling run at tt, ss and ff on a missing fb edge after losses of lock, so a
second cause remains. The same run found no second fb edge in the div bench's highest band at ss
and none at ff, where build runs before the replica bias was joined gave a ratio of 32.
Both stand in signoff/pending.

29.6 No second fb edge in the highest band at ss and ff
-------------------------------------------------------
At ss (125 C, 1.14 V) the div bench's highest band (4.27 GHz at the tank) gave one fb edge. A
rerun of its deck with the converter's nodes saved showed ckb's high level at only 0.73 to 0.78 V,
so the clock gate's cki stopped low at 0.14 V, ckd stopped switching 16 ns into the run and the
retimer's last flop held. The latch outputs there rise about 57 ps ahead of their complement's
fall, so each single-ended converter sees a 62 % duty, and its first stage, biased from 18 uA in
its replica, slewed too slowly to follow (xn 0.09 to 0.85 V in triangles). ckb, which carries
div16's 16 um clock gate, lost its short high pulse first. Larger converter stages made it worse
(xn's swing fell to 0.10 to 0.74 V), and weak cross-coupled inverters between xn and xp latched
the converter. Twice the replica current (XRBN and XRBP at 20 um) gives the first stage the
overdrive to follow: fb rose at 9.77, 17.25 and 24.74 ns. The div bench at ss now gives a ratio
of 32, 0.86 ps of fb ripple and 209.7 ps of retiming slack, and VDDC's current at tt rose from
1.484 to 1.538 mA (build runs of bench div at tt, ss and ff with this change).

At ff (-40 C, 1.26 V) the same band's run stopped 0.9 ns after the divider's release on a time
step too small in the core's fine varactor, at trtol 40. At the default trtol it runs, with a
ratio of 32, 0.563 ps of fb ripple and 133.8 ps of slack. ngspice's ``option trtol`` between
runs did not take effect, so the div bench now runs at the default trtol throughout, 242
CPU-seconds at ff against 201 in the CI run of commit 79a58af.

29.7 The settling deck's integration error at the BBPD
------------------------------------------------------
The settling run's stop at tt in the CI run of commit 79a58af was traced on its own deck, run
again for 1 us with the BBPD's internal nodes saved. At the deck's tolerances (trap, xtrtol 7,
reltol 1e-3) the detector's delay from the ref pin to its internal clock read 191.1 to 194.8 ps
and moved by up to 3.7 ps from cycle to cycle with the logic's events at each reference edge,
against 181.6 to 182.2 ps at reltol 1e-4 in the same deck. xtrtol 1 read 181.8 to 183.0 ps and
xtrtol 3 184.7 to 186.2 ps. The error made the decisions run two early and one late while fb's
lag fell from +1.8 to -3.2 ps, so the tracking gear could not see the phase, and it also gave the
probe run's realignment move of -29.15 ps, which reads +1.48 ps at reltol 1e-4. The phase-domain
deck now runs at reltol 1e-4.

With it, the tt run from the tracking start decided on the phase (its threshold about 1.2 ps
early), but the preset code left the DCO about 23 kHz fast, where the modulator dithers between
codes 335 and 336 across bits 0 to 4. The tracking gear's integral, about 45 Hz a cycle, turned
the phase round only at -11.9 ps after 550 edges, and the logic's 800-cycle lock timeout
restarted the divider at 6.47 us, where the bench stopped on the missing fb edge, as in CI.
Every corner now starts in the acquisition gear with fb 100 ps late, as ss did. The first runs
(build runs of bench loop with this change) locked at edge 722 at ss (settled phase 4.30 ps) and
721 at ff (-3.06 ps, -3.22 to -2.89 ps over the last 64 edges).

29.8 The whole top level's operating point
------------------------------------------
With div2's converter bias doubled (section 29.6), gmin and source stepping failed on the loop
bench's whole-top fit runs at tt, and the transient op stopped with vref at 0.36 V, short of the
end of its 1 Mohm filter. The rails then sat at 0.64 V and the tank did not start, so the fit
found no divider edge. At DC the converter's first stage sits at its switching point, which
leaves Newton's method a high-gain chain. The same deck with the old replica current converged.
The loop bench's decks now nodeset the three rails, and those with the transistor core and
dividers put 10 Gohm from every node to ground (rshunt), with which gmin stepping finished in every
fit run. At 1 Tohm it still failed in two of the four fit runs at tt. The phase-domain settling
deck converges without the shunt, which slowed it about 2.5 times at ss, and with it that deck
stopped at ss on a time step too small in the bias block's pnp at 3.86 us. The ldoc, buf, drift and dco benches at tt, which hold div2 as well,
converged unchanged (build runs).


29.9 The output buffer at ss and -40 C
--------------------------------------
In the highest band at ss and -40 C clk_out swings only from 0.37 to 1.10 V at 85 % duty, so the
buf bench finds no 20 % crossing there (own run of the bench's deck for that band alone, at the
head with the tail's process-sensing share; a build run with the former bias block gave no
edge either). x1 to x3 swing from rail to rail, x4 reaches 0.93 V and x6 0.84 V, so the chain's
last stages on VDDO lose their swing at 4.28 GHz there. Twice and three times the converter's
replica current gave 94 % duty and no low crossing at all, so that change was not kept. Biasing
x2in from x6 instead of x2 through the same 16 kOhm, so that the chain's own output sets its trip
point, gave 50.3 % duty and a full swing in the same run (47.8 % through 48 kOhm). That closes a
loop of five inversions with a high small-signal gain around one RC pole, which would ring as an
oscillator whenever the tank does not drive it, so it is not built; a duty-cycle corrector with
its own slow integrator is the way to take it. The buffer meets its rows at tt, ss and ff, and
the slow-cold crossing is listed in signoff/pending.

29.10 The div bench's count read
--------------------------------
With the converter's bias doubled the div bench at ss read a count of 8 after 44 gated cki edges,
and q did not hold between 26.5 and 32 ns. The count was right: the gate shuts at 25 ns, gl fell
at 26.0 ns, one cki edge later than with the former bias, and the last count's ripple reached q2
at 26.57 ns, after the read. The count and fb are now read at 28.5 ns, and the div bench at ss
gives a count equal to its 44 edges modulo 16, a held q and fb on o3 (build run).


29.11 The estimator's ideal tail
--------------------------------
The dco bench's ideal-bias runs and the phase-noise estimator's port runs drive ibias from an
ideal 130 uA source. Set to the 147 uA that the bias block now gives at tt, the model bench at ss
stopped in the clean-clone CI run of commit 69c0d32, because the core's response to the vdco
port step still moved by 55.6 % of the step (26.2 kHz) at the end of its window. The ideal tail
stays at 130 uA, so those runs read the core about 12 % below its tail at tt.


29.12 The model's drift run at ff
---------------------------------
After the tail reference gained its process-sensing share (section 30), the model's drift run at
ff (lock at -40 C, a ramp to 125 C and back over 2.4 million cycles, 11.85 MHz of drift at
71.8 kHz/K) lost lock at cycle 2 248 400 on the way back and locked again 1768 cycles later, so
row model_drift_lock reads 0 there (clean-clone CI runs of commits 69c0d32 and 26bed52). tt and
ss hold lock through the same run, and a build run of the model bench at ff before the share
(commit ca71be5) held it as well. The fitted fine curve at ff now flattens above 7/8 of VDCO
(19.84 to 20.22 MHz from mid-scale). The cause has not been established, and the row stands in
signoff/pending.

30. Tail current with a process-sensing share
=============================================

The core's tail reference now takes a process-sensing share. A copy of XM16's current (vref across
the rppd, 20 uA) feeds a node from which an NMOS with its gate on vref (0.69 by 1 um) draws about
9 uA at tt. The difference, 11 uA at tt, is turned onto VDCO by a pair of 4 by 2 um NMOS and a
7.8 um PMOS diode, which XM17 copies 13.3 times into the core's diode. The NMOS draws about 0.7 of
its tt current at the slow corners and 1.5 times it at the fast ones, so ibias rises at ss and falls
at ff. The replica, the tail target and the copies onto VDD still take their currents from XM16's
gate, so vb is unchanged. ibias is 146.6, 152.9 and 121.4 uA at tt, ss and ff and 160.4 uA at ss and
-40 C (ldo bench, commit 193c8ce, schematic), against 129.9, 115.0 and 145.5 uA and 119.2 uA before.

30.1 Choice of the share
------------------------
A tail trim set at start-up from the tank's amplitude needs a peak detector on the tank, a
comparator, a calibration step ahead of the band search and logic to run it, and each trim step
moves the frequency by the tail's pushing. An amplitude loop keeps the detector and adds a loop
that must settle before every search count (section 27.1). The share is open-loop, adds nothing to
the tank or to the start sequence, and sits behind the tail gate's filter, so it was built.

The current that each run needs was measured first on copies of the bias block of commit 79d757a
whose XM17 was widened or narrowed, with the dcoswing bench's script at the corner's own vdco and at
the crossings' 0.97 V (own runs, schematic). The swing a side is listed in the following table
against the scale of the old ibias, whose values at scale 1 are those of section 27.3.

=================  =====  ==========  ==========  ===========
Run                Scale  Lowest, V   Middle, V   Highest, V
=================  =====  ==========  ==========  ===========
ss                 1.2    0.1770      0.2284      0.3233
ss                 1.4    0.1964      0.2494      0.3514
ff                 0.75   0.2114      0.2477      0.3214
ss, -40 C          1.1    0.1935      0.2343      0.3108
ss, -40 C          1.3    0.2213      0.2659      0.3526
ff, 125 C, 1.14 V  0.8    0.1987      0.2427      0.3320
=================  =====  ==========  ==========  ===========

The lowest band at ss meets its row from about 1.13 times the old current, and every band at ff
from 0.94 times down to about 0.6, while the crossings meet anywhere from about 0.93 to 1.4 (ss,
-40 C) and 0.7 to 1.04 (ff, 125 C). The needed current therefore follows the process and hardly the
temperature, and it must rise from ff to ss where the rppd made it fall by a quarter. An NMOS at a
fixed gate voltage gives such a share when it is long. Its current at a gate of 0.55 V and a drain
of 0.5 V, as a share of its tt current, is listed in the following table (W 1 um, own DC runs).

==========  ======  ======  =========  =================
Length, um  ss      ff      ss, -40 C  ff, 125 C, 1.14 V
==========  ======  ======  =========  =================
0.13        0.953   1.254   0.280      2.523
0.5         0.712   1.455   0.671      1.205
1           0.688   1.526   0.663      1.208
2           0.681   1.533   0.741      1.124
==========  ======  ======  =========  =================

The short device follows the temperature, the long ones the process. The share is a difference,
so the fast corner's 1.5 moves ibias further than the slow corner's 0.7. The sensor's width sets
how far. It was first set so that the lowest band at ss and the highest band at ff sat equally far
below tt, and then narrowed slightly for the reason given in section 30.3.

30.2 Swing, stress and the other dco rows
-----------------------------------------
The swing a side and the largest device stress are listed in the following table (schematic,
commit 193c8ce). The corners run at their own vdco on the dco bench, the crossings on the dcoswing
bench at 0.97 V for the swing and 1.00 V for the stress. The percentages are taken against tt.

=================  ===============  ===============  ===============  ==========
Run                Lowest, V        Middle, V        Highest, V       Stress, V
=================  ===============  ===============  ===============  ==========
tt, 1.00 V         0.2503           0.2968           0.3929           1.310
ss, 0.92 V         0.2055 (-17.9%)  0.2596 (-12.5%)  0.3651 (-7.1%)   1.219
ff, 1.08 V         0.2216 (-11.5%)  0.2590 (-12.7%)  0.3360 (-14.5%)  1.343
ss, -40 C          0.2510 (+0.3%)   0.3000 (+1.1%)   0.3981 (+1.3%)   1.318
ff, 125 C, 1.14 V  0.2669 (+6.6%)   0.3174 (+6.9%)   0.4260 (+8.4%)   1.345
=================  ===============  ===============  ===============  ==========

The tt swing rose by 14.5 to 15.7 %, so the nine swing rows were recomputed as 25 % around
the tt values of the dco bench at commit f05c652, which carries the same netlists. The dco bench's
other figures are listed in the following table (dco bench, commit 193c8ce).

=========================  =======  =======  =======
Figure                     tt       ss       ff
=========================  =======  =======  =======
fmin, GHz                  3.5249   3.4033   3.6736
fmax, GHz                  4.4135   4.2784   4.5637
Overlap, %                 41.3     43.3     37.7
Fine span, MHz             45.22    41.73    51.03
DAC step, kHz              130.1    114.9    154.8
Prop step, kHz             6.31     5.21     7.83
Core power, mW             2.986    2.683    2.685
=========================  =======  =======  =======

Five mismatch samples of the overlap at tt read 41.2 to 42.1 % (seeds 1 to 5, own runs of the dco
bench's script on the kit's mismatch sections, commit 937f581). The dcostart bench starts the core
within 6.21 to 8.85 ns at tt, ss and ff and at -40 and 125 C, and 30 to 50 ns after the hand-over it
swings 0.2565 to 0.3412 V a side with envelope slopes of +0.11 to +0.21 %/10 ns (commit 193c8ce).
The vb rows are unchanged: vb sits 20.1, 29.2, 12.7 and 21.7 mV below the finger's threshold at tt,
ss, ff and ss at -40 C, and boost adds 147.2, 139.0, 156.8 and 129.5 mV (ldo bench, commit 193c8ce).
The bias block draws 0.471 mW at tt (0.476 at ss, 0.457 at ff) against 0.414 mW before, of which
about 0.02 mW is the larger ibias and the rest the share's 31 uA.

30.3 The DAC step at ff and the prop step at ss
-----------------------------------------------
The first cut kept ibias at 130 uA at tt (commit b5f7eae). Its swing met every row, the lowest band
at ss 18.2 % and the highest band at ff 18.0 % below tt, but ff then swung only 0.2165 V a side in
the middle band. The fine varactor is steeper on a smaller swing, and the DAC step read 163.0 kHz
at ff against the 160 kHz row (dco bench at ff, commit b5f7eae). The prop step falls as the swing
rises, so the ss swing must not rise far either (5.52 kHz at ss then, against 5 kHz). The share
sets the ratio of the ss swing to the ff swing and the whole current sets their level, so the share
was weakened (0.69 instead of 0.72 um) until the two middle-band swings matched, and the whole
current was raised by 13 % (XM44 7.8 instead of 8.6 um). The steps on the way are listed in the
following table (own runs of the dco bench's script).

==========  ============  ============  ==============  ==============
Sensor, um  XM44, um      ibias tt, uA  DAC step ff     Prop step ss
==========  ============  ============  ==============  ==============
0.72        8.6           130.1         163.0 kHz       5.52 kHz
0.72        8.2           135.9         160.9 kHz
0.72        7.9           140.7         158.3 kHz
0.72        7.6           145.8         157.2 kHz       5.20 kHz
0.69        7.8           147.3         154.8 kHz       5.21 kHz
==========  ============  ============  ==============  ==============


30.4 Tail filter, drift and the rppd's own spread
-------------------------------------------------
With the tail filter in place at ss and -40 C, the tail gate settles within 0.5 mV of the diode
706.1 ns after en (639.8 ns before) and the largest count error after a band or DAC step is
121.4 kHz (54.8 kHz before), against rows of 1000 ns and 200 kHz (tailstep bench, commit 193c8ce).
The drift bench reads +14.81 MHz from -40 to 125 C at tt (3.8598 to 3.8746 GHz, commit 193c8ce)
against +17.3 MHz before, inside half the 45.22 MHz fine span.

The share takes a difference of an rppd current and a transistor current, so it also enlarges
the rppd's own spread. The locked corners pair the slow process with the high rppd and the fast
with the low, but on a part whose rppd lies at the other end, ibias moves much further than it did.
The bias block's operating point with the passives of the opposite corner is listed in the
following table (own DC runs on the core's diode at the bench's vdco, commit 193c8ce).

======================  =================  =================  =================
Run                     Own rppd, uA       Other rppd, uA     Other rppd before
======================  =================  =================  =================
tt, high rppd           147.3              127.1 (-13.7%)     117.0 (-10.0%)
tt, low rppd            147.3              172.4 (+17.0%)     146.2 (+12.5%)
ss, low rppd            148.7              192.5 (+29.5%)     142.0 (+25.4%)
ff, high rppd           118.2              72.2 (-38.9%)      120.3 (-19.6%)
ff, 125 C, high rppd    151.1              107.2 (-29.1%)     116.6 (-20.6%)
======================  =================  =================  =================

The percentages are taken against the same process on its own corner's rppd, and the last column
gives the same for the reference without the share. A fast part with a high rppd would carry 39 %
less tail current than at ff, against 20 % before. A sensor whose current also scales as one
over the rppd, for example an NMOS degenerated by an rppd with its gate on a flat voltage near its
zero-temperature-coefficient point, is expected to leave ibias with about the rppd's own spread, and is not built.

ibias also follows VDCO more than it did. From 0.97 to 1.03 V at tt it moves from 145.4 to
149.2 uA, 63 uA/V against about 5 uA/V before (own DC runs, commit 193c8ce), because XM43's drain
sits a PMOS diode below VDCO. Over the trim's 0.97 to 1.00 V that is 1.3 % of ibias. The tail
gate's filter removes it above its pole near 1.5 kHz, while below the pole it adds about 75 MHz/V
to the DCO's pushing through the tail (-1.19 MHz/uA on ibias, section 27.5), which the loop
tracks. A cascode on XM43 with its gate on vref cut the slope to 0.4 of it in a DC trial but moved
ibias at the corners by up to 11 %, and is not built.

30.5 Divider and output buffer on the new swing
-----------------------------------------------
The div and buf benches drive div2 and outbuf from the core and the bias block, so they see the
new swing. On the netlists of commit 1edd05c, which carry div2's doubled converter current, the
div bench gives a ratio of 32 in all three bands at tt, ss and ff, fb ripple of 0.685, 0.946 and
0.556 ps and retiming slack of 172.9, 210.2 and 133.6 ps, and the buf bench gives duty cycles of
49.38 to 52.08 % and rises of at most 33.36 ps at the three corners (schematic). In the div
bench's run at ss the gated count read 8 after 44 gated edges and its q bits did not hold, and in
the buf bench's run at ss and -40 C the highest band gave no clk_out edge. Neither figure has a
row. Both runs read the same with the bias block of commit 79d757a in place of the new one (own
reruns of the two decks), so neither comes from the tail's share. Section 29.10 moves the
count's read past the gate's ripple, and section 29.9 gives the buffer at ss and -40 C.

31. fb's first edge after a divider release
===========================================

Since fb is retimed on div2's clock (section 26), its first rising edge after the release of
div_rst comes about seven div2 edges later than the counter's, 8.1 to 8.8 ns after the release.
The logic released the divider on ref's falling edge, which put that edge 3.2 to 3.9 ns ahead of
ref's following rising edge, so every restart, after the band search and after each stall,
handed the acquisition gear a phase error that its slew could not take out in 192 cycles. The
model never met this. Its plant posted fb's first edge at the counter's eighth div2 edge plus the
fitted delay from the clock edge, 4.7 ns after the release and 0.7 ns after ref's rising edge at
tt, and the loop bench realigns the reference on fb's first edge, so no transistor run met the
real restart either.

31.1 The restart in the model
-----------------------------
The model bench's div run now also reads the time from rst's release (its source at half swing) to
fb's first rising edge, 8.290, 8.461 and 8.417 ns on the 3.9 GHz part of its tank at tt, ss and
ff (schematic, build runs of the model bench at commit 244d41b), and refers it to 4.0 GHz as the plant's div_first_fb_s (8.100, 8.269 and 8.222 ns). The plant
rounds it, less the fitted delay, up to whole div2 periods, lets fb follow the counter by that
many edges less eight while the gate is open, and lets it follow the counter at once while the
gate is shut or in reset, as the retimer does, so that every count of the search is unchanged.
The harness prints each release's time to fb's first edge, and row model_first_fb judges the mean
over the cold starts' divider restarts against the fit run. div16 restarts on the first whole ck
pulse after its release (section 7.7), so the time moves by a 2 GHz period with the DCO's phase at
the release. The loop bench's whole-top fit runs read 8.401 to 8.461 ns at tt from rst_b (schematic,
build run at commit 244d41b), about one such period from the div run.

With the falling-edge release still in the logic, the model bench at tt (model, build run,
commit ccd575d) put fb's first edge 7.77 to 8.19 ns after its 64 divider restarts (model_first_fb
-128.3 ps), and none of its 16 cold starts settled and held lock within 32 us, against 16.64 us
before (CI run of commit 26bed52).

31.2 Release on the rising edge
-------------------------------
The restart now lasts three cycles. Its first cycle asserts div_rst from the falling-edge flop as
before, a rising-edge flop holds it through the second, and the divider is released on the rising
edge that starts the third, one cycle before the gears. fb's first edge then lands just after the
rising edge that starts the gears, where the plan put it. The search's gate and reset keep the
falling-edge flop, so its counts are unchanged. On the div bench's ideal 4.0 GHz tank (its
crossing part, schematic, build runs at commit 244d41b) fb's first edge comes the following time after the
release of rst. The release's phase can take up to a 2 GHz period off each figure.

=================================  ================
Corner                             First fb, ns
=================================  ================
tt                                 8.558
ss                                 8.744
ff                                 8.148
ss, -40 C                          8.797
ff, 125 C, 1.14 V                  8.125
=================================  ================

The model bench's build runs at commit 244d41b give the model figures in the following table, beside
those of the CI run of commit 26bed52 with the falling-edge release and the earlier plant.

=======================================  ========================  ========================
Figure                                   Before, tt / ss / ff      After, tt / ss / ff
=======================================  ========================  ========================
Lock time, worst of 16, us               16.64 / 32.00 / 17.41     17.37 / 32.00 / 17.30
model_first_fb, ps                       (no row)                  -62.6 / -285.3 / +59.8
Failed assertions                        0 / 0 / 0                 0 / 2 / 0
=======================================  ========================  ========================

At ss the four starts that do not lock all have the DCO shifted by +4.310 MHz. Their acquisition
gear does not pass its settle test within 384 cycles near DAC code 225 to 244, so the logic
restarts it twice and reruns the search, as in section 20.4.

31.3 Tracking entry at ss
-------------------------
Two cold starts at ss (seed 2 at +2.873 MHz and seed 3 at +1.437 MHz) now enter the tracking gear
with a 32-cycle mean frequency error of 6.32 and 6.68 kHz against the 6.05 kHz prop half step, so
the harness's assertion tracking_entry fails twice. The mean carries the modulator's dither and
the DCO's noise, which move it by about 12 kHz either way from cycle to cycle. Own model runs of the
harness on the fits of the same build runs, seeds 1 to 40 with the four DCO shifts each, give the
failures in the following table for the logic and plant of commit 244d41b and for those of
commit d2fb45b, the falling-edge release with the earlier plant.

======  ==================  ==================
Corner  Commit d2fb45b      Commit 244d41b
======  ==================  ==================
tt      1 of 160            3 of 160
ss      9 of 160            10 of 160
ff      0 of 160            1 of 160
======  ==================  ==================

The rate is about the same before and after, and the CI's four seeds now draw two of these
failures at ss rather than none. A settle test of gear 3 that also bounds the decisions of its
last two windows together by the settle band gave 5, 14 and 2 of 160, so it is not built. Section
32 gives the cause and the change to the hand-over.

31.4 The loop bench's settling deck at tt
-----------------------------------------
With the release one set-up cycle later, the loop bench's settling deck at tt stopped on a time
step too small at 3.95 us, at the bias block's PNP, and its retry with the 320 ps maximum step
locked at edge 784 (build run at commit 244d41b and CI run of commit f648d22). The deck's
existing retry is the fix. It took the bench from 34.1 to 42.6 CPU-minutes at tt, which stands
in signoff/pending as loop_bench_time.

With the phase-return hand-over (section 32) the deck runs longer before lock, and at tt its
500 ps run stopped so at 3.95 us and its 320 ps retry at 7.56 us, both at the same PNP (build
run of bench loop at commit 5080583). Each stopped run also cost about twice its length, because
the control section's resume after the stop started the transient again from its first point,
with the realigned reference already in place, and ran it on to 64 ns past the stop. Copies of that settling deck, each run alone, stopped at 4.19 us with a
400 ps step, at 8.55 us before lock at 600 ps, at 3.95 us at 500 ps with itl4 40 and at 3.64 us
at 500 ps with gmin 1e-11, and locked at 7.21 us (edge 896) at 450 ps in 43 CPU-minutes. The stop follows the step sequence,
not a place in the loop's history, and the same deck stops at the same point on every run. The
deck now resumes only a run that has reached lock, and the settling run tries its corner's
maximum steps in turn, 450, 550 and 380 ps at tt and 500, 320 and 450 ps at ss and ff, failing
only when the last one stops too. The 550 and 380 ps decks at tt have not been run through. A copy of the 500 ps deck that saved the bias block's nodes
stopped at the same point, 3.947 us. Over its last 3 ns those nodes, vref, vb and ibias held
within 10 uV, and ref and fb had crossed mid-rail at the same time point 608 ps before the stop,
sooner than the 866 ps in which the BBPD resolves a 1 ps input at tt (bbpd bench). The PNP that
ngspice names was therefore not moving.
A near-metastable decision of the BBPD is the likely trigger, but this has not been shown.

32. Hand-over to the tracking gear
==================================
The harness's assertion tracking_entry asks that the tracking gear start with a mean frequency
error, over the 32 cycles up to its first edge, within half its prop step (6.05 kHz at ss, 6.7
kHz at tt, 8.3 kHz at ff). Gear 3 handed over on its settle test or its timeout, and neither
looks at that mean. Own model runs of the harness on the plant fitted by the model bench's build
runs at commit 73de963, 4000-cycle cold starts with the four DCO shifts of the lock-time row,
give the counts below.

32.1 Cause
----------
In the locked tracking gear of seeds 1 to 40 the same 32-cycle mean lies over half the prop step
in 12.2 % of the cycles at ss, 4.2 % at tt and 0.8 % at ff, with 3.9, 3.3 and 3.0 kHz rms (logic
of commit 73de963). The DCO's white frequency noise, fitted at ss as 3.19e-19 s^2/s, gives 4.5 kHz
rms over 256 ns before the loop corrects any of it. So the mean at any one cycle is noise more
than a settled or unsettled integral, and a settle test that reads only the decisions' balance
and sign changes hands over at a draw: 3.5 kHz rms at ss over the 130 entries of seeds 1 to 40,
and 10 of them over the bound. About a third of the entries came from gear 3's 128-cycle
timeout and carried more than half the failures.

32.2 Fix
--------
The mean frequency over 32 cycles is the phase's movement over them, and a change of decision
marks the phase at the BBPD's threshold. Gear 3 now hands over, once it has settled or timed out,
only on a decision that changes sign when the decision 31 before it also changed sign and the 31
decisions between sum to at most 5 either way (the filter's returned), or at its 256th cycle.
The logic has 39 more flops for this, and the settle test reads its last decision from the same
history. The span and the band were chosen from the runs in the following table, counts of cold
starts with a failed assertion.

================================================  ==================  ==================
Hand-over                                         Seeds 1 to 40,      Seeds 41 to 200,
                                                  tt / ss / ff        tt / ss / ff
                                                  of 160              of 640
================================================  ==================  ==================
Settle test or timeout (commit 73de963)           3 / 10 / 1          10 / 25 / 2
Gear 3's two last windows bounded together        5 / 14 / 2          not run
Returned, span 29, band 3                         1 / 1 / 0           4 / 14 / 1
Returned, span 30, band 3                         0 / 2 / 0           not run
Returned, span 31, band 3                         1 / 1 / 0           2 / 3 / 0
Returned, span 32, band 3                         1 / 0 / 0           3 / 12 / 0
Returned, span 31, band 1                         0 / 4 / 0           2 / 7 / 0
Returned, span 31, band 5 (built)                 0 / 1 / 0           3 / 1 / 0
Returned, span 31, band 3, bound 512 cycles       1 / 1 / 0           2 / 2 / 0
Returned, span 31, band 3, two changes in a row   2 / 3 / 0           not run
Returned twice within four cycles                 not run             2 / 12 / 0
================================================  ==================  ==================

A span of 31 did best, and bands of 3 and 5 are equal within these counts. Band 5 was taken on
the total over seeds 1 to 200 (5 against 7 of 2400). Seeds 201 to 400, never tuned on, gave the
following counts of 800 each.

=========================  ==================
Logic                      tt / ss / ff
=========================  ==================
Commit 73de963             13 / 41 / 1
Built                      1 / 5 / 0
=========================  ==================

The entries' mean error fell from 3.5 to 2.6 kHz rms at ss, 2.7 to 2.4 at tt and 2.9 to 2.8 at ff
(seeds 1 to 40). Lock times did not move by more than the wait: the worst of the four fixed seeds
went from 17.37 to 17.96 us at tt and 17.30 to 17.41 us at ff, 99 % of the cold starts of seeds
41 to 200 locked within 18.26 us at tt and 17.74 us at ff against 18.26 and 17.78 before, and the
unlocked starts at ss were 4 of the fixed 16 as before, 31 of 160 against 32, and 166 of 800 as
before.

The loop bench's settling deck has no DCO noise, and its loop holds a limit cycle in which no
return shows, so there gear 3 reaches its 128-cycle timeout and then hands over at its 256th
cycle. Lock came at edge 1006 at ss and 862 at ff against 750 and 734 before, with the settled
phase at 4.74 and -3.18 ps and the model's step response 39.0 and 4.3 % off the transistors'
(schematic, build runs of the loop bench at commit 44f459b), as before. At tt it came at edge 896
against 784, with the settled phase at -1.63 ps against -1.68 and the model 3.4 % off as before
(CI run of commit 608e293, with the 450 ps deck of section 31.4).

32.3 What stays
---------------
Each change of decision places the phase against a reference edge with 100 fs rms of jitter, so
the measured return carries about 141 fs rms, 2.2 kHz rms on the 32-cycle mean at 4.0 GHz. Against
the 6.05 kHz bound at ss that leaves about 0.6 % of entries over even when the decisions show an
exact return, and the built logic's 5 of 800 at ss sits there. No hand-over chosen from the
decisions alone can reach zero at ss, and the row model_assertions stays in signoff/pending with
the built logic's figure, after three attempts: the two-window settle test, the return test and
two returns within four cycles.

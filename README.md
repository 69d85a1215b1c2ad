# bracedclock

bracedclock is a 4.0 GHz integer-N bang-bang digital PLL with its own LDO, the general clock
generator of an SoC in IHP SG13G2 1.2 V CMOS. A 125 MHz reference is multiplied by 32 into a
150 fF clock spine. The DCO is a class-C LC oscillator behind its own regulator, and the fine DAC's
reference, the class-C gate bias and the prop levels are all referred to the regulated VDCO, so the
1.2 V supply reaches the tank only through the LDO. The clock path has rails of its own from the
same reference: VDDC for the dividers and the detector, with fb retimed on the 2 GHz clock, and
VDDO for the output buffer. Every analog block is a hand-written
transistor-level SPICE subcircuit on the kit's sg13_lv devices, rppd resistors and cap_cmim
capacitors. The logic calibrates the loop itself: it starts the regulator and the DCO, searches
the coarse and medium banks against the reference, measures the fine DAC's gain, presets the
integral and shifts through five gears to lock, which it then watches. It is synthesisable
SystemVerilog, co-simulated with the transistors through ngspice's d_cosim and Verilator, and
closed around a real-number model of the analog blocks for cold start, jitter and long runs.

## 1 Block diagram

```
 VDD 1.2 V: bias, the three ldo instances, div2's preamplifier, outbuf's first CML pair
 VDCO 1.0 V: dco_core, coil centre tap, dac
 VDDC 1.0 V: div2's latches and converter, div16 and its fb retimer, bbpd
 VDDO 1.0 V: outbuf's second CML pair, converter and CMOS chain

   [bias]--vref-->[ldo]--VDCO-->[dco_core]<------------[coil, pi model, 1.5 nH, Q 10]
     | vb, ibias  | ^ en  vgood     | tp/tn
     | ^ vtrim    +->[ldo]--VDDC    |
     |            +->[ldo]--VDDO    +---->[outbuf]--------------------------> clk_out, 150 fF
     +--------------|-------------->|---->[div2, CML]--2 GHz-->[div16, TSPC]--+--> fb, 125 MHz
                    |                                                   q[3:0]|
 ref_clk 125 MHz ---+--> [logic: sequencer, search, PI filter, delta-sigma,   |
                    |     lock detector, registers] <-------------------------+
                    |     coarse medium prop ptrim dac[8:0] vtrim en fast boost gate rst
                    |            | dac[8:0]
                    |            +-->[dac, 9-bit R-2R + RC]--vfine--> dco_core fine varactor
                    +-->[bbpd, StrongARM + SR + retiming flop] <----------- fb
                              early --> logic
```

## 2 Results

The following table lists the figures measured so far. Schematic figures come from transistor
schematics with junction areas and estimated wire loads, and model figures from the real-number
model around the real logic, fitted to those schematics at the same corner. No figure comes from an
extracted layout. Figures marked CI come from the sign-off run of `.ci/run` on a clean clone of
commit 26bed52, and those marked CI f648d22, CI c72c6b9 or CI 608e293 from the same run of those
commits. A figure that misses its limit is marked with an asterisk, and every row not met or not
built yet is listed in `signoff/pending`.

| Figure | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| DCO lowest frequency, GHz | 3.90 max | 3.525 | 3.403 | 3.674 | schematic | CI, dco |
| DCO highest frequency, GHz | 4.10 min | 4.413 | 4.278 | 4.564 | schematic | CI, dco |
| Band overlap, % of a step | 25 min | 41.3 | 43.3 | 37.7 | schematic | CI, dco |
| Band overlap over five mismatch samples, % | 25 min | 41.2 to 42.1 |  |  | schematic | CI, dco |
| Device stress in the core, V | 1.5 max | 1.310 | 1.219 | 1.343 | schematic | CI, dco |
| Swing a side, lowest / middle / highest band, V | within 25 % of tt | 0.250 / 0.297 / 0.393 | 0.205 / 0.260 / 0.365 | 0.222 / 0.259 / 0.336 | schematic | CI, dco |
| Swing a side at ss -40 C, VDCO 0.97 V, V | within 25 % of tt |  | 0.251 / 0.300 / 0.398 |  | schematic | CI, dcoswing |
| Swing a side at ff 125 C 1.14 V, VDCO 0.97 V, V | within 25 % of tt |  |  | 0.267 / 0.317 / 0.426 | schematic | CI, dcoswing |
| Stress at the crossings, VDCO 1.00 V, V | 1.5 max |  | 1.318 at -40 C | 1.345 at 125 C, 1.14 V | schematic | CI, dcoswing |
| Swing 50 ns after boost is released, -40 / 125 C, V | 0.15 min | 0.289 / 0.296 | 0.285 / 0.257 | 0.260 / 0.341 | schematic | CI, dcostart |
| Prop step per decision, kHz | 5 to 9 | 6.31 | 5.21 | 7.83 | schematic | CI, dco |
| Fine span near 4.0 GHz, MHz | 40 min | 45.22 | 41.73 | 51.03 | schematic | CI, dco |
| DAC step at the steepest code, kHz | 160 max | 130.1 | 114.9 | 154.8 | schematic | CI, dco |
| Fine span in medium steps | 3 min | 7.96 | 6.85 | 10.05 | schematic | CI, dco |
| DCO drift from -40 to 125 C behind LDO and bias, MHz |  | +14.81 |  |  | schematic | CI, drift |
| DCO start from the boosted bias, -40 / 125 C, ns | 500 max | 6.52 / 8.03 | 6.21 / 8.85 | 7.01 / 6.99 | schematic | CI, dcostart |
| Tail gate within 0.5 mV from en, fast high, ns | 1000 max |  | 706 at -40 C |  | schematic | CI, tailstep |
| Search count moved by the tail filter, kHz | 200 max |  | 121.4 at -40 C |  | schematic | CI, tailstep |
| vb below a pair finger's threshold, mV | 0 to 35 | 20.1 | 29.2 (21.7 at -40 C) | 12.7 | schematic | CI, ldo |
| Boost offset above vb, mV | 125 to 165 | 147.2 | 139.0 (129.5 at -40 C) | 156.8 | schematic | CI, ldo |
| DAC filter pole, MHz | 6 to 10 | 7.90 | 6.55 | 9.54 | schematic | CI, dac |
| DAC DNL, LSB | 0.5 max | 0.048 | 0.138 | 0.164 | schematic | CI, dac |
| VDCO trimmed, V | 0.97 to 1.00 | 0.989 | 0.982 | 0.987 | schematic | CI, ldo |
| VDCO 1.0 us after enable, V | 0.92 to 1.08 | 0.989 | 0.989 (0.986 at -40 C) | 0.987 | schematic | CI, ldo |
| LDO PSRR at 10 MHz at the vtrim code nearest 0.985 V, dB | 20 min | 28.1 | 22.3 | 29.5 (24.7 / 21.5 at 1.14 V, -40 / 125 C, and under 20* at 1.14 V, 125 C with vtrim 4) | schematic | CI, ldo |
| VDDC 1.0 us after enable, V, and ring after a load step, % | 0.92 to 1.08, 20 max | 1.035, 0.95 | 1.067, 3.56 | 1.005, 0.01 | schematic | CI, ldoc |
| Divider ratio in the lowest, middle and highest bands | 32 | 32 | 32 | 32 | schematic | CI, div |
| fb's delay modulation for 20 mV pp at 10 MHz on VDD, ps pp | 1 max | 0.685 | 0.946 | 0.556 | schematic | CI, div |
| Retimer's worst slack, ps | 100 min | 172.9 | 210.2 (190.4 at -40 C) | 133.6 (120.7 at 125 C, 1.14 V) | schematic | CI, div |
| clk_out's delay modulation for 20 mV pp at 10 MHz on VDD, ps pp | 2 max | 0.93 | 1.54 | 0.60 | schematic | CI, bufripple |
| Output duty cycle over three bands, % | 45 to 55 | 49.4 to 49.5 | 49.4 to 52.1 (outside the limit* at -40 C near 4.0 GHz and in the highest band) | 49.3 to 49.6 | schematic | CI, buf |
| Output 20-80 % rise, ps | 40 (60 at ss) | 26.5 | 33.4 | 20.6 | schematic | CI, buf |
| BBPD time to resolve 1 ps, ps | 4000 max | 866 | 1446 | 641 | schematic | CI, bbpd |
| BBPD decision threshold, ps | 5 max, budget | -14.4* | -1.9 | -15.6* | schematic | CI, bbpd |
| Integrated jitter, 10 kHz to 62.5 MHz, ps rms | 1.5 at tt | 0.166 | 0.221 | 0.152 | model estimate | CI c72c6b9, model |
| The same with 20 mV pp at 10 MHz on VDD acting on fb, ps rms | 1.5 at tt | 0.393 | 0.474 | 0.356 | model estimate | CI c72c6b9, model |
| Jitter-transfer bandwidth, MHz | 0.5 to 2 | 1.155 | 0.813 | 1.478 | model | CI c72c6b9, model |
| Jitter-transfer peaking, dB | 2 max | 0.69 | 0.78 | 0.64 | model | CI c72c6b9, model |
| Largest limit-cycle spur, dBc | -40 max | -61.7 | -57.4 | -64.0 | model, detection limit | CI c72c6b9, model |
| Lock time from cold start, worst of 16, us | 20 max | 17.96 | 32.00* | 17.41 (over 20* at 125 C) | model | CI c72c6b9, model |
| First fb edge after a divider restart, model less transistors, ps | -500 to 500 | -62.6 | -285.3 | +59.8 | model and schematic | CI c72c6b9, model |
| Lock made at -40 C held through a ramp to 125 C and back | 1 | 1 | 1 | 0* | model | CI c72c6b9, model |
| False losses of lock in 10^5 locked cycles or more | 0 | 0 | 0 | 0 | model | CI c72c6b9, model |
| Loss of lock raised by a 1 MHz step | 1 | 1 | 1 | 1 | model | CI c72c6b9, model |
| Model assertions failed | 0 | 0 | 1* | 0 | model | CI c72c6b9, model |
| Loop locked, lock detector's rules, settling run | 1 | 1 (edge 896) | 1 (edge 1006) | 1 (edge 862) | settling | CI 608e293, loop |
| Settled phase error at the pins, ps |  | -1.63 | 4.74 | -3.18 | settling | CI 608e293, loop |
| DCO cycles per fb period | 32 | 32 | 32 | 32 | schematic, transistor run | CI 608e293, loop |
| Correction sign (1 = right) | 1 | 1 | 1 | 1 | schematic, transistor run | CI 608e293, loop |
| Power from 1.2 V in lock, mW | 36 max at tt | 13.39 | 10.21 | 16.54 | schematic, transistor run | CI 608e293, loop |
| Model against transistors, phase-step response, % | 20 max | 3.4 | 39.0* | 4.3 | model and transistor run | CI 608e293, loop |
| Logic failures, cases, unknown outputs after reset | 0, 5 min, 0 | 0, 19, 0 |  |  | logic around the model | CI, rtl |

Random jitter and phase noise are estimates from simulated sensitivities and device noise (the
impulse sensitivity function and `.noise`), never from a noiseless transient. The phase noise is
the model bench's estimate at coarse 8 and medium 8, referred from that band's frequency to 4.0
GHz, with the bias block's, the DAC's and the regulator's noise added through the core's measured
sensitivity to each port and, on ibias, through the tail gate's filter. The three planted faults were
caught in the CI run of commit 608e293: the DAC filter capacitor ten times too large by row dac_pole
at every corner, the replica finger of the class-C bias drawn at the wrong length by row ldo_vb,
and the count taken on ref's rising edge by row rtl_failures.

The clean-clone run of `.ci/run` of commit 608e293 passed its 311 tests and ended SIGNOFF OPEN
after 5353 s of wall time and 552.0 core-minutes on eight cores, of which the sign-off took 5230 s
and 549.9 core-minutes. That host ran the benches at 3.3 to 3.4 times their CPU time in the run of
commit f648d22 (dco at tt 8.6 against 2.5 CPU-minutes, the bench unchanged), which took 2459 s and
183.6 core-minutes. The loop bench at tt is the longest path, 82 minutes of wall time. Every bench
prints its own CPU time as it ends, and `.ci/run` lists them. The following table gives each
bench's CPU time in the run of commit 608e293 against its share of the 200 core-minutes that the
finished specification may use.

| Bench | tt | ss | ff | Other points | All runs, CPU-minutes | Share |
|---|---|---|---|---|---|---|
| loop | 93.3 | 93.1 | 89.1 | | 275.5* | 45 |
| model | 34.2 | 32.9 | 34.3 | | 101.5* | 24 |
| dco | 8.6 | 8.2 | 8.7 | five mismatch samples 11.0 | 36.5* | 20 |
| dcostart, dcoswing, drift | 4.1 (drift) | | | six starts 13.5, four crossings 8.0 | 25.6* | 8 |
| tailstep | | | | ss at -40 C 31.7 | 31.7 | |
| div | 13.3 | 11.7 | 13.4 | two crossings 1.7 | 40.1 | |
| buf, bufripple | 5.9 | 5.5 | 6.1 | | 17.4 | |
| bbpd | 2.2 | 2.2 | 2.1 | | 6.5 | |
| ldo, ldoc, dac | 1.2 | 1.1 | 1.0 | three crossings 1.1 | 4.3 | |
| rtl | 4.6 | | | | 4.6* | 2 |
| faults | | | | rtl 3.2, dac 0.6, ldo 0.9 | 4.7 | 12 |

The ldo, ldoc, dac, bbpd, div, buf and bufripple benches share 27 core-minutes, and tailstep,
which came with the tail filter, counts against the same share; in the run of commit 608e293 they
took 100.0 together. The loop and model benches are over their shares: the loop bench's settling
deck runs at reltol 1e-4 and starts in the acquisition gear at every corner (section 5), and gear 3
waits for a phase return that the noiseless deck never shows. Earlier clean-clone runs took 1594 s
and 147.8 core-minutes (commit 79a58af, loop bench stopped at every corner), 1372 s and 136.8
(commit 6380183) and 1640 s and 165.9 (commit 390f3ea, the same figures with every bench about
20 % slower), so a bench's CPU time on this machine moves from run to run, by 3.4 times between
the runs of commits f648d22 and 608e293.

`make loop-full` ran once at each corner at commit 10c6ac3, outside CI. It runs the whole
transistor deck for 48 cycles in the acquisition gear from fb 20 ps late, then forces fb 50 ps late
or early and runs 8 cycles more. In none of the three runs had the phase settled by the forced
edge: it slewed through zero to -31 ps (tt), -47 ps (ss) and -26 ps (ff) and was turning back, so
the figures over the 16 cycles before the forced edge describe acquisition, not lock. The count and
sign were recomputed from the same runs' waveforms with the measurement of commit c04e02a (windows
half a DCO period from the tank's edges, and the three cycles before the forced edge as the sign's
reference), because the run's own figures at ss read 31 cycles and a wrong sign through the two
measurement errors described in the design notes, sections 14.8 and 14.9.

| Figure, whole-deck settle | tt | ss | ff |
|---|---|---|---|
| Phase error over the 16 cycles before the forced edge, mean and range, ps | -18.3, 12.9 | -38.5, 15.4 | -13.9, 11.9 |
| Early and late decisions in those cycles | 10, 6 | 16, 0 | 10, 6 |
| DCO cycles per fb period, recomputed | 32 | 32 (31 as printed) | 32 |
| Shift after the forced late / early edge, recomputed, kHz | +470 / -993 | +1108 / -270 | +152 / -1383 |
| Shift as printed, kHz | +933 / -530 | -80 / -1458 | +761 / -775 |
| Correction sign, recomputed | 1 | 1 (0 as printed) | 1 |
| Power from 1.2 V, mW | 11.32 | 9.20 | 13.83 |
| clk_out duty cycle, %, and swing, V | 53.92, 1.288 | 53.35, 1.116 | 52.48, 1.354 |

`make loop-steps` first ran at commit 10c6ac3 from the 50-step state, and at 200 steps a DCO
cycle the DCO then ran 4.4 MHz fast, so both transistor runs drew only late decisions (design
notes, section 14.7). With the refit (commit 3bfe0e1), it ran again at tt on the tt state of the CI
run of commit a638353. The low fit run reads the DCO 4.351 MHz higher at 200 steps and 4.569 MHz
higher at 400 than at 50 (1090 and 1140 ppm), and the divider's latency 24.6 and 25.8 ps shorter.
The 200-step transistor runs agree with that CI run's 50-step runs as the following table shows. The
400-step transistor runs were stopped unfinished, so the sweep lacks its finest point.

| Figure, transistor runs at tt | 50 steps (CI, commit a638353) | 200 steps |
|---|---|---|
| DCO cycles per fb period | 32 | 32 |
| Correction sign | 1 | 1 |
| Shift after the forced late / early edge, kHz | +845 / -393 | +829 / -378 |
| Phase error at the first four realigned edges, ps | -12.0 to -13.6 | -12.7 to -15.1 |
| Late minus early DCO frequency, four cycles after the forced edge, kHz | +287, +892, +1265, +1555 | +170, +778, +1255, +1585 |
| Power from 1.2 V, mW | 11.31 | 11.29 |
| clk_out duty cycle, %, and swing, V | 53.92, 1.287 | 53.95, 1.289 |

The count, the sign and the response from the second cycle on agree within 3 %, and the first
cycle's response is 117 kHz smaller at 200 steps, where the model, still fitted at 50, reads
model_error_pct 12.6 against 6.8.

## 3 Set-up

The project needs the machine's EDA tools on PATH (ngspice 45, Verilator, Icarus Verilog, Yosys
with read_slang) and the kit under `PDK_ROOT`. Two commands serve, and each installs the pinned
Python packages of `requirements.txt` first:

    make loop CORNER=tt     # the main job: the closed loop at the typical corner, two-run form
    make test               # lints and synthesises the logic and runs the measurement tests

`make block BLOCK=dco|dcostart|dcoswing|drift|ldo|ldoc|bbpd|dac|div|buf|bufripple|tailstep
CORNER=tt|ss|ff` runs one block bench,
`make model CORNER=ff` runs the block fits and the real-number model at a corner, `make rtl` runs
the logic's self-checking bench and reset test, `make loop-full CORNER=...` settles the whole
transistor deck outside CI, `make loop-steps` repeats the loop's transistor run at 200 and 400
steps a DCO cycle, and `.ci/run` builds everything and runs the whole sign-off.

## 4 Sign-off

The project needs the machine's `signoff` command, which judges every row of the specification
over the corners. Its configuration is `signoff/bracedclock.toml`, which includes the locked
limits in `signoff/bracedclock.limits.toml`. The drawn DCO core's locked limits,
`signoff/bracedclock_dco.limits.toml`, get their configuration with the layout. Only a run whose
last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only items
listed in `signoff/pending`, which `.ci/run` prints with each configuration's wall time and
core-minutes.

## 5 The closed-loop bench

The loop bench (`bench/loop.py`) takes the specification's two-run form at every corner. It first
fits the DCO and dividers at the corner: three runs of the core alone choose the coarse and medium
codes nearest 4.0 GHz, and four runs of the whole top level with the logic's lines held at fixed
codes give the fine gain, the pushing (through one vtrim step), the prop step and the divider's
latency from reset. Each whole-top run lasts 32 ns and reads the frequency from 20 ns on. The tank's
frequency still drifts by a few kHz a nanosecond there, so the prop step is taken between two runs
with the same drift rather than within one run. The fits are taken on the whole top level because
the core with its loads alone ran 17.6 MHz above it at tt, with a 7 % smaller swing. Every frequency
run, the transistor run included, uses the same fixed step of 5 ps (50 steps a DCO cycle). The
XSPICE bridges would otherwise tighten the transistor run's step control and read the tank with a
different integration error, so that run sets `xtrtol=40`.

The settling run keeps the BBPD, DAC, LDO and bias as transistors and the logic in d_cosim, and
replaces the DCO and dividers by the phase-domain models of `bench/behavioural.spice`. These
integrate the fitted frequency into fb's phase, so no 4 GHz waveform is drawn. The kit buffers that
drive only those models are behavioural in this run. The bench plays its register writes through an
XSPICE d_source: the preset bands, the integral preset, the DAC gain and a start in preset mode in
the acquisition gear. The integral preset puts the phase-domain DCO on 4.0 GHz, with prop high half
the time, at the deck's own operating point. The reference is realigned once fb's first edge is
known, so that fb starts 100 ps late. The phase-domain fb moves by a few ps when the deck stops for
the realignment (+0.5 ps at tt, +4.8 ps at ss in build runs), so a two-cycle probe run of the same
deck measures the move first and the reference is placed to make up for it. The logic then shifts
gear on its own settle tests, and the run ends 8 cycles after the logic asserts lock, or at 1600
cycles. Every corner starts in the acquisition gear, because the preset code alone missed 4.0 GHz
by about 23 kHz at tt and the tracking gear then ran into the logic's lock timeout (design notes,
section 29.7). The deck runs at reltol 1e-4: at the default the BBPD's internal clock edge moved by
up to 3.7 ps from cycle to cycle with the logic's events, which hid the detector's input. It can
stop on a time step too small, with ngspice naming the bias block's PNP, at a point that moves
with the step sequence, so the settling run tries its corner's maximum steps in turn (450, 550 and 380 ps at tt,
500, 320 and 450 ps at ss and ff) and fails when the last one stops too (design notes, section
31.4). Every
deck of the bench sets the three rails as nodesets, and the decks with the transistor core and
dividers put a 10 Gohm shunt on every node, so that the whole top level's operating point
converges (section 29.8).

The transistor run starts from the settled bands, integral code and phase error with every block as
transistors (`analog/top.spice`), the acquisition gear held. Two runs of ten reference cycles start
from one state. Each plays the logic's writes on a set-up reference of 0.2 ns edges through the
preset start's 64 cycles of boost and class-C hand-over, which every start from idle passes
through, and of 2 ns edges from the restart's second cycle, which releases the divider on the
next edge, realigns the reference once fb's first edge is known, so that the first realigned edge
falls within a reference period after an alignment stop 1 ns past the expected first fb edge (34.45
ns after the start at tt, schematic, CI run of commit f648d22), and stops half a period after its tenth realigned edge. The settling run keeps a set-up
10 ns longer, because its deck stopped at tt on a vanishing time step with the shorter one. At the
fifth realigned edge one sees the reference 50 ps early (a late fb edge) and the other 50 ps late.
The step is 50 ps rather than 20 ps because the phase-domain fb edge meets the BBPD's threshold 10
to 20 ps away from where the real divider's edge does, so the settled phase carries that error into
the transistor run, and at tt a 20 ps step drew late decisions in both runs. A third run of the
same state and steps goes through the real-number model (`model/`). Its DCO is set from this
bench's fit runs, so that it passes through the low and high fit points, with the bank shares of the
core-alone runs, a straight fine line, and the fitted prop step, pushing and VDCO. The DAC transfer
and pole and the BBPD threshold come from the model's own dac and bbpd runs. A 10-cycle step cannot
see the drift, noise and start-up terms, which keep the plant's built-in values.

### 5.1 Lock judgement

The settling run is locked when the four 64-cycle windows that end at the logic's lock assertion
each meet all of the following, and the logic holds lock to the end of the run:

- both BBPD decisions appear (early is sampled 1 ns before each reference edge),
- the integral spread stays within 0.375 LSB, taken over the 16-cycle means of the modulated DAC
  code (the detector's own band of 64/256 LSB plus the means' 1/16 LSB either way),
- exactly 64 fb rising edges fall in the window,
- the logic is in the tracking gear throughout,

and the early minus the late decisions over the four windows stay within 64 either way, the lock
detector's own balance limit, so a loop that still slews is not called locked.

### 5.2 Figures

The bench prints the figures in the following table. Each log line names its run, corner and
netlist.

| Figure | Run | Definition |
|---|---|---|
| locked | settling | 1 when the lock judgement of section 5.1 holds |
| logic_lock | settling | 1 when the logic's own lock output is asserted and held |
| divide_ratio | transistor | DCO cycles in each fb period, 32 unless any period differs, counted between points half a DCO period from the tank's rising edges on average |
| correction_sign_ok | transistor | 1 when the late run's DCO rises and the early run's falls after the step, against the three cycles before it, and they differ by more than 200 kHz |
| power_mw | transistor | mean power from the 1.2 V supply over the realigned cycles before the step |
| clk_out_duty_pct, clk_out_swing_v | transistor | duty cycle and swing of clk_out on its 150 fF spine |
| model_error_pct | transistor and model | 100 rms(r_model - r_tr) / rms(r_tr), where r(k) is the late run's minus the early run's mean DCO frequency over the k-th of the five reference cycles that start at the forced edge |

The forced edge is the first edge at which the late and early runs' phase errors part, in the
transistor runs and in the model alike. The transistors' cycle k runs from fb edge k to the next
one. The model's harness moves the DCO's phase on the first edge of its trace, so its step shows
one edge later, and the harness reports each cycle's mean frequency at the edge that ends it.

`make loop-full CORNER=...` runs the whole transistor deck instead from the preset code for 48
acquisition cycles before the step, outside CI. `make loop-steps` repeats the transistor runs at
200 and 400 steps a DCO cycle from the state that `make loop` settled at 50. Trap's frequency
error falls with the step, so it first repeats the low fit run at the new step and moves the DAC
code by the frequency change. `make loop-behav` runs the fits and the settling run alone.

## 6 Layout of the repository

The folders are listed in the following table.

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and `top.spice`, the IP's top level |
| `rtl/` | sequencer, band search, loop filter, delta-sigma modulator, lock detector, registers, logic top and d_cosim wrapper, with the library build |
| `model/` | real-number SystemVerilog plant and harness around the logic, the block fits, the model cases and the spectrum code |
| `bench/` | block benches, the phase-noise estimator, the loop bench with its phase-domain models, the rtl bench and the measurement code |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement and model code, their inputs, and the planted faults |
| `doc/` | design notes and the design review |

## 7 Register map

The logic is set up and observed through eight 16-bit registers on a bus that is synchronous to
ref_clk. A write is taken on a rising edge of ref_clk while `we` is high, and `rdata` shows the
register at `addr` without waiting for a clock. Start and stop act one cycle after their write, on
the fields written with them. The bank codes, the trims and the integral preset reach the analog
side only while the logic is idle, so a write made while it runs takes effect after the next stop.
Gains and lock settings act at once.

### 7.1 Registers

The eight registers are listed in the following table.

| Address | Name | Reset | Contents |
|---|---|---|---|
| 0 | CONTROL | 0x1100 | commands, preset start, hold, fixed gear, ptrim, vtrim, and the sequencer's phase |
| 1 | PRESET | 0x0088 | coarse and medium presets, and the codes in use |
| 2 | INTEGRAL | 0x8000 | integral preset, 9 integer and 7 fraction bits |
| 3 | GAIN | 0x1500 | acquisition step and ratio |
| 4 | TRACK | 0x062c | tracking integral step and settle band |
| 5 | DAC_GAIN | 0x0800 | DAC gain, loaded by the calibration |
| 6 | LOCK | 0x7f40 | lock and loss-of-lock settings |
| 7 | STATUS | | lock, flags, gear and integral code, read only but for clearing |

The fields are listed in the following table. Every field not named here reads 0.

| Register | Bits | Field | Function |
|---|---|---|---|
| CONTROL | 0 | start | 1 starts the calibration from cold, or a preset start when preset is 1; reads 0 |
| CONTROL | 1 | stop | 1 with start 0 returns the logic to idle; reads 0 |
| CONTROL | 2 | preset | start from PRESET and INTEGRAL, skipping the band search, and the DCO start unless en is low |
| CONTROL | 3 | hold | freezes the integral, the proportional term, the modulator and the gear timers, and drops lock without setting lock lost |
| CONTROL | 4 | gear_fixed | keeps the gear of a preset start without the acquisition slew, and stops the gear and lock timeouts |
| CONTROL | 7:5 | gear | gear of a preset start: 0 acquisition, 1 to 3 intermediate, 4 tracking |
| CONTROL | 9:8 | ptrim | prop step of 0.5, 1, 1.5 or 2 times nominal, with the tracking integral step scaled alike |
| CONTROL | 12:10 | vtrim | VDCO trim, about 1 % a step, set for each part to the code that brings VDCO nearest 0.985 V |
| CONTROL | 15:13 | phase | read only: 0 idle, 1 regulator or DCO start, 2 band search, 3 divider restart, 4 gears, 5 tracking, 6 locked, 7 failed |
| PRESET | 3:0 | coarse | coarse code while idle and for a preset start |
| PRESET | 7:4 | medium | medium code while idle and for a preset start |
| PRESET | 11:8 | coarse in use | read only |
| PRESET | 15:12 | medium in use | read only |
| INTEGRAL | 15:0 | integral | DAC code times 128; the DAC shows its integer part while idle |
| GAIN | 9:0 | acquisition step | proportional step of the acquisition gear in units of 1/256 MHz, 1.0 MHz at reset |
| GAIN | 12:10 | acquisition ratio | the integral step is the proportional step divided by 2 to this power, 32 at reset |
| TRACK | 7:0 | tracking step | tracking integral step at ptrim 1 in units of 2^-20 MHz (0.954 Hz), 42 Hz at reset |
| TRACK | 11:8 | settle band | largest decision sum in a 16-cycle settle window |
| DAC_GAIN | 15:0 | DAC gain | fine codes per MHz with 8 fraction bits, loaded only when a search completes; 0x0800 is 125 kHz per LSB, and values below 0x0100 act as 0x0100 |
| LOCK | 7:0 | spread band | largest integral spread in a 64-cycle lock window, in 1/256 LSB |
| LOCK | 11:8 | imbalance limit | largest decision sum over an imbalance block while locked, in sixteenths of the block |
| LOCK | 13:12 | block | imbalance block of 256 times 2 to this power cycles, 2048 at reset |
| LOCK | 15:14 | rail guard | loss of lock within 8 times this many codes of either DAC rail |
| STATUS | 0 | lock | read only |
| STATUS | 1 | calibration failure | sticky, cleared by the next start |
| STATUS | 2 | lock lost | sticky, set when a loss of lock or a third stall reruns the search (never by hold), cleared by writing 1 |
| STATUS | 3 | vgood timeout | sticky, cleared by writing 1 |
| STATUS | 6:4 | gear | read only, 7 out of a gear |
| STATUS | 15:7 | integral code | read only |

Every step of the loop filter is computed from DAC_GAIN, in units of 2^-16 of a DAC code. The
acquisition proportional step is the product of the acquisition step and DAC_GAIN. Each gear below
tracking divides it by four and keeps at least 16 units, which is one LSB of the modulator's 12
fraction bits. The tracking integral step is the tracking step times (ptrim + 1) times DAC_GAIN
divided by 2^13, at least one unit. The prop output follows the decisions in every gear, so the
tracking gear takes over the proportional term without a frequency step.

VDCO is trimmed on each part to the vtrim code that brings it nearest 0.985 V, which lies within
0.97 to 1.00 V at every corner (the ldo bench's trim). The reset code 4 is not that code on every
part. Codes that leave VDCO below 0.97 V are not supported, because the divider stops or miscounts at
the slow corner there.

### 7.2 Calibration from cold

The start-up runs the steps listed in the following table. A count gates the 2 GHz clock into
div16 for N reference cycles after 4 settling cycles with the divider held in reset (8 when the DAC
has moved), waits 2 cycles for the divider to stop, and reads 16 times the fb rises plus q[3:0],
less 16 when q[3] is high, because fb follows q[3]. The wrap counter is clocked by fb and is
captured on ref's falling edge.

| Step | Reference cycles |
|---|---|
| Regulator and bias start, until 64 cycles after vgood, or 192 cycles when vgood does not come (vgood timeout) | 64 after vgood |
| DCO start with boost, then class-C bias | 32 + 32 |
| Coarse binary search with medium 8 and the DAC at 256, counts of 32 | 4 x 39 |
| Medium binary search, counts of 32, 64, 128 and 128 | 380 |
| Nearest code of each bank from its last two counts, one code apart | 2 to 16 each |
| Check count of 128 at DAC 256, then counts of 128 at DAC 384 and 128 | 135 + 2 x 139 |
| 16777 divided by the larger count difference of the two halves, 256 to 384 and 128 to 256, for the preset, and by one count more for DAC_GAIN | 34 |
| Medium code moved by up to three steps so that the target sits nearest the middle of the counts at 128 and 384, then a new check count of 128 at DAC 256 when it moved | 2 to 4, and 139 |
| Integral preset of 256 + (2048 minus check count) x (16777 / count difference) x 500 / 2^16, and DAC_GAIN loaded | 2 |
| Divider restart, held for a cycle and released on ref's rising edge | 3 |
| Acquisition gear, opened by a slew with eight times its proportional step and the integral held until the decisions first change sign (192 cycles at most), then to its settle test, or 384 cycles | |
| Gears 1 and 2 to their settle tests, or 128 cycles each | |
| Gear 3 to its settle test, or 128 cycles, then to the first decision that shows the phase returned over the last 32 cycles, or its 256th cycle | |
| Tracking gear until four 64-cycle windows in a row have both decision signs, an integral spread within the band and exactly 64 fb rises, and their decisions sum to at most 64 either way | 256 at least |

A settle test passes when three 16-cycle windows in a row each hold at least two sign changes of
the decisions and a decision sum within the settle band. The phase has returned when the decision
changes sign now and also changed sign 31 decisions earlier, and the 31 decisions from then to now
sum to at most 5 either way. Gear 3 hands over to the tracking gear only on such a decision, so
that the tracking gear starts with its 32-cycle mean frequency error within half its prop step.
Calibration fails, with STATUS bit 1 and
the logic held, when a bank's nearest code falls outside 0 to 15, when the DAC gain count is not
positive, or when the preset leaves the DAC's range. While locked, a window without exactly 64 fb
rises, an integral code within the rail guard, or a decision imbalance over a block drops lock and
sets STATUS bit 2. The first such loss reruns the band search. A second one sets the calibration
failure when it comes before the relocked loop has held lock for one imbalance block, and counts as
a first one after that. When the acquisition gear does not settle within 384 cycles or the tracking
gear does not lock within 800 cycles, the divider and the acquisition gear are restarted from the
same preset and bands, twice at most, and a third such stall counts as a loss. The lock timeout
starts again at lock and while hold is set. Hold drops lock without setting STATUS bit 2, because
it is a commanded freeze that reruns nothing, and lock is qualified afresh after its release.

The steeper half sets the DAC gain so that the tracking step stays small enough where the
varactor's curve is steepest. Each count may read one count off, so DAC_GAIN takes one count more
than the measured difference, and the tracking step's ratio to the prop step stays at or above its
value with exact counts. The fine curve need not be centred on code 256, so the medium code is
moved until the target lies nearest the middle of the counted fine range. No bank code changes
while lock is asserted, so the fine range alone must follow the DCO's drift with temperature. At
the slow corner it does not cover the whole range. A part calibrated hot at ss and cooled to
-40 C no longer reaches 4.0 GHz within the rail guard, so it loses lock and reruns the band search.

fast is high from the cycle that raises en through the end of the search's last count, and from the
start of every rerun search through its last count. It shorts vref's filter and bypasses the tail
gate's filter, so neither sags into the counts. For a preset start fast ends with the class-C bias.
A stop or a start written during the search returns the search to idle at once.

### 7.3 Write sequences

After rst_n is released, a bench starts from cold and calibrates with one write. In this section
vtrim is the part's trim code of section 7.1.

| Cycle | Address | Data | Effect |
|---|---|---|---|
| 0 | 0 CONTROL | 0x0101 + 1024 x vtrim | start from cold with the part's vtrim and ptrim 1 |

A bench that starts directly in the acquisition gear from presets plays the following writes on
consecutive rising edges of ref_clk. The DAC_GAIN write may be left out when the reset value
suits.

| Cycle | Address | Data | Effect |
|---|---|---|---|
| 0 | 1 PRESET | 16 x medium + coarse | banks show the presets from cycle 1 |
| 1 | 2 INTEGRAL | 128 x integral code | DAC shows the integer part from cycle 2 |
| 2 | 5 DAC_GAIN | 256 x 10^6 / (DAC gain in Hz per LSB at the steepest code) | gains of every gear |
| 3 | 0 CONTROL | 0x0105 + 1024 x vtrim | preset start in gear 0 with the part's vtrim and ptrim 1; add 0x0010 to keep the gear, or gear x 32 for another gear |

Every start that finds en low runs the DCO start of section 7.2, a preset start included, because
a core that was off may not start without boost. With vgood high for two cycles before the CONTROL
write, en, fast and boost are high from the next cycle, and the divider is released on the rising
edge 67 cycles after the write. With en already high it is released on the rising edge three
cycles after the write. The retimed fb rises 8.1 to 8.8 ns after the release over the corners and
crossings (schematic, the div bench's ideal tank and the model bench's div run, build runs at
commit 244d41b, design notes section 31), so its first edge lands up to 0.8 ns after the next rising edge, or up to a 2 GHz period
earlier with the DCO's phase at the release. The filter acts on its first decision one cycle later,
in the slew of section 7.2 when the gear is 0. With vgood low, the regulator start of section 7.2
runs first.

# bracedclock

bracedclock is a 4.0 GHz integer-N bang-bang digital PLL with its own LDO, the general clock
generator of an SoC in IHP SG13G2 1.2 V CMOS. A 125 MHz reference is multiplied by 32 into a
150 fF clock spine. The DCO is a class-C LC oscillator behind its own regulator, and the fine DAC's
reference, the class-C gate bias and the prop levels are all referred to the regulated VDCO, so the
1.2 V supply reaches the tank only through the LDO. Every analog block is a hand-written
transistor-level SPICE subcircuit on the kit's sg13_lv devices, rppd resistors and cap_cmim
capacitors. The loop filter and its delta-sigma modulator are synthesisable SystemVerilog,
co-simulated with the transistors through ngspice's d_cosim and Verilator.

## 1 Block diagram

```
 VDD 1.2 V: bias, ldo, bbpd, div2, div16, outbuf       VDCO 1.0 V: dco_core, coil centre tap, dac

   [bias]--vref-->[ldo]--VDCO-->[dco_core]<------------[coil, pi model, 1.5 nH, Q 10]
     | vb, ibias    ^ en  vgood     | tp/tn
     +--------------|-------------->|---->[outbuf]--------------------------> clk_out, 150 fF
                    |               +---->[div2, CML]--2 GHz-->[div16, TSPC]--+--> fb, 125 MHz
                    |                                                   q[3:0]|
 ref_clk 125 MHz ---+--> [logic: PI filter, delta-sigma, presets] <----------+
                    |     coarse medium prop ptrim dac[7:0] en fast boost gate rst
                    |            | dac[7:0]
                    |            +-->[dac, R-2R + RC]--vfine--> dco_core fine varactor
                    +-->[bbpd, StrongARM + SR + retiming flop] <----------- fb
                              early --> logic
```

## 2 Results

The following table lists the figures measured so far. All come from schematics with junction
areas and estimated wire loads, none from the model or an extracted layout. Figures marked CI
come from the sign-off run of `.ci/run` on commit 867f17f, and the others from `make block` runs
of the named bench on the blocks as committed, each at the corner of its column. Figures of the
specification that are not met or not built yet are listed in `signoff/pending`.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Loop locked (1 = yes) | 1 | 1 | 0 | 1 | CI, bench loop |
| Phase error band in the lock window, ps | 20 | 9.7 | 20.8 | 10.6 | CI, bench loop |
| Static phase offset, fb minus ref, ps | 50 | -22.6 | -30.4 | -15.0 | CI, bench loop |
| DCO cycles per fb period | 32 | 32 | 32 | 32 | CI, bench loop |
| Correction sign (1 = right) | 1 | 1 | 1 | 1 | CI, bench loop |
| DCO shift after a forced late / early edge, kHz | | +1534 / -246 | +1086 / -384 | +1202 / -187 | CI, bench loop |
| Power from 1.2 V in lock, mW | 36 | 9.07 | 7.38 | 10.82 | CI, bench loop |
| DCO lowest frequency, GHz | 3.90 max | 3.555 | 3.427 | 3.709 | CI, bench dco |
| DCO highest frequency, GHz | 4.10 min | 4.430 | 4.290 | 4.586 | CI, bench dco |
| Band overlap, % of a step | 25 min | 43.1 | 44.4 | 41.0 | CI, bench dco |
| Band overlap over five mismatch samples, % | 25 min | 41.6 to 44.8 | | | CI, bench dco |
| Device stress in the core, V | 1.5 max | 1.271 | 1.176 | 1.396 | CI, bench dco |
| Prop step per decision, kHz | 5 to 9 | 6.95 | 5.90 | 6.80 | CI, bench dco |
| Fine span, MHz | | 18.74 | 17.17 | 21.36 | CI, bench dco |
| Fine span in medium steps | 3 min | 3.61 | 3.30 | 4.19 | CI, bench dco |
| Medium unit on / off capacitance, fF | | 4.28 / 1.76 | 4.68 / 1.83 | 3.88 / 1.68 | CI, bench dco |
| Medium unit Q at 4 GHz | | 28.2 | 18.7 | 37.1 | CI, bench dco |
| DCO power from VDCO, mW | | 2.61 | 2.13 | 3.06 | CI, bench dco |
| VDCO under load, V | 0.92 to 1.08 | 1.000 | 0.944 | 1.044 | CI, bench ldo |
| VDCO 1.0 us after enable, V | 0.92 to 1.08 | 1.002 | 0.951 | 1.045 | CI, bench ldo |
| LDO PSRR at 100 kHz / 10 MHz, dB | 40 / 20 | 45.1 / 24.2 | 37.2 / 22.8 | 46.5 / 26.0 | CI, bench ldo |
| LDO PSRR at 10 MHz on 1.14 V, -40 / 125 C, dB | 20 | | | 14.2 / 18.5 | CI, bench ldo |
| DAC filter pole, MHz | 6 to 10 | 7.74 | 6.38 | 9.44 | CI, bench dac |
| DAC DNL, LSB | 0.5 | 0.023 | 0.059 | 0.073 | CI, bench dac |
| Divider ratio at 3.5, 4.0 and 4.7 GHz | 32 | 32 | 32 | 32 | `make block BLOCK=div` |
| BBPD decision threshold, ps | 5 (3 sigma) | -4.88 | -7.31 | -3.32 | `make block BLOCK=bbpd` |
| Output duty cycle, % | 45 to 55 | 51.0 | 51.9 | 51.3 | `make block BLOCK=buf` |
| Output 20-80 % rise, ps | 40 (60 at ss) | 34.6 | 48.6 | 24.8 | `make block BLOCK=buf` |

The loop is *locked* when, over the 16 reference cycles before the forced-edge test, the fb
rising edge stays within 10 ps of its mean offset from the ref rising edge at the BBPD's pins,
that offset is below 50 ps, no cycle slips, and the loop filter's integral code spans at most
4 LSB. At ss the 32 acquisition cycles that the bench runs are too few, and the phase error is
still settling through a 20.8 ps band, so the every-corner lock row is listed as unmet.

## 3 Set-up

The project needs the machine's EDA tools on PATH (ngspice 45, Verilator, Yosys with read_slang)
and the kit under `PDK_ROOT`. Two commands serve:

    make loop CORNER=tt     # the main job: the closed loop on transistors at the typical corner
    make test               # lints and synthesises the logic and runs the measurement tests

`make block BLOCK=dco|ldo|bbpd|dac|div|buf CORNER=tt|ss|ff` runs one block bench, `make
loop-steps` repeats the loop bench at 200 and 400 steps a DCO cycle, `make loop-behav` runs the
behavioural loop around the real logic, and `.ci/run` builds everything and runs the whole
sign-off.

## 4 Sign-off

The project needs the machine's `signoff` command, which judges every row of the specification
over the corners. Its configuration is `signoff/bracedclock.toml`, which includes the locked
limits in `signoff/bracedclock.limits.toml`. Only a run whose last line reads SIGNOFF PASS is
signed off. A run that ends in SIGNOFF OPEN has failed only items listed in `signoff/pending`,
which `.ci/run` prints.

## 5 The closed-loop bench

The loop bench (`bench/loop.py`) takes the specification's two-run form at every corner. It first
fits the DCO and dividers at the corner: three runs of the core alone choose the coarse and
medium codes nearest 4.0 GHz, and four runs of the whole top level with the logic's lines held at
fixed codes give the fine gain, the pushing (through one vtrim step), the prop step and the
divider's latency from reset. The fits are taken on the whole top level because the core with
its loads alone ran 17.6 MHz above it at tt, with a 7 % smaller swing. Every frequency run, the
transistor run included, uses the same fixed step of 5 ps (50 steps a DCO cycle). The XSPICE
bridges would otherwise tighten the transistor run's step control and read the tank with a
different integration error, so that run sets `xtrtol=40`.

The settling run keeps the BBPD, DAC, LDO and bias as transistors and the logic in d_cosim, and
replaces the DCO and dividers by the phase-domain models of `bench/behavioural.spice`. These
integrate the fitted frequency into fb's phase, so no 4 GHz waveform is drawn. The kit buffers that
drive only those models are behavioural in this run. The bench plays its register writes through
an XSPICE d_source: the preset bands, the integral preset, the DAC gain and a start in preset
mode in the acquisition gear. The reference is realigned once fb's first edge is known, so fb
starts 100 ps late. The logic then shifts gear on its own settle tests, and the run ends 8 cycles
after the logic asserts lock, or at 1600 cycles.

The transistor run starts from the settled bands, integral code and phase error with every block
as transistors (`analog/top.spice`), the acquisition gear held. Two runs of ten reference cycles
start from one state. At the fifth realigned edge one sees the reference 20 ps early (a late fb
edge) and the other 20 ps late. A third run of the same state and steps goes through the
real-number model (`model/`), fitted by its own block simulations at the corner.

### 5.1 Lock judgement

The settling run is locked when the four 64-cycle windows that end at the logic's lock assertion
each meet all of the following, and the logic holds lock to the end of the run:

- both BBPD decisions appear (early is sampled 1 ns before each reference edge),
- the integral spread stays within 0.375 LSB, taken over the 16-cycle means of the modulated DAC
  code (the detector's own band of 64/256 LSB plus the means' 1/16 LSB either way),
- exactly 64 fb rising edges fall in the window,
- the logic is in the tracking gear throughout.

### 5.2 Figures

The bench prints the figures in the following table. Each log line names its run, corner and
netlist.

| Figure | Run | Definition |
|---|---|---|
| locked | settling | 1 when the lock judgement of section 5.1 holds |
| logic_lock | settling | 1 when the logic's own lock output is asserted and held |
| divide_ratio | transistor | DCO cycles in each fb period, 32 unless any period differs |
| correction_sign_ok | transistor | 1 when the late run's DCO rises and the early run's falls after the step, and they differ by more than 200 kHz |
| power_mw | transistor | mean power from the 1.2 V supply over the realigned cycles before the step |
| clk_out_duty_pct, clk_out_swing_v | transistor | duty cycle and swing of clk_out on its 150 fF spine |
| model_error_pct | transistor and model | 100 rms(r_model - r_tr) / rms(r_tr), where r(k) is the late run's minus the early run's mean DCO frequency over each of the five cycles from the step |

`make loop-full CORNER=...` runs the whole transistor deck instead from the preset code for 48
acquisition cycles before the step, outside CI. `make loop-steps` repeats the bench at 200 and
400 steps a DCO cycle, and `make loop-behav` runs the fits and the settling run alone.

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and `top.spice`, the IP's top level |
| `rtl/` | loop filter, delta-sigma modulator, logic top and d_cosim wrapper, with the library build |
| `bench/` | block benches, the loop bench, the behavioural loop and the measurement code |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code |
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
| CONTROL | 2 | preset | start from PRESET and INTEGRAL, skipping the DCO start and the band search |
| CONTROL | 3 | hold | freezes the integral, the proportional term, the modulator and the gear and lock timers |
| CONTROL | 4 | gear_fixed | keeps the gear of a preset start without the acquisition slew, and stops the gear and lock timeouts |
| CONTROL | 7:5 | gear | gear of a preset start: 0 acquisition, 1 to 3 intermediate, 4 tracking |
| CONTROL | 9:8 | ptrim | prop step of 0.5, 1, 1.5 or 2 times nominal, with the tracking integral step scaled alike |
| CONTROL | 12:10 | vtrim | VDCO trim, about 1 % a step |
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
| DAC_GAIN | 15:0 | DAC gain | fine codes per MHz with 8 fraction bits; 0x0800 is 125 kHz per LSB, and values below 0x0100 act as 0x0100 |
| LOCK | 7:0 | spread band | largest integral spread in a 64-cycle lock window, in 1/256 LSB |
| LOCK | 11:8 | imbalance limit | largest decision sum over an imbalance block while locked, in sixteenths of the block |
| LOCK | 13:12 | block | imbalance block of 256 times 2 to this power cycles, 2048 at reset |
| LOCK | 15:14 | rail guard | loss of lock within 8 times this many codes of either DAC rail |
| STATUS | 0 | lock | read only |
| STATUS | 1 | calibration failure | sticky, cleared by the next start |
| STATUS | 2 | lock lost | sticky, set when a loss of lock or a third stall reruns the search, cleared by writing 1 |
| STATUS | 3 | vgood timeout | sticky, cleared by writing 1 |
| STATUS | 6:4 | gear | read only, 7 out of a gear |
| STATUS | 15:7 | integral code | read only |

Every step of the loop filter is computed from DAC_GAIN, in units of 2^-16 of a DAC code. The
acquisition proportional step is the product of the acquisition step and DAC_GAIN. Each gear below
tracking divides it by four and keeps at least 16 units, which is one LSB of the modulator's 12
fraction bits. The tracking integral step is the tracking step times (ptrim + 1) times DAC_GAIN
divided by 2^13, at least one unit. The prop output follows the decisions in every gear, so the
tracking gear takes over the proportional term without a frequency step.

### 7.2 Calibration from cold

The start-up runs the steps listed in the following table. A count gates the 2 GHz clock into
div16 for N reference cycles after 4 settling cycles with the divider held in reset (8 when the DAC
has moved), waits 2 cycles for the divider to stop, and reads 16 times the fb rises plus q[3:0],
less 16 when q[3] is high, because fb follows q[3]. The wrap counter is clocked by fb and is
captured on ref's falling edge.

| Step | Reference cycles |
|---|---|
| Regulator and bias start with fast high, until 64 cycles after vgood, or 192 cycles when vgood does not come (vgood timeout) | 64 after vgood |
| DCO start with boost, then class-C bias | 32 + 32 |
| Coarse binary search with medium 8 and the DAC at 256, counts of 32 | 4 x 39 |
| Medium binary search, counts of 32, 64, 128 and 128 | 380 |
| Nearest code of each bank from its last two counts, one code apart | 2 to 16 each |
| Check count of 128 at DAC 256, then counts of 128 at DAC 384 and 128 | 135 + 2 x 139 |
| DAC gain of 16777 divided by the larger count difference of the two halves, 256 to 384 and 128 to 256, loaded into DAC_GAIN | 17 |
| Medium code moved by up to three steps so that the target sits nearest the middle of the counts at 128 and 384, then a new check count of 128 at DAC 256 when it moved | 2 to 4, and 139 |
| Integral preset of 256 + (2048 minus check count) x DAC_GAIN x 500 / 2^16 | 2 |
| Divider restart, released on ref's falling edge | 2 |
| Acquisition gear, opened by a slew with eight times its proportional step and the integral held until the decisions first change sign (192 cycles at most), then to its settle test, or 384 cycles | |
| Gears 1 to 3 to their settle tests, or 128 cycles each | |
| Tracking gear until four 64-cycle windows in a row have both decision signs, an integral spread within the band and exactly 64 fb rises | 256 at least |

A settle test passes when three 16-cycle windows in a row each hold at least two sign changes of
the decisions and a decision sum within the settle band. Calibration fails, with STATUS bit 1 and
the logic held, when a bank's nearest code falls outside 0 to 15, when the DAC gain count is not
positive, or when the preset leaves the DAC's range. While locked, a window without exactly 64 fb
rises, an integral code within the rail guard, or a decision imbalance over a block drops lock and
sets STATUS bit 2. The first such loss reruns the band search, and a second one sets the
calibration failure. When the acquisition gear does not settle within 384 cycles or the tracking
gear does not lock within 800 cycles, the divider and the acquisition gear are restarted from the
same preset and bands, twice at most, and a third such stall counts as a loss. The steeper half
sets the DAC gain so that the tracking step stays small enough where the varactor's curve is
steepest. The fine curve need not be centred on code 256, so the medium code is moved until the
target lies nearest the middle of the counted fine range, which leaves the DAC room for the
temperature drift on both sides. No bank code changes while lock is asserted.

### 7.3 Write sequences

After rst_n is released, a bench starts from cold and calibrates with one write.

| Cycle | Address | Data | Effect |
|---|---|---|---|
| 0 | 0 CONTROL | 0x1101 | start from cold with vtrim 4 and ptrim 1 |

A bench that starts directly in the acquisition gear from presets plays the following writes on
consecutive rising edges of ref_clk. The DAC_GAIN write may be left out when the reset value
suits.

| Cycle | Address | Data | Effect |
|---|---|---|---|
| 0 | 1 PRESET | 16 x medium + coarse | banks show the presets from cycle 1 |
| 1 | 2 INTEGRAL | 128 x integral code | DAC shows the integer part from cycle 2 |
| 2 | 5 DAC_GAIN | 256 x 10^6 / (DAC gain in Hz per LSB at the steepest code) | gains of every gear |
| 3 | 0 CONTROL | 0x1105 | preset start in gear 0 with vtrim 4 and ptrim 1; add 0x0010 to keep the gear, or gear x 32 for another gear |

With vgood high for two cycles before the CONTROL write, en is high from the next cycle, the
divider is released on the falling edge two cycles after the write, fb's first edge comes with the
rising edge three cycles after it, and the filter acts on its first decision one cycle later, in
the slew of section 7.2 when the gear is 0. With vgood low, the regulator start of section 7.2
runs first.

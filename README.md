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

The loop bench (`bench/loop.py`) first finds the preset band by short runs of the DCO core and
coil at the corner's vdco, then runs the whole transistor deck with the filter held to correct
the medium code and to place the feedback edge. From that state two runs start in the acquisition
gear with fb 20 ps late. Both settle for 32 reference cycles, after which one sees a forced late
fb edge and the other a forced early one (20 ps). The correction is right when the late run's DCO
rises, the early run's falls, and the two differ by more than 200 kHz. Every run uses the same fixed maximum time step
of 5 ps (50 steps a DCO cycle), and the log names the corner and netlist of each figure.

Each logic output leaves d_cosim through an XSPICE bridge with 20 ps edges and drives its block
through the kit's sg13g2_buf_1. The reference enters through the kit's sg13g2_inv_1. d_cosim drives
its outputs only after its first event, so the bench holds each bridged line at its preset level
through the operating point with an XSPICE latch that opens at 0.1 ns, and starts the tank with a
1 mA, 100 ps differential kick.

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and `top.spice`, the IP's top level |
| `rtl/` | loop filter, delta-sigma modulator, logic top and d_cosim wrapper, with the library build |
| `bench/` | block benches, the loop bench, the behavioural loop and the measurement code |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code |
| `doc/` | design notes and the design review |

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

The following table lists every figure measured so far. All come from schematics with junction
areas and estimated wire loads, none from the model or an extracted layout. "Run" names the
command that made the figure; `make block` runs `signoff sim` on one bench at one corner.
Figures of the specification that are not met or not built yet are in `signoff/pending`.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Loop locked (1 = yes) | 1 | LOOP_LOCKED | not run | not run | `make loop CORNER=tt` |
| Divide ratio, DCO cycles per fb period | 32 | LOOP_RATIO | not run | not run | `make loop CORNER=tt` |
| Correction sign (1 = right) | 1 | LOOP_SIGN | not run | not run | `make loop CORNER=tt` |
| Power from 1.2 V in lock, mW | 36 max | LOOP_POWER | not run | not run | `make loop CORNER=tt` |
| DCO lowest frequency, GHz | 3.90 max | 3.559 | 3.432 | 3.714 | `make block BLOCK=dco` |
| DCO highest frequency, GHz | 4.10 min | 4.437 | 4.297 | 4.595 | `make block BLOCK=dco` |
| Band overlap, % of a step | 25 min | 43.1 | 44.3 | 41.1 | `make block BLOCK=dco` |
| Device stress in the core, V | 1.5 max | 1.272 | 1.176 | 1.395 | `make block BLOCK=dco` |
| Prop step per decision, kHz | about 7 | 6.94 | 5.91 | 6.80 | `make block BLOCK=dco` |
| Fine span, MHz | 3 medium steps | 18.86 | 17.29 | 21.41 | `make block BLOCK=dco` |
| Medium step, MHz | | 5.21 | 5.21 | 5.12 | `make block BLOCK=dco` |
| VDCO under load, V | 0.92 to 1.08 | 1.000 | 0.944 | 1.044 | `make block BLOCK=ldo` |
| VDCO 1.0 us after enable, V | 0.92 to 1.08 | 1.002 | 0.951 | 1.045 | `make block BLOCK=ldo` |
| LDO PSRR at 10 MHz, dB | 20 min | 24.2 | 22.8 | 26.0 | `make block BLOCK=ldo` |
| DAC filter pole, MHz | 6 to 10 | 7.74 | 6.38 | 9.44 | `make block BLOCK=dac` |
| Divider ratio at 3.5, 4.0 and 4.7 GHz | 32 | 32 | 32 | 32 | `make block BLOCK=div` |
| BBPD threshold, ps | 5 (3 sigma) | -4.88 | -7.31 | -3.32 | `make block BLOCK=bbpd` |
| Output duty cycle, % | 45 to 55 | 51.0 | 51.9 | 51.3 | `make block BLOCK=buf` |
| Output 20-80 % rise, ps | 40 (60 at ss) | 34.6 | 48.6 | 24.8 | `make block BLOCK=buf` |

The DCO figures were measured with 20 fF on each tank side, before the bench's load was raised
to the 28 fF that div2, outbuf and their wires present. The sign-off run repeats them.

The loop is *locked* when, over the 16 reference cycles before the forced-edge test, every fb
rising edge lies within 20 ps of its ref rising edge at the BBPD's pins and the integral code of
the loop filter spans at most 4 LSB.

## 3 Set-up

The project needs the machine's EDA tools on PATH (ngspice 45, Verilator, Yosys with read_slang)
and the kit under `PDK_ROOT`. Two commands serve:

    make loop CORNER=tt     # the main job: the closed loop on transistors at the typical corner
    make test               # lints and synthesises the logic and runs the measurement tests

`make block BLOCK=dco|ldo|bbpd|dac|div|buf CORNER=tt|ss|ff` runs one block bench, `make
loop-steps` repeats the loop bench at 200 and 400 steps a DCO cycle, and `.ci/run` builds
everything and runs the whole sign-off.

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
gear with fb 40 ps late. Both settle for 40 reference cycles, after which one sees a forced late
fb edge and the other a forced early one (20 ps). Every run uses the same fixed maximum time step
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

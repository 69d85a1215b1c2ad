* ============================================================================
* behavioural.spice : bench models of the DAC, DCO, divider and BBPD
* ============================================================================

* ----------------------------------------------------------------------------
* dac_behav : 8-bit DAC referred to VDCO, single-pole output
* ----------------------------------------------------------------------------
.subckt dac_behav VDCO VSS d7 d6 d5 d4 d3 d2 d1 d0 vfine
+ vdd=1.2 rout=1k fpole=7meg vpreset=0.5 tpreset=0
* The output holds vpreset until tpreset, so that the filter starts charged to
* the preset code that the logic loads in its first clocked reset cycle.
Bsum  vraw VSS V = time < {tpreset} ? {vpreset} : V(VDCO,VSS) / 256 / {vdd} * (
+       128 * V(d7,VSS) + 64 * V(d6,VSS) + 32 * V(d5,VSS) + 16 * V(d4,VSS)
+     +   8 * V(d3,VSS) +  4 * V(d2,VSS) +  2 * V(d1,VSS) +      V(d0,VSS))

* output filter
Rout  vraw  vfine {rout}
Cout  vfine VSS   {1 / (6.2832 * fpole * rout)}

* switch gate loads
Cd7   d7 VSS 2f
Cd6   d6 VSS 2f
Cd5   d5 VSS 2f
Cd4   d4 VSS 2f
Cd3   d3 VSS 2f
Cd2   d2 VSS 2f
Cd1   d1 VSS 2f
Cd0   d0 VSS 2f
.ends

* ----------------------------------------------------------------------------
* dco_behav : DCO as an integrated phase deviation
* ----------------------------------------------------------------------------
* The phase is kept as its deviation from fnom in cycles, so that it stays
* small and keeps its precision over a long run. kdac gives 60 kHz a DAC LSB
* at VDCO 1.0 V and kprop 7 kHz a decision at ptrim 01.
.subckt dco_behav tp tn VDCO VSS vfine prop ptrim1 ptrim0
+ vdd=1.2 fnom=4g f0=4g kdac=15.36meg vfine0=0.5 kprop=7k theta0=0 swing=0.4
* deviation from fnom in MHz
Bdev  dev VSS V = ({f0} - {fnom} + {kdac} * (V(vfine,VSS) - {vfine0})
+     + {kprop} * (2 * V(prop,VSS) / {vdd} - 1)
+     * (1 + 2 * V(ptrim1,VSS) / {vdd} + V(ptrim0,VSS) / {vdd}) / 2) * 1e-6

* phase deviation in cycles
Aint  dev theta integ
.model integ int (in_offset=0 gain=1e6 out_lower_limit=-1e6 out_upper_limit=1e6
+                 limit_range=1e-3 out_ic={theta0})

* tank voltages
Btp   tp VSS V = V(VDCO,VSS) + {swing} * sin(6.283185307179586 * ({fnom} * time + V(theta,VSS)))
Btn   tn VSS V = V(VDCO,VSS) - {swing} * sin(6.283185307179586 * ({fnom} * time + V(theta,VSS)))

* control gate loads
Cprop prop   VSS 2f
Cpt1  ptrim1 VSS 2f
Cpt0  ptrim0 VSS 2f
.ends

* ----------------------------------------------------------------------------
* div32_behav : divide-by-32 of the tank to fb
* ----------------------------------------------------------------------------
.subckt div32_behav VDD VSS tp tn fb vdd=1.2 count0=0
Aclk  [%vd(tp tn)] [ck] tank_to_d
.model tank_to_d adc_bridge (in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

Adiv  ck fbd divide
.model divide d_fdiv (div_factor=32 high_cycles=16 i_count={count0}
+                     rise_delay=1p fall_delay=1p)

Afb   [fbd] [fb] d_to_fb
.model d_to_fb dac_bridge (out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends

* ----------------------------------------------------------------------------
* bbpd_behav : race integrator sampled after ref rise, retimed on ref fall
* ----------------------------------------------------------------------------
* A flop fed straight from bridges would see fb and ref only on the 5 ps time
* grid and call every tie early. The edges are compared instead by the area
* between them, which the solver integrates closely on smooth edges, so the
* sign of race is the order of the two edges to well under 1 ps. Both are
* squashed smoothly to their middle first, so that the slow tails of the kit
* inverter's edge do not move the comparison off the 50 % crossings.
.subckt bbpd_behav VDD VSS ref fb early vdd=1.2 tresolve=1n
* 1 mV a ps of lead, cleared while both are low
Brace VSS race I = 1u / 0.6 * 0.3 * (tanh((V(fb,VSS) - 0.5 * {vdd}) / 0.2)
+                                   - tanh((V(ref,VSS) - 0.5 * {vdd}) / 0.2))
+     - V(race,VSS) / 100k / (1 + exp((V(fb,VSS) - 0.2 * {vdd}) / 0.02))
+                          / (1 + exp((V(ref,VSS) - 0.2 * {vdd}) / 0.02))
Crace race VSS 1f
* DC path for the operating point
Rrace race VSS 1g

Aref  [ref] [refd] ref_to_d
.model ref_to_d adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Alead [race] [leadd] race_to_d
.model race_to_d adc_bridge (in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

* latch resolution time, then the sample and the retiming flop
Adel  refd refdel resolve
.model resolve d_buffer (rise_delay={tresolve} fall_delay={tresolve})
Ainv  refd refbd refinv
.model refinv d_inverter (rise_delay=1p fall_delay=1p)

Asamp leadd   refdel NULL NULL sampled NULL sampler
Aret  sampled refbd  NULL NULL earlyd  NULL sampler
.model sampler d_dff (clk_delay=10p set_delay=10p reset_delay=10p
+                     rise_delay=1p fall_delay=1p ic=0)

Aout  [earlyd] [early] d_to_early
.model d_to_early dac_bridge (out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* input loads
Cref  ref VSS 3f
Cfb   fb  VSS 3f
.ends

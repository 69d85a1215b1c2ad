* ============================================================================
* behavioural.spice : phase-domain DCO, dividers and bench DAC and BBPD
* ============================================================================

* The first five subcircuits stand in for the transistor leaves of the same
* names without the suffix, with the same ports, in a copy of analog/top.spice. They
* draw no 4 GHz waveform. The tank pair carries the DCO's frequency offset
* from fnom instead, V(tp,tn) in MHz, and div16 integrates it into the
* feedback phase. Their parameters are global, set by the deck:
*
*   fnom          DCO frequency that puts fb at f_ref, Hz
*   dco_f0        DCO frequency at dco_v0, dco_vdco0, prop 0 and ptrim 01, Hz
*   dco_v0        vfine of the fit's centre, V
*   dco_k1        fine gain at dco_v0, Hz/V
*   dco_k2        fine curvature, Hz/V^2
*   dco_kvdco     pushing at a fixed vfine, Hz/V
*   dco_vdco0     VDCO of the fit, V
*   dco_kprop     step between the prop states at ptrim 01, Hz
*   dco_idd       current from VDCO at dco_vdco0, A
*   div_latency   reset release to the first fb rising edge, s
*   vdd           logic supply, V

* ----------------------------------------------------------------------------
* dco_core_phase : fitted frequency offset on the tank pair
* ----------------------------------------------------------------------------
.subckt dco_core_phase tp tn VDCO VSS vb ibias vfine prop ptrim1 ptrim0
+ coarse3 coarse2 coarse1 coarse0 medium3 medium2 medium1 medium0 fast
* offset from fnom in MHz, ptrim scales prop by 0.5, 1, 1.5 or 2
Bdev  dev VSS V = ({dco_f0} - {fnom}
+     + {dco_k1} * (V(vfine,VSS) - {dco_v0})
+     + {dco_k2} * (V(vfine,VSS) - {dco_v0}) * (V(vfine,VSS) - {dco_v0})
+     + {dco_kvdco} * (V(VDCO,VSS) - {dco_vdco0})
+     + {dco_kprop} * V(prop,VSS) / {vdd}
+     * (1 + V(ptrim0,VSS) / {vdd} + 2 * V(ptrim1,VSS) / {vdd}) / 2) * 1e-6
Btp   tp VSS V =  0.5 * V(dev,VSS)
Btn   tn VSS V = -0.5 * V(dev,VSS)

* supply current of the core, resistive about the fit
Bidd  VDCO VSS I = {dco_idd} * V(VDCO,VSS) / {dco_vdco0}

* tail mirror's diode on ibias, as in the core
XMD   ibias ibias VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1

* fine varactor and control gate loads
Cvf   vfine VSS 30f
Cvb   vb    VSS 5f
Cprop prop  VSS 2f
Cpt1  ptrim1 VSS 40f
Cpt0  ptrim0 VSS 40f
Cc3   coarse3 VSS 8f
Cc2   coarse2 VSS 4f
Cc1   coarse1 VSS 2f
Cc0   coarse0 VSS 1f
Cm3   medium3 VSS 8f
Cm2   medium2 VSS 4f
Cm1   medium1 VSS 2f
Cm0   medium0 VSS 1f
.ends dco_core_phase

* ----------------------------------------------------------------------------
* coil_phase : nothing to model in the phase domain
* ----------------------------------------------------------------------------
.subckt coil_phase tp tn ct
Rpair tp tn 1g
.ends coil_phase

* ----------------------------------------------------------------------------
* div2_phase : halves the frequency offset
* ----------------------------------------------------------------------------
.subckt div2_phase VDD VDDC VSS tp tn ck ckb
Bck   ck  VSS V =  0.5 * V(tp,tn)
Bckb  ckb VSS V = -0.5 * V(tp,tn)
.ends div2_phase

* ----------------------------------------------------------------------------
* div16_phase : feedback phase integrated from the 2 GHz clock's offset
* ----------------------------------------------------------------------------
* The phase in fb cycles is the voltage on Cphase, which the reset switch
* clears with a 10 ps time constant. The first rising edge comes at the
* fitted latency after the release, and fb is held low until the phase has
* passed the falling half of the cycle before it, so the release gives no
* runt pulse. q[3:0] only matter to the band search, which reads them while
* the divider is gated, and they are held low here.
.subckt div16_phase VDDC VSS ck ckb rst gate q3 q2 q1 q0 fb
Brun  run VSS V = 0.25 * (1 - tanh((V(rst,VSS) - 0.5 * {vdd}) / 0.05))
+                      * (1 + tanh((V(gate,VSS) - 0.5 * {vdd}) / 0.05))
Gacc  VSS phase cur = V(run,VSS) * (0.5 * {fnom} + 1e6 * V(ck,VSS)) / 16 * 1n
Cphase phase VSS 1n
Sclear phase VSS rst VSS clear
.model clear sw (vt={0.5 * vdd} vh=0 ron=0.01 roff=1e15)

* The shape's edge takes about 140 ps, so that the solver's step control
* follows it through the kit buffer, which gives the edge its real slope.
Bshape fbi VSS V = 0.5 * {vdd} * (1 + tanh(20 * sin(6.283185307179586
+     * (V(phase,VSS) - {div_latency} * {fnom} / 32))))
+     * 0.5 * (1 + tanh(40 * (V(phase,VSS) - {div_latency} * {fnom} / 32 + 0.4)))
Xout  fb fbi VDDC VSS sg13g2_buf_1

Rq3   q3 VSS 1k
Rq2   q2 VSS 1k
Rq1   q1 VSS 1k
Rq0   q0 VSS 1k
Cck   ck  VSS 5f
Cckb  ckb VSS 5f

* The clock rail's regulator sees the clock path's mean current, div2's latches
* and converter and div16, 1.49 mA at tt, because a lightly loaded rail rings on
* its load steps.
Rvddc VDDC VSS 665
.ends div16_phase

* ----------------------------------------------------------------------------
* outbuf_phase : clk_out held low, the settling run reports nothing from it
* ----------------------------------------------------------------------------
.subckt outbuf_phase VDD VDDC VSS tp tn out
Rout  out VSS 1k
* the buffer's running current on its own rail, 4.8 mA at tt, 4.1 at ss and
* 5.4 at ff, as its CMOS chain draws it at 4 GHz
Rvddc VDDC VSS 206
.ends outbuf_phase

* ----------------------------------------------------------------------------
* phase_buf : control buffer in front of the phase-domain blocks
* ----------------------------------------------------------------------------
* The settling run puts this in place of the kit buffers that drive only the
* DCO and dividers above, because those buffers take a third of its time.
.subckt phase_buf X A VDD VSS
Bx    X VSS V = V(VDD,VSS) * 0.5 * (1 + tanh((V(A,VSS) - 0.5 * V(VDD,VSS)) / 0.03))
.ends phase_buf

* ============================================================================
* bias.spice : beta multiplier, vref, DCO gate bias and ibias
* ============================================================================
.subckt bias VDD VDCO VSS en fast boost vref vb ibias

* ----------------------------------------------------------------------------
* Beta multiplier, 21 uA a branch
* ----------------------------------------------------------------------------
* weak inversion, so that I0 R is PTAT and process-free
XM1 gate_n gate_n VSS VSS sg13_lv_nmos w=20u l=2u ng=2
+ ad=3.8p as=6.8p pd=20.76u ps=41.44u
* 8 times XM1
XM2 cascode gate_n degen VSS sg13_lv_nmos w=160u l=2u ng=16
+ ad=30.4p as=33.4p pd=166.08u ps=186.48u
* cascode on vbe, holds XM2 against VDD
XM3 gate_p vbe cascode VSS sg13_lv_nmos w=16u l=0.5u
+ ad=5.44p as=5.44p pd=32.68u ps=32.68u
* sets I0
XR1 degen VSS VSS rppd w=1u l=18u
* low Vsg, headroom at 1.14 V
XM4 gate_p gate_p VDD VDD sg13_lv_pmos w=16u l=2u
+ ad=5.44p as=5.44p pd=32.68u ps=32.68u
XM5 gate_n gate_p VDD VDD sg13_lv_pmos w=16u l=2u
+ ad=5.44p as=5.44p pd=32.68u ps=32.68u

* Start-up and power-down
* weak pull-up from en, 0.5 uA
XM6 kick VSS en VDD sg13_lv_pmos w=0.3u l=20u
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
* wide, so that kick stays low at 0.3 V on gate_n
XM7 kick gate_n VSS VSS sg13_lv_nmos w=10u l=0.5u
+ ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM8 gate_p kick VSS VSS sg13_lv_nmos w=0.5u l=0.5u
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM9 gate_p en VDD VDD sg13_lv_pmos w=1u l=0.13u
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----------------------------------------------------------------------------
* Reference, a divided Vbe plus a PTAT share
* ----------------------------------------------------------------------------
* 4 I0, so that the divider settles within 0.3 us
XM10 vbe gate_p VDD VDD sg13_lv_pmos w=64u l=2u ng=8
+ ad=12.16p as=14.56p pd=67.04u ps=83.6u
XQ1 VSS VSS vbe pnpMPA a=16p p=32u
* divides Vbe by 2.1
XR2 vbe ref_top VSS rppd w=0.5u l=42.5u
XR3 ref_top VSS VSS rppd w=0.5u l=50u
* PTAT current that cancels the Vbe slope
XM11 ref_top gate_p VDD VDD sg13_lv_pmos w=8u l=2u
+ ad=2.72p as=2.72p pd=16.68u ps=16.68u

* Filter, shorted while fast is high
* 1 Mohm, pole at 16 kHz with XC1
XR4 ref_top vref VSS rppd w=0.5u l=1923u
* 10 pF, no gate leakage to drop across XR4
XC1 vref VSS cap_cmim w=82u l=82u
* a few kohm, for a 0.1 us precharge
XM12 ref_top fast vref VSS sg13_lv_nmos w=10u l=0.13u
+ ad=3.4p as=3.4p pd=20.68u ps=20.68u

* ----------------------------------------------------------------------------
* Class-C gate bias off VDCO
* ----------------------------------------------------------------------------
* 0.65 VDCO, or 0.80 VDCO with XR6 shorted: the class-C pair needs its
* gate near 0.8 V at the current peaks with the tail above triode
XR5 VDCO vb_tap VSS rppd w=0.5u l=62u
XR6 vb_tap vb VSS rppd w=0.5u l=72u
XR7 vb VSS VSS rppd w=0.5u l=250u
XM13 vb_tap boost vb VSS sg13_lv_nmos w=1u l=0.13u
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 4 pF, pole near 1 MHz against the divider
XM14 VSS vb VSS VSS sg13_lv_nmos w=20u l=20u
+ ad=6.8p as=6.8p pd=40.68u ps=40.68u

* ----------------------------------------------------------------------------
* ibias, 20 uA out of VDCO
* ----------------------------------------------------------------------------
* copy of XM1
XM15 mirror gate_n VSS VSS sg13_lv_nmos w=20u l=2u ng=2
+ ad=3.8p as=6.8p pd=20.76u ps=41.44u
XM16 mirror mirror VDCO VDCO sg13_lv_pmos w=8u l=2u
+ ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM17 ibias mirror VDCO VDCO sg13_lv_pmos w=8u l=2u
+ ad=2.72p as=2.72p pd=16.68u ps=16.68u

* Wire loads
Cw_gate_p  gate_p  VSS 3fF
Cw_gate_n  gate_n  VSS 3fF
Cw_vbe     vbe     VSS 3fF
Cw_vref    vref    VSS 5fF
Cw_vb      vb      VSS 5fF
Cw_ibias   ibias   VSS 10fF
Cw_mirror  mirror  VSS 2fF
.ends bias

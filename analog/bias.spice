* ============================================================================
* bias.spice : beta multiplier, vref, DCO gate bias and ibias
* ============================================================================
.subckt bias VDD VDCO VSS en fast boost vtrim2 vtrim1 vtrim0 vref vb ibias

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
* vbe share 0.48, PTAT share from XM11 flattens vref over temperature
XR2 vbe ref_top VSS rppd w=0.5u l=42.5u
XR3 ref_top trim_1 VSS rppd w=0.5u l=36u
* 0.75 I0, sized for a flat vref from -40 to 125 C
XM11 ref_top gate_p VDD VDD sg13_lv_pmos w=12u l=2u
+ ad=4.08p as=4.08p pd=24.68u ps=24.68u

* Trim string, 1 % of vref a step
* The trim scales the whole of XR3, so the PTAT and Vbe shares keep their
* ratio and the temperature coefficient holds at every code. A segment is
* shorted while its bit is low, so a higher code gives a higher vref.
XRT0 trim_1 trim_2 VSS rppd w=2u l=3u
XRT1 trim_2 trim_3 VSS rppd w=2u l=3u
XRT2 trim_3 trim_4 VSS rppd w=2u l=3u
XRT3 trim_4 trim_5 VSS rppd w=2u l=3u
XRT4 trim_5 trim_6 VSS rppd w=2u l=3u
XRT5 trim_6 trim_7 VSS rppd w=2u l=3u
XRT6 trim_7 VSS    VSS rppd w=2u l=3u
* 17 ohm against a 0.4 kohm step, sources within 50 mV of VSS
XMT0 trim_1 trim0_n trim_2 VSS sg13_lv_nmos w=40u l=0.13u ng=8
+ ad=6.8p as=8.16p pd=43.4u ps=49.36u
XMT1 trim_2 trim1_n trim_4 VSS sg13_lv_nmos w=40u l=0.13u ng=8
+ ad=6.8p as=8.16p pd=43.4u ps=49.36u
XMT2 trim_4 trim2_n VSS    VSS sg13_lv_nmos w=40u l=0.13u ng=8
+ ad=6.8p as=8.16p pd=43.4u ps=49.36u

* Trim bit inverters
XMI0n trim0_n vtrim0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMI0p trim0_n vtrim0 VDD VDD sg13_lv_pmos w=1u l=0.13u
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMI1n trim1_n vtrim1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMI1p trim1_n vtrim1 VDD VDD sg13_lv_pmos w=1u l=0.13u
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMI2n trim2_n vtrim2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMI2p trim2_n vtrim2 VDD VDD sg13_lv_pmos w=1u l=0.13u
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Filter, shorted while fast is high
* 1 Mohm, pole at 16 kHz with XC1
XR4 ref_top vref VSS rppd w=0.5u l=1923u
* 10 pF, no gate leakage to drop across XR4
XC1 vref VSS cap_cmim w=82u l=82u
* Precharge switch, a transmission gate at 0.55 V. The PMOS well sits on
* ref_top, so that it has no body effect. 1.2 kohm at ss and -40 C.
XM12 ref_top fast vref VSS sg13_lv_nmos w=10u l=0.13u ng=2
+ ad=1.7p as=2.04p pd=11.7u ps=13.36u
XM18 ref_top fast_n vref ref_top sg13_lv_pmos w=10u l=0.13u ng=2
+ ad=1.7p as=2.04p pd=11.7u ps=13.36u
XM19 fast_n fast VSS VSS sg13_lv_nmos w=0.5u l=0.13u
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM20 fast_n fast VDD VDD sg13_lv_pmos w=1u l=0.13u
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----------------------------------------------------------------------------
* Class-C gate bias off VDCO
* ----------------------------------------------------------------------------
* 0.65 VDCO, or 0.80 VDCO with XR6 shorted: the class-C pair needs its
* gate near 0.8 V at the current peaks with the tail above triode
XR5 VDCO vb_tap VSS rppd w=0.5u l=62u
XR6 vb_tap vb VSS rppd w=0.5u l=72u
XR7 vb VSS VSS rppd w=0.5u l=250u
* Boost switch, a PMOS with 0.8 VDCO of gate drive from an inverter on VDCO.
* 1.1 kohm at ss and -40 C against the 36 kohm of XR6.
XM13 vb_tap boost_n vb VDCO sg13_lv_pmos w=8u l=0.13u ng=2
+ ad=1.36p as=2.72p pd=9.36u ps=18.72u
XM21 boost_n boost VSS VSS sg13_lv_nmos w=0.5u l=0.13u
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM22 boost_n boost VDCO VDCO sg13_lv_pmos w=1u l=0.13u
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 4 pF, pole near 1 MHz against the divider
XM14 VSS vb VSS VSS sg13_lv_nmos w=20u l=20u
+ ad=6.8p as=6.8p pd=40.68u ps=40.68u

* ----------------------------------------------------------------------------
* ibias, 130 uA out of VDCO
* ----------------------------------------------------------------------------
* copy of XM1
XM15 mirror gate_n VSS VSS sg13_lv_nmos w=20u l=2u ng=2
+ ad=3.8p as=6.8p pd=20.76u ps=41.44u
XM16 mirror mirror VDCO VDCO sg13_lv_pmos w=8u l=2u
+ ad=2.72p as=2.72p pd=16.68u ps=16.68u
* 6.5 times XM16 into the core's diode of two tail fingers, 2.7 mA of
* tail at tt
XM17 ibias mirror VDCO VDCO sg13_lv_pmos w=52u l=2u ng=4
+ ad=9.88p as=14.3p pd=53.04u ps=80.24u

* Wire loads
Cw_gate_p  gate_p  VSS 3fF
Cw_gate_n  gate_n  VSS 3fF
Cw_vbe     vbe     VSS 3fF
Cw_vref    vref    VSS 5fF
Cw_vb      vb      VSS 5fF
Cw_ibias   ibias   VSS 10fF
Cw_mirror  mirror  VSS 2fF
Cw_fast_n  fast_n  VSS 2fF
Cw_boost_n boost_n VSS 2fF
Cw_ref_top ref_top VSS 5fF
.ends bias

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
* Tail reference, vref across an rppd
* ----------------------------------------------------------------------------
* rppd moves by 170 ppm/K, so the current through XR5 is flat over
* temperature and follows the resistor's process spread of 10 %

* Amplifier, 8 uA from the beta multiplier
XM15 amp_tail gate_n VSS VSS sg13_lv_nmos w=8u l=2u
+ ad=2.72p as=2.72p pd=16.68u ps=16.68u
* weak inversion, 16 um2 on vref leaks little across its filter
XM23 amp_mirror ref_sense amp_tail VSS sg13_lv_nmos w=8u l=2u
+ ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM24 ref_gate vref amp_tail VSS sg13_lv_nmos w=8u l=2u
+ ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM25 amp_mirror amp_mirror VDD VDD sg13_lv_pmos w=16u l=2u ng=2
+ ad=3.04p as=5.44p pd=17.52u ps=34.88u
XM26 ref_gate amp_mirror VDD VDD sg13_lv_pmos w=16u l=2u ng=2
+ ad=3.04p as=5.44p pd=17.52u ps=34.88u
* dominant pole, held to the mirror's source
XC2 ref_gate VDCO cap_cmim w=20u l=20u
* holds the mirror off while en is low
XM27 ref_gate en VDCO VDCO sg13_lv_pmos w=1u l=0.13u
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* 20 uA at vref
XM16 ref_sense ref_gate VDCO VDCO sg13_lv_pmos w=16u l=1u ng=2
+ ad=3.04p as=5.44p pd=17.52u ps=34.88u
XR5 ref_sense VSS VSS rppd w=0.5u l=52.65u

* Process-sensing share
* On one tail current the core swings about 1.5 times as much in its lowest
* band at ff and -40 C as at ss and 125 C, because its switches and pair
* follow the mobility. The tail therefore takes a copy of XM16's current
* less that of an NMOS held at vref, which carries about 0.7 of its tt
* current at ss and 1.5 times it at ff. ibias is 149 uA at ss and 118 uA at
* ff against 147 uA at tt.
* 20 uA, a copy of XM16
XM40 share ref_gate VDCO VDCO sg13_lv_pmos w=16u l=1u ng=2
+ ad=3.04p as=5.44p pd=17.52u ps=34.88u
* 9 uA at tt, narrow and 1 um long to draw little current at vref
XM42 share vref VSS VSS sg13_lv_nmos w=0.69u l=1u
+ ad=0.235p as=0.235p pd=2.06u ps=2.06u
* 11 uA difference, turned onto VDCO
XM41 share share VSS VSS sg13_lv_nmos w=4u l=2u
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM43 tail_ref share VSS VSS sg13_lv_nmos w=4u l=2u
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM44 tail_ref tail_ref VDCO VDCO sg13_lv_pmos w=7.8u l=1u
+ ad=2.65p as=2.65p pd=16.28u ps=16.28u
* holds the tail's mirror off while en is low
XM45 tail_ref en VDCO VDCO sg13_lv_pmos w=1u l=0.13u
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 13.3 times XM44 into the core's diode of two tail fingers, 147 uA and
* 3.2 mA of tail at tt
XM17 ibias tail_ref VDCO VDCO sg13_lv_pmos w=104u l=1u ng=8
+ ad=19.76p as=22.88p pd=108.8u ps=128.4u

* ----------------------------------------------------------------------------
* Class-C gate bias from a replica of one pair finger
* ----------------------------------------------------------------------------
* The finger stands on a copy of the tail's target voltage, so vb follows
* the pair's threshold over process and temperature

* Copies turned onto VDD, so that the boosted vb keeps its headroom at ss
* and -40 C with VDCO at 0.92 V. Each mirror repeats one finger width.
* 10 uA, one finger of XM16
XM28 copy_n ref_gate VDCO VDCO sg13_lv_pmos w=8u l=1u
+ ad=2.72p as=2.72p pd=16.68u ps=16.68u
* 2 uA a finger
XM29 copy_n copy_n VSS VSS sg13_lv_nmos w=10u l=2u ng=5
+ ad=1.36p as=2.04p pd=9.36u ps=12.72u
XM30 copy_p_drain copy_n VSS VSS sg13_lv_nmos w=2u l=2u
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 300 mV brings XM30's drain near XM29's, as its drain-induced barrier
* lowering moved the copy by 13 to 17 % in weak inversion
XRC copy_p copy_p_drain VSS rppd w=0.5u l=288u
XM31 copy_p copy_p VDD VDD sg13_lv_pmos w=2u l=2u
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 12 uA, 1.5 uA a replica finger, half the threshold current of 3.1 uA
XM32 vb_replica copy_p VDD VDD sg13_lv_pmos w=12u l=2u ng=6
+ ad=2.04p as=2.72p pd=15.36u ps=19.72u

* Boost offset, 150 mV, shorted outside boost. The switch's well sits on
* vb_replica, so that it has no body effect.
XR6 vb_replica replica_gate VSS rppd w=0.5u l=25.6u
XM13 vb_replica boost replica_gate vb_replica sg13_lv_pmos w=20u l=0.13u ng=4
+ ad=3.4p as=4.76p pd=23.4u ps=30.52u

* vb filter, 4 MOhm and 2.5 pF, bypassed while fast is high. The mirrors put
* about 90 nV/rtHz at 1 MHz on vb_replica, and the pair turns each volt of
* vb into 60 to 80 MHz.
XR8  vb_replica vb_1 VSS rppd w=0.5u l=1923u
XR9  vb_1       vb_2 VSS rppd w=0.5u l=1923u
XR10 vb_2       vb_3 VSS rppd w=0.5u l=1923u
XR11 vb_3       vb   VSS rppd w=0.5u l=1923u
XC4 vb VSS cap_cmim w=41u l=41u
XM37 vb_replica fast   vb VSS sg13_lv_nmos w=2u l=0.13u
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM38 vb_replica fast_n vb VDD sg13_lv_pmos w=4u l=0.13u
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
* The 12 uA would take 70 ns to lift the filter and the core's gates by
* the offset, so boost's own edges step vb by about 150 mV at 1.2 V of VDD
* and the replica then sets it
XC3 boost vb cap_cmim w=22u l=22u

* Replica: eight copies of one pair finger, same width, length and body, at
* the same current a finger, so that vb charges its filter within 0.4 us
XM33 replica_gate replica_gate replica_source VSS sg13_lv_nmos w=32u l=0.13u ng=8
+ ad=6.08p as=6.24p pd=35.04u ps=36.4u
* Tail target, 0.28 V: 32 uA from vref into a ratio of rppd, so it is flat
XM34 replica_source ref_gate VDCO VDCO sg13_lv_pmos w=16u l=1u ng=2
+ ad=3.04p as=5.44p pd=17.52u ps=34.88u
XR7 replica_source VSS VSS rppd w=0.5u l=16.3u

* Wire loads
Cw_gate_p         gate_p         VSS 3fF
Cw_gate_n         gate_n         VSS 3fF
Cw_vbe            vbe            VSS 3fF
Cw_vref           vref           VSS 5fF
Cw_vb             vb             VSS 5fF
Cw_vb_replica     vb_replica     VSS 2fF
Cw_vb_1           vb_1           VSS 1fF
Cw_vb_2           vb_2           VSS 1fF
Cw_vb_3           vb_3           VSS 1fF
Cw_ibias          ibias          VSS 10fF
Cw_ref_gate       ref_gate       VSS 2fF
Cw_ref_sense      ref_sense      VSS 2fF
Cw_share          share          VSS 2fF
Cw_tail_ref       tail_ref       VSS 2fF
Cw_replica_gate   replica_gate   VSS 2fF
Cw_replica_source replica_source VSS 2fF
Cw_fast_n         fast_n         VSS 2fF
Cw_ref_top        ref_top        VSS 5fF
.ends bias

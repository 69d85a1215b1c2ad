* ============================================================================
* dac.spice : 9-bit R-2R fine-tuning DAC referred to VDCO
* ============================================================================
.subckt dac VDCO VSS d8 d7 d6 d5 d4 d3 d2 d1 d0 vfine

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------
* The bit switch inverts, so a minimum inverter on VDCO restores the code's
* polarity. Its PMOS stays off with a 1.2 V input because the source sits
* at VDCO.
XNI8 g8 d8 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPI8 g8 d8 VDCO VDCO sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNI7 g7 d7 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPI7 g7 d7 VDCO VDCO sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNI6 g6 d6 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPI6 g6 d6 VDCO VDCO sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNI5 g5 d5 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPI5 g5 d5 VDCO VDCO sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNI4 g4 d4 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPI4 g4 d4 VDCO VDCO sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNI3 g3 d3 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPI3 g3 d3 VDCO VDCO sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNI2 g2 d2 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPI2 g2 d2 VDCO VDCO sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNI1 g1 d1 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPI1 g1 d1 VDCO VDCO sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNI0 g0 d0 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPI0 g0 d0 VDCO VDCO sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----------------------------------------------------------------------------
* Bit switches
* ----------------------------------------------------------------------------
* Ron 122 ohm (N) and 124 ohm (P) at tt, 1:290 of the 35.4 kohm leg,
* 189 and 182 ohm at ss. P is 2.5 times N for equal Ron.
XNS8 s8 g8 VSS  VSS  sg13_lv_nmos w=8u  l=0.13u ng=4 ad=1.36p as=2.04p pd=1.36u ps=6.04u
XPS8 s8 g8 VDCO VDCO sg13_lv_pmos w=20u l=0.13u ng=8 ad=3.4p  as=4.25p pd=2.72u ps=8.4u
XNS7 s7 g7 VSS  VSS  sg13_lv_nmos w=8u  l=0.13u ng=4 ad=1.36p as=2.04p pd=1.36u ps=6.04u
XPS7 s7 g7 VDCO VDCO sg13_lv_pmos w=20u l=0.13u ng=8 ad=3.4p  as=4.25p pd=2.72u ps=8.4u
XNS6 s6 g6 VSS  VSS  sg13_lv_nmos w=8u  l=0.13u ng=4 ad=1.36p as=2.04p pd=1.36u ps=6.04u
XPS6 s6 g6 VDCO VDCO sg13_lv_pmos w=20u l=0.13u ng=8 ad=3.4p  as=4.25p pd=2.72u ps=8.4u
XNS5 s5 g5 VSS  VSS  sg13_lv_nmos w=8u  l=0.13u ng=4 ad=1.36p as=2.04p pd=1.36u ps=6.04u
XPS5 s5 g5 VDCO VDCO sg13_lv_pmos w=20u l=0.13u ng=8 ad=3.4p  as=4.25p pd=2.72u ps=8.4u
XNS4 s4 g4 VSS  VSS  sg13_lv_nmos w=8u  l=0.13u ng=4 ad=1.36p as=2.04p pd=1.36u ps=6.04u
XPS4 s4 g4 VDCO VDCO sg13_lv_pmos w=20u l=0.13u ng=8 ad=3.4p  as=4.25p pd=2.72u ps=8.4u
XNS3 s3 g3 VSS  VSS  sg13_lv_nmos w=8u  l=0.13u ng=4 ad=1.36p as=2.04p pd=1.36u ps=6.04u
XPS3 s3 g3 VDCO VDCO sg13_lv_pmos w=20u l=0.13u ng=8 ad=3.4p  as=4.25p pd=2.72u ps=8.4u
XNS2 s2 g2 VSS  VSS  sg13_lv_nmos w=8u  l=0.13u ng=4 ad=1.36p as=2.04p pd=1.36u ps=6.04u
XPS2 s2 g2 VDCO VDCO sg13_lv_pmos w=20u l=0.13u ng=8 ad=3.4p  as=4.25p pd=2.72u ps=8.4u
XNS1 s1 g1 VSS  VSS  sg13_lv_nmos w=8u  l=0.13u ng=4 ad=1.36p as=2.04p pd=1.36u ps=6.04u
XPS1 s1 g1 VDCO VDCO sg13_lv_pmos w=20u l=0.13u ng=8 ad=3.4p  as=4.25p pd=2.72u ps=8.4u
XNS0 s0 g0 VSS  VSS  sg13_lv_nmos w=8u  l=0.13u ng=4 ad=1.36p as=2.04p pd=1.36u ps=6.04u
XPS0 s0 g0 VDCO VDCO sg13_lv_pmos w=20u l=0.13u ng=8 ad=3.4p  as=4.25p pd=2.72u ps=8.4u

* ----------------------------------------------------------------------------
* R-2R ladder
* ----------------------------------------------------------------------------
* Unit 17.7 kohm, 2 um wide for matching, 14 uW at mid-code (tt).
* Each 2R leg is two units in series, with the MSB leg next to the output.
XRL8A s8 m8 VSS rppd w=2u l=136u
XRL8B m8 n8 VSS rppd w=2u l=136u
XRL7A s7 m7 VSS rppd w=2u l=136u
XRL7B m7 n7 VSS rppd w=2u l=136u
XRL6A s6 m6 VSS rppd w=2u l=136u
XRL6B m6 n6 VSS rppd w=2u l=136u
XRL5A s5 m5 VSS rppd w=2u l=136u
XRL5B m5 n5 VSS rppd w=2u l=136u
XRL4A s4 m4 VSS rppd w=2u l=136u
XRL4B m4 n4 VSS rppd w=2u l=136u
XRL3A s3 m3 VSS rppd w=2u l=136u
XRL3B m3 n3 VSS rppd w=2u l=136u
XRL2A s2 m2 VSS rppd w=2u l=136u
XRL2B m2 n2 VSS rppd w=2u l=136u
XRL1A s1 m1 VSS rppd w=2u l=136u
XRL1B m1 n1 VSS rppd w=2u l=136u
XRL0A s0 m0 VSS rppd w=2u l=136u
XRL0B m0 n0 VSS rppd w=2u l=136u

* Series units are 0.5 um longer (65 ohm, half the switch Ron), so that a
* leg with its switch stays exactly twice the series R. Without it the
* MSB carry reads about 0.5 LSB of DNL at tt.
XRS7 n7 n8 VSS rppd w=2u l=136.5u
XRS6 n6 n7 VSS rppd w=2u l=136.5u
XRS5 n5 n6 VSS rppd w=2u l=136.5u
XRS4 n4 n5 VSS rppd w=2u l=136.5u
XRS3 n3 n4 VSS rppd w=2u l=136.5u
XRS2 n2 n3 VSS rppd w=2u l=136.5u
XRS1 n1 n2 VSS rppd w=2u l=136.5u
XRS0 n0 n1 VSS rppd w=2u l=136.5u

* Termination
XRTA n0 t0  VSS rppd w=2u l=136u
XRTB t0 VSS VSS rppd w=2u l=136u

* ----------------------------------------------------------------------------
* Output filter
* ----------------------------------------------------------------------------
* Pole 7.8 MHz at tt with the ladder's own 17.7 kohm and the fine
* varactor's channels, centred so that the rppd and MIM spreads keep it
* within 6 to 10 MHz at ss and ff (R1).
XRF n8    vfine VSS rppd     w=1u  l=38u
XCF vfine VSS       cap_cmim w=20u l=20u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_g8 g8 VSS 1f
Cw_g7 g7 VSS 1f
Cw_g6 g6 VSS 1f
Cw_g5 g5 VSS 1f
Cw_g4 g4 VSS 1f
Cw_g3 g3 VSS 1f
Cw_g2 g2 VSS 1f
Cw_g1 g1 VSS 1f
Cw_g0 g0 VSS 1f
Cw_s8 s8 VSS 2f
Cw_s7 s7 VSS 2f
Cw_s6 s6 VSS 2f
Cw_s5 s5 VSS 2f
Cw_s4 s4 VSS 2f
Cw_s3 s3 VSS 2f
Cw_s2 s2 VSS 2f
Cw_s1 s1 VSS 2f
Cw_s0 s0 VSS 2f
Cw_n8 n8 VSS 2f
Cw_n7 n7 VSS 2f
Cw_n6 n6 VSS 2f
Cw_n5 n5 VSS 2f
Cw_n4 n4 VSS 2f
Cw_n3 n3 VSS 2f
Cw_n2 n2 VSS 2f
Cw_n1 n1 VSS 2f
Cw_n0 n0 VSS 2f

* Route to the DCO's fine varactor
Cw_vfine vfine VSS 10f

.ends dac

* ============================================================================
* outbuf.spice : tank to clock spine output buffer
* ============================================================================
.subckt outbuf VDD VDDC VSS tp tn out

* Tank taps
Cw_tp   tp   VSS 3f      $ 30 um run from the tank
Cw_tn   tn   VSS 3f      $ 30 um run from the tank

* ----------------------------------------------------------------------------
* CML buffer, two stages
* ----------------------------------------------------------------------------
* The tank swings only 0.18 V a side in its lowest band at ss and sits at
* VDCO, so it is AC-coupled into a first pair biased at 0.75 VDD with a tail
* source. A second, DC-coupled pair gives the CMOS stage 0.5 V pp a side.
XCIP  tp    gip              cap_cmim     w=7u   l=7u                                                $ 75 fF, 0.8 of the tank swing reaches the gate
XCIN  tn    gin              cap_cmim     w=7u   l=7u                                                $ matches XCIP
XRIP  gip   vcm   VSS        rppd         w=0.5u l=40u                                               $ 20 kohm, 2 ns against XCIP
XRIN  gin   vcm   VSS        rppd         w=0.5u l=40u                                               $ matches XRIP
XRC1  VDD   vcm   VSS        rppd         w=0.5u l=20u                                               $ vcm at 0.75 VDD
XRC2  vcm   VSS   VSS        rppd         w=0.5u l=60u                                               $ vcm at 0.75 VDD
XCVC  VSS   vcm   VSS   VSS  sg13_lv_nmos w=10u  l=5u   ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u $ 0.7 pF, holds vcm against the pair
XRREF VDD   nbias VSS        rppd         w=0.5u l=12u                                               $ 80 uA reference at ss
XMREF nbias nbias VSS   VSS  sg13_lv_nmos w=2u   l=0.3u ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMT1  tail1 nbias VSS   VSS  sg13_lv_nmos w=16u  l=0.3u ng=2 ad=3.04p  as=5.44p  pd=17.52u ps=34.72u $ 8 times XMREF
XM1   o1n   gip   tail1 VSS  sg13_lv_nmos w=8u   l=0.13u ng=2 ad=1.52p as=2.72p  pd=9.52u  ps=18.72u $ 16 fF through XCIP, switches with 0.15 V a side
XM2   o1p   gin   tail1 VSS  sg13_lv_nmos w=8u   l=0.13u ng=2 ad=1.52p as=2.72p  pd=9.52u  ps=18.72u $ matches XM1
XR1   VDD   o1n   VSS        rppd         w=1u   l=4u                                                $ 1.2 kohm, output near 0.85 V sets the second pair
XR2   VDD   o1p   VSS        rppd         w=1u   l=4u                                                $ matches XR1
XMT2  tail2 nbias VSS   VSS  sg13_lv_nmos w=24u  l=0.3u ng=4 ad=4.08p  as=5.44p  pd=26.04u ps=35.36u $ 12 times XMREF
XM3   on    o1p   tail2 VSS  sg13_lv_nmos w=16u  l=0.13u ng=4 ad=2.72p as=3.4p   pd=18.04u ps=22.72u $ drives 20 fF through XC1
XM4   op    o1n   tail2 VSS  sg13_lv_nmos w=16u  l=0.13u ng=4 ad=2.72p as=3.4p   pd=18.04u ps=22.72u $ matches XM3
XR3   VDD   on    VSS        rppd         w=1u   l=3u                                                $ 0.96 kohm, 0.7 V pp a side at ss and -40 C
XR4   VDD   op    VSS        rppd         w=1u   l=3u                                                $ matches XR3
Cw_gip   gip   VSS 1f
Cw_gin   gin   VSS 1f
Cw_tail1 tail1 VSS 2f
Cw_o1n   o1n   VSS 2f
Cw_o1p   o1p   VSS 2f
Cw_tail2 tail2 VSS 2f
Cw_on    on    VSS 3f
Cw_op    op    VSS 3f

* ----------------------------------------------------------------------------
* Standing load on VDDC
* ----------------------------------------------------------------------------
* The CMOS stages stay on VDD, because on a 1.0 V rail the self-biased stage
* and the chain stop toggling in the highest band at tt and below 4 GHz at
* ss. The clock path then draws only 0.23 mA from VDDC, where the regulator's
* pass device sits in weak inversion and its start overshoots and its load
* step rings at ss. This resistor holds about 1 mA on VDDC instead.
XRL  VDDC  VSS  VSS  rppd  w=4u l=12u                                                            $ about 1 kohm, 0.25 mA per um of width

* ----------------------------------------------------------------------------
* CML to CMOS
* ----------------------------------------------------------------------------
* Two self-biased stages, each AC-coupled and biased at its own trip point,
* because at ss and -40 C one stage leaves the swing short of the rails and
* the DC-coupled chain behind it let the duty cycle collapse above 3.4 GHz.
XC1  on  in  cap_cmim w=12u l=12u                                                                $ 0.2 pF, keeps 90 % of the swing at in
XM5  x1  in  VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u          $ as wide as XM15, so x1b's edges keep up at ss and -40 C
XM6  x1  in  VDD VDD sg13_lv_pmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u       $ ratio 2.75 puts the trip point near mid-rail
XR5  x1  in  VSS rppd w=0.5u l=40u                                                               $ 21 kohm, biases in at the trip point
XM15 x1b x1  VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u          $ near full swing into XC2 at ss and -40 C
XM16 x1b x1  VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u         $ ratio 2.5 with XM15
XC2  x1b c2  cap_cmim w=10u l=10u                                                                $ 0.15 pF into 18 um of gate
XM7  x2  c2  VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u         $ second self-biased stage
XM8  x2  c2  VDD VDD sg13_lv_pmos w=12u l=0.13u ng=8 ad=2.28p as=2.73p pd=15.04u ps=18.64u       $ ratio 2 in the wider chain
XR6  x2  c2  VSS rppd w=0.5u l=40u                                                               $ 21 kohm, biases c2 at the trip point
Cw_in   in   VSS 1.5f
Cw_x1   x1   VSS 1.5f
Cw_x1b  x1b  VSS 1.5f
Cw_c2   c2   VSS 1.5f

* ----------------------------------------------------------------------------
* Tapered inverter chain
* ----------------------------------------------------------------------------
XM9  x3  x2  VSS VSS sg13_lv_nmos w=10u l=0.13u ng=8 ad=1.9p as=2.275p pd=13.04u ps=16.14u       $ taper 1.7
XM10 x3  x2  VDD VDD sg13_lv_pmos w=20u l=0.13u ng=16 ad=3.8p as=4.175p pd=26.08u ps=29.18u      $ taper 1.7
XM11 x4  x3  VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u       $ taper 1.6
XM12 x4  x3  VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u      $ taper 1.6
XM13 out x4  VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u      $ ratio 1.5 centres the duty cycle at ss and -40 C
XM14 out x4  VDD VDD sg13_lv_pmos w=48u l=0.13u ng=24 ad=9.12p as=9.72p pd=57.12u ps=61.72u      $ 32 ps rise on 150 fF at ss
Cw_x2   x2   VSS 1.5f
Cw_x3   x3   VSS 1.5f
Cw_x4   x4   VSS 1.5f
Cw_out  out  VSS 5f      $ to the spine port

.ends outbuf

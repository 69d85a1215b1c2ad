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
* source. The second pair's loads and the tails' reference sit on VDDC, so
* the swing that reaches the converter, and its common mode, do not follow
* VDD. The first pair's loads stay on VDD to keep the second tail's headroom.
XCIP  tp    gip              cap_cmim     w=7u   l=7u                                                $ 75 fF, 0.8 of the tank swing reaches the gate
XCIN  tn    gin              cap_cmim     w=7u   l=7u                                                $ matches XCIP
XRIP  gip   vcm   VSS        rppd         w=0.5u l=40u                                               $ 20 kohm, 2 ns against XCIP
XRIN  gin   vcm   VSS        rppd         w=0.5u l=40u                                               $ matches XRIP
XRC1  VDD   vcm   VSS        rppd         w=0.5u l=20u                                               $ vcm at 0.75 VDD
XRC2  vcm   VSS   VSS        rppd         w=0.5u l=60u                                               $ vcm at 0.75 VDD
XCVC  VSS   vcm   VSS   VSS  sg13_lv_nmos w=10u  l=5u   ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u $ 0.7 pF, holds vcm against the pair
XRREF VDDC  nbias VSS        rppd         w=0.5u l=8u                                                $ reference from the regulated rail
XMREF nbias nbias VSS   VSS  sg13_lv_nmos w=4u   l=0.6u ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u 
XMT1  tail1 nbias VSS   VSS  sg13_lv_nmos w=32u  l=0.6u ng=4 ad=5.44p  as=6.8p   pd=34.72u ps=45.36u $ 8 times XMREF, long against the tail's swing
XM1   o1n   gip   tail1 VSS  sg13_lv_nmos w=8u   l=0.13u ng=2 ad=1.52p as=2.72p  pd=9.52u  ps=18.72u $ 16 fF through XCIP, switches with 0.15 V a side
XM2   o1p   gin   tail1 VSS  sg13_lv_nmos w=8u   l=0.13u ng=2 ad=1.52p as=2.72p  pd=9.52u  ps=18.72u $ matches XM1
XR1   VDD   o1n   VSS        rppd         w=1u   l=4u                                                $ 1.2 kohm, output near 0.85 V sets the second pair
XR2   VDD   o1p   VSS        rppd         w=1u   l=4u                                                $ matches XR1
XMT2  tail2 nbias VSS   VSS  sg13_lv_nmos w=48u  l=0.6u ng=8 ad=8.16p  as=9.52p  pd=52.08u ps=60.72u $ 12 times XMREF, its drain follows VDD through o1n and o1p
XM3   on    o1p   tail2 VSS  sg13_lv_nmos w=16u  l=0.13u ng=4 ad=2.72p as=3.4p   pd=18.04u ps=22.72u $ drives the converter's gates through XCNA and XCPA
XM4   op    o1n   tail2 VSS  sg13_lv_nmos w=16u  l=0.13u ng=4 ad=2.72p as=3.4p   pd=18.04u ps=22.72u $ matches XM3
XR3   VDDC  on    VSS        rppd         w=1u   l=3u                                                $ 0.96 kohm, 0.45 V pp a side at ss
XR4   VDDC  op    VSS        rppd         w=1u   l=3u                                                $ matches XR3
Cw_gip   gip   VSS 1f
Cw_gin   gin   VSS 1f
Cw_tail1 tail1 VSS 2f
Cw_o1n   o1n   VSS 2f
Cw_o1p   o1p   VSS 2f
Cw_tail2 tail2 VSS 2f
Cw_on    on    VSS 3f
Cw_op    op    VSS 3f

* ----------------------------------------------------------------------------
* CML to CMOS on VDDC
* ----------------------------------------------------------------------------
* A self-biased inverter on the 1.0 V rail sits near both thresholds and
* passes the CML swing with a gain near one at 4.3 GHz and ss. Each input
* device of the converter is therefore AC-coupled on its own and held just
* above its threshold by a replica diode, so the stage switches in class AB
* and drives x1 close to both rails. The short coupling time constants keep
* the CML output's common mode, which follows VDD, off the gates at 10 MHz.
XCNA on  gna cap_cmim w=11u l=11u                                                                $ 0.18 pF into 8 um of gate
XRNA gna vbn VSS rppd w=0.5u l=15u                                                               $ 8 kohm, 110 MHz corner against XCNA
XCPA on  gpa cap_cmim w=14u l=14u                                                                $ 0.29 pF into 16 um of gate
XRPA gpa vbp VSS rppd w=0.5u l=15u                                                               $ as XRNA, 70 MHz corner
XM5  x1  gna VSS  VSS  sg13_lv_nmos w=8u  l=0.13u ng=4 ad=1.52p as=2.04p pd=10.04u ps=13.64u     $ near full swing at 4.3 GHz, ss and 125 C
XM6  x1  gpa VDDC VDDC sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u     $ twice XM5 for the slower hole

* op's copy, which keeps the CML pair's loads equal
XCNB op  gnb cap_cmim w=11u l=11u                                                                $ as XCNA
XRNB gnb vbn VSS rppd w=0.5u l=15u                                                               $ as XRNA
XCPB op  gpb cap_cmim w=14u l=14u                                                                $ as XCPA
XRPB gpb vbp VSS rppd w=0.5u l=15u                                                               $ as XRPA
XM7  x1b gnb VSS  VSS  sg13_lv_nmos w=8u  l=0.13u ng=4 ad=1.52p as=2.04p pd=10.04u ps=13.64u     $ as XM5
XM8  x1b gpb VDDC VDDC sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u     $ as XM6

* Converter gate biases
XRBN VDDC vbn  VSS  rppd w=0.5u l=30u                                                            $ about 20 uA into XMBN
XMBN vbn  vbn  VSS  VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ 1/8 of XM5, just above threshold
XCBN VSS  vbn  VSS  VSS  sg13_lv_nmos w=10u l=5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u        $ 0.7 pF, holds vbn
XRBP vbp  VSS  VSS  rppd w=0.5u l=30u                                                            $ about 20 uA out of XMBP
XMBP vbp  vbp  VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u      $ 1/8 of XM6, just above threshold
XCBP VDDC vbp  VDDC VDDC sg13_lv_pmos w=10u l=5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u        $ 0.7 pF, holds vbp

Cw_gna  gna  VSS 1.5f
Cw_gpa  gpa  VSS 1.5f
Cw_gnb  gnb  VSS 1.5f
Cw_gpb  gpb  VSS 1.5f
Cw_vbn  vbn  VSS 1f
Cw_vbp  vbp  VSS 1f
Cw_x1   x1   VSS 2f
Cw_x1b  x1b  VSS 2f

* ----------------------------------------------------------------------------
* Tapered inverter chain on VDDC
* ----------------------------------------------------------------------------
* The class-AB stage sets x1's level by the two devices' strengths, so the
* first inverter is AC-coupled and biased at its own trip point, which is
* also the trip point of the chain behind it.
XCX  x1  x2in cap_cmim w=10u l=10u                                                               $ 0.15 pF into 18 um of gate
XRX  x2  x2in VSS rppd w=0.5u l=30u                                                              $ 16 kohm, biases x2in at the trip point
XM9  x2  x2in VSS  VSS  sg13_lv_nmos w=6u  l=0.13u ng=3 ad=1.14p as=1.36p pd=7.52u ps=9.36u      $ light load on the converter
XM10 x2  x2in VDDC VDDC sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28p as=2.72p pd=14.04u ps=17.36u    $ ratio 2 in every stage
XM11 x3  x2  VSS  VSS  sg13_lv_nmos w=6u  l=0.13u ng=3 ad=1.14p as=1.36p pd=7.52u ps=9.36u      $ taper 1, restores the edges at ss
XM12 x3  x2  VDDC VDDC sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28p as=2.72p pd=14.04u ps=17.36u
XM15 x4  x3  VSS  VSS  sg13_lv_nmos w=10u l=0.13u ng=5 ad=1.9p as=2.38p pd=11.9u ps=14.28u       $ taper 1.6
XM16 x4  x3  VDDC VDDC sg13_lv_pmos w=20u l=0.13u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u
XM17 x5  x4  VSS  VSS  sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u     $ taper 1.6
XM18 x5  x4  VDDC VDDC sg13_lv_pmos w=32u l=0.13u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u
XM19 x6  x5  VSS  VSS  sg13_lv_nmos w=26u l=0.13u ng=13 ad=4.94p as=5.54p pd=30.94u ps=35.54u    $ taper 1.6
XM20 x6  x5  VDDC VDDC sg13_lv_pmos w=52u l=0.13u ng=26 ad=9.88p as=10.48p pd=61.88u ps=66.48u
XM13 out x6  VSS  VSS  sg13_lv_nmos w=40u l=0.13u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u        $ taper 1.3
XM14 out x6  VDDC VDDC sg13_lv_pmos w=64u l=0.13u ng=32 ad=12.16p as=12.76p pd=76.16u ps=80.76u  $ 35 ps rise on 150 fF at ss on the 1.0 V rail
Cw_x2in x2in VSS 1f
Cw_x2   x2   VSS 1.5f
Cw_x3   x3   VSS 1.5f
Cw_x4   x4   VSS 1.5f
Cw_x5   x5   VSS 1.5f
Cw_x6   x6   VSS 1.5f
Cw_out  out  VSS 5f      $ to the spine port

.ends outbuf

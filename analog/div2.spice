* ============================================================================
* div2.spice : CML divide-by-2 off the tank, CMOS outputs
* ============================================================================

.subckt div2 VDD VDDC VSS tp tn ck ckb

* ----------------------------------------------------------------------------
* Clock preamplifier
* ----------------------------------------------------------------------------
* The tank swings only 0.18 V a side in its lowest band at ss, too little to
* steer latch clock devices that sit on the tank's common mode. The tank is
* therefore AC-coupled into an NMOS pair with a tail source, biased at
* 0.75 VDD where the tail keeps its headroom, and the pair's full switching
* gives the latches a clock with its own, lower common mode.
XCIP   tp    gip              cap_cmim     w=7u   l=7u                     $ 75 fF, 0.8 of the tank swing reaches the gate
XCIN   tn    gin              cap_cmim     w=7u   l=7u                     $ matches XCIP
XRIP   gip   vcm   VSS        rppd         w=0.5u l=40u                    $ 20 kohm, 2 ns against XCIP
XRIN   gin   vcm   VSS        rppd         w=0.5u l=40u                    $ matches XRIP
XRC1   VDD   vcm   VSS        rppd         w=0.5u l=20u                    $ vcm at 0.75 VDD
XRC2   vcm   VSS   VSS        rppd         w=0.5u l=60u                    $ vcm at 0.75 VDD
XCVC   VSS   vcm   VSS   VSS  sg13_lv_nmos w=10u  l=5u  ng=1 ad=3.4p    as=3.4p    pd=20.68u ps=20.68u  $ 0.7 pF, holds vcm against the pair
XRREF  VDDC  nbias VSS        rppd         w=0.5u l=8u                     $ 80 uA reference at ss, off the regulated rail
XMREF  nbias nbias VSS   VSS  sg13_lv_nmos w=2u   l=0.3u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u
XMTL   ntail nbias VSS   VSS  sg13_lv_nmos w=16u  l=0.3u ng=2 ad=3.04p   as=5.44p   pd=17.52u ps=34.72u  $ 8 times XMREF, 0.5 to 0.8 mA
XMIP   clkn  gip   ntail VSS  sg13_lv_nmos w=8u   l=0.13u ng=2 ad=1.52p  as=2.72p   pd=9.52u  ps=18.72u  $ switches fully with 0.15 V a side at ss
XMIN   clkp  gin   ntail VSS  sg13_lv_nmos w=8u   l=0.13u ng=2 ad=1.52p  as=2.72p   pd=9.52u  ps=18.72u  $ matches XMIP
XRLP   VDD   clkp  VSS        rppd         w=1u   l=4u                     $ 1.2 kohm, 0.6 V pp a side
XRLN   VDD   clkn  VSS        rppd         w=1u   l=4u                     $ matches XRLP

* latch clocks, biased near threshold by a replica of one clock device
* clkp's common mode follows VDD through XRLP, so the coupling's corner sits
* at 420 MHz, where only 2.4 % of VDD's 10 MHz ripple reaches the clock gates.
XCKP   clkp  ckp              cap_cmim     w=7u   l=7u                     $ 75 fF into 14 fF of clock gates
XCKN   clkn  ckn              cap_cmim     w=7u   l=7u                     $ matches XCKP
XRKP   ckp   vck   VSS        rppd         w=0.5u l=10u                    $ 5 kohm, 0.5 ns against XCKP
XRKN   ckn   vck   VSS        rppd         w=0.5u l=10u                    $ matches XRKP
XRVK   VDDC  vck   VSS        rppd         w=0.5u l=7u                     $ 110 uA into the replica at ss, off the regulated rail
XMVK   vck   vck   VSS   VSS  sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p  pd=5.48u  ps=5.48u   $ 0.4 of a clock device
XCVK   VSS   vck   VSS   VSS  sg13_lv_nmos w=10u  l=5u  ng=1 ad=3.4p    as=3.4p    pd=20.68u ps=20.68u  $ 0.7 pF, holds vck

* ----------------------------------------------------------------------------
* Divider latches
* ----------------------------------------------------------------------------
* The loads sit on VDDC, because with them on VDD the latches' delay moved
* ck by 2.8 ps pp at tt for 20 mV pp at 10 MHz on VDD.

* master latch, tracks while tp is high
XMA1   an    bn    sa1   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ track speed at 4.7 GHz, ss
XMA2   ap    bp    sa1   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ track speed at 4.7 GHz, ss
XMA3   an    ap    sa2   VSS  sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p   as=2.04p   pd=6.76u  ps=13.36u  $ hold gain above 1 at ss, 125 C
XMA4   ap    an    sa2   VSS  sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p   as=2.04p   pd=6.76u  ps=13.36u  $ hold gain above 1 at ss, 125 C
XMA5   sa1   ckp   VSS   VSS  sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p   as=2.04p   pd=6.76u  ps=13.36u  $ latch current at ss and -40 C
XMA6   sa2   ckn   VSS   VSS  sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p   as=2.04p   pd=6.76u  ps=13.36u  $ latch current at ss and -40 C
XRA1   VDDC  ap    VSS        rppd         w=1u l=5.2u                     $ 1.43 kohm, 0.34 V pp a side at ss
XRA2   VDDC  an    VSS        rppd         w=1u l=5.2u                     $ matches XRA1

* slave latch, tracks while tn is high
XMB1   bn    ap    sb1   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ track speed at 4.7 GHz, ss
XMB2   bp    an    sb1   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ track speed at 4.7 GHz, ss
XMB3   bn    bp    sb2   VSS  sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p   as=2.04p   pd=6.76u  ps=13.36u  $ hold gain above 1 at ss, 125 C
XMB4   bp    bn    sb2   VSS  sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p   as=2.04p   pd=6.76u  ps=13.36u  $ hold gain above 1 at ss, 125 C
XMB5   sb1   ckn   VSS   VSS  sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p   as=2.04p   pd=6.76u  ps=13.36u  $ latch current at ss and -40 C
XMB6   sb2   ckp   VSS   VSS  sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p   as=2.04p   pd=6.76u  ps=13.36u  $ latch current at ss and -40 C
XRB1   VDDC  bp    VSS        rppd         w=1u l=5.2u                     $ as XRA1
XRB2   VDDC  bn    VSS        rppd         w=1u l=5.2u                     $ as XRA1

* CML to CMOS
* A self-biased inverter on 0.97 V sits below both thresholds at ss and
* -40 C and gave no clock there. Each input device is therefore AC-coupled on
* its own and biased one threshold from its rail by a replica diode, so the
* stage switches in class AB at every corner.
XCCBN  bp    cpn              cap_cmim     w=7u l=7u                       $ 73 fF, 0.9 of the swing reaches the gate
XRKBN  cpn   vbn   VSS        rppd         w=0.5u l=30u                    $ 16 kohm, bias corner far below 2 GHz
XCCBP  bp    cpp              cap_cmim     w=7u l=7u                       $ as XCCBN
XRKBP  cpp   vbp   VSS        rppd         w=0.5u l=30u                    $ as XRKBN
XMKB1  xp    cpn   VSS   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ full swing at 2.35 GHz, ss
XMKB2  xp    cpp   VDDC  VDDC sg13_lv_pmos w=4u   l=0.13u ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u   $ twice XMKB1 for the slower hole
XMKB3  yp    xp    VSS   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ fanout 1.5
XMKB4  yp    xp    VDDC  VDDC sg13_lv_pmos w=4u   l=0.13u ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u   $ fanout 1.5
XMKB5  ck    yp    VSS   VSS  sg13_lv_nmos w=3u   l=0.13u ng=1 ad=1.02p   as=1.02p   pd=6.68u  ps=6.68u   $ drives div16's gate and cki stage
XMKB6  ck    yp    VDDC  VDDC sg13_lv_pmos w=6u   l=0.13u ng=1 ad=2.04p   as=2.04p   pd=12.68u ps=12.68u  $ drives div16's gate and cki stage
XCCN   bn    cnn              cap_cmim     w=7u l=7u                       $ as XCCBN
XRKNN  cnn   vbn   VSS        rppd         w=0.5u l=30u                    $ as XRKBN
XCCP   bn    cnp              cap_cmim     w=7u l=7u                       $ as XCCBN
XRKNP  cnp   vbp   VSS        rppd         w=0.5u l=30u                    $ as XRKBN
XMK1   xn    cnn   VSS   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ as XMKB1
XMK2   xn    cnp   VDDC  VDDC sg13_lv_pmos w=4u   l=0.13u ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u   $ as XMKB2
XMK3   yn    xn    VSS   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ as XMKB3
XMK4   yn    xn    VDDC  VDDC sg13_lv_pmos w=4u   l=0.13u ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u   $ as XMKB4
XMK5   ckb   yn    VSS   VSS  sg13_lv_nmos w=3u   l=0.13u ng=1 ad=1.02p   as=1.02p   pd=6.68u  ps=6.68u   $ as XMKB5
XMK6   ckb   yn    VDDC  VDDC sg13_lv_pmos w=6u   l=0.13u ng=1 ad=2.04p   as=2.04p   pd=12.68u ps=12.68u  $ as XMKB6

* converter gate biases
* At ss and 125 C in the highest band the latch outputs rise and fall
* unequally, and with 18 uA in the replica the first stage slewed so slowly
* that ckb's high pulse ended at 0.73 V and cki stopped. Twice the current
* gives the first stage the overdrive to follow.
XRBN   VDDC  vbn   VSS        rppd         w=0.5u l=20u                    $ about 28 to 42 uA into XMBN, for the slew at ss and 125 C
XMBN   vbn   vbn   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u   $ half of XMKB1, just above threshold
XCBN   VSS   vbn   VSS   VSS  sg13_lv_nmos w=10u  l=5u  ng=1 ad=3.4p    as=3.4p    pd=20.68u ps=20.68u  $ 0.7 pF, holds vbn
XRBP   vbp   VSS   VSS        rppd         w=0.5u l=20u                    $ as XRBN, out of XMBP
XMBP   vbp   vbp   VDDC  VDDC sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ half of XMKB2, just above threshold
XCBP   VDDC  vbp   VDDC  VDDC sg13_lv_pmos w=10u  l=5u  ng=1 ad=3.4p    as=3.4p    pd=20.68u ps=20.68u  $ 0.7 pF, holds vbp

* wire loads
Cw_tp        tp    VSS        1f
Cw_tn        tn    VSS        1f
Cw_ap        ap    VSS        1f
Cw_an        an    VSS        1f
Cw_bp        bp    VSS        1.5f
Cw_bn        bn    VSS        1.5f
Cw_xp        xp    VSS        1f
Cw_xn        xn    VSS        1f
Cw_vbn       vbn   VSS        1f
Cw_vbp       vbp   VSS        1f
Cw_yp        yp    VSS        1f
Cw_yn        yn    VSS        1f
Cw_gip       gip   VSS        1f
Cw_gin       gin   VSS        1f
Cw_clkp      clkp  VSS        2f
Cw_clkn      clkn  VSS        2f
Cw_ckp       ckp   VSS        1f
Cw_ckn       ckn   VSS        1f
Cw_ntail     ntail VSS        1f
Cw_ck        ck    VSS        3f
Cw_ckb       ckb   VSS        3f
.ends div2

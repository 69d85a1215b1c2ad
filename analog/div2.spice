* ============================================================================
* div2.spice : CML divide-by-2 off the tank, CMOS outputs
* ============================================================================

.subckt div2 VDD VSS tp tn ck ckb

* The clock pairs have no tail source, because the tank common mode at VDCO
* leaves no headroom for one. The pairs and loads set the current.

* master latch, tracks while tp is high
XMA1   an    bn    sa1   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ track speed at 4.7 GHz, ss
XMA2   ap    bp    sa1   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ track speed at 4.7 GHz, ss
XMA3   an    ap    sa2   VSS  sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p   as=2.04p   pd=6.76u  ps=13.36u  $ hold gain above 1 at ss, 125 C
XMA4   ap    an    sa2   VSS  sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p   as=2.04p   pd=6.76u  ps=13.36u  $ hold gain above 1 at ss, 125 C
XMA5   sa1   tp    VSS   VSS  sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p  as=0.816p  pd=5.48u  ps=5.48u   $ 10 fF a side on the tank
XMA6   sa2   tn    VSS   VSS  sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p  as=0.816p  pd=5.48u  ps=5.48u   $ 10 fF a side on the tank
XRA1   VDD   ap    VSS        rppd         w=1u l=4u                       $ 1.1 kohm, 0.75 V pp a side at tt
XRA2   VDD   an    VSS        rppd         w=1u l=4u                       $ 1.1 kohm, 0.75 V pp a side at tt

* slave latch, tracks while tn is high
XMB1   bn    ap    sb1   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ track speed at 4.7 GHz, ss
XMB2   bp    an    sb1   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ track speed at 4.7 GHz, ss
XMB3   bn    bp    sb2   VSS  sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p   as=2.04p   pd=6.76u  ps=13.36u  $ hold gain above 1 at ss, 125 C
XMB4   bp    bn    sb2   VSS  sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p   as=2.04p   pd=6.76u  ps=13.36u  $ hold gain above 1 at ss, 125 C
XMB5   sb1   tn    VSS   VSS  sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p  as=0.816p  pd=5.48u  ps=5.48u   $ 10 fF a side on the tank
XMB6   sb2   tp    VSS   VSS  sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p  as=0.816p  pd=5.48u  ps=5.48u   $ 10 fF a side on the tank
XRB1   VDD   bp    VSS        rppd         w=1u l=4u                       $ 1.1 kohm, 0.75 V pp a side at tt
XRB2   VDD   bn    VSS        rppd         w=1u l=4u                       $ 1.1 kohm, 0.75 V pp a side at tt

* CML to CMOS, self-biased inverters
XCKB   bp    cp               cap_cmim     w=7u l=7u                       $ 73 fF, 0.9 of the swing reaches the gate
XRKB   cp    xp    VSS        rppd         w=0.5u l=30u                    $ 16 kohm, bias corner far below 2 GHz
XMKB1  xp    cp    VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u   $ gain at 2.35 GHz, ss
XMKB2  xp    cp    VDD   VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ trip point near mid-supply
XMKB3  ckb   xp    VSS   VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u   $ full swing into div16 at ss
XMKB4  ckb   xp    VDD   VDD  sg13_lv_pmos w=3u   l=0.13u ng=1 ad=1.02p   as=1.02p   pd=6.68u  ps=6.68u   $ full swing into div16 at ss
XCK    bn    cn               cap_cmim     w=7u l=7u                       $ 73 fF, 0.9 of the swing reaches the gate
XRK    cn    xn    VSS        rppd         w=0.5u l=30u                    $ 16 kohm, bias corner far below 2 GHz
XMK1   xn    cn    VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u   $ gain at 2.35 GHz, ss
XMK2   xn    cn    VDD   VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ trip point near mid-supply
XMK3   ck    xn    VSS   VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u   $ full swing into div16 at ss
XMK4   ck    xn    VDD   VDD  sg13_lv_pmos w=3u   l=0.13u ng=1 ad=1.02p   as=1.02p   pd=6.68u  ps=6.68u   $ full swing into div16 at ss

* wire loads
Cw_tp        tp    VSS        1f
Cw_tn        tn    VSS        1f
Cw_ap        ap    VSS        1f
Cw_an        an    VSS        1f
Cw_bp        bp    VSS        1.5f
Cw_bn        bn    VSS        1.5f
Cw_xp        xp    VSS        1f
Cw_xn        xn    VSS        1f
Cw_ck        ck    VSS        3f
Cw_ckb       ckb   VSS        3f
.ends div2

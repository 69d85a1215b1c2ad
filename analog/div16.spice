* ============================================================================
* div16.spice : TSPC divide-by-16 counter with reset and gate
* ============================================================================

.subckt div16 VDDC VSS ck ckb rst gate q3 q2 q1 q0 fb

* gate synchroniser and clock gate
* gate is sampled on the rising edge of ck, so gl settles during the high
* phase and holds through the low phase in which cki can fall. cki stops high,
* where stage 0 drives its output statically. rst also clears the master, so
* the stages are released while cki is stopped and restart on a full pulse.
XMG1   gate  ckb   gm    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ master, open while ck is low
XMG2   gate  ck    gm    VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ master, open while ck is low
XMG3   gm    rst   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u   $ overrides the master pass gate at ss
XMG4   gmb   gm    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ minimum
XMG5   gmb   gm    VDDC   VDDC sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u   $ minimum
XMG6   gmb   ck    gs    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ slave, open while ck is high
XMG7   gmb   ckb   gs    VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ slave, open while ck is high
XMG8   gl    gs    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ minimum
XMG9   gl    gs    VDDC   VDDC sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u   $ minimum
XMG10  cki   ckb   mg    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ stacked pull-down, 2.35 GHz at ss
XMG11  mg    gl    VSS   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ stacked pull-down, 2.35 GHz at ss
XMG12  cki   ckb   VDDC   VDDC sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ drives four stage 0 clock gates
XMG13  cki   gl    VDDC   VDDC sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ drives four stage 0 clock gates

* stage 0, clocked by cki
XM0P1  a0    o0    VDDC   VDDC sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u   $ 2.35 GHz at ss
XM0P2  x0    cki   a0    VDDC sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u   $ 2.35 GHz at ss
XM0N1  x0    o0    VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u   $ 2.35 GHz at ss
XM0P3  y0    cki   VDDC   VDDC sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u   $ 2.35 GHz at ss
XM0N2  y0    x0    b0    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u   $ 2.35 GHz at ss
XM0N3  b0    cki   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u   $ 2.35 GHz at ss
XM0P4  o0    y0    VDDC   VDDC sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u   $ 2.35 GHz at ss
XM0N4  o0    y0    c0    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u   $ 2.35 GHz at ss
XM0N5  c0    cki   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u   $ 2.35 GHz at ss
XM0N6  y0    rst   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ reset, pulls y low while the clock is high
XM0N7  q0    o0    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ readout, keeps the logic off o0
XM0P7  q0    o0    VDDC   VDDC sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u   $ readout, keeps the logic off o0

* stage 1, clocked by o0
XM1P1  a1    o1    VDDC   VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM1P2  x1    o0    a1    VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM1N1  x1    o1    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM1P3  y1    o0    VDDC   VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM1N2  y1    x1    b1    VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM1N3  b1    o0    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM1P4  o1    y1    VDDC   VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM1N4  o1    y1    c1    VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM1N5  c1    o0    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM1N6  y1    rst   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ reset, pulls y low while the clock is high
XM1N7  q1    o1    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ readout, keeps the logic off o1
XM1P7  q1    o1    VDDC   VDDC sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u   $ readout, keeps the logic off o1

* stage 2, clocked by o1
XM2P1  a2    o2    VDDC   VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM2P2  x2    o1    a2    VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM2N1  x2    o2    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM2P3  y2    o1    VDDC   VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM2N2  y2    x2    b2    VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM2N3  b2    o1    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM2P4  o2    y2    VDDC   VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM2N4  o2    y2    c2    VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM2N5  c2    o1    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM2N6  y2    rst   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ reset, pulls y low while the clock is high
XM2N7  q2    o2    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ readout, keeps the logic off o2
XM2P7  q2    o2    VDDC   VDDC sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u   $ readout, keeps the logic off o2

* stage 3, clocked by o2
XM3P1  a3    o3    VDDC   VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM3P2  x3    o2    a3    VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM3N1  x3    o3    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM3P3  y3    o2    VDDC   VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM3N2  y3    x3    b3    VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM3N3  b3    o2    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM3P4  o3    y3    VDDC   VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM3N4  o3    y3    c3    VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM3N5  c3    o2    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM3N6  y3    rst   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ reset, pulls y low while the clock is high
XM3N7  q3    o3    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ readout, keeps the logic off o3
XM3P7  q3    o3    VDDC   VDDC sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u   $ readout, keeps the logic off o3

* fb driver
XMF1   fb    o3    VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u   $ drives an inv_1 load and wire
XMF2   fb    o3    VDDC   VDDC sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u   $ drives an inv_1 load and wire

* wire loads
Cw_gm        gm    VSS        0.5f
Cw_gs        gs    VSS        0.5f
Cw_gl        gl    VSS        1f
Cw_cki       cki   VSS        2f
Cw_o0        o0    VSS        1.5f
Cw_o1        o1    VSS        1.5f
Cw_o2        o2    VSS        1.5f
Cw_o3        o3    VSS        1f
Cw_q0        q0    VSS        3f
Cw_q1        q1    VSS        3f
Cw_q2        q2    VSS        3f
Cw_q3        q3    VSS        3f
Cw_fb        fb    VSS        4f
.ends div16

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
XMG5   gmb   gm    VDDC  VDDC sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u   $ minimum
XMG6   gmb   ck    gs    VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ slave, open while ck is high
XMG7   gmb   ckb   gs    VDDC sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ slave, open while ck is high
XMG8   gl    gs    VSS   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  $ gl settles within ck's high phase at ss
XMG9   gl    gs    VDDC  VDDC sg13_lv_pmos w=3u    l=0.13u ng=1 ad=1.02p   as=1.02p   pd=6.68u  ps=6.68u  $ gl settles within ck's high phase at ss
XMG10  cki   ckb   mg    VSS  sg13_lv_nmos w=8u    l=0.13u ng=1 ad=2.72p   as=2.72p   pd=16.68u ps=16.68u $ stacked pull-down, full cki swing at ss on 0.97 V
XMG11  mg    gl    VSS   VSS  sg13_lv_nmos w=8u    l=0.13u ng=1 ad=2.72p   as=2.72p   pd=16.68u ps=16.68u $ stacked pull-down, full cki swing at ss on 0.97 V
XMG12  cki   ckb   VDDC  VDDC sg13_lv_pmos w=8u    l=0.13u ng=1 ad=2.72p   as=2.72p   pd=16.68u ps=16.68u $ drives stage 0 and the retimer's clock buffer
XMG13  cki   gl    VDDC  VDDC sg13_lv_pmos w=8u    l=0.13u ng=1 ad=2.72p   as=2.72p   pd=16.68u ps=16.68u $ drives stage 0 and the retimer's clock buffer

* stage 0, clocked by cki
XM0P1  a0    o0    VDDC  VDDC sg13_lv_pmos w=3u    l=0.13u ng=1 ad=1.02p   as=1.02p   pd=6.68u  ps=6.68u  $ 2.35 GHz at ss and -40 C on 0.97 V
XM0P2  x0    cki   a0    VDDC sg13_lv_pmos w=3u    l=0.13u ng=1 ad=1.02p   as=1.02p   pd=6.68u  ps=6.68u  $ 2.35 GHz at ss and -40 C on 0.97 V
XM0N1  x0    o0    VSS   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  $ 2.35 GHz at ss and -40 C on 0.97 V
XM0P3  y0    cki   VDDC  VDDC sg13_lv_pmos w=3u    l=0.13u ng=1 ad=1.02p   as=1.02p   pd=6.68u  ps=6.68u  $ 2.35 GHz at ss and -40 C on 0.97 V
XM0N2  y0    x0    b0    VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  $ 2.35 GHz at ss and -40 C on 0.97 V
XM0N3  b0    cki   VSS   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  $ 2.35 GHz at ss and -40 C on 0.97 V
XM0P4  o0    y0    VDDC  VDDC sg13_lv_pmos w=3u    l=0.13u ng=1 ad=1.02p   as=1.02p   pd=6.68u  ps=6.68u  $ 2.35 GHz at ss and -40 C on 0.97 V
XM0N4  o0    y0    c0    VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  $ 2.35 GHz at ss and -40 C on 0.97 V
XM0N5  c0    cki   VSS   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  $ 2.35 GHz at ss and -40 C on 0.97 V
XM0N6  y0    rst   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ reset, pulls y low while the clock is high
XM0N7  q0    o0    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ readout, keeps the logic off o0
XM0P7  q0    o0    VDDC  VDDC sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u   $ readout, keeps the logic off o0

* stage 1, clocked by o0
XM1P1  a1    o1    VDDC  VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM1P2  x1    o0    a1    VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM1N1  x1    o1    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM1P3  y1    o0    VDDC  VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM1N2  y1    x1    b1    VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM1N3  b1    o0    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM1P4  o1    y1    VDDC  VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM1N4  o1    y1    c1    VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM1N5  c1    o0    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM1N6  y1    rst   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ reset, pulls y low while the clock is high
XM1N7  q1    o1    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ readout, keeps the logic off o1
XM1P7  q1    o1    VDDC  VDDC sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u   $ readout, keeps the logic off o1

* stage 2, clocked by o1
XM2P1  a2    o2    VDDC  VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM2P2  x2    o1    a2    VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM2N1  x2    o2    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM2P3  y2    o1    VDDC  VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM2N2  y2    x2    b2    VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM2N3  b2    o1    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM2P4  o2    y2    VDDC  VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM2N4  o2    y2    c2    VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM2N5  c2    o1    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM2N6  y2    rst   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ reset, pulls y low while the clock is high
XM2N7  q2    o2    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ readout, keeps the logic off o2
XM2P7  q2    o2    VDDC  VDDC sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u   $ readout, keeps the logic off o2

* stage 3, clocked by o2
XM3P1  a3    o3    VDDC  VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM3P2  x3    o2    a3    VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM3N1  x3    o3    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM3P3  y3    o2    VDDC  VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM3N2  y3    x3    b3    VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM3N3  b3    o2    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM3P4  o3    y3    VDDC  VDDC sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u   $ 1.2 GHz or less
XM3N4  o3    y3    c3    VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM3N5  c3    o2    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u   $ 1.2 GHz or less
XM3N6  y3    rst   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ reset, pulls y low while the clock is high
XM3N7  q3    o3    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u   $ readout, keeps the logic off o3
XM3P7  q3    o3    VDDC  VDDC sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u   $ readout, keeps the logic off o3

* ----------------------------------------------------------------------------
* fb retimer
* ----------------------------------------------------------------------------
* o3 lags ck by 1 to 3 ck periods over the corners, so it is retimed down the
* chain: on o1, then on o0, then on ck. Each flop samples a signal launched by
* the next slower clock, whose edges come from the same cki edge, so its
* launch-to-sample delay stays inside its own period at every corner. Every
* flop and o3 read high in reset, hence the inverters between them.

* o3 on o1
XRI3N  o3n   o3    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  $ minimum
XRI3P  o3n   o3    VDDC  VDDC sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u  $ minimum
XR2P1  ra2   o3n   VDDC  VDDC sg13_lv_pmos w=0.9u  l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u  $ as stage 3, 4 ck periods to settle
XR2P2  rx2   o1    ra2   VDDC sg13_lv_pmos w=0.9u  l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u  $ as stage 3, 4 ck periods to settle
XR2N1  rx2   o3n   VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ as stage 3, 4 ck periods to settle
XR2P3  ry2   o1    VDDC  VDDC sg13_lv_pmos w=0.9u  l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u  $ as stage 3, 4 ck periods to settle
XR2N2  ry2   rx2   rb2   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ as stage 3, 4 ck periods to settle
XR2N3  rb2   o1    VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ as stage 3, 4 ck periods to settle
XR2P4  r2    ry2   VDDC  VDDC sg13_lv_pmos w=0.9u  l=0.13u ng=1 ad=0.306p  as=0.306p  pd=2.48u  ps=2.48u  $ as stage 3, 4 ck periods to settle
XR2N4  r2    ry2   rc2   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ as stage 3, 4 ck periods to settle
XR2N5  rc2   o1    VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ as stage 3, 4 ck periods to settle
XR2N6  ry2   rst   VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  $ reset, q high like o3

* on o0
XRI2N  r2n   r2    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  $ minimum
XRI2P  r2n   r2    VDDC  VDDC sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u  $ minimum
XR1P1  ra1   r2n   VDDC  VDDC sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u  $ 2 ck periods; a larger flop slows o0 at ss and -40 C
XR1P2  rx1   o0    ra1   VDDC sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u  $ 2 ck periods; a larger flop slows o0 at ss and -40 C
XR1N1  rx1   r2n   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ 2 ck periods; a larger flop slows o0 at ss and -40 C
XR1P3  ry1   o0    VDDC  VDDC sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u  $ 2 ck periods; a larger flop slows o0 at ss and -40 C
XR1N2  ry1   rx1   rb1   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ 2 ck periods; a larger flop slows o0 at ss and -40 C
XR1N3  rb1   o0    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ 2 ck periods; a larger flop slows o0 at ss and -40 C
XR1P4  r1    ry1   VDDC  VDDC sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u  $ 2 ck periods; a larger flop slows o0 at ss and -40 C
XR1N4  r1    ry1   rc1   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ 2 ck periods; a larger flop slows o0 at ss and -40 C
XR1N5  rc1   o0    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ 2 ck periods; a larger flop slows o0 at ss and -40 C
XR1N6  ry1   rst   VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  $ reset, q high like o3

* on ck
* The last flop's clock is cki delayed by two inverters, which centres r1n's
* change between its edges: 200 ps before the next at ss and -40 C, 120 ps
* after the last at ff.
XRI1N  r1n   r1    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  $ minimum
XRI1P  r1n   r1    VDDC  VDDC sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u  $ minimum
XMD1N  ckm   cki   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u   $ clock delay
XMD1P  ckm   cki   VDDC  VDDC sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u   $ clock delay
XMD2N  ckd   ckm   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ drives the flop's three clock gates
XMD2P  ckd   ckm   VDDC  VDDC sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u  $ drives the flop's three clock gates
XR0P1  ra0   r1n   VDDC  VDDC sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u  $ as stage 0's first size, one ck period
XR0P2  rx0   ckd   ra0   VDDC sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u  $ as stage 0's first size, one ck period
XR0N1  rx0   r1n   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ as stage 0's first size, one ck period
XR0P3  ry0   ckd   VDDC  VDDC sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u  $ as stage 0's first size, one ck period
XR0N2  ry0   rx0   rb0   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ as stage 0's first size, one ck period
XR0N3  rb0   ckd   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ as stage 0's first size, one ck period
XR0P4  r0    ry0   VDDC  VDDC sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u  $ as stage 0's first size, one ck period
XR0N4  r0    ry0   rc0   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ as stage 0's first size, one ck period
XR0N5  rc0   ckd   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ as stage 0's first size, one ck period
XR0N6  ry0   rst   VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  $ reset, q high like o3

* fb output, gl selects between r0 and o3
* fb follows r0 while the gate is open and o3 while it is shut or in reset.
* The logic counts an fb edge for every pass of q through 8, so a change of
* o3 that the stopped retimer has not passed on reaches fb when the gate
* shuts. The term r0 and o3 keeps fb free of a glitch while gl changes.
* fb = not((gl and r0) or (gln and o3) or (r0 and o3)), built as NAND gates
* of the complements, so that fb's rising edge comes through one PMOS. As a
* complex gate with three PMOS in series, fb rose 420 ps after r0 fell at tt
* and moved 2.9 ps per mV of VDDC, because r0 holds its low level dynamically
* near 0.2 V while ckd is low.
XRIGN  gln   gl    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  $ minimum
XRIGP  gln   gl    VDDC  VDDC sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u  $ minimum
XRI0N  r0n   r0    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ switches fully from r0's 0.2 V low
XRI0P  r0n   r0    VDDC  VDDC sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u  $ switches fully from r0's 0.2 V low
XMSN1  sr    gl    ns1   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  $ r0's path
XMSN2  ns1   r0n   VSS   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  $ r0's path
XMSP1  sr    gl    VDDC  VDDC sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u  $ r0's path
XMSP2  sr    r0n   VDDC  VDDC sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u  $ r0's path
XMON1  so    gln   no1   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ o3's path, static in lock
XMON2  no1   o3n   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ o3's path, static in lock
XMOP1  so    gln   VDDC  VDDC sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u  $ o3's path, static in lock
XMOP2  so    o3n   VDDC  VDDC sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u  $ o3's path, static in lock
XMCN1  sc    r0n   nc1   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ consensus term
XMCN2  nc1   o3n   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ consensus term
XMCP1  sc    r0n   VDDC  VDDC sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u  $ consensus term
XMCP2  sc    o3n   VDDC  VDDC sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u  $ consensus term
XMFN1  fb    sr    nf1   VSS  sg13_lv_nmos w=3u    l=0.13u ng=1 ad=1.02p   as=1.02p   pd=6.68u  ps=6.68u  $ three in series on fb's falling edge
XMFN2  nf1   so    nf2   VSS  sg13_lv_nmos w=3u    l=0.13u ng=1 ad=1.02p   as=1.02p   pd=6.68u  ps=6.68u  $ three in series on fb's falling edge
XMFN3  nf2   sc    VSS   VSS  sg13_lv_nmos w=3u    l=0.13u ng=1 ad=1.02p   as=1.02p   pd=6.68u  ps=6.68u  $ three in series on fb's falling edge
XMFP1  fb    sr    VDDC  VDDC sg13_lv_pmos w=3u    l=0.13u ng=1 ad=1.02p   as=1.02p   pd=6.68u  ps=6.68u  $ drives the bbpd input, wire and logic
XMFP2  fb    so    VDDC  VDDC sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u  $ o3's path, static in lock
XMFP3  fb    sc    VDDC  VDDC sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u  $ consensus term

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
Cw_o3n       o3n   VSS        0.5f
Cw_r2n       r2n   VSS        1f
Cw_r1n       r1n   VSS        1f
Cw_ckd       ckd   VSS        1f
Cw_r0        r0    VSS        1f
Cw_gln       gln   VSS        0.5f
Cw_r0n       r0n   VSS        0.5f
Cw_sr        sr    VSS        0.5f
Cw_so        so    VSS        0.5f
Cw_sc        sc    VSS        0.5f
.ends div16

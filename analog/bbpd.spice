* ============================================================================
* bbpd.spice : bang-bang phase detector, StrongARM sampler and retiming
* ============================================================================
.subckt bbpd VDDC VSS ref fb early

* Delayed fb and its complement
* fb is compared with its own complement, not with a mid-rail level, because a
* mid-biased input carries a fraction of the full-swing side's current and read
* fb as early even 100 ps after ref. The complement is taken after the delayed
* fb so that one input is always on while the latch regenerates.
* The resistor carries part of the chain's delay because it does not slow
* with the MOS corner, which cuts the offset's spread over corners by a third.
XRin   fb   fbr  VSS rppd w=0.5u l=28u                                                  $ 14 k, brings the threshold toward zero at the pins
XMan   fba  fbr  VSS VSS sg13_lv_nmos w=0.2u  l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ light load behind XRin
XMap   fba  fbr  VDDC VDDC sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 1.5 times XMan
XMbn   fbd  fba  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ chain delay trims the offset
XMbp   fbd  fba  VDDC VDDC sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ trim point of the offset
XMcn   fbb  fbd  VSS VSS sg13_lv_nmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u ps=1.68u $ crossing half a stage later
XMcp   fbb  fbd  VDDC VDDC sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u $ 1.5 times XMcn

* Clock buffer
* ref is buffered so that the sampler's aperture delay is matched by gate
* delays of the fb chain, which then track it over corners. Its first two
* stages and the longer XRin make up for fb's slower edge from the divider's
* driver on VDDC, against ref's from the 1.2 V logic.
XMun   refs ref  VSS VSS sg13_lv_nmos w=1.5u  l=0.13u ad=0.51p  as=0.51p  pd=3.68u ps=3.68u $ ref pin load as before
XMup   refs ref  VDDC VDDC sg13_lv_pmos w=2.25u l=0.13u ad=0.765p as=0.765p pd=5.18u ps=5.18u $ 1.5 times XMun
XMvn   refd refs VSS VSS sg13_lv_nmos w=1.5u  l=0.13u ad=0.51p  as=0.51p  pd=3.68u ps=3.68u $ second matching delay
XMvp   refd refs VDDC VDDC sg13_lv_pmos w=2.25u l=0.13u ad=0.765p as=0.765p pd=5.18u ps=5.18u $ 1.5 times XMvn
XMqn   refb refd VSS VSS sg13_lv_nmos w=1.5u  l=0.13u ad=0.51p  as=0.51p  pd=3.68u ps=3.68u $ fast edge into XMkn
XMqp   refb refd VDDC VDDC sg13_lv_pmos w=2.25u l=0.13u ad=0.765p as=0.765p pd=5.18u ps=5.18u $ 1.5 times XMqn
XMkn   clk  refb VSS VSS sg13_lv_nmos w=1.5u  l=0.13u ad=0.51p  as=0.51p  pd=3.68u ps=3.68u $ drives 7 um of clock gates
XMkp   clk  refb VDDC VDDC sg13_lv_pmos w=2.25u l=0.13u ad=0.765p as=0.765p pd=5.18u ps=5.18u $ 1.5 times XMkn

* StrongARM sampler
XMtail tail clk  VSS  VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ steep turn-on, short aperture
XMinf  dfb  fbd  tail VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ 22 mV pair sigma on a 50 mV/ps crossing
XMinb  dfbb fbb  tail VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ matched to XMinf
XMsh   dfb  VDDC  dfbb VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ keeps a path once either input falls
XMnf   lfb  lfbb dfb  VSS sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ latch gain on about 5 fF
XMnb   lfbb lfb  dfbb VSS sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ matched to XMnf
XMpf   lfb  lfbb VDDC  VDDC sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ restores the losing side
XMpb   lfbb lfb  VDDC  VDDC sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ matched to XMpf

* Precharge while ref is low
* The internal nodes dfb and dfbb get no reset of their own. They charge to a
* threshold below VDD through the latch, which shortens the aperture.
XMrf   lfb  clk  VDDC  VDDC sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ resets well within 4 ns
XMrb   lfbb clk  VDDC  VDDC sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ matched to XMrf

* Inverters on the sampler's outputs
* The SR latch's gate load changes with its state, which gave the sampler a
* memory of the last decision, about 3 ps of hysteresis at ff. lfb and lfbb
* therefore drive it through inverters, whose outputs reset every cycle.
XMia1  sa   lfb  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ light, equal load on lfb and lfbb
XMia2  sa   lfb  VDDC VDDC sg13_lv_pmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ 1.4 times XMia1
XMib1  sb   lfbb VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ matched to XMia1
XMib2  sb   lfbb VDDC VDDC sg13_lv_pmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ matched to XMia2

* SR latch of NOR gates, holds the decision through precharge
XMsa1  pa   sb   VDDC VDDC sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u $ series pair, twice the NMOS
XMsa2  hit  miss pa   VDDC sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u $ as XMsa1
XMsa3  hit  sb   VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ settles in 100 ps, 4 ns allowed
XMsa4  hit  miss VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ as XMsa3
XMsb1  pb   sa   VDDC VDDC sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u $ matched to XMsa1
XMsb2  miss hit  pb   VDDC sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u $ matched to XMsa2
XMsb3  miss sa   VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ matched to XMsa3
XMsb4  miss hit  VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ matched to XMsa4

* Retiming flop on ref's falling edge
* A TSPC flop of complementary type, so each stage inverts and early = hit.
* It is clocked from clk, not from the ref pin, because its state-dependent
* gate load moved the pin's edge by 1.9 ps with the last decision.
XMt1   sta  miss VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ 4 ns to settle, minimum size
XMt2   ta   clk  sta  VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ as XMt1
XMt3   ta   miss VDDC  VDDC sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ as XMt1
XMt4   tb   clk  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ clears tb while ref is high
XMt5   tb   ta   stb  VDDC sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ stacked pull-up, twice the NMOS
XMt6   stb  clk  VDDC  VDDC sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ as XMt5
XMt7   early tb  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 20 fF load in 0.2 ns
XMt8   early clk stc  VDDC sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stacked pull-up, twice XMt7
XMt9   stc  tb  VDDC  VDDC sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ as XMt8

* Wire loads
Cw_ref   ref   VSS 3f
Cw_refs  refs  VSS 1f
Cw_refd  refd  VSS 1f
Cw_refb  refb  VSS 1f
Cw_clk   clk   VSS 3f
Cw_fb    fb    VSS 1f
Cw_fbr   fbr   VSS 0.5f
Cw_fba   fba   VSS 1f
Cw_fbd   fbd   VSS 1f
Cw_fbb   fbb   VSS 1f
Cw_tail  tail  VSS 0.5f
Cw_dfb   dfb   VSS 0.5f
Cw_dfbb  dfbb  VSS 0.5f
Cw_lfb   lfb   VSS 1f
Cw_lfbb  lfbb  VSS 1f
Cw_sa    sa    VSS 0.5f
Cw_sb    sb    VSS 0.5f
Cw_hit   hit   VSS 1f
Cw_miss  miss  VSS 1.5f
Cw_ta    ta    VSS 0.5f
Cw_tb    tb    VSS 0.5f
Cw_early early VSS 2f
.ends bbpd

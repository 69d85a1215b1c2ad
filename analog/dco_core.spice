* ============================================================================
* dco_core.spice : class-C LC DCO core with switched banks
* ============================================================================
.subckt dco_core tp tn VDCO VSS vb ibias vfine prop ptrim1 ptrim0 coarse3 coarse2
+ coarse1 coarse0 medium3 medium2 medium1 medium0 fast

* ----------------------------------------------------------------------------
* Cross-coupled pair
* ----------------------------------------------------------------------------
* 200 um: holds the oscillation at ss on the replica's vb, boost speeds the start
XM1 tp gp tail VSS sg13_lv_nmos w=200u l=0.13u ng=50
+ ad=38p as=39.2p pd=219u ps=227.6u
XM2 tn gn tail VSS sg13_lv_nmos w=200u l=0.13u ng=50
+ ad=38p as=39.2p pd=219u ps=227.6u

* Gate coupling, 0.94 pF against the 200 um gate gives k of 0.77
XCK1 tn gp cap_cmim w=25u l=25u
XCK2 tp gn cap_cmim w=25u l=25u

* Gate bias, 5 kOhm sets a 6 ns time constant for vb steps
XRB1 gp vb VSS rppd w=0.5u l=9.6u
XRB2 gn vb VSS rppd w=0.5u l=9.6u

* ----------------------------------------------------------------------------
* Tail source
* ----------------------------------------------------------------------------
* Diode of two tail fingers, a mirror of 22 from 147 uA. It has five
* times the area of a 4 um diode, so 7 dB less flicker before the filter.
XMD ibias ibias VSS VSS sg13_lv_nmos w=20u l=0.5u ng=2
+ ad=3.8p as=6.8p pd=20.76u ps=41.36u
* 3.2 mA at tt, 0.59 V pk differential at coarse 8 and medium 8, R4
XMT tail tg VSS VSS sg13_lv_nmos w=440u l=0.5u ng=44
+ ad=83.6p as=86.6p pd=456.7u ps=477.3u

* Gate filter, 4 MOhm and 20 pF, pole at 1.5 kHz at ss and -40 C
* Above the pole the resistor's noise current into the capacitor sets the
* gate noise, and it falls as R times C squared grows, so both are large.
* XMT's gate leakage (0.5 nA at ff and 125 C) drops 2 mV across them. The
* capacitor is MIM, because a MOS one of 20 pF would leak tens of nA.
XRF1 ibias rf1 VSS rppd w=0.5u l=1923u
XRF2 rf1   rf2 VSS rppd w=0.5u l=1923u
XRF3 rf2   rf3 VSS rppd w=0.5u l=1923u
XRF4 rf3   tg  VSS rppd w=0.5u l=1923u
XCF1 tg VSS cap_cmim w=82u l=82u
XCF2 tg VSS cap_cmim w=82u l=82u

* Bypass while fast is high, through start and calibration. NMOS, because
* the gate sits at 0.28 to 0.44 V, so fast at VDD gives it 0.7 V or more.
* 10 um gives a bypassed time constant of 10 ns at ss and -40 C, and its
* charge moves the gate by 0.3 mV at release.
XSF ibias fast tg VSS sg13_lv_nmos w=10u l=0.13u ng=2
+ ad=1.7p as=3.4p pd=10.68u ps=21.36u

* Tail capacitor, 1.9 pF holds the tail node over a cycle
XCT tail VSS cap_cmim w=36u l=36u

* ----------------------------------------------------------------------------
* Fixed tank capacitance
* ----------------------------------------------------------------------------
* 0.48 pF sets the all-off tank to 4.4 GHz at tt, with the three fine
* pairs' minimum capacitance and the bank drivers' load counted
XCFIX tp tn cap_cmim w=17.9u l=17.9u

* ----------------------------------------------------------------------------
* Coarse bank
* ----------------------------------------------------------------------------
* A unit is 66 fF of MIM a side for 27 fF on minus off (R9), a 20 um
* switch for Q near 40 and 40 kOhm bias resistors that hold the off
* nodes at VDCO (the 80 GHz DCO appendix, Appendix C, Fig. S2). Bits are
* whole units, so junctions and resistor parasitics stay binary.

* coarse3, 8 units
XCC3P tp ac3 cap_cmim w=18.765u l=18.765u
XCC3N tn bc3 cap_cmim w=18.765u l=18.765u
XSC3 ac3 coarse3 bc3 VSS sg13_lv_nmos w=160u l=0.13u ng=32
+ ad=30.4p as=42.4p pd=172.2u ps=257u
XRC3A ac3 nc3 VSS rppd w=0.5u l=77u m=8
XRC3B bc3 nc3 VSS rppd w=0.5u l=77u m=8
XIC3N nc3 coarse3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIC3P nc3 coarse3 VDCO VDCO sg13_lv_pmos w=0.6u l=0.13u ng=1
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
Cw_ac3 ac3 VSS 16f
Cw_bc3 bc3 VSS 16f

* coarse2, 4 units
XCC2P tp ac2 cap_cmim w=13.255u l=13.255u
XCC2N tn bc2 cap_cmim w=13.255u l=13.255u
XSC2 ac2 coarse2 bc2 VSS sg13_lv_nmos w=80u l=0.13u ng=16
+ ad=15.2p as=21.2p pd=86.08u ps=128.5u
XRC2A ac2 nc2 VSS rppd w=0.5u l=77u m=4
XRC2B bc2 nc2 VSS rppd w=0.5u l=77u m=4
XIC2N nc2 coarse2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIC2P nc2 coarse2 VDCO VDCO sg13_lv_pmos w=0.6u l=0.13u ng=1
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
Cw_ac2 ac2 VSS 8f
Cw_bc2 bc2 VSS 8f

* coarse1, 2 units
XCC1P tp ac1 cap_cmim w=9.355u l=9.355u
XCC1N tn bc1 cap_cmim w=9.355u l=9.355u
XSC1 ac1 coarse1 bc1 VSS sg13_lv_nmos w=40u l=0.13u ng=8
+ ad=7.6p as=10.6p pd=43.04u ps=64.24u
XRC1A ac1 nc1 VSS rppd w=0.5u l=77u m=2
XRC1B bc1 nc1 VSS rppd w=0.5u l=77u m=2
XIC1N nc1 coarse1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIC1P nc1 coarse1 VDCO VDCO sg13_lv_pmos w=0.6u l=0.13u ng=1
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
Cw_ac1 ac1 VSS 4f
Cw_bc1 bc1 VSS 4f

* coarse0, 1 unit
XCC0P tp ac0 cap_cmim w=6.6u l=6.6u
XCC0N tn bc0 cap_cmim w=6.6u l=6.6u
XSC0 ac0 coarse0 bc0 VSS sg13_lv_nmos w=20u l=0.13u ng=4
+ ad=3.8p as=5.3p pd=21.52u ps=32.12u
XRC0A ac0 nc0 VSS rppd w=0.5u l=77u m=1
XRC0B bc0 nc0 VSS rppd w=0.5u l=77u m=1
XIC0N nc0 coarse0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIC0P nc0 coarse0 VDCO VDCO sg13_lv_pmos w=0.6u l=0.13u ng=1
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
Cw_ac0 ac0 VSS 2f
Cw_bc0 bc0 VSS 2f

* ----------------------------------------------------------------------------
* Medium bank
* ----------------------------------------------------------------------------
* A unit is 8.6 fF of MIM a side for 2.7 fF on minus off, with a 2 um
* switch and the same 40 kOhm resistors. The fine span covers more than 3
* units (R5).

* medium3, 8 units
XCM3P tp am3 cap_cmim w=6.72u l=6.72u
XCM3N tn bm3 cap_cmim w=6.72u l=6.72u
XSM3 am3 medium3 bm3 VSS sg13_lv_nmos w=16u l=0.13u ng=8
+ ad=5.44p as=5.44p pd=37.44u ps=37.44u
XRM3A am3 nm3 VSS rppd w=0.5u l=77u m=8
XRM3B bm3 nm3 VSS rppd w=0.5u l=77u m=8
XIM3N nm3 medium3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIM3P nm3 medium3 VDCO VDCO sg13_lv_pmos w=0.6u l=0.13u ng=1
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
Cw_am3 am3 VSS 4.0f
Cw_bm3 bm3 VSS 4.0f

* medium2, 4 units
XCM2P tp am2 cap_cmim w=4.735u l=4.735u
XCM2N tn bm2 cap_cmim w=4.735u l=4.735u
XSM2 am2 medium2 bm2 VSS sg13_lv_nmos w=8u l=0.13u ng=4
+ ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRM2A am2 nm2 VSS rppd w=0.5u l=77u m=4
XRM2B bm2 nm2 VSS rppd w=0.5u l=77u m=4
XIM2N nm2 medium2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIM2P nm2 medium2 VDCO VDCO sg13_lv_pmos w=0.6u l=0.13u ng=1
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
Cw_am2 am2 VSS 2.0f
Cw_bm2 bm2 VSS 2.0f

* medium1, 2 units
XCM1P tp am1 cap_cmim w=3.335u l=3.335u
XCM1N tn bm1 cap_cmim w=3.335u l=3.335u
XSM1 am1 medium1 bm1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
+ ad=1.36p as=1.36p pd=9.36u ps=9.36u
XRM1A am1 nm1 VSS rppd w=0.5u l=77u m=2
XRM1B bm1 nm1 VSS rppd w=0.5u l=77u m=2
XIM1N nm1 medium1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIM1P nm1 medium1 VDCO VDCO sg13_lv_pmos w=0.6u l=0.13u ng=1
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
Cw_am1 am1 VSS 1.0f
Cw_bm1 bm1 VSS 1.0f

* medium0, 1 unit
XCM0P tp am0 cap_cmim w=2.34u l=2.34u
XCM0N tn bm0 cap_cmim w=2.34u l=2.34u
XSM0 am0 medium0 bm0 VSS sg13_lv_nmos w=2u l=0.13u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRM0A am0 nm0 VSS rppd w=0.5u l=77u m=1
XRM0B bm0 nm0 VSS rppd w=0.5u l=77u m=1
XIM0N nm0 medium0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIM0P nm0 medium0 VDCO VDCO sg13_lv_pmos w=0.6u l=0.13u ng=1
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
Cw_am0 am0 VSS 0.5f
Cw_bm0 bm0 VSS 0.5f

* ----------------------------------------------------------------------------
* Fine varactor
* ----------------------------------------------------------------------------
* Inversion mode with the channel on vfine, so a higher vfine raises the
* frequency. One pair turns over within about 0.4 V of vfine, so three
* equal pairs with their gates at VDCO, 0.7 VDCO and 0.4 VDCO spread the
* turn-over across the DAC's range. The steepest slope is then about 1.5
* times the mean instead of 3, which keeps a DAC step at or below 160 kHz
* with a span of 40 MHz or more near 4.0 GHz at every corner.

* Gates on the tank
XVA1 vfine tp vfine VSS sg13_lv_nmos w=3.2u l=0.5u ng=4 rfmode=1
+ ad=0.608p as=0.848p pd=4.42u ps=6.50u
XVA2 vfine tn vfine VSS sg13_lv_nmos w=3.2u l=0.5u ng=4 rfmode=1
+ ad=0.608p as=0.848p pd=4.42u ps=6.50u

* Gates at 0.7 VDCO, coupled through 9 times their largest capacitance
XVB1 vfine gbp vfine VSS sg13_lv_nmos w=3.2u l=0.5u ng=4 rfmode=1
+ ad=0.608p as=0.848p pd=4.42u ps=6.50u
XVB2 vfine gbn vfine VSS sg13_lv_nmos w=3.2u l=0.5u ng=4 rfmode=1
+ ad=0.608p as=0.848p pd=4.42u ps=6.50u
XCVB1 tp gbp cap_cmim w=13u l=13u
XCVB2 tn gbn cap_cmim w=13u l=13u
XRVB1 gbp vtb VSS rppd w=0.5u l=38.6u
XRVB2 gbn vtb VSS rppd w=0.5u l=38.6u

* Gates at 0.4 VDCO
XVC1 vfine gcp vfine VSS sg13_lv_nmos w=3.2u l=0.5u ng=4 rfmode=1
+ ad=0.608p as=0.848p pd=4.42u ps=6.50u
XVC2 vfine gcn vfine VSS sg13_lv_nmos w=3.2u l=0.5u ng=4 rfmode=1
+ ad=0.608p as=0.848p pd=4.42u ps=6.50u
XCVC1 tp gcp cap_cmim w=13u l=13u
XCVC2 tn gcn cap_cmim w=13u l=13u
XRVC1 gcp vtc VSS rppd w=0.5u l=38.6u
XRVC2 gcn vtc VSS rppd w=0.5u l=38.6u

* Tap divider of 40 kOhm. The 20 kOhm gate feeds load each tank side by
* about 1 % of its Q.
XRT1 VDCO vtb VSS rppd w=0.5u l=23u
XRT2 vtb  vtc VSS rppd w=0.5u l=23u
XRT3 vtc  VSS VSS rppd w=0.5u l=30.9u
XCTB vtb  VSS     cap_cmim w=13u l=13u
XCTC vtc  VSS     cap_cmim w=13u l=13u

* ----------------------------------------------------------------------------
* Proportional varactor
* ----------------------------------------------------------------------------
* Near-minimum device, 7 aF between states needs only a few mV on vp
XVP1 vp tp vp VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 rfmode=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XVP2 vp tn vp VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 rfmode=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Divider of 40 kOhm each, vp near VDCO / 2 where the slope is steepest
XRPT rtop vp VSS rppd w=0.5u l=77u
XRPB vp VSS VSS rppd w=0.5u l=77u

* Spacing string of 0.8 kOhm half steps (1 + ptrim0 + 2 ptrim1), 7 kHz per
* decision at ptrim 01, R8
XRS0 VDCO rs1 VSS rppd w=1u l=2.85u
XRS1 rs1 rs2 VSS rppd w=1u l=2.85u
XRS2 rs2 rtop VSS rppd w=1u l=5.97u

* Trim switches short unused segments, 32 um keeps Ron under a tenth of one
XPT0 rs1 ptrim0 rs2 VDCO sg13_lv_pmos w=32u l=0.13u ng=8
+ ad=6.08p as=7.28p pd=35.04u ps=43.64u
XPT1 rs2 ptrim1 rtop VDCO sg13_lv_pmos w=32u l=0.13u ng=8
+ ad=6.08p as=7.28p pd=35.04u ps=43.64u

* prop high shorts the string and raises vp, so the frequency rises
XPS VDCO propb rtop VDCO sg13_lv_pmos w=32u l=0.13u ng=8
+ ad=6.08p as=7.28p pd=35.04u ps=43.64u

* Minimum inverter on VDCO, DC load only
XPIN propb prop VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPIP propb prop VDCO VDCO sg13_lv_pmos w=0.6u l=0.13u ng=1
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_tp    tp    VSS 8f
Cw_tn    tn    VSS 8f
Cw_gp    gp    VSS 2f
Cw_gn    gn    VSS 2f
Cw_tail  tail  VSS 4f
Cw_ibias ibias VSS 4f
Cw_tg    tg    VSS 4f
Cw_rf1   rf1   VSS 2f
Cw_rf2   rf2   VSS 2f
Cw_rf3   rf3   VSS 2f
Cw_fast  fast  VSS 2f
Cw_vfine vfine VSS 8f
Cw_gbp   gbp   VSS 2f
Cw_gbn   gbn   VSS 2f
Cw_gcp   gcp   VSS 2f
Cw_gcn   gcn   VSS 2f
Cw_vtb   vtb   VSS 2f
Cw_vtc   vtc   VSS 2f
Cw_vp    vp    VSS 1f
Cw_rtop  rtop  VSS 2f
Cw_propb propb VSS 1f
.ends dco_core

* ============================================================================
* top.spice : bracedclock analog top level
* ============================================================================
* The leaf blocks and the kit's sg13g2_buf_1 are supplied by the deck that
* instantiates this level, so that signoff can hand in drawn views later.

.subckt bracedclock VDD VSS ref clk_out fb early vgood q3 q2 q1 q0
+ en fast boost vtrim2 vtrim1 vtrim0 coarse3 coarse2 coarse1 coarse0
+ medium3 medium2 medium1 medium0 prop ptrim1 ptrim0 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ div_gate div_rst

* ----------------------------------------------------------------------------
* Control buffers from the logic
* ----------------------------------------------------------------------------
Xb_en     en_b     en       VDD VSS sg13g2_buf_1
Xb_fast   fast_b   fast     VDD VSS sg13g2_buf_1
Xb_boost  boost_b  boost    VDD VSS sg13g2_buf_1
Xb_vt2    vtrim2_b vtrim2   VDD VSS sg13g2_buf_1
Xb_vt1    vtrim1_b vtrim1   VDD VSS sg13g2_buf_1
Xb_vt0    vtrim0_b vtrim0   VDD VSS sg13g2_buf_1
Xb_c3     coarse3_b coarse3 VDD VSS sg13g2_buf_1
Xb_c2     coarse2_b coarse2 VDD VSS sg13g2_buf_1
Xb_c1     coarse1_b coarse1 VDD VSS sg13g2_buf_1
Xb_c0     coarse0_b coarse0 VDD VSS sg13g2_buf_1
Xb_m3     medium3_b medium3 VDD VSS sg13g2_buf_1
Xb_m2     medium2_b medium2 VDD VSS sg13g2_buf_1
Xb_m1     medium1_b medium1 VDD VSS sg13g2_buf_1
Xb_m0     medium0_b medium0 VDD VSS sg13g2_buf_1
Xb_prop   prop_b   prop     VDD VSS sg13g2_buf_1
Xb_pt1    ptrim1_b ptrim1   VDD VSS sg13g2_buf_1
Xb_pt0    ptrim0_b ptrim0   VDD VSS sg13g2_buf_1
Xb_d8     d8_b     d8       VDD VSS sg13g2_buf_1
Xb_d7     d7_b     d7       VDD VSS sg13g2_buf_1
Xb_d6     d6_b     d6       VDD VSS sg13g2_buf_1
Xb_d5     d5_b     d5       VDD VSS sg13g2_buf_1
Xb_d4     d4_b     d4       VDD VSS sg13g2_buf_1
Xb_d3     d3_b     d3       VDD VSS sg13g2_buf_1
Xb_d2     d2_b     d2       VDD VSS sg13g2_buf_1
Xb_d1     d1_b     d1       VDD VSS sg13g2_buf_1
Xb_d0     d0_b     d0       VDD VSS sg13g2_buf_1
Xb_gate   gate_b   div_gate VDD VSS sg13g2_buf_1
Xb_rst    rst_b    div_rst  VDD VSS sg13g2_buf_1

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
Xbias  VDD VDCO VSS en_b fast_b boost_b vtrim2_b vtrim1_b vtrim0_b vref vb ibias bias
Xldo   VDD VDCO VSS vref en_b vgood ldo
* clock path's own rail from the same vref
Xldoc  VDD VDDC VSS vref en_b vgoodc ldo

* ----------------------------------------------------------------------------
* Oscillator and fine DAC
* ----------------------------------------------------------------------------
Xdco   tp tn VDCO VSS vb ibias vfine prop_b ptrim1_b ptrim0_b
+      coarse3_b coarse2_b coarse1_b coarse0_b medium3_b medium2_b medium1_b medium0_b fast_b dco_core
Xcoil  tp tn VDCO coil
Xdac   VDCO VSS d8_b d7_b d6_b d5_b d4_b d3_b d2_b d1_b d0_b vfine dac

* ----------------------------------------------------------------------------
* Feedback path and detector
* ----------------------------------------------------------------------------
Xdiv2  VDD VDDC VSS tp tn ck ckb div2
Xdiv16 VDDC VSS ck ckb rst_b gate_b q3 q2 q1 q0 fb div16
Xbbpd  VDDC VSS ref fb early bbpd

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
* The buffer's CMOS stages draw 4 to 5 mA at 4 GHz, which on VDDC raised the
* clock rail's 10 MHz ripple about twentyfold, so they get a third regulator.
Xldoo  VDD VDDO VSS vref en_b vgoodo ldo
Xout   VDD VDDO VSS tp tn clk_out outbuf

* ----------------------------------------------------------------------------
* Estimated wire loads between blocks
* ----------------------------------------------------------------------------
* tank to div2 and outbuf, about 60 um of Metal5 each way
Cw_tp    tp    VSS 6f
Cw_tn    tn    VSS 6f
* divider to detector, about 80 um
Cw_fb    fb    VSS 8f
Cw_ref   ref   VSS 8f
* DAC to fine varactor, about 50 um
Cw_vfine vfine VSS 5f
Cw_vb    vb    VSS 5f
Cw_vref  vref  VSS 5f
.ends bracedclock

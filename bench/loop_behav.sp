bracedclock behavioural loop, logic in d_cosim with behavioural DAC, DCO, divider and BBPD
* ============================================================================
* loop_behav.sp : behavioural closed loop around the loop logic
* ============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include behavioural.spice
.temp 27

.param vdd=1.2 vdco=1.0
.param tstop=1150n
* integral preset of the library, INTEGRAL_PRESET / 4096
.param preset_code=128
* ref 20 ps early from tlate, back from tearly
.param tlate=726n tearly=1046n shift=20p
.csparam tstop={tstop} tlate={tlate} tearly={tearly} preset_code={preset_code}
* DCO 1 MHz fast at the preset mid-code, and divider count and DCO phase
* that put fb 48 ps after ref at the first edge out of reset
.param fdco=4.001g theta0=-0.316 count0=16

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
Vdd   VDD  0 {vdd}
Vdco  VDCO 0 {vdco}

* ----------------------------------------------------------------------------
* reference, 125 MHz through a kit inverter
* ----------------------------------------------------------------------------
Vr0   ph0   0 PULSE({vdd} 0 {4n}         30p 30p 3.97n 8n)
Vrl   phl   0 PULSE({vdd} 0 {4n - shift} 30p 30p 3.97n 8n)
* switched while both are low
Bsel  refsrc 0 V = time >= tlate && time < tearly ? V(phl) : V(ph0)
Xrinv ref refsrc VDD 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* logic in d_cosim
* ----------------------------------------------------------------------------
Vrst  rst_n 0 PWL(0 0 10n 0 10.03n {vdd})
Ain   [ref rst_n early] [ref_d rst_d early_d] to_logic
.model to_logic adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* tie-offs
Alo   lo tie_low
Ahi   hi tie_high
.model tie_low  d_pulldown (load=1f)
.model tie_high d_pullup   (load=1f)

* d_in[13:0] = ref_clk rst_n early gear[2:0] ptrim_set[1:0] hold
*              en_set fast_set boost_set div_gate_set div_rst_set
* d_out[31:0] = dac[7:0] prop ptrim[1:0] coarse[3:0] medium_bank[3:0]
*               en fast boost div_gate div_rst integral_code[7:0]
Alogic [ref_d rst_d early_d lo lo lo lo hi lo hi lo lo lo lo]
+      [d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d prop_d pt1_d pt0_d
+       c3_d c2_d c1_d c0_d m3_d m2_d m1_d m0_d
+       en_d fast_d boost_d gate_d drst_d
+       i7_d i6_d i5_d i4_d i3_d i2_d i1_d i0_d] logic
* built by rtl/build_cosim.sh into build/cosim, and a library that fails to
* load only leaves a message, so the control section checks the preset
.model logic d_cosim (simulation="../build/cosim/bc_cosim.so" delay=20p)

* ----------------------------------------------------------------------------
* output bridges and kit buffers
* ----------------------------------------------------------------------------
Aout  [d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d prop_d pt1_d pt0_d
+      c3_d c2_d c1_d c0_d m3_d m2_d m1_d m0_d en_d fast_d boost_d gate_d drst_d]
+     [d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l prop_l pt1_l pt0_l
+      c3_l c2_l c1_l c0_l m3_l m2_l m1_l m0_l en_l fast_l boost_l gate_l drst_l] from_logic
.model from_logic dac_bridge (out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

Xb_d7    d7     d7_l    VDD 0 sg13g2_buf_1
Xb_d6    d6     d6_l    VDD 0 sg13g2_buf_1
Xb_d5    d5     d5_l    VDD 0 sg13g2_buf_1
Xb_d4    d4     d4_l    VDD 0 sg13g2_buf_1
Xb_d3    d3     d3_l    VDD 0 sg13g2_buf_1
Xb_d2    d2     d2_l    VDD 0 sg13g2_buf_1
Xb_d1    d1     d1_l    VDD 0 sg13g2_buf_1
Xb_d0    d0     d0_l    VDD 0 sg13g2_buf_1
Xb_prop  prop   prop_l  VDD 0 sg13g2_buf_1
Xb_pt1   ptrim1 pt1_l   VDD 0 sg13g2_buf_1
Xb_pt0   ptrim0 pt0_l   VDD 0 sg13g2_buf_1
Xb_c3    c3     c3_l    VDD 0 sg13g2_buf_1
Xb_c2    c2     c2_l    VDD 0 sg13g2_buf_1
Xb_c1    c1     c1_l    VDD 0 sg13g2_buf_1
Xb_c0    c0     c0_l    VDD 0 sg13g2_buf_1
Xb_m3    m3     m3_l    VDD 0 sg13g2_buf_1
Xb_m2    m2     m2_l    VDD 0 sg13g2_buf_1
Xb_m1    m1     m1_l    VDD 0 sg13g2_buf_1
Xb_m0    m0     m0_l    VDD 0 sg13g2_buf_1
Xb_en    en     en_l    VDD 0 sg13g2_buf_1
Xb_fast  fast   fast_l  VDD 0 sg13g2_buf_1
Xb_boost boost  boost_l VDD 0 sg13g2_buf_1
Xb_gate  gate   gate_l  VDD 0 sg13g2_buf_1
Xb_drst  drst   drst_l  VDD 0 sg13g2_buf_1

* loads of the banks and controls, gate and wire estimate
Cc3    c3    0 5f
Cc2    c2    0 5f
Cc1    c1    0 5f
Cc0    c0    0 5f
Cm3    m3    0 5f
Cm2    m2    0 5f
Cm1    m1    0 5f
Cm0    m0    0 5f
Cen    en    0 5f
Cfast  fast  0 5f
Cboost boost 0 5f
Cgate  gate  0 5f
Cdrst  drst  0 5f

* integral and DAC codes for observation
Aobs  [i7_d i6_d i5_d i4_d i3_d i2_d i1_d i0_d] [i7 i6 i5 i4 i3 i2 i1 i0] from_logic
Bicode icode 0 V = (128 * V(i7) + 64 * V(i6) + 32 * V(i5) + 16 * V(i4)
+                  + 8 * V(i3) + 4 * V(i2) + 2 * V(i1) + V(i0)) / {vdd}
Bdcode dcode 0 V = (128 * V(d7) + 64 * V(d6) + 32 * V(d5) + 16 * V(d4)
+                  + 8 * V(d3) + 4 * V(d2) + 2 * V(d1) + V(d0)) / {vdd}

* ----------------------------------------------------------------------------
* behavioural analog side
* ----------------------------------------------------------------------------
Xdac  VDCO 0 d7 d6 d5 d4 d3 d2 d1 d0 vfine dac_behav vpreset={vdco * preset_code / 256} tpreset=8n
Xdco  tp tn VDCO 0 vfine prop ptrim1 ptrim0 dco_behav f0={fdco} theta0={theta0}
Xdiv  VDD 0 tp tn fb div32_behav count0={count0}
Xbbpd VDD 0 ref fb early bbpd_behav

.options method=trap
.control
set num_threads=1
tran 5p $&tstop 0 5p

* ----------------------------------------------------------------------------
* per-cycle phase error and codes
* ----------------------------------------------------------------------------
* Cycle 0 is the first ref edge out of reset, and fb late counts positive. A
* failed measure leaves no vector behind, so it stops the loop.
let ncyc = floor((tstop - 4e-9) / 8e-9) - 2
let perr_list = vector(ncyc)
let integral_list = vector(ncyc)
let dac_list = vector(ncyc)
let done = 0
let k = 0
while k < ncyc
  let edge = k + 2
  unlet tr
  meas tran tr when v(ref)=0.6 rise=$&edge
  let trv = -1
  let trv = tr
  if trv < 0
    break
  end
  let tfrom = trv - 4e-9
  let tmid = trv + 4e-9
  unlet tf
  unlet ic
  unlet dc
  meas tran tf when v(fb)=0.6 rise=1 from=$&tfrom
  meas tran ic find v(icode) at=$&tmid
  meas tran dc find v(dcode) at=$&tmid
  let tfv = -1
  let icv = -1
  let dcv = -1
  let tfv = tf
  let icv = ic
  let dcv = dc
  if tfv < 0 or icv < 0 or dcv < 0
    break
  end
  let pe = (tfv - trv) * 1e12
  let perr_list[k] = pe
  let integral_list[k] = icv
  let dac_list[k] = dcv
  echo cycle $&k perr_ps $&pe integral $&icv dac $&dcv
  let k = k + 1
  let done = k
end

* ----------------------------------------------------------------------------
* acquisition, over the 16 cycles before the first shift
* ----------------------------------------------------------------------------
let klate = floor((tlate - 12e-9) / 8e-9) + 1
let kearly = floor((tearly - 12e-9) / 8e-9) + 1
let perr_last16_ps = 0
let icode_max = 0
let icode_min = 255
let k = klate - 16
while k < klate
  if abs(perr_list[k]) > perr_last16_ps
    let perr_last16_ps = abs(perr_list[k])
  end
  if integral_list[k] > icode_max
    let icode_max = integral_list[k]
  end
  if integral_list[k] < icode_min
    let icode_min = integral_list[k]
  end
  let k = k + 1
end
let icode_spread_lsb = icode_max - icode_min

* first cycle from which the error stays within 10 ps
let ksettle = klate - 1
while ksettle > 0
  if abs(perr_list[ksettle - 1]) > 10
    break
  end
  let ksettle = ksettle - 1
end
let settle_cycles = ksettle

* ----------------------------------------------------------------------------
* correction sign, ref moved 20 ps early then 20 ps back
* ----------------------------------------------------------------------------
* The DAC code over 8 cycles after each shift is set against a whole limit
* cycle of 16 before it, and the integral code 8 cycles after each shift
* against its value at the shift.
let late_dac_change = 0
let early_dac_change = 0
let k = 0
while k < 16
  let late_dac_change = late_dac_change - dac_list[klate - 1 - k] / 16
  let early_dac_change = early_dac_change - dac_list[kearly - 1 - k] / 16
  if k < 8
    let late_dac_change = late_dac_change + dac_list[klate + k] / 8
    let early_dac_change = early_dac_change + dac_list[kearly + k] / 8
  end
  let k = k + 1
end
let late_integral_change = integral_list[klate + 8] - integral_list[klate]
let early_integral_change = integral_list[kearly + 8] - integral_list[kearly]
let correction_sign_ok = 0
if late_dac_change > 0 and early_dac_change < 0 and late_integral_change > 0 and early_integral_change < 0
  let correction_sign_ok = 1
end

let running = 0
if done > 0
  if abs(integral_list[0] - preset_code) <= 1
    let running = 1
  end
end

if done < ncyc
  echo ERROR measure failed at cycle $&done and no figures are printed
end
if running < 1
  echo ERROR logic not running as the integral code does not start at the preset
end
if done >= ncyc and running > 0
  echo "settle_cycles = $&settle_cycles"
  echo "perr_last16_ps = $&perr_last16_ps"
  echo "icode_spread_lsb = $&icode_spread_lsb"
  echo "late_dac_change = $&late_dac_change"
  echo "late_integral_change = $&late_integral_change"
  echo "early_dac_change = $&early_dac_change"
  echo "early_integral_change = $&early_integral_change"
  echo "correction_sign_ok = $&correction_sign_ok"
end
.endc
.end

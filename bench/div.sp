div bench: div2 and div16 on the DCO tank in three bands
* ============================================================================
* div.sp : divider chain on the DCO tank in three bands
* ============================================================================
.include sg13g2_stdcell.spice

* Bands by code: highest, middle and lowest frequency
.param cband = 8
.param mband = 8

* clock rail, the regulated VDDC
.param vddc = 1.0

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vdiv2  vdd2   0 {vdd}
Vdiv2c vdd2c  0 {vddc}
Vdiv16 vdd16  0 {vddc}
Vdco   vdco   0 {vdco}
Vone   one    0 {vdd}
Vzero  zero   0 0

* bank codes, static
Vc3 coarse3 0 {vdd*floor(cband/8)}
Vc2 coarse2 0 {vdd*(floor(cband/4) - 2*floor(cband/8))}
Vc1 coarse1 0 {vdd*(floor(cband/2) - 2*floor(cband/4))}
Vc0 coarse0 0 {vdd*(cband - 2*floor(cband/2))}
Vm3 medium3 0 {vdd*floor(mband/8)}
Vm2 medium2 0 {vdd*(floor(mband/4) - 2*floor(mband/8))}
Vm1 medium1 0 {vdd*(floor(mband/2) - 2*floor(mband/4))}
Vm0 medium0 0 {vdd*(mband - 2*floor(mband/2))}

* div_rst falls at 1 ns, div_gate shuts at tgate, in the middle band only
.param tgate = 100n
Vrst  rst_in  0 PWL(0 {vdd} 1n {vdd} 1.04n 0)
Vgate gate_in 0 PWL(0 {vdd} {tgate} {vdd} {tgate + 40p} 0)
Xb_rst  rst  rst_in  vdd 0 sg13g2_buf_1
Xb_gate gate gate_in vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Oscillator at the corner's vdco
* ----------------------------------------------------------------------------
* bias in its class-C state, DAC at mid-code
Xbias vdd vdco 0 one zero zero one zero zero vref vb ibias bias
Xdac  vdco 0 one zero zero zero zero zero zero zero zero vfine dac
Xdco  tp tn vdco 0 vb ibias vfine zero zero one
+     coarse3 coarse2 coarse1 coarse0 medium3 medium2 medium1 medium0 zero dco_core
Xcoil tp tn vdco coil

* The tank starts from a 40 mV differential initial condition, because a
* balanced operating point never leaves its equilibrium in a noiseless run.
* A 0.1 V step stalled the fine varactor's model at ss and -40 C.
.ic v(tp)={vdco + 0.02} v(tn)={vdco - 0.02}

* ----------------------------------------------------------------------------
* Dividers, output buffer and their loads as in the top level
* ----------------------------------------------------------------------------
X2   vdd2  vdd2c 0 tp tn ck ckb div2
X16  vdd16 0 ck ckb rst gate q3 q2 q1 q0 fb div16
Xout vdd   vdd16 0 tp tn clk_out outbuf
Cspine clk_out 0 150f
Cw_tp  tp  0 6f
Cw_tn  tn  0 6f
Cw_fb  fb  0 8f

* detector with ref low, and the logic's inputs
Xbbpd vdd16 0 zero fb early bbpd
XLF   fb_l fb vdd 0 sg13g2_inv_1
XL3   q3_l q3 vdd 0 sg13g2_inv_1
XL2   q2_l q2 vdd 0 sg13g2_inv_1
XL1   q1_l q1 vdd 0 sg13g2_inv_1
XL0   q0_l q0 vdd 0 sg13g2_inv_1

* trtol 40 keeps every step at the 5 ps maximum
.options method=trap trtol=40
.control
set num_threads=1
let fail = 0
let ratio_min = 1e9
let ratio_max = -1e9

* ----------------------------------------------------------------------------
* Ratio in each band
* ----------------------------------------------------------------------------
* band codes: coarse and medium 0 (highest), 8 (middle), 15 (lowest)
* Each run stops about 1.5 ns after its third fb edge at ss. The middle band
* goes on to the hold check, with the gate shut at 25 ns.
foreach band 0 8 15
  alterparam cband = $band
  alterparam mband = $band
  if $band = 8
    alterparam tgate = 25n
  else
    alterparam tgate = 100n
  end
  reset
  if $band = 0
    tran 5p 22n 0 5p
  end
  if $band = 8
    tran 5p 32.5n 0 5p
  end
  if $band = 15
    tran 5p 27n 0 5p
  end
  let vmid = 0.5*v(vdd)[0]
  let vlow = 0.2*v(vdd)[0]
  let vhigh = 0.8*v(vdd)[0]
  let vtank = v(tp) - v(tn)

  * fb edges after the reset and the tank's start
  let tf1 = -1
  let tf3 = -1
  meas tran tf1 when v(fb)=$&vmid rise=1 from=2n > /dev/null
  meas tran tf3 when v(fb)=$&vmid rise=3 from=2n > /dev/null
  echo "div: band $band, fb rises at $&tf1 and $&tf3 s"
  if $band = 8 and tf3 > 25n
    echo "div: third fb edge after the gate shut"
    let tf3 = -1
  end
  let bandok = 1
  if tf1 < 0 or tf3 < 0
    echo "div: fb edges missing in band $band"
    let bandok = 0
  end

  * tank period from interpolated zero crossings over the same span
  let ta = -1
  let tb = -1
  if bandok = 1
    meas tran ta when vtank=0 rise=1 from=$&tf1 > /dev/null
    meas tran tb when vtank=0 rise=61 from=$&tf1 > /dev/null
    if ta < 0 or tb < 0
      echo "div: tank crossings missing in band $band"
      let bandok = 0
    end
  end
  if bandok = 0
    let fail = 1
  else
    let tank_period = (tb - ta)/60
    let tank_ghz = 1e-9/tank_period

    * The ratio is rounded only when it lies within 0.05 of an integer, because
    * a 5 ps step leaves about 1 ps of interpolation error on each fb edge.
    let ratio = (tf3 - tf1)/2/tank_period
    if abs(ratio - floor(ratio + 0.5)) < 0.05
      let ratio = floor(ratio + 0.5)
    end
    let swing = -1
    meas tran swing pp v(tp) from=$&tf1 to=$&tf3 > /dev/null
    if swing < 0
      echo "div: tank swing missing in band $band"
      let fail = 1
    end
    let swing_v = swing/2
    if $band = 0
      let ratio_high = ratio
      let tank_high_ghz = tank_ghz
      let swing_high_v = swing_v
      print ratio_high tank_high_ghz swing_high_v
    end
    if $band = 8
      let ratio_mid = ratio
      let tank_mid_ghz = tank_ghz
      let swing_mid_v = swing_v
      print ratio_mid tank_mid_ghz swing_mid_v
    end
    if $band = 15
      let ratio_low = ratio
      let tank_low_ghz = tank_ghz
      let swing_low_v = swing_v
      print ratio_low tank_low_ghz swing_low_v
    end
    if ratio < ratio_min
      let ratio_min = ratio
    end
    if ratio > ratio_max
      let ratio_max = ratio
    end
  end

  if $band = 8 and fail = 0
    * supply power over the two fb periods
    let i2 = 0
    let i16 = 0
    meas tran i2 avg i(vdiv2) from=$&tf1 to=$&tf3 > /dev/null
    meas tran i16 avg i(vdiv16) from=$&tf1 to=$&tf3 > /dev/null
    if i2 = 0 or i16 = 0
      echo "div: supply current missing"
      let fail = 1
    else
      let div2_power_mw = -i2*v(vdd2)[0]*1e3
      let div16_power_mw = -i16*v(vdd16)[0]*1e3
      print div2_power_mw div16_power_mw
    end

    * tank edge to fb edge, traced back through the ripple chain
    let tc3 = -1
    let tc2 = -1
    let tc1 = -1
    let tc0 = -1
    let tcb = -1
    let tct = -1
    let vbd = v(x2.bp) - v(x2.bn)
    meas tran tc3 when v(x16.o2)=$&vmid rise=last from=0 to=$&tf3 > /dev/null
    meas tran tc2 when v(x16.o1)=$&vmid rise=last from=0 to=$&tc3 > /dev/null
    meas tran tc1 when v(x16.o0)=$&vmid rise=last from=0 to=$&tc2 > /dev/null
    meas tran tc0 when v(x16.cki)=$&vmid rise=last from=0 to=$&tc1 > /dev/null
    meas tran tcb when vbd=0 cross=last from=0 to=$&tc0 > /dev/null
    meas tran tct when vtank=0 cross=last from=0 to=$&tcb > /dev/null
    if tct < 0
      echo "div: edge trace failed"
      let fail = 1
    else
      let fb_delay_ps = (tf3 - tct)*1e12
      print fb_delay_ps
    end

    * count held while the gate is shut
    let qhold = 1
    let qcode = 0
    let weight = 1
    foreach bit 0 1 2 3
      let qa = -99
      let qb = -99
      meas tran qa find v(q$bit) at=26.5n > /dev/null
      meas tran qb find v(q$bit) at=32n > /dev/null
      if qa < -50 or qb < -50
        let qhold = 0
      end
      if qa > vlow and qa < vhigh
        let qhold = 0
      end
      if qb > vlow and qb < vhigh
        let qhold = 0
      end
      if (qa > vmid) ne (qb > vmid)
        let qhold = 0
      end
      if qa > vmid
        let qcode = qcode + weight
      end
      let weight = 2*weight
    end

    * The count must equal the gated clock edges from the one that first
    * moves o0, because an edge that meets the release of rst may or may not
    * count.
    let trel = -1
    let tfirst = -1
    meas tran trel when v(rst)=$&vmid fall=1 > /dev/null
    meas tran tfirst when v(x16.o0)=$&vmid fall=1 from=$&trel > /dev/null
    let tcount = tfirst - 300p
    let nsample = length(time)
    let ckhigh = v(x16.cki) gt vmid
    let ckrise = (ckhigh[1,nsample-1] - ckhigh[0,nsample-2]) gt 0
    let tsample = time[1,nsample-1]
    let counted = (tsample gt tcount) * (tsample lt 26.5n)
    let nedge = floor(mean(ckrise*counted)*(nsample - 1) + 0.5)
    let q_count_ok = 0
    if trel < 0 or tfirst < 0
      echo "div: reset release missing"
      let fail = 1
    else
      if nedge - 16*floor(nedge/16) = qcode
        let q_count_ok = 1
      end
    end
    let q_hold_ok = qhold
    echo "div: gated edges $&nedge, count read $&qcode"
    print q_hold_ok q_count_ok
  end
end

if fail = 0
  print ratio_min ratio_max
else
  echo "div: a measurement failed, no ratio_min or ratio_max"
end

* CPU time of this run
shell python3 $ROOT/bench/cpu_time.py deck
.endc
.end

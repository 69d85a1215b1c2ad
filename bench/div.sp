div bench: div2 and div16 on the DCO tank in three bands and on an ideal tank, on the regulated rails
* ============================================================================
* div.sp : divider chain on the DCO tank and on an ideal tank
* ============================================================================
.include sg13g2_stdcell.spice

* Bands by code: highest, middle and lowest frequency
.param cband = 8
.param mband = 8

* Tank: 1 the DCO core and coil, 0 an ideal sine at the core's swing
.param tank = 0
.param tank_side = 0.26
.param tank_ghz = 4.0

* Loads of the ideal tank's run, from the middle band's run, and the clock
* path's running current less its resting current from the last run, as
* resistors so that the operating point converges on the low supply
.param core_ohm = 370
.param vddc_ohm = 2500
.param vddc_v = 0.99

* Supply ripple in the ideal tank's run, 20 mV pp at 10 MHz
.param ripple = 0.01

* crossing = 1 runs the retimer's timing on the ideal tank alone
.param crossing = 0

* The ideal tank's run is 222 ns long, so it takes 16 ps steps (15.6 a tank
* cycle). At tt and ff they read fb's tone 2 % lower than 10 ps steps, and at
* tt 5 ps steps read it 6 % lower than 10 ps. The run stops 10 ps past a
* whole step, because a stop on one left two samples at one printed time.
.param ideal_step = 16p

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd    vdd    0 SIN({vdd} {ripple*(1 - tank)} 10meg)
Vdiv2  vdd    vdd2 0
Vone   one    0 {vdd}
Vzero  zero   0 0
Vflag  flag   0 {crossing}
Vstep  stepv  0 {ideal_step}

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
* Bias and both regulators, as in the top level
* ----------------------------------------------------------------------------
Xbias vdd vdco 0 one zero zero one zero zero vref vb ibias bias
Xldo  vdd vdco 0 vref one vgood ldo
Xldoc vdd vddc 0 vref one vgoodc ldo
Vload vddc vddcl 0

* What the clock path draws more while it runs than at its operating point is
* drawn from VDDC until the dividers start, because the regulator would
* otherwise settle for longer than a run lasts. With the whole running current
* preloaded, VDDC rose 11 mV over 120 ns at ss.
Rpre  vddc vpre {vddc_ohm}
Vpre  vpre 0 PWL(0 0 1n 0 5n {vddc_v})

* ----------------------------------------------------------------------------
* Tank
* ----------------------------------------------------------------------------
.if (tank == 1)
Xdac  vdco 0 one zero zero zero zero zero zero zero zero vfine dac
* DCO core and coil on VDCO, bias in its class-C state, DAC at mid-code
Vcore vdco vdcoc 0
Xdco  tp tn vdcoc 0 vb ibias vfine zero zero one
+     coarse3 coarse2 coarse1 coarse0 medium3 medium2 medium1 medium0 zero dco_core
Xcoil tp tn vdcoc coil
* The tank starts from a 40 mV differential initial condition, because a
* balanced operating point never leaves its equilibrium in a noiseless run.
* A 0.1 V step stalled the fine varactor's model at ss and -40 C.
.ic v(tp)={vdco + 0.02} v(tn)={vdco - 0.02}
.else
* ideal tank about VDCO, the core replaced by a resistor drawing its current
* and ibias loaded by a diode like the core's tail mirror. With ibias open,
* the bias block's operating point once settled with vref at 0.36 V at tt.
Rcore vdco 0 {core_ohm}
Xibias_load ibias ibias 0 0 sg13_lv_nmos w=20u l=0.5u ng=2
+ ad=3.8p as=6.8p pd=20.76u ps=41.36u
Btp   tp 0 V = v(vdco) + tank_side*sin(2*pi*tank_ghz*1e9*time)
Btn   tn 0 V = v(vdco) - tank_side*sin(2*pi*tank_ghz*1e9*time)
.endif

* ----------------------------------------------------------------------------
* Dividers, output buffer and their loads as in the top level
* ----------------------------------------------------------------------------
X2   vdd2  vddcl 0 tp tn ck ckb div2
X16  vddcl 0 ck ckb rst gate q3 q2 q1 q0 fb div16

* The output buffer runs on its own regulator, so on the ideal tank it is
* left out.
.if (tank == 1)
Xldoo vdd vddo 0 vref one vgoodo ldo
Xout vdd vddo 0 tp tn clk_out outbuf
Cspine clk_out 0 150f
.endif
Cw_tp  tp  0 6f
Cw_tn  tn  0 6f
Cw_fb  fb  0 8f

* detector with ref low, and the logic's inputs
Xbbpd vddcl 0 zero fb early bbpd
XLF   fb_l fb vdd 0 sg13g2_inv_1
XL3   q3_l q3 vdd 0 sg13g2_inv_1
XL2   q2_l q2 vdd 0 sg13g2_inv_1
XL1   q1_l q1 vdd 0 sg13g2_inv_1
XL0   q0_l q0 vdd 0 sg13g2_inv_1

* At trtol 40 the highest band's run at ff stopped on a time step too small
* in the core's fine varactor 0.9 ns after the divider's release.
.options method=trap
.control
set num_threads=1
let fail = 0
let ratio_min = 1e9
let ratio_max = -1e9
let tank_side_v = -1
let core_load_ohm = -1
let vddc_load_ohm = -1
let ideal_load_ohm = -1
let ideal_load_v = -1
let crossing = -1
let ideal_step = 16p

* ----------------------------------------------------------------------------
* Mode
* ----------------------------------------------------------------------------
op
let crossing = v(flag)
let ideal_step = v(stepv)
if crossing < -0.5
  echo "div: the operating point failed, nothing is measured"
end
if crossing > 0.5
  echo "div: retimer timing alone on the ideal tank"
end
if crossing > -0.5 and crossing < 0.5

* ----------------------------------------------------------------------------
* Ratio in each band
* ----------------------------------------------------------------------------
* band codes: coarse and medium 0 (highest), 8 (middle), 15 (lowest)
* The ratio is read over one fb period, and each run stops about 1.5 ns after
* its second fb edge at ss. The runs take 10 ps steps, which count the same
* cycles as 5 ps steps but read the tank 0.2 to 0.3 % slower and its swing
* 0.6 % smaller (printed only). The middle band goes on to the hold check, with
* the gate shut at 25 ns.
  alterparam tank = 1
  foreach band 0 8 15
    alterparam cband = $band
    alterparam mband = $band
    if $band = 8
      alterparam tgate = 25n
    else
      alterparam tgate = 100n
    end
    if $band = 0
      set tstop = 19n
    end
    if $band = 8
      set tstop = 32.5n
    end
    if $band = 15
      set tstop = 23n
    end
    reset
    tran 10p $tstop 0 10p
    shell python3 $ROOT/bench/cpu_time.py stage band $band
    let vrail = v(vddcl)[0]
    let vmid = 0.5*vrail
    let vlow = 0.2*vrail
    let vhigh = 0.8*vrail
    let vrst = 0.5*v(vdd)[0]
    let vtank = v(tp) - v(tn)

    * fb edges after the reset and the tank's start
    let tf1 = -1
    let tf2 = -1
    meas tran tf1 when v(fb)=$&vmid rise=1 from=2n > /dev/null
    meas tran tf2 when v(fb)=$&vmid rise=2 from=2n > /dev/null
    echo "div: band $band, fb rises at $&tf1 and $&tf2 s"
    if $band = 8 and tf2 > 25n
      echo "div: second fb edge after the gate shut"
      let tf2 = -1
    end
    let bandok = 1
    if tf1 < 0 or tf2 < 0
      echo "div: fb edges missing in band $band"
      let bandok = 0
    end

    * tank period from interpolated zero crossings over the same span
    let ta = -1
    let tb = -1
    if bandok = 1
      meas tran ta when vtank=0 rise=1 from=$&tf1 > /dev/null
      meas tran tb when vtank=0 rise=31 from=$&tf1 > /dev/null
      if ta < 0 or tb < 0
        echo "div: tank crossings missing in band $band"
        let bandok = 0
      end
    end

    if bandok = 0
      let fail = 1
    else
      let tank_period = (tb - ta)/30
      let tank_ghz = 1e-9/tank_period

      * The ratio is the count of tank cycles between the two fb edges. The
      * window moves by half a tank period when fb lies within a quarter period
      * of a tank crossing, because fb's delay still drifts by up to 14 ps over
      * one fb period while VDDC settles, which moved a ratio read from the
      * fb period to 31.95 at ss.
      let tpre = -1
      meas tran tpre when vtank=0 rise=last from=0 to=$&tf1 > /dev/null
      let wstart = tf1
      let wstop = tf2
      if tpre > 0
        let phase = (tf1 - tpre)/tank_period
        if phase < 0.25 or phase > 0.75
          let wstart = tf1 + tank_period/2
          let wstop = tf2 + tank_period/2
        end
      else
        echo "div: no tank crossing before fb in band $band"
        let fail = 1
      end
      let npts = length(time)
      let above = vtank gt 0
      let up = (above[1,npts-1] - above[0,npts-2]) gt 0
      let tup = time[1,npts-1]
      let inside = (tup gt wstart) * (tup le wstop)
      let ratio = floor(mean(up*inside)*(npts - 1) + 0.5)
      let swing = -1
      meas tran swing pp v(tp) from=$&tf1 to=$&tf2 > /dev/null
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
        let tank_side_v = swing_v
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

    * clock path's current above its resting current, preloaded in the next
    * run, the middle band's in the ideal tank's
    if bandok = 1
      let iload = 0
      let vrail_avg = 0
      let irest = i(vload)[0]
      meas tran iload avg i(vload) from=$&tf1 to=$&tf2 > /dev/null
      meas tran vrail_avg avg v(vddcl) from=$&tf1 to=$&tf2 > /dev/null
      if iload > irest and irest > 0 and vrail_avg > 0
        let vddc_load_ohm = vrail_avg/(iload - irest)
        alterparam vddc_ohm = $&vddc_load_ohm
        alterparam vddc_v = $&vrail_avg
        if $band = 8
          let ideal_load_ohm = vddc_load_ohm
          let ideal_load_v = vrail_avg
        end
      else
        echo "div: no running current on VDDC in band $band"
        let fail = 1
      end
    end

    if $band = 8 and fail = 0
      * supply power and the loads of the ideal tank's run, over one fb period
      let i2 = 0
      let ic = 0
      let icore = 0
      let vcore = 0
      meas tran vcore avg v(vdcoc) from=$&tf1 to=$&tf2 > /dev/null
      meas tran i2 avg i(vdiv2) from=$&tf1 to=$&tf2 > /dev/null
      meas tran ic avg i(vload) from=$&tf1 to=$&tf2 > /dev/null
      meas tran icore avg i(vcore) from=$&tf1 to=$&tf2 > /dev/null
      if i2 = 0 or ic = 0 or icore = 0 or vcore = 0
        echo "div: supply current missing"
        let fail = 1
      else
        let div2_power_mw = i2*v(vdd)[0]*1e3
        let vddc_ma = ic*1e3
        let core_ma = icore*1e3
        let core_load_ohm = vcore/icore
        let vddc_v = vrail
        print div2_power_mw vddc_ma core_ma vddc_v
      end

      * tank edge to fb edge, traced back through the retimer's clock
      let tcd = -1
      let tc0 = -1
      let tcb = -1
      let tct = -1
      let vbd = v(x2.bp) - v(x2.bn)
      meas tran tcd when v(x16.ckd)=$&vmid rise=last from=0 to=$&tf2 > /dev/null
      meas tran tc0 when v(x16.cki)=$&vmid rise=last from=0 to=$&tcd > /dev/null
      meas tran tcb when vbd=0 fall=last from=0 to=$&tc0 > /dev/null
      meas tran tct when vtank=0 cross=last from=0 to=$&tcb > /dev/null
      if tct < 0
        echo "div: edge trace failed"
        let fail = 1
      else
        let fb_delay_ps = (tf2 - tct)*1e12
        print fb_delay_ps
      end

      * count held while the gate is shut, and fb on o3 (q3 is o3's complement)
      * The count is read 3.5 ns after the gate shuts: at ss and 125 C gl fell
      * 0.9 ns after gate, and the last count's ripple reached q2 0.86 ns after
      * the last cki edge, 26.57 ns into the run.
      let qhold = 1
      let qcode = 0
      let weight = 1
      foreach bit 0 1 2 3
        let qa = -99
        let qb = -99
        meas tran qa find v(q$bit) at=28.5n > /dev/null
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
      let fa = -99
      let fbl = -99
      meas tran fa find v(fb) at=28.5n > /dev/null
      meas tran fbl find v(fb) at=32n > /dev/null
      let fb_gate_ok = 1
      if fa < -50 or fbl < -50
        let fb_gate_ok = 0
      end
      if (fa > vmid) ne (qcode ge 8) or (fbl > vmid) ne (qcode ge 8)
        let fb_gate_ok = 0
      end

      * The count must equal the gated clock edges from the one that first
      * moves o0, because an edge that meets the release of rst may or may not
      * count.
      let trel = -1
      let tfirst = -1
      meas tran trel when v(rst)=$&vrst fall=1 > /dev/null
      meas tran tfirst when v(x16.o0)=$&vmid fall=1 from=$&trel > /dev/null
      let tcount = tfirst - 300p
      let nsample = length(time)
      let ckhigh = v(x16.cki) gt vmid
      let ckrise = (ckhigh[1,nsample-1] - ckhigh[0,nsample-2]) gt 0
      let tsample = time[1,nsample-1]
      let counted = (tsample gt tcount) * (tsample lt 28.5n)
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
      print q_hold_ok q_count_ok fb_gate_ok
    end
  end

  if fail = 0
    print ratio_min ratio_max
  else
    echo "div: a measurement failed, no ratio_min or ratio_max"
  end
end

* ----------------------------------------------------------------------------
* Ideal tank: retimer timing and fb's delay under supply ripple
* ----------------------------------------------------------------------------
* The core is replaced by its measured load and the tank by a sine at the
* middle band's swing, so that fb's edges are read against an exact phase.
* Edges are written out for bench/div_timing.py.
if crossing > -0.5
  alterparam tank = 0
  if tank_side_v > 0
    alterparam tank_side = $&tank_side_v
  end
  if core_load_ohm > 0
    alterparam core_ohm = $&core_load_ohm
  end
  if ideal_load_ohm > 0
    alterparam vddc_ohm = $&ideal_load_ohm
    alterparam vddc_v = $&ideal_load_v
  end
  alterparam tgate = 1
  if crossing > 0.5
    alterparam ripple = 0
  end
  reset
  if crossing > 0.5
    tran $&ideal_step 30n 0 $&ideal_step
  else
    tran $&ideal_step 222.01n 0 $&ideal_step
  end
  shell python3 $ROOT/bench/cpu_time.py stage ideal tank
  wrdata div_ideal.txt v(flag) v(vddcl) v(fb) v(x16.o3n) v(x16.o1) v(x16.r2n) v(x16.o0) v(x16.r1n) v(x16.ckd) v(ck)
end

* CPU time of this run
shell python3 $ROOT/bench/cpu_time.py deck
.endc
.end

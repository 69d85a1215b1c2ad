buf bench: output buffer on the DCO tank in three bands
* ============================================================================
* buf.sp : output buffer on the DCO tank in three bands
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
Vbuf   vddb   0 {vdd}
Vbufc  vddbc  0 {vddc}
Vdivc  vdddc  0 {vddc}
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
* Output buffer, div2 and their loads as in the top level
* ----------------------------------------------------------------------------
X2   vdd   vdddc 0 tp tn ck ckb div2
Xout vddb  vddbc 0 tp tn clk_out outbuf
Cspine clk_out 0 150f
Cw_tp  tp  0 6f
Cw_tn  tn  0 6f

* div16, and with it the detector and the logic's inputs, is left out. It
* hangs only on div2's outputs on an ideal supply, so clk_out hardly sees it
* (at tt the duty cycles agree within 0.003 %, the edges within 0.04 ps and
* the power within 0.4 %), and it cost 30 % of the run.

* trtol 40 keeps every step at the 5 ps maximum
.options method=trap trtol=40
.control
set num_threads=1
let fail = 0
let duty_min = 1e9
let duty_max = -1e9
let rise_max = -1e9
let fall_max = -1e9

* ----------------------------------------------------------------------------
* Duty cycle and edges in each band
* ----------------------------------------------------------------------------
* Four cycles are measured from 22 ns, once the tank's amplitude and the
* coupling capacitor into the CML-to-CMOS stage have mostly settled. At ss in
* the highest band the duty cycle still falls, from 46.03 % at 22 ns to
* 45.86 % at 28 ns. The run stops 0.5 ns after the last edge that the lowest
* band needs at ss.
foreach band 0 8 15
  alterparam cband = $band
  alterparam mband = $band
  reset
  tran 5p 24n 0 5p
  * clk_out swings on VDDC, so its levels are read against that rail
  let vsup = v(vddb)[0]
  let vrail = v(vddbc)[0]
  let vmid = 0.5*vrail
  let vlow = 0.2*vrail
  let vhigh = 0.8*vrail
  let tw = 22n

  let trise = vector(5)
  let tfall = vector(4)
  let rise20 = vector(4)
  let rise80 = vector(4)
  let fall80 = vector(4)
  let fall20 = vector(4)
  let missing = 0
  let t1 = -1
  meas tran t1 when v(clk_out)=$&vmid rise=1 td=$&tw > /dev/null
  if t1 < 0
    let missing = 1
  else
    foreach edge 1 2 3 4 5
      let index = $edge - 1
      let tr = -1
      meas tran tr when v(clk_out)=$&vmid rise=$edge td=$&tw > /dev/null
      let trise[index] = tr
      if tr < 0
        let missing = 1
      end
    end
    foreach edge 1 2 3 4
      let index = $edge - 1
      let tf = -1
      let r20 = -1
      let r80 = -1
      let f80 = -1
      let f20 = -1
      meas tran tf  when v(clk_out)=$&vmid  fall=$edge td=$&t1 > /dev/null
      meas tran r20 when v(clk_out)=$&vlow  rise=$edge td=$&tw > /dev/null
      meas tran f80 when v(clk_out)=$&vhigh fall=$edge td=$&tw > /dev/null
      if r20 > 0
        meas tran r80 when v(clk_out)=$&vhigh rise=1 td=$&r20 > /dev/null
      end
      if f80 > 0
        meas tran f20 when v(clk_out)=$&vlow fall=1 td=$&f80 > /dev/null
      end
      let tfall[index] = tf
      let rise20[index] = r20
      let rise80[index] = r80
      let fall80[index] = f80
      let fall20[index] = f20
      if tf < 0 or r20 < 0 or r80 < 0 or f80 < 0 or f20 < 0
        let missing = 1
      end
    end
  end

  if missing = 1
    echo "buf: clk_out edges missing in band $band"
    let fail = 1
  else
    let period = (trise[4] - trise[0])/4
    let high = mean(tfall - trise[0,3])
    let duty = 100*high/period
    let rise = 1e12*mean(rise80 - rise20)
    let fall = 1e12*mean(fall20 - fall80)
    let out_ghz = 1e-9/period
    if $band = 0
      let duty_high_pct = duty
      let rise_high_ps = rise
      let fall_high_ps = fall
      let out_high_ghz = out_ghz
      print duty_high_pct rise_high_ps fall_high_ps out_high_ghz
    end
    if $band = 8
      let duty_mid_pct = duty
      let rise_mid_ps = rise
      let fall_mid_ps = fall
      let out_mid_ghz = out_ghz
      print duty_mid_pct rise_mid_ps fall_mid_ps out_mid_ghz
      * VDDC's current comes from VDD through its regulator, so it is counted
      * at VDD
      let isupply = 1
      let irail = 1
      let tstart = trise[0]
      let tstop = trise[4]
      meas tran isupply avg i(vbuf) from=$&tstart to=$&tstop > /dev/null
      meas tran irail avg i(vbufc) from=$&tstart to=$&tstop > /dev/null
      if isupply < 0 and irail < 0
        let power_mw = -1e3*(isupply + irail)*vsup
        print power_mw
      else
        echo "buf: supply current missing"
        let fail = 1
      end
    end
    if $band = 15
      let duty_low_pct = duty
      let rise_low_ps = rise
      let fall_low_ps = fall
      let out_low_ghz = out_ghz
      print duty_low_pct rise_low_ps fall_low_ps out_low_ghz
    end
    if duty < duty_min
      let duty_min = duty
    end
    if duty > duty_max
      let duty_max = duty
    end
    if rise > rise_max
      let rise_max = rise
    end
    if fall > fall_max
      let fall_max = fall
    end
  end
end

if fail = 0
  let duty_min_pct = duty_min
  let duty_max_pct = duty_max
  let rise_max_ps = rise_max
  let fall_max_ps = fall_max
  print duty_min_pct duty_max_pct rise_max_ps fall_max_ps
else
  echo "buf: a measurement failed, no worst-case figures"
end

* CPU time of this run
shell python3 $ROOT/bench/cpu_time.py deck
.endc
.end

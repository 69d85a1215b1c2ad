ldoc bench : clock-rail regulator start-up and load step under the clock path
* ============================================================================
* ldoc.sp : VDDC regulator start-up and load step
* ============================================================================
.include sg13g2_stdcell.spice

.param iclock = 1.5m
.param ibuffer = 2.6m
.param ilight = {0.1*iclock}
.param tstep  = 2u
.param code   = 4
.csparam tload = {tstep}

* ----------------------------------------------------------------------------
* Supplies and controls through kit buffers
* ----------------------------------------------------------------------------
Vdd       vdd       0 {vdd}
Vdd_logic vdd_logic 0 {vdd}

* en rises at 10 ns, fast falls 1.0 us and boost 1.5 us after it, trim code 4
Ven    en_in    0 PWL(0 0 10n 0 10.04n {vdd})
Vfast  fast_in  0 PWL(0 {vdd} 1.01u {vdd} 1.01004u 0)
Vboost boost_in 0 PWL(0 {vdd} 1.51u {vdd} 1.51004u 0)
Vtrim2 trim2_in 0 {vdd*floor(code/4)}
Vtrim1 trim1_in 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim0 trim0_in 0 {vdd*(code - 2*floor(code/2))}
Xbuf_en    en     en_in    vdd_logic 0 sg13g2_buf_1
Xbuf_fast  fast   fast_in  vdd_logic 0 sg13g2_buf_1
Xbuf_boost boost  boost_in vdd_logic 0 sg13g2_buf_1
Xbuf_trim2 vtrim2 trim2_in vdd_logic 0 sg13g2_buf_1
Xbuf_trim1 vtrim1 trim1_in vdd_logic 0 sg13g2_buf_1
Xbuf_trim0 vtrim0 trim0_in vdd_logic 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Bias and both regulators from one vref
* ----------------------------------------------------------------------------
Xbias vdd vdco 0 en fast boost vtrim2 vtrim1 vtrim0 vref vb ibias bias
Xldo  vdd vdco 0 vref en vgood ldo
Xldoc vdd vddc 0 vref en vgoodc ldo

* DCO core and DAC on VDCO, as on the ldo bench
Bload vdco 0 I = 3.2m * tanh(v(vdco) / 0.1)
Cload vdco 0 20p
Xibias_load ibias ibias 0 0 sg13_lv_nmos w=20u l=0.5u ng=2
+ ad=3.8p as=6.8p pd=20.76u ps=41.36u
Cvb_load vb 0 50f

* Clock path on VDDC, output buffer on its own regulator
* A tenth of the clock path's running current (1.49 mA at tt, 1.25 at ss and
* 1.77 at ff in the div bench's middle band, with div2's latches on VDDC) is
* on from the start, and the sink steps to the whole in 1 ns at tstep, as
* when the DCO starts.
* Its 4 GHz content is left to the regulator's 1.9 nF. The output buffer, with
* no tank swing, draws its resting current from VDDO itself, and ibuffer is
* what it draws more once clk_out runs at 4.0 GHz (2.64 mA at tt, 2.26 at ss
* and 2.48 at ff on the bufripple bench). The tanh lets each sink fall away
* below 0.2 V, so that the cold start does not pull its rail negative.
Vclock lclock 0 PWL(0 {ilight} {tstep} {ilight} {tstep+1n} {iclock})
Bclock vddc 0 I = v(lclock) * tanh(v(vddc) / 0.1)
Xldoo  vdd vddo 0 vref en vgoodo ldo
Vbuf   lbuf 0 PWL(0 0 {tstep} 0 {tstep+1n} {ibuffer})
Bbuf   vddo 0 I = v(lbuf) * tanh(v(vddo) / 0.1)
Xout   vdd vddo 0 vdco vdco clk_out outbuf
Cspine clk_out 0 150f

.options method=trap
.control
set num_threads=1
tran 1n 3.5u 0 2n

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* A failed meas keeps the value it had, so every one starts from a sentinel.
let raw_vddc_1us = 1e9
let raw_tgood = 1e9
let raw_before = 1e9
let raw_dip = 1e9
let raw_tdip = 1e9
let raw_final = 1e9
let raw_vdco_lo = 1e9
let raw_vdco_hi = 1e9
meas tran raw_vddc_1us find v(vddc) at=1.01u
meas tran raw_tgood when v(vgoodc)=0.6 rise=1
let tbefore = tload - 50n
meas tran raw_before avg v(vddc) from=$&tbefore to=$&tload
meas tran raw_dip min v(vddc) from=$&tload to=3.5u
meas tran raw_final avg v(vddc) from=3.3u to=3.5u
meas tran raw_vdco_lo min v(vdco) from=$&tload to=3.5u
meas tran raw_vdco_hi max v(vdco) from=$&tload to=3.5u

if raw_vddc_1us < 1e8
  let vddc_1us_v = raw_vddc_1us
  echo "vddc_1us_v = $&vddc_1us_v"
else
  echo "vddc_1us_v: measure failed"
end
if raw_tgood < 1e8
  let vgood_us = (raw_tgood - 10n) * 1e6
  echo "vgood_us = $&vgood_us"
else
  echo "vgood_us: measure failed, vgoodc never rose"
end

* ----------------------------------------------------------------------------
* Load step
* ----------------------------------------------------------------------------
* The ring-back is the largest excursion above the final level after the
* first dip, as a share of that dip below the final level.
if raw_dip < 1e8
  let near_dip = raw_dip + 0.2m
  meas tran raw_tdip when v(vddc)=$&near_dip fall=1 td=$&tload
end
if raw_before < 1e8 & raw_dip < 1e8 & raw_tdip < 1e8 & raw_final < 1e8
  let raw_peak = 1e9
  meas tran raw_peak max v(vddc) from=$&raw_tdip to=3.5u
  if raw_peak < 1e8 & raw_final > raw_dip
    let vddc_v = raw_final
    let step_dip_mv = 1e3 * (raw_before - raw_dip)
    let step_ring_pct = 100 * (raw_peak - raw_final) / (raw_final - raw_dip)
    let step_shift_mv = 1e3 * (raw_final - raw_before)
    let step_dip_ns = (raw_tdip - tload) * 1e9
    echo "vddc_v = $&vddc_v"
    echo "step_dip_mv = $&step_dip_mv"
    echo "step_dip_ns = $&step_dip_ns"
    echo "step_shift_mv = $&step_shift_mv"
    echo "step_ring_pct = $&step_ring_pct"
  else
    echo "step_ring_pct: measure failed"
  end
else
  echo "step_ring_pct: measure failed"
end
if raw_vdco_lo < 1e8 & raw_vdco_hi < 1e8
  let vdco_step_mv = 1e3 * (raw_vdco_hi - raw_vdco_lo)
  echo "vdco_step_mv = $&vdco_step_mv"
else
  echo "vdco_step_mv: measure failed"
end

* CPU time of this run
shell python3 $ROOT/bench/cpu_time.py deck
.endc
.end

ldo bench: regulator and bias from enable, then under the DCO load
* ============================================================================
* ldo.sp : regulator and bias trim, start-up, PSRR and power
* ============================================================================
.include sg13g2_stdcell.spice

.param iload  = 3.2m
.param en0    = 0
.param fast0  = {vdd}
.param boost0 = {vdd}
.param code   = 4
.csparam vsup = {vdd}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* one source a block, so that each block's current is seen
Vdd_ldo   vdd_ldo   0 DC {vdd} AC 1
Vdd_bias  vdd_bias  0 DC {vdd} AC 1
Vdd_logic vdd_logic 0 DC {vdd} AC 1

* ----------------------------------------------------------------------------
* Controls through kit buffers
* ----------------------------------------------------------------------------
* en rises at 10 ns, boost is high from 1.0 to 1.5 us after it and fast
* falls at 2.0 us, in the order of the start sequence, where fast is high
* until the band search ends
Ven    en_in    0 PWL(0 {en0} 10n {en0} 10.04n {vdd})
Vfast  fast_in  0 PWL(0 {fast0} 2.01u {fast0} 2.01004u 0)
Vboost boost_in 0 PWL(0 0 1.01u 0 1.01004u {boost0} 1.51u {boost0} 1.51004u 0)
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
* Blocks
* ----------------------------------------------------------------------------
Xbias vdd_bias vdco_bias 0 en fast boost vtrim2 vtrim1 vtrim0 vref vb ibias bias
Xldo  vdd_ldo  vdco_reg  0 vref en vgood ldo

* current out of the regulator and into the bias block
Vsense_out  vdco_reg vdco      0
Vsense_bias vdco     vdco_bias 0

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* DCO core and DAC: a 3.2 mA sink beside 20 pF, on from the start as a worst
* case. The tanh only lets the sink fall away below 0.2 V, so that the cold
* start does not pull VDCO negative.
Bload vdco 0 I = {iload} * tanh(v(vdco) / 0.1)
Cload vdco 0 20p

* diode-connected NMOS of the dco_core on ibias
Vsense_ibias ibias ibias_load 0
Xibias_load ibias_load ibias_load 0 0 sg13_lv_nmos w=20u l=0.5u ng=2
+ ad=3.8p as=6.8p pd=20.76u ps=41.36u

* the DCO pair's gates and coupling capacitors on vb, through 5 kOhm
Rvb_load vb vb_load 5k
Cvb_load vb_load 0 2.5p

* ----------------------------------------------------------------------------
* Threshold of one pair finger
* ----------------------------------------------------------------------------
* A pair finger stands on the bias block's tail target and carries the
* constant-current threshold, 100 nA times W/L. Its gate is the threshold
* that vb must sit below.
Etarget  finger_source 0 xbias.replica_source 0 1
Ifinger  finger_supply finger_gate 3.077u
Vfinger  finger_supply 0 {vdd}
Xfinger  finger_gate finger_gate finger_source 0 sg13_lv_nmos w=4u l=0.13u
+ ad=0.76p as=0.78p pd=4.38u ps=4.55u

.options method=trap
.control
set num_threads=1

* ----------------------------------------------------------------------------
* Trim, the code that brings VDCO nearest 0.985 V
* ----------------------------------------------------------------------------
* Each code is an operating point with the regulator enabled and loaded.
alterparam en0 = $&vsup
alterparam fast0 = 0
alterparam boost0 = 0
let trim_vdco = vector(8)
let trim_code = -1
let trim_error = 1e9
let index = 0
while index < 8
  alterparam code = $&index
  reset
  op
  let trim_vdco[index] = v(vdco)
  if abs(v(vdco) - 0.985) < trim_error
    let trim_error = abs(v(vdco) - 0.985)
    let trim_code = index
  end
  let index = index + 1
end
let vdco_code0_v = trim_vdco[0]
let vdco_code7_v = trim_vdco[7]
let trim_step_pct = 100 * (trim_vdco[7] - trim_vdco[0]) / 7 / trim_vdco[trim_code]
let trim_step_min_pct = 1e9
let trim_step_max_pct = -1e9
let index = 0
while index < 7
  let step = 100 * (trim_vdco[index + 1] - trim_vdco[index]) / trim_vdco[trim_code]
  if step < trim_step_min_pct
    let trim_step_min_pct = step
  end
  if step > trim_step_max_pct
    let trim_step_max_pct = step
  end
  let index = index + 1
end
let vdco_trim_v = trim_vdco[trim_code]
echo "vtrim_code = $&trim_code"
echo "vdco_trim_v = $&vdco_trim_v"
echo "vdco_code0_v = $&vdco_code0_v"
echo "vdco_code7_v = $&vdco_code7_v"
echo "trim_step_pct = $&trim_step_pct"
echo "trim_step_min_pct = $&trim_step_min_pct"
echo "trim_step_max_pct = $&trim_step_max_pct"

* ----------------------------------------------------------------------------
* Start-up and settled levels under the load, at the chosen code
* ----------------------------------------------------------------------------
alterparam code = $&trim_code
alterparam en0 = 0
alterparam fast0 = $&vsup
alterparam boost0 = $&vsup
reset
tran 1n 3.5u 0 2n

* A failed meas keeps the value it had, so every one starts from a sentinel.
let raw_vout = 1e9
let raw_vdco_1us = 1e9
let raw_vsupply = 1e9
let raw_tgood = 1e9
let raw_vref = 1e9
let raw_vb = 1e9
let raw_vb_boost = 1e9
let raw_threshold = 1e9
let raw_target = 1e9
let raw_vdco_boost = 1e9
let raw_ibias = 1e9
let raw_i_ldo = 1e9
let raw_i_bias = 1e9
let raw_i_bias_vdco = 1e9
meas tran raw_vout        avg  v(vdco)           from=3.0u to=3.5u
meas tran raw_vdco_1us    find v(vdco)           at=1.01u
meas tran raw_vsupply     find v(vdd_ldo)        at=1u
meas tran raw_tgood       when v(vgood)=0.6      rise=1
meas tran raw_vref        avg  v(vref)           from=3.0u to=3.5u
meas tran raw_vb          avg  v(vb)             from=3.0u to=3.5u
meas tran raw_vb_boost    avg  v(vb)             from=1.3u to=1.5u
meas tran raw_threshold   avg  v(finger_gate)    from=3.0u to=3.5u
meas tran raw_target      avg  v(finger_source)  from=3.0u to=3.5u
meas tran raw_vdco_boost  avg  v(vdco)           from=1.3u to=1.5u
meas tran raw_ibias       avg  i(Vsense_ibias)   from=3.0u to=3.5u
meas tran raw_i_ldo       avg  i(Vdd_ldo)        from=3.0u to=3.5u
meas tran raw_i_bias      avg  i(Vdd_bias)       from=3.0u to=3.5u
meas tran raw_i_bias_vdco avg  i(Vsense_bias)    from=3.0u to=3.5u

if raw_vout < 1e8
  let vout_v = raw_vout
  echo "vout_v = $&vout_v"
else
  echo "vout_v: measure failed"
end
if raw_vdco_1us < 1e8
  let vdco_1us_v = raw_vdco_1us
  echo "vdco_1us_v = $&vdco_1us_v"
else
  echo "vdco_1us_v: measure failed"
end
if raw_tgood < 1e8
  let vgood_us = (raw_tgood - 10n) * 1e6
  echo "vgood_us = $&vgood_us"
else
  echo "vgood_us: measure failed, vgood never rose"
end
if raw_vref < 1e8
  let vref_v = raw_vref
  echo "vref_v = $&vref_v"
else
  echo "vref_v: measure failed"
end
if raw_vb < 1e8 & raw_vout < 1e8
  let vb_v = raw_vb
  let vb_ratio = raw_vb / raw_vout
  echo "vb_v = $&vb_v"
  echo "vb_ratio = $&vb_ratio"
else
  echo "vb_ratio: measure failed"
end
if raw_vb_boost < 1e8 & raw_vdco_boost < 1e8
  let vb_boost_v = raw_vb_boost
  let vb_boost_ratio = raw_vb_boost / raw_vdco_boost
  echo "vb_boost_v = $&vb_boost_v"
  echo "vb_boost_ratio = $&vb_boost_ratio"
else
  echo "vb_boost_ratio: measure failed"
end

* Boost is judged as the offset above the tracking vb, and the tracking vb
* as its distance below the finger's threshold on the same tail target
if raw_vb_boost < 1e8 & raw_vb < 1e8
  let vb_boost_offset_v = raw_vb_boost - raw_vb
  echo "vb_boost_offset_v = $&vb_boost_offset_v"
else
  echo "vb_boost_offset_v: measure failed"
end
if raw_threshold < 1e8 & raw_target < 1e8 & raw_vb < 1e8
  let vb_below_threshold_v = raw_threshold - raw_vb
  let finger_threshold_v = raw_threshold - raw_target
  let tail_target_v = raw_target
  echo "vb_below_threshold_v = $&vb_below_threshold_v"
  echo "finger_threshold_v = $&finger_threshold_v"
  echo "tail_target_v = $&tail_target_v"
else
  echo "vb_below_threshold_v: measure failed"
end
if raw_ibias < 1e8
  let ibias_ua = raw_ibias * 1e6
  echo "ibias_ua = $&ibias_ua"
else
  echo "ibias_ua: measure failed"
end

* The bias block's VDCO current comes from VDD through the pass device, so it
* is counted at VDD. Supply sources read negative while they deliver.
if raw_i_ldo < 1e8 & raw_i_bias < 1e8 & raw_i_bias_vdco < 1e8 & raw_vsupply < 1e8
  let power_mw = -(raw_i_ldo + raw_i_bias) * raw_vsupply * 1e3
  let bias_power_mw = (raw_i_bias_vdco - raw_i_bias) * raw_vsupply * 1e3
  echo "power_mw = $&power_mw"
  echo "bias_power_mw = $&bias_power_mw"
else
  echo "power_mw: measure failed"
end

* ----------------------------------------------------------------------------
* PSRR, enabled and settled under the load
* ----------------------------------------------------------------------------
if raw_vsupply < 1e8
  alterparam en0 = $&raw_vsupply
end
alterparam fast0 = 0
alterparam boost0 = 0
reset
ac dec 20 10k 100meg

let raw_ac_100k = 1e9
let raw_ac_1m = 1e9
let raw_ac_10m = 1e9
let raw_ac_20m = 1e9
meas ac raw_ac_100k find vdb(vdco) at=100k
meas ac raw_ac_1m   find vdb(vdco) at=1meg
meas ac raw_ac_10m  find vdb(vdco) at=10meg
meas ac raw_ac_20m  find vdb(vdco) at=20meg
if raw_ac_100k < 1e8
  let psrr_100khz_db = -raw_ac_100k
  echo "psrr_100khz_db = $&psrr_100khz_db"
else
  echo "psrr_100khz_db: measure failed"
end
if raw_ac_1m < 1e8
  let psrr_1mhz_db = -raw_ac_1m
  echo "psrr_1mhz_db = $&psrr_1mhz_db"
else
  echo "psrr_1mhz_db: measure failed"
end
if raw_ac_10m < 1e8
  let psrr_10mhz_db = -raw_ac_10m
  echo "psrr_10mhz_db = $&psrr_10mhz_db"
else
  echo "psrr_10mhz_db: measure failed"
end
if raw_ac_20m < 1e8
  let psrr_20mhz_db = -raw_ac_20m
  echo "psrr_20mhz_db = $&psrr_20mhz_db"
else
  echo "psrr_20mhz_db: measure failed"
end

* ----------------------------------------------------------------------------
* Quiescent current without the load
* ----------------------------------------------------------------------------
* the regulator's own current: its VDD current less what leaves VDCO
alterparam iload = 0
reset
op
let iq_ma = (-i(Vdd_ldo) - i(Vsense_out)) * 1e3
echo "iq_ma = $&iq_ma"

* CPU time of this run
shell python3 $ROOT/bench/cpu_time.py deck
.endc
.end

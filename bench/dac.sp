DAC testbench
* ============================================================================
* dac.sp : 9-bit DAC linearity, output pole and power
* ============================================================================
.include sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies and code
* ----------------------------------------------------------------------------
VVDCO  VDCO  0 {vdco} ac 1
VTANK  vtank 0 {vdco}
VDRV   vdrv  0 {vdd}
VCODE  code  0 256

* Code bits at 0 or vdd, through the kit buffers that the top level uses
Bd8 b8 0 V = {vdd} * (floor(v(code) / 256) - 2 * floor(v(code) / 512))
Bd7 b7 0 V = {vdd} * (floor(v(code) / 128) - 2 * floor(v(code) / 256))
Bd6 b6 0 V = {vdd} * (floor(v(code) / 64)  - 2 * floor(v(code) / 128))
Bd5 b5 0 V = {vdd} * (floor(v(code) / 32)  - 2 * floor(v(code) / 64))
Bd4 b4 0 V = {vdd} * (floor(v(code) / 16)  - 2 * floor(v(code) / 32))
Bd3 b3 0 V = {vdd} * (floor(v(code) / 8)   - 2 * floor(v(code) / 16))
Bd2 b2 0 V = {vdd} * (floor(v(code) / 4)   - 2 * floor(v(code) / 8))
Bd1 b1 0 V = {vdd} * (floor(v(code) / 2)   - 2 * floor(v(code) / 4))
Bd0 b0 0 V = {vdd} * (floor(v(code))       - 2 * floor(v(code) / 2))
Xb8 d8 b8 vdrv 0 sg13g2_buf_1
Xb7 d7 b7 vdrv 0 sg13g2_buf_1
Xb6 d6 b6 vdrv 0 sg13g2_buf_1
Xb5 d5 b5 vdrv 0 sg13g2_buf_1
Xb4 d4 b4 vdrv 0 sg13g2_buf_1
Xb3 d3 b3 vdrv 0 sg13g2_buf_1
Xb2 d2 b2 vdrv 0 sg13g2_buf_1
Xb1 d1 b1 vdrv 0 sg13g2_buf_1
Xb0 d0 b0 vdrv 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------
XDUT VDCO 0 d8 d7 d6 d5 d4 d3 d2 d1 d0 vfine dac

* The DCO core itself loads vfine with its fine varactor. Its tank sits at
* the coil's DC level, and the pair, the tail and every bank are off.
XDCO vtank vtank vtank 0 0 0 vfine 0 0 0 0 0 0 0 0 0 0 0 0 dco_core

* ----------------------------------------------------------------------------
* Runs and figures
* ----------------------------------------------------------------------------
.control
set num_threads=1
option method=trap

* Transfer and DNL over all 511 steps
dc VCODE 0 511 1
let vf = v(vfine)
if length(vf) = 512
  let vref = v(VDCO)
  let lsb_ideal = vref[0] / 512
  let dnl = (vf[1,511] - vf[0,510]) / lsb_ideal - 1
  let dnl_max = vecmax(abs(dnl))
  let step_min = vecmin(vf[1,511] - vf[0,510]) * 1000
  let vfine_0 = vf[0]
  let vfine_511 = vf[511]
  let lsb = 1000 * (vfine_511 - vfine_0) / 511
  echo "dnl_lsb = $&dnl_max"
  echo "step_min_mv = $&step_min"
  echo "lsb_mv = $&lsb"
  echo "vfine_0_v = $&vfine_0"
  echo "vfine_511_v = $&vfine_511"
else
  echo "dac: transfer sweep incomplete"
end

* Filter pole at mid-code, VDCO to vfine
* The -3 dB crossing is found by a bounded search, because a meas line
* would print its own value beside the figures.
destroy all
ac dec 100 100k 1g
let hdb = db(v(vfine)) - db(v(vfine)[0])
let freq = real(frequency)
let count = length(hdb)
let index = 1
let found = -1
while index < count
  if hdb[index] < -3.0103
    let found = index
    break
  end
  let index = index + 1
end
if found > 0
  let x0 = log10(freq[found - 1])
  let x1 = log10(freq[found])
  let y0 = hdb[found - 1]
  let y1 = hdb[found]
  let x = x0 + (-3.0103 - y0) * (x1 - x0) / (y1 - y0)
  let pole_mhz = exp(x * ln(10)) / 1e6
  echo "pole_mhz = $&pole_mhz"
else
  echo "dac: no -3 dB crossing below 1 GHz"
end

* Power at mid-code
destroy all
op
let pwr = -1000 * v(VDCO) * i(VVDCO)
if pwr > 0
  echo "power_mw = $&pwr"
else
  echo "dac: power run failed"
end

* CPU time of this run
shell python3 $ROOT/bench/cpu_time.py deck
.endc

.end

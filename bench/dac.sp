DAC testbench
* ============================================================================
* dac.sp : DAC linearity, output pole and power
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and code
* ----------------------------------------------------------------------------
VVDCO  VDCO 0 {vdco} ac 1
VCODE  code 0 128

* Bench bits at 0 or vdd, decoded from the code voltage
Bd7 d7 0 V = {vdd} * (floor(v(code) / 128) - 2 * floor(v(code) / 256))
Bd6 d6 0 V = {vdd} * (floor(v(code) / 64)  - 2 * floor(v(code) / 128))
Bd5 d5 0 V = {vdd} * (floor(v(code) / 32)  - 2 * floor(v(code) / 64))
Bd4 d4 0 V = {vdd} * (floor(v(code) / 16)  - 2 * floor(v(code) / 32))
Bd3 d3 0 V = {vdd} * (floor(v(code) / 8)   - 2 * floor(v(code) / 16))
Bd2 d2 0 V = {vdd} * (floor(v(code) / 4)   - 2 * floor(v(code) / 8))
Bd1 d1 0 V = {vdd} * (floor(v(code) / 2)   - 2 * floor(v(code) / 4))
Bd0 d0 0 V = {vdd} * (floor(v(code))       - 2 * floor(v(code) / 2))

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------
XDUT VDCO 0 d7 d6 d5 d4 d3 d2 d1 d0 vfine dac

* DCO fine varactor gate
XVAR 0 vfine 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ----------------------------------------------------------------------------
* Runs and figures
* ----------------------------------------------------------------------------
.control
set num_threads=1
option method=trap

* Transfer and DNL over all 255 steps
dc VCODE 0 255 1
let vf = v(vfine)
if length(vf) = 256
  let vref = v(VDCO)
  let lsb_ideal = vref[0] / 256
  let dnl = (vf[1,255] - vf[0,254]) / lsb_ideal - 1
  let dnl_max = vecmax(abs(dnl))
  let vfine_0 = vf[0]
  let vfine_255 = vf[255]
  let lsb = 1000 * (vfine_255 - vfine_0) / 255
  echo "dnl_lsb = $&dnl_max"
  echo "lsb_mv = $&lsb"
  echo "vfine_0_v = $&vfine_0"
  echo "vfine_255_v = $&vfine_255"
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
.endc

.end

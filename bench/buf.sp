outbuf bench
* ============================================================================
* buf.sp : output buffer duty cycle, edges, power and load
* ============================================================================
.param vdd=1.2 vdco=1.0
.param apk=0.4 rsrc=50

* Supplies, one for each copy
Vsup4   vdd4   0 {vdd}
Vsup36  vdd36  0 {vdd}
Vsup445 vdd445 0 {vdd}

* Tank drive, 0.4 V pk a side
Vp4   sp4   0 sin({vdco} {apk} 4g)
Vn4   sn4   0 sin({vdco} {-apk} 4g)
Vp36  sp36  0 sin({vdco} {apk} 3.6g)
Vn36  sn36  0 sin({vdco} {-apk} 3.6g)
Vp445 sp445 0 sin({vdco} {apk} 4.45g)
Vn445 sn445 0 sin({vdco} {-apk} 4.45g)
Rp4   sp4   tp4   {rsrc}
Rn4   sn4   tn4   {rsrc}
Rp36  sp36  tp36  {rsrc}
Rn36  sn36  tn36  {rsrc}
Rp445 sp445 tp445 {rsrc}
Rn445 sn445 tn445 {rsrc}

* Buffers on the clock spine
Xbuf4     vdd4   0 tp4   tn4   out4   outbuf
Xbuf36    vdd36  0 tp36  tn36  out36  outbuf
Xbuf445   vdd445 0 tp445 tn445 out445 outbuf
Cspine4   out4   0 150f
Cspine36  out36  0 150f
Cspine445 out445 0 150f

.control
set num_threads=1
option method=trap
* The coupling cap settles in about 15 ns at ss, so the last 2 ns are measured.
tran 5p 30n 0 5p

* Thresholds
let vsup  = v(vdd4)[0]
let vmid  = 0.5*vsup
let vlow  = 0.2*vsup
let vhigh = 0.8*vsup
let tw    = 28n
echo "buf run: vdd $&vsup V, settled output measured after 28 ns"

* Duty cycle at 4.0 GHz
let t4_rise  = -1
let t4_fall  = -1
let t4_next  = -1
meas tran t4_rise when v(out4)=$&vmid rise=1 td=$&tw
meas tran t4_fall when v(out4)=$&vmid fall=1 td=$&t4_rise
meas tran t4_next when v(out4)=$&vmid rise=1 td=$&t4_fall

* Edges at 4.0 GHz
let t4_r20 = -1
let t4_r80 = -1
let t4_f80 = -1
let t4_f20 = -1
meas tran t4_r20 when v(out4)=$&vlow rise=1 td=$&tw
meas tran t4_r80 when v(out4)=$&vhigh rise=1 td=$&t4_r20
meas tran t4_f80 when v(out4)=$&vhigh fall=1 td=$&tw
meas tran t4_f20 when v(out4)=$&vlow fall=1 td=$&t4_f80

* Supply current at 4.0 GHz
let i4_avg = 1
meas tran i4_avg avg i(vsup4) from=28n to=30n

* Duty cycle at 3.6 GHz
let t36_rise = -1
let t36_fall = -1
let t36_next = -1
meas tran t36_rise when v(out36)=$&vmid rise=1 td=$&tw
meas tran t36_fall when v(out36)=$&vmid fall=1 td=$&t36_rise
meas tran t36_next when v(out36)=$&vmid rise=1 td=$&t36_fall

* Duty cycle at 4.45 GHz
let t445_rise = -1
let t445_fall = -1
let t445_next = -1
meas tran t445_rise when v(out445)=$&vmid rise=1 td=$&tw
meas tran t445_fall when v(out445)=$&vmid fall=1 td=$&t445_rise
meas tran t445_next when v(out445)=$&vmid rise=1 td=$&t445_fall

* Input capacitance of tp at 4.0 GHz, from the fundamental
let omega  = 2*pi*4e9
let vp_sin = v(tp4)*sin(omega*time)
let vp_cos = v(tp4)*cos(omega*time)
let ip_sin = -i(vp4)*sin(omega*time)
let ip_cos = -i(vp4)*cos(omega*time)
let c4_vs = 0
let c4_vc = 0
let c4_is = 0
let c4_ic = 0
meas tran c4_vs integ vp_sin from=28n to=30n
meas tran c4_vc integ vp_cos from=28n to=30n
meas tran c4_is integ ip_sin from=28n to=30n
meas tran c4_ic integ ip_cos from=28n to=30n

* Figures, each printed only from its own measures
if t4_rise > 0 and t4_fall > 0 and t4_next > 0
  let duty_pct = 100*(t4_fall - t4_rise)/(t4_next - t4_rise)
  echo "duty_pct = $&duty_pct"
else
  echo "duty_pct = failed"
end
if t4_r20 > 0 and t4_r80 > 0
  let rise_ps = 1e12*(t4_r80 - t4_r20)
  echo "rise_ps = $&rise_ps"
else
  echo "rise_ps = failed"
end
if t4_f80 > 0 and t4_f20 > 0
  let fall_ps = 1e12*(t4_f20 - t4_f80)
  echo "fall_ps = $&fall_ps"
else
  echo "fall_ps = failed"
end
if i4_avg < 0
  let power_mw = -1e3*i4_avg*vsup
  echo "power_mw = $&power_mw"
else
  echo "power_mw = failed"
end
if t36_rise > 0 and t36_fall > 0 and t36_next > 0
  let duty_pct_3p6 = 100*(t36_fall - t36_rise)/(t36_next - t36_rise)
  echo "duty_pct_3p6 = $&duty_pct_3p6"
else
  echo "duty_pct_3p6 = failed"
end
if t445_rise > 0 and t445_fall > 0 and t445_next > 0
  let duty_pct_4p45 = 100*(t445_fall - t445_rise)/(t445_next - t445_rise)
  echo "duty_pct_4p45 = $&duty_pct_4p45"
else
  echo "duty_pct_4p45 = failed"
end
if c4_vs ne 0 or c4_vc ne 0
  let cin_ff = 1e15*(c4_ic*c4_vs - c4_is*c4_vc)/(omega*(c4_vs^2 + c4_vc^2))
  echo "cin_ff = $&cin_ff"
else
  echo "cin_ff = failed"
end
.endc
.end

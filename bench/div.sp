div bench
* ============================================================================
* div.sp : divider chain ratio, power, delay and gate hold
* ============================================================================
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=trap

.param fin=4e9 apk=0.4
.param trst=3n tshut=26n topen=46n

* supplies
Vdiv2  vdd2  0 {vdd}
Vdiv16 vdd16 0 {vdd}
Vdig   vdig  0 {vdd}

* tank, 0.4 V pk a side around vdco
Vtp tsp 0 sin({vdco} {apk} {fin} 0 0 0)
Vtn tsn 0 sin({vdco} {apk} {fin} 0 0 180)
Rtp tsp tp 10
Rtn tsn tn 10

* logic drivers
Vrst  rsti  0 pwl(0 {vdd} {trst} {vdd} {trst+40p} 0)
Vgate gatei 0 pwl(0 {vdd} {tshut} {vdd} {tshut+40p} 0 {topen} 0 {topen+40p} {vdd})
XBR rst  rsti  vdig 0 sg13g2_buf_1
XBG gate gatei vdig 0 sg13g2_buf_1

* dividers
X2  vdd2  0 tp tn ck ckb div2
X16 vdd16 0 ck ckb rst gate q3 q2 q1 q0 fb div16

* next stages
XLF fbl fb vdig 0 sg13g2_inv_1
XL3 ql3 q3 vdig 0 sg13g2_inv_1
XL2 ql2 q2 vdig 0 sg13g2_inv_1
XL1 ql1 q1 vdig 0 sg13g2_inv_1
XL0 ql0 q0 vdig 0 sg13g2_inv_1

.control
set num_threads=1
let fail = 0

* ----------------------------------------------------------------------------
* 4.0 GHz, gate shut from 26 to 46 ns
* ----------------------------------------------------------------------------
tran 5p 50n 0 5p
let vmid = 0.5*v(vdig)[0]
let vlo = 0.2*v(vdig)[0]
let vhi = 0.8*v(vdig)[0]

* fb period over two cycles
let tf1 = -1
let tf3 = -1
meas tran tf1 when v(fb)=$&vmid rise=1 from=4n > /dev/null
meas tran tf3 when v(fb)=$&vmid rise=3 from=4n > /dev/null
if tf1 < 0 or tf3 < 0 or tf3 > 25n
  echo "div: fb edges missing at 4.0 GHz"
  let fail = 1
end

* The ratio is rounded only when it lies within 0.05 of an integer, because
* a 5 ps step puts about 1 ps of interpolation error on each edge.
if fail = 0
  let ratio = (tf3 - tf1)/2*4e9
  if abs(ratio - floor(ratio + 0.5)) < 0.05
    let ratio = floor(ratio + 0.5)
  end
  let fb_mhz = 2/(tf3 - tf1)/1e6
  print ratio fb_mhz

  * supply power over two fb periods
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

  * tank load of one div2 input, from the quadrature input current
  let iquad = -1
  let iq = i(vtp)*cos(2*pi*4e9*time)
  meas tran iquad integ iq from=$&tf1 to=$&tf3 > /dev/null
  if iquad = -1
    echo "div: input current missing"
    let fail = 1
  else
    let div2_cin_ff = -2*iquad/(tf3 - tf1)/(0.4*2*pi*4e9)*1e15
    print div2_cin_ff
  end

  * tank edge to fb edge, traced back through the ripple chain
  let tc3 = -1
  let tc2 = -1
  let tc1 = -1
  let tc0 = -1
  let tcb = -1
  let tct = -1
  let vbd = v(x2.bp) - v(x2.bn)
  let vtd = v(tp) - v(tn)
  meas tran tc3 when v(x16.o2)=$&vmid rise=last from=0 to=$&tf3 > /dev/null
  meas tran tc2 when v(x16.o1)=$&vmid rise=last from=0 to=$&tc3 > /dev/null
  meas tran tc1 when v(x16.o0)=$&vmid rise=last from=0 to=$&tc2 > /dev/null
  meas tran tc0 when v(x16.cki)=$&vmid rise=last from=0 to=$&tc1 > /dev/null
  meas tran tcb when vbd=0 cross=last from=0 to=$&tc0 > /dev/null
  meas tran tct when vtd=0 cross=last from=0 to=$&tcb > /dev/null
  if tct < 0
    echo "div: edge trace failed"
    let fail = 1
  else
    let fb_delay_ps = (tf3 - tct)*1e12
    print fb_delay_ps
  end
end

* count held while the gate is shut
let qhold = 1
let qcode = 0
let weight = 1
foreach bit 0 1 2 3
  let qa = -99
  let qb = -99
  meas tran qa find v(q$bit) at=28n > /dev/null
  meas tran qb find v(q$bit) at=45n > /dev/null
  if qa < -50 or qb < -50
    let qhold = 0
  end
  if qa > vlo and qa < vhi
    let qhold = 0
  end
  if qb > vlo and qb < vhi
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

* The count must equal the gated clock edges from the one that first moves o0,
* because an edge that meets the release of rst may or may not count.
let trel = -1
let tfirst = -1
meas tran trel when v(rst)=$&vmid fall=1 > /dev/null
meas tran tfirst when v(x16.o0)=$&vmid fall=1 from=$&trel > /dev/null
let tcount = tfirst - 300p
let nsample = length(time)
let ckhigh = v(x16.cki) gt vmid
let ckrise = (ckhigh[1,nsample-1] - ckhigh[0,nsample-2]) gt 0
let tsample = time[1,nsample-1]
let inside = (tsample gt tcount) * (tsample lt 28n)
let nedge = floor(mean(ckrise*inside)*(nsample-1) + 0.5)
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

* ----------------------------------------------------------------------------
* band edges, 4.7 and 3.5 GHz
* ----------------------------------------------------------------------------
foreach fband 4.7e9 3.5e9
  alterparam fin=$fband
  reset
  tran 5p 30n 0 5p
  let vmid = 0.5*v(vdig)[0]
  let tf1 = -1
  let tf3 = -1
  meas tran tf1 when v(fb)=$&vmid rise=1 from=4n > /dev/null
  meas tran tf3 when v(fb)=$&vmid rise=3 from=4n > /dev/null
  if tf1 < 0 or tf3 < 0
    echo "div: fb edges missing at $fband Hz"
    let fail = 1
  else
    let ratio_band = (tf3 - tf1)/2*$fband
    if abs(ratio_band - floor(ratio_band + 0.5)) < 0.05
      let ratio_band = floor(ratio_band + 0.5)
    end
    if $fband > 4e9
      let ratio_4p7 = ratio_band
      print ratio_4p7
    else
      let ratio_3p5 = ratio_band
      print ratio_3p5
    end
  end
end

if fail > 0
  echo "div: a measurement failed"
end
.endc
.end

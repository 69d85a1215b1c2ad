bbpd bench : decisions, threshold, resolution time and power on the clock rail
* ============================================================================
* bbpd.sp : bang-bang phase detector testbench
* ============================================================================
.include sg13g2_stdcell.spice

.param period = 8n
.param start  = 1n
.param edge   = 40p
.param pulse  = 300p
.param fix0   = -300p
.param fix1   = -300p
.param fix2   = -300p
.param fix3   = -300p
.param skew0  = 40p
.param skew1  = -40p
.param skew2  = 1p
.param skew3  = -1p
.param vddc = 1.0
.csparam vsup   = {vddc}
.csparam vlogic = {vdd}

* Supplies
* The DUT has its own source so that power_mw excludes the drivers and the load.
Vdut  vddc 0 {vddc}
Vclk  vclk 0 {vddc}
Vdrv  vdrv 0 {vdd}

* Reference from the logic's 1.2 V output
* The source is inverted because it enters through a kit inverter.
Vref  sref 0 PULSE({vdd} 0 {start-edge/2} {edge} {edge} {period/2-edge} {period})
Xiref ref  sref vdrv 0 sg13g2_inv_1

* Feedback from a flop on VDDC, one skew a cycle
* Each fb edge is launched by one rising clock edge, so the clock source is
* inverted and falls at each wanted edge. fix0 to fix3 cancel the clock-to-Q
* delay, so that each skew holds at the DUT pins. D leads the clock by 2 ns.
* fb is driven through an inverter of div16's fb driver size.
Vck   sck  0 PWL(0 {vddc}
+ {start+skew0+fix0-edge/2}                   {vddc} {start+skew0+fix0+edge/2}                   0
+ {start+skew0+fix0+pulse}                    0      {start+skew0+fix0+pulse+edge}               {vddc}
+ {start+skew0+fix0+period/2-edge/2}          {vddc} {start+skew0+fix0+period/2+edge/2}          0
+ {start+skew0+fix0+period/2+pulse}           0      {start+skew0+fix0+period/2+pulse+edge}      {vddc}
+ {start+period+skew1+fix1-edge/2}            {vddc} {start+period+skew1+fix1+edge/2}            0
+ {start+period+skew1+fix1+pulse}             0      {start+period+skew1+fix1+pulse+edge}        {vddc}
+ {start+period+skew1+fix1+period/2-edge/2}   {vddc} {start+period+skew1+fix1+period/2+edge/2}   0
+ {start+period+skew1+fix1+period/2+pulse}    0      {start+period+skew1+fix1+period/2+pulse+edge} {vddc}
+ {start+2*period+skew2+fix2-edge/2}          {vddc} {start+2*period+skew2+fix2+edge/2}          0
+ {start+2*period+skew2+fix2+pulse}           0      {start+2*period+skew2+fix2+pulse+edge}      {vddc}
+ {start+2*period+skew2+fix2+period/2-edge/2} {vddc} {start+2*period+skew2+fix2+period/2+edge/2} 0
+ {start+2*period+skew2+fix2+period/2+pulse}  0      {start+2*period+skew2+fix2+period/2+pulse+edge} {vddc}
+ {start+3*period+skew3+fix3-edge/2}          {vddc} {start+3*period+skew3+fix3+edge/2}          0
+ {start+3*period+skew3+fix3+pulse}           0      {start+3*period+skew3+fix3+pulse+edge}      {vddc}
+ {start+3*period+skew3+fix3+period/2-edge/2} {vddc} {start+3*period+skew3+fix3+period/2+edge/2} 0
+ {start+3*period+skew3+fix3+period/2+pulse}  0      {start+3*period+skew3+fix3+period/2+pulse+edge} {vddc})
Vd    dfb  0 PULSE({vddc} 0 {start+period/4} {edge} {edge} {period/2-edge} {period})
Vrst  rstb 0 PWL(0 0 20p 0 {20p+edge} {vddc})
Xick  ckfb sck vclk 0 sg13g2_inv_1
Xffb  qfb  ckfb dfb rstb vclk 0 sg13g2_dfrbpq_1
Xifb  fbn  qfb vclk 0 sg13g2_inv_1
XMF1  fb   fbn 0    0    sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMF2  fb   fbn vclk vclk sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* Time grid
* Breakpoints every 4 ps from 600 ps before each ref rising edge, which takes
* in the flop's clock edge, to 300 ps after it hold the edges' timing to that
* of 5 ps steps within 0.2 ps, and the rest of each cycle runs at up to 50 ps
* steps.
Vgrid grid 0 PWL(0 0
+ {start-600p} 0 {start-596p} 1m {start-592p} 0 {start-588p} 1m {start-584p} 0 {start-580p} 1m {start-576p} 0 {start-572p} 1m
+ {start-568p} 0 {start-564p} 1m {start-560p} 0 {start-556p} 1m {start-552p} 0 {start-548p} 1m {start-544p} 0 {start-540p} 1m
+ {start-536p} 0 {start-532p} 1m {start-528p} 0 {start-524p} 1m {start-520p} 0 {start-516p} 1m {start-512p} 0 {start-508p} 1m
+ {start-504p} 0 {start-500p} 1m {start-496p} 0 {start-492p} 1m {start-488p} 0 {start-484p} 1m {start-480p} 0 {start-476p} 1m
+ {start-472p} 0 {start-468p} 1m {start-464p} 0 {start-460p} 1m {start-456p} 0 {start-452p} 1m {start-448p} 0 {start-444p} 1m
+ {start-440p} 0 {start-436p} 1m {start-432p} 0 {start-428p} 1m {start-424p} 0 {start-420p} 1m {start-416p} 0 {start-412p} 1m
+ {start-408p} 0 {start-404p} 1m {start-400p} 0 {start-396p} 1m {start-392p} 0 {start-388p} 1m {start-384p} 0 {start-380p} 1m
+ {start-376p} 0 {start-372p} 1m {start-368p} 0 {start-364p} 1m {start-360p} 0 {start-356p} 1m {start-352p} 0 {start-348p} 1m
+ {start-344p} 0 {start-340p} 1m {start-336p} 0 {start-332p} 1m {start-328p} 0 {start-324p} 1m {start-320p} 0 {start-316p} 1m
+ {start-312p} 0 {start-308p} 1m {start-304p} 0 {start-300p} 1m {start-296p} 0 {start-292p} 1m {start-288p} 0 {start-284p} 1m
+ {start-280p} 0 {start-276p} 1m {start-272p} 0 {start-268p} 1m {start-264p} 0 {start-260p} 1m {start-256p} 0 {start-252p} 1m
+ {start-248p} 0 {start-244p} 1m {start-240p} 0 {start-236p} 1m {start-232p} 0 {start-228p} 1m {start-224p} 0 {start-220p} 1m
+ {start-216p} 0 {start-212p} 1m {start-208p} 0 {start-204p} 1m {start-200p} 0 {start-196p} 1m {start-192p} 0 {start-188p} 1m
+ {start-184p} 0 {start-180p} 1m {start-176p} 0 {start-172p} 1m {start-168p} 0 {start-164p} 1m {start-160p} 0 {start-156p} 1m
+ {start-152p} 0 {start-148p} 1m {start-144p} 0 {start-140p} 1m {start-136p} 0 {start-132p} 1m {start-128p} 0 {start-124p} 1m
+ {start-120p} 0 {start-116p} 1m {start-112p} 0 {start-108p} 1m {start-104p} 0 {start-100p} 1m {start-96p} 0 {start-92p} 1m
+ {start-88p} 0 {start-84p} 1m {start-80p} 0 {start-76p} 1m {start-72p} 0 {start-68p} 1m {start-64p} 0 {start-60p} 1m
+ {start-56p} 0 {start-52p} 1m {start-48p} 0 {start-44p} 1m {start-40p} 0 {start-36p} 1m {start-32p} 0 {start-28p} 1m
+ {start-24p} 0 {start-20p} 1m {start-16p} 0 {start-12p} 1m {start-8p} 0 {start-4p} 1m {start+0p} 0 {start+4p} 1m
+ {start+8p} 0 {start+12p} 1m {start+16p} 0 {start+20p} 1m {start+24p} 0 {start+28p} 1m {start+32p} 0 {start+36p} 1m
+ {start+40p} 0 {start+44p} 1m {start+48p} 0 {start+52p} 1m {start+56p} 0 {start+60p} 1m {start+64p} 0 {start+68p} 1m
+ {start+72p} 0 {start+76p} 1m {start+80p} 0 {start+84p} 1m {start+88p} 0 {start+92p} 1m {start+96p} 0 {start+100p} 1m
+ {start+104p} 0 {start+108p} 1m {start+112p} 0 {start+116p} 1m {start+120p} 0 {start+124p} 1m {start+128p} 0 {start+132p} 1m
+ {start+136p} 0 {start+140p} 1m {start+144p} 0 {start+148p} 1m {start+152p} 0 {start+156p} 1m {start+160p} 0 {start+164p} 1m
+ {start+168p} 0 {start+172p} 1m {start+176p} 0 {start+180p} 1m {start+184p} 0 {start+188p} 1m {start+192p} 0 {start+196p} 1m
+ {start+200p} 0 {start+204p} 1m {start+208p} 0 {start+212p} 1m {start+216p} 0 {start+220p} 1m {start+224p} 0 {start+228p} 1m
+ {start+232p} 0 {start+236p} 1m {start+240p} 0 {start+244p} 1m {start+248p} 0 {start+252p} 1m {start+256p} 0 {start+260p} 1m
+ {start+264p} 0 {start+268p} 1m {start+272p} 0 {start+276p} 1m {start+280p} 0 {start+284p} 1m {start+288p} 0 {start+292p} 1m
+ {start+296p} 0 {start+300p} 1m
+ {period} 0 r=0)
Rgrid grid 0 1k

* Device under test
Xdut  vddc 0 ref fb early bbpd

* Loads as in the top level
* fb also clocks the logic's wrap counter, and early enters the 1.2 V logic
* through an input buffer beside the flop that samples it on its own copy of
* ref.
Cw_ref   ref   0 8f
Cw_fb    fb    0 8f
Cw_early early 0 10f
Xlfb   fb_logic    fb    vdrv 0 sg13g2_buf_1
Xlear  early_logic early vdrv 0 sg13g2_buf_1
Xiclk  clk  sref vdrv 0 sg13g2_inv_1
Xload  q    clk early vdrv vdrv 0 sg13g2_dfrbpq_1

.options method=trap
.control
set num_threads=1
set tmax = 50p
let ref_half = vlogic/2
let fb_half  = vsup/2
let high  = 0.9*vsup
let low   = 0.1*vsup
let lhigh = 0.9*vlogic
let llow  = 0.1*vlogic
set ref_half = "$&ref_half"
set fb_half  = "$&fb_half"
set half  = "$&fb_half"
set high  = "$&high"
set low   = "$&low"
set lhigh = "$&lhigh"
set llow  = "$&llow"
set good = 1
set readok = 1

* ----------------------------------------------------------------------------
* Pin skew calibration
* ----------------------------------------------------------------------------
* Pin skew is fb's crossing of half VDDC less ref's crossing of half VDD. The
* clock-to-Q delay is first taken as 300 ps, so that every edge falls inside
* the fine time grid. One pass corrects the four edges by the error left at the pins, and the second
* run checks them within 0.2 ps and goes on to the decisions.
set fix0 = -300p
set fix1 = -300p
set fix2 = -300p
set fix3 = -300p
let skews = vector(4)
let skews[0] = 40p
let skews[1] = -40p
let skews[2] = 1p
let skews[3] = -1p
let fixes = 0*vector(4) - 300p
let errors = 0*vector(4)

* Bisection records, made before any run so that every run's plot sees them
let runs = 7
let pins = 0*vector(runs)
let times = 0*vector(runs)
let settled = 0*vector(runs)
set pass = 0
while $pass lt 2
  if $pass eq 0
    tran 1p 26n 0 $tmax
  else
    tran 1p 33.6n 0 $tmax
  end
  let k = 0
  while k lt 4
    let n  = k + 1
    let tr = -1
    let tf = -1
    meas tran tr when v(ref)=$ref_half rise=$&n
    meas tran tf when v(fb)=$fb_half rise=$&n
    if (tr lt 0) | (tf lt 0)
      set good = 0
    end
    let errors[k] = tf - tr - skews[k]
    let fixes[k]  = fixes[k] - errors[k]
    let k = k + 1
  end
  if $pass eq 0
    let f = fixes[0]
    set fix0 = "$&f"
    let f = fixes[1]
    set fix1 = "$&f"
    let f = fixes[2]
    set fix2 = "$&f"
    let f = fixes[3]
    set fix3 = "$&f"
    alterparam fix0 = $fix0
    alterparam fix1 = $fix1
    alterparam fix2 = $fix2
    alterparam fix3 = $fix3
    reset
  end
  let next = $pass + 1
  set pass = "$&next"
end
if vecmax(abs(errors)) gt 0.2p
  echo "bbpd bench: pin skews left 0.2 ps or more off after one correction"
  set good = 0
end

* ----------------------------------------------------------------------------
* Four decisions at the corrected skews
* ----------------------------------------------------------------------------
* Each is read from early just before the next ref edge, from the logic's
* input buffer on 1.2 V at the same time, and from the logic's flop just after
* that edge.
let wrong = 0*vector(4)
let k = 0
while k lt 4
  let n = k + 1
  let tlate = 1n + n*8n - 50p
  let tnext = 1n + n*8n + 500p
  let ve = -1
  let vl = -1
  let vq = -1
  meas tran ve find v(early) at=$&tlate
  meas tran vl find v(early_logic) at=$&tlate
  meas tran vq find v(q) at=$&tnext
  if (ve lt -0.5) | (vl lt -0.5) | (vq lt -0.5)
    set good = 0
  end
  let want = skews[k] lt 0
  let bit = ve gt $half
  let wrong[k] = bit ne want
  if ((vl gt $lhigh) ne bit) | ((vl lt $llow) eq bit) | ((vq gt $lhigh) ne bit) | ((vq lt $llow) eq bit)
    set readok = 0
  end
  let k = k + 1
end
let dec40 = (wrong[0] eq 0) & (wrong[1] eq 0)
set dec40 = "$&dec40"

* Retiming delay
* early rises after ref's second falling edge once the -40 ps decision is
* right.
set delay = -1
if $dec40
  let tdly = -1
  meas tran tdly trig v(ref) val=$ref_half fall=2 targ v(early) val=$high rise=1 td=12.5n
  if tdly lt 0
    set good = 0
  end
  let delay = tdly*1e12
  set delay = "$&delay"
end

* Power over two cycles of toggling decisions
let iavg = 1
meas tran iavg avg i(vdut) from=9n to=25n
let power = -iavg*vsup*1e3
set power = "$&power"
if iavg ge 0
  set good = 0
end

* ----------------------------------------------------------------------------
* Threshold and resolution by bisection
* ----------------------------------------------------------------------------
* Seven halvings of a +/-80 ps span. Each run puts one skew on both edges and reads the second decision, and the
* threshold is the mean of the last early and late skews as measured at the
* pins. Every run that ends within 1 ps of the threshold must resolve its
* latch and SR latch before ref falls, half a period later, and the slowest
* of them gives the resolution time. early is read 1.5 ns after that fall,
* about twice its retiming delay at ss, through the logic's input buffer too.
set resolve = -1
set resok   = 0
if $good
  let f = fixes[1]
  set fix = "$&f"
  alterparam fix0 = $fix
  alterparam fix1 = $fix
  set resok = 1
  set lo  = "-80p"
  set hi  = "80p"
  set plo = "-80p"
  set phi = "80p"
  set step = 0
  while $step lt 7
    let mid = (($lo) + ($hi))/2
    set mid = "$&mid"
    alterparam skew0 = $mid
    alterparam skew1 = $mid
    reset
    tran 1p 14.6n 0 $tmax
    let ve = -1
    let vl = -1
    let vh = -1
    let vs = -1
    let tr = -1
    let tf = -1
    meas tran ve find v(early) at=14.5n
    meas tran vl find v(early_logic) at=14.5n
    meas tran tr when v(ref)=$ref_half rise=2
    meas tran tf when v(fb)=$fb_half rise=2
    let tfall = tr + 4n - 100p
    let split = abs(v(xdut.lfb) - v(xdut.lfbb))
    meas tran vs find split at=$&tfall
    meas tran vh find v(xdut.hit) at=$&tfall
    if (ve lt -0.5) | (vl lt -0.5) | (tr lt 0) | (tf lt 0) | (vs lt -0.5) | (vh lt -0.5)
      set good = 0
    end
    if ((vl gt $lhigh) ne (ve gt $half)) | ((vl lt $llow) ne (ve lt $half))
      set readok = 0
    end
    let tres = -1
    if (vs gt $high) & ((vh gt $high) | (vh lt $low))
      meas tran tres trig v(ref) val=$ref_half rise=2 targ split val=$high rise=1 td=8.9n
      let settled[$step] = tres gt 0
    else
      let settled[$step] = 0
    end
    let times[$step] = tres*1e12
    let pin = tf - tr
    let pins[$step] = pin
    if ve gt $half
      set lo  = $mid
      set plo = "$&pin"
    else
      set hi  = $mid
      set phi = "$&pin"
    end
    let next = $step + 1
    set step = "$&next"
  end
  let threshold = (($plo) + ($phi))/2
  let offset = threshold*1e12
  set offset = "$&offset"
  let spread = (($phi) - ($plo))*1e12
  set spread = "$&spread"
  let near = 0
  let k = 0
  while k lt runs
    if abs(pins[k] - threshold) le 1p
      let near = near + 1
      if settled[k] eq 0
        set resok = 0
      end
      if times[k] gt $resolve
        let t = times[k]
        set resolve = "$&t"
      end
    end
    let k = k + 1
  end
  if near lt 1
    echo "bbpd bench: no run within 1 ps of the threshold"
    set good = 0
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if $good
  echo "decide_40ps_ok = $dec40"
  echo "early_read_ok = $readok"
  echo "threshold_ps = $offset"
  echo "threshold_bracket_ps = $spread"
  if $resok
    echo "resolve_time_ps = $resolve"
  else
    echo "bbpd bench: a run within 1 ps of the threshold did not resolve before ref fell"
  end
  if $dec40
    echo "early_delay_ps = $delay"
  end
  echo "power_mw = $power"
else
  echo "bbpd bench: a pin-skew or level measure failed, no figures"
end

* CPU time of this run
shell python3 $ROOT/bench/cpu_time.py deck
.endc
.end

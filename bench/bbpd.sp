bbpd bench : decisions, offset, resolution time and power
* ============================================================================
* bbpd.sp : bang-bang phase detector testbench
* ============================================================================
.include sg13g2_stdcell.spice

.param period = 8n
.param start  = 1n
.param edge   = 40p
.param fix0   = 0
.param fix1   = 0
.param fix2   = 0
.param fix3   = 0
.param skew0  = 40p
.param skew1  = -40p
.param skew2  = 1p
.param skew3  = -1p
.param vddc = 1.0
.csparam vsup = {vddc}

* Supplies
* The DUT has its own source so that power_mw excludes the drivers and the load.
Vdut  vddc 0 {vddc}
Vdrv  vdrv 0 {vdd}

* Reference
* Sources are inverted because each enters through a kit inverter.
Vref  sref 0 PULSE({vdd} 0 {start-edge/2} {edge} {edge} {period/2-edge} {period})
Xiref ref  sref vdrv 0 sg13g2_inv_1

* Feedback, one skew a cycle
* fix0 to fix3 cancel the unequal delays of the two driving inverters, so that
* each skew holds at the DUT pins.
Vfb   sfb  0 PWL(0 {vdd}
+ {start+skew0+fix0-edge/2}                  {vdd} {start+skew0+fix0+edge/2}                  0
+ {start+skew0+fix0+period/2-edge/2}         0     {start+skew0+fix0+period/2+edge/2}         {vdd}
+ {start+period+skew1+fix1-edge/2}           {vdd} {start+period+skew1+fix1+edge/2}           0
+ {start+period+skew1+fix1+period/2-edge/2}  0     {start+period+skew1+fix1+period/2+edge/2}  {vdd}
+ {start+2*period+skew2+fix2-edge/2}         {vdd} {start+2*period+skew2+fix2+edge/2}         0
+ {start+2*period+skew2+fix2+period/2-edge/2} 0    {start+2*period+skew2+fix2+period/2+edge/2} {vdd}
+ {start+3*period+skew3+fix3-edge/2}         {vdd} {start+3*period+skew3+fix3+edge/2}         0
+ {start+3*period+skew3+fix3+period/2-edge/2} 0    {start+3*period+skew3+fix3+period/2+edge/2} {vdd})
Xifb  fb   sfb  vdrv 0 sg13g2_inv_1

* Device under test
Xdut  vddc 0 ref fb early bbpd

* Loads as in the top level
* fb also clocks the logic's wrap counter, and early enters the logic through
* an input buffer beside the flop that samples it on its own copy of ref.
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
let half = vsup/2
let high = 0.9*vsup
let low  = 0.1*vsup
set half = "$&half"
set high = "$&high"
set low  = "$&low"
set good = 1
set fix0 = 0
set fix1 = 0
set fix2 = 0
set fix3 = 0

* Pin skew calibration
* Two passes, each correcting the four edges by the error left at the pins.
* They end 1 ns after the fourth edge, which is all that they measure, and
* the third run goes on to the decisions.
set pass = 0
while $pass lt 3
  if $pass lt 2
    tran 0.5p 26n 0 1p
  else
    tran 0.5p 33.6n 0 1p
  end
  let skews = vector(4)
  let skews[0] = 40p
  let skews[1] = -40p
  let skews[2] = 1p
  let skews[3] = -1p
  let fixes = vector(4)
  let fixes[0] = $fix0
  let fixes[1] = $fix1
  let fixes[2] = $fix2
  let fixes[3] = $fix3
  let errors = vector(4)
  let k = 0
  while k lt 4
    let n  = k + 1
    let tr = -1
    let tf = -1
    meas tran tr when v(ref)=$half rise=$&n
    meas tran tf when v(fb)=$half rise=$&n
    if (tr lt 0) | (tf lt 0)
      set good = 0
    end
    let errors[k] = tf - tr - skews[k]
    let fixes[k]  = fixes[k] - errors[k]
    let k = k + 1
  end
  if $pass lt 2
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

* Four decisions at the corrected skews
* Each is read from early just before the next ref edge and from the load flop
* just after it.
if vecmax(abs(errors)) gt 0.2p
  set good = 0
end
let wrong = vector(4)
let k = 0
while k lt 4
  let n = k + 1
  let tlate = 1n + n*8n - 50p
  let tnext = 1n + n*8n + 500p
  let ve = -1
  let vq = -1
  meas tran ve find v(early) at=$&tlate
  meas tran vq find v(q) at=$&tnext
  let want = skews[k] lt 0
  let wrong[k] = ((ve gt $half) ne want) | ((vq gt $half) ne want) | (ve lt 0) | (vq lt 0)
  let k = k + 1
end
let dec40 = (wrong[0] eq 0) & (wrong[1] eq 0)
let dec1  = (wrong[2] eq 0) & (wrong[3] eq 0)
set dec40 = "$&dec40"
set dec1  = "$&dec1"
* Retiming delay
* early rises after ref's second falling edge once the -40 ps decision is
* right, and falls after the third if the +1 ps decision is right too.
set delay = -1
if $dec40
  let tdly1 = -1
  meas tran tdly1 trig v(ref) val=$half fall=2 targ v(early) val=$high rise=1 td=12.5n
  let delay = tdly1
  if wrong[2] eq 0
    let tdly2 = -1
    meas tran tdly2 trig v(ref) val=$half fall=3 targ v(early) val=$low fall=1 td=20.5n
    if tdly2 gt delay
      let delay = tdly2
    end
  end
  if delay lt 0
    set good = 0
  end
  let delay = delay*1e12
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

* Offset and resolution by bisection
* Ten halvings of the +/-40 ps span that the first two decisions checked. Each
* run puts one skew on both edges and reads the second decision, and the
* offset is the mean of the last early and late skews as measured at the pins.
* The last runs sit within 0.1 ps of the threshold, so each must also have
* resolved its latch and its SR latch before ref falls, half a period later.
* early is read 1.5 ns after that fall, about twice its retiming delay at ss.
set resok   = 0
set resolve = 0
if $dec40
  let f = fixes[1]
  set fix = "$&f"
  alterparam fix0 = $fix
  alterparam fix1 = $fix
  set resok = 1
  set lo  = "-40p"
  set hi  = "40p"
  set plo = "-40p"
  set phi = "40p"
  set step = 0
  while $step lt 10
    let mid = (($lo) + ($hi))/2
    set mid = "$&mid"
    alterparam skew0 = $mid
    alterparam skew1 = $mid
    reset
    tran 0.5p 14.6n 0 1p
    let ve = -1
    let vh = -1
    let vs = -1
    let tr = -1
    let tf = -1
    meas tran ve find v(early) at=14.5n
    meas tran tr when v(ref)=$half rise=2
    meas tran tf when v(fb)=$half rise=2
    let tfall = tr + 4n - 100p
    let split = abs(v(xdut.lfb) - v(xdut.lfbb))
    meas tran vs find split at=$&tfall
    meas tran vh find v(xdut.hit) at=$&tfall
    if (ve lt 0) | (tr lt 0) | (tf lt 0) | (vs lt 0) | (vh lt 0)
      set good = 0
    end
    if (vs gt $high) & ((vh gt $high) | (vh lt $low))
      let tres = -1
      meas tran tres trig v(ref) val=$half rise=2 targ split val=$high rise=1 td=8.9n
      let tres = tres*1e12
      if tres gt $resolve
        set resolve = "$&tres"
      end
    else
      set resok = 0
    end
    let pin = tf - tr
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
  let offset = (($plo) + ($phi))/2*1e12
  set offset = "$&offset"
end

* Figures
if $good
  echo "decide_1ps_ok = $dec1"
  echo "decide_40ps_ok = $dec40"
  if $dec40
    echo "offset_ps = $offset"
    echo "resolve_ps_ok = $resok"
    echo "resolve_time_ps = $resolve"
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

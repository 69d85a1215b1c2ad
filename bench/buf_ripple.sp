bufripple bench : clk_out delay modulation from ripple on VDD
* ============================================================================
* buf_ripple.sp : output buffer's supply sensitivity on the IP's rails
* ============================================================================
.include sg13g2_stdcell.spice

.param ripple = 20m
.param fripple = 10meg
.param ftank = 4g
.param swing = 0.26
.csparam fclock = {ftank}
.csparam tripple = {1/fripple}
.csparam fripple_hz = {fripple}

* ----------------------------------------------------------------------------
* Supplies, bias and the regulators of VDCO and the buffer
* ----------------------------------------------------------------------------
* The ripple starts at its crest, so VDD has no step in value or slope at the
* operating point.
Vdd    vdd    0 SIN({vdd} {ripple/2} {fripple} 0 0 90)
Vzero  zero   0 0

* en, fast, boost and the trim code as the logic's VDD buffers hold them in
* operation, code 4
Xbias  vdd vdco 0 vdd zero zero vdd zero zero vref vb ibias bias
Xldo   vdd vdco 0 vref vdd vgood ldo
Xldoo  vdd vddo 0 vref vdd vgoodo ldo

* DCO core and DAC on VDCO, as on the ldo bench
Bload  vdco 0 I = 3.2m * tanh(v(vdco) / 0.1)
Cload  vdco 0 20p
Xibias_load ibias ibias 0 0 sg13_lv_nmos w=20u l=0.5u ng=2
+ ad=3.8p as=6.8p pd=20.76u ps=41.36u
Cvb_load vb 0 50f

* ----------------------------------------------------------------------------
* Ideal tank
* ----------------------------------------------------------------------------
* The tank's phase is fixed, so only the buffer's own delay moves clk_out.
* 0.26 V a side is the low end of the swing that the first loop's core gave.
Vtp    tp  0 SIN({vdco} {swing} {ftank})
Vtn    tn  0 SIN({vdco} {-swing} {ftank})

* ----------------------------------------------------------------------------
* Output buffer on its own regulator, VDDO
* ----------------------------------------------------------------------------
Xout   vdd vddo_buf 0 tp tn clk_out outbuf
Vbuf   vddo vddo_buf 0
Cspine clk_out 0 150f

* The buffer draws more from VDDO running than at the operating point, and
* the regulator takes about 100 ns to follow such a step at ss, which would
* read as a drift of clk_out. A first short run measures the difference and
* this sink holds it on the rail at the operating point, ramping off over the
* first nanosecond as the buffer starts.
.param ipre = 0
Vpre   lpre 0 PWL(0 1 1n 0)
Bpre   vddo 0 I = {ipre} * v(lpre)

* trtol 40 keeps every step at the maximum, 40 steps a tank cycle
.options method=trap trtol=40
.control
set num_threads=1
let fail = 0

* ----------------------------------------------------------------------------
* One ripple period after the coupling capacitors settle
* ----------------------------------------------------------------------------
* clk_out's rising edges are read against the tank's own rising zero
* crossings, at half of VDDO's mean level. Without ripple, clk_out's delay still
* falls by 2.6 ps over the 20 ns after 10 ns at ss as the buffer's bias nodes
* settle, so the period starts at 40 ns.
let tstart = 40n
let tstop = tstart + tripple
let tend = tstop + 0.5n

* Buffer's current on VDDO, at the operating point and running
let ibuf_op = -1
let ibuf_run = -1
let istep = 0
tran 6.25p 10n 0 6.25p
meas tran ibuf_op find i(vbuf) at=0 > /dev/null
meas tran ibuf_run avg i(vbuf) from=6n to=10n > /dev/null
if ibuf_op < 0 | ibuf_run < 0
  echo "bufripple: the buffer's current on VDDO is missing"
  let fail = 1
end
let istep = ibuf_run - ibuf_op
alterparam ipre = $&istep
reset

tran 6.25p $&tend 0 6.25p

let vrail = -1
meas tran vrail avg v(vddo) from=$&tstart to=$&tstop > /dev/null
let vmid = vrail/2
let edges = floor(tripple*fclock)
let delays = 0*vector(edges)
let first = -1
meas tran first when v(clk_out)=$&vmid rise=1 td=$&tstart > /dev/null
if vrail < 0 | first < 0
  echo "bufripple: VDDO or the first clk_out edge missing"
  let fail = 1
else
  let lag = first - tstart
  let n = 0
  while n < edges
    let count = n + 1
    let tr = -1
    meas tran tr when v(clk_out)=$&vmid rise=$&count td=$&tstart > /dev/null
    if tr < 0
      let fail = 1
    end
    let delays[n] = tr - tstart - n/fclock
    let n = n + 1
  end
end

if fail = 0
  * Whole-cycle slips would show as a step of one tank period
  let clk_ripple_pp_ps = 1e12*(vecmax(delays) - vecmin(delays))

  * 10 MHz part alone, from one whole ripple period
  let phase = 2*pi*fripple_hz*(tstart + vector(edges)/fclock)
  let moved = delays - mean(delays)
  let quad = 2*mean(moved*sin(phase))
  let inph = 2*mean(moved*cos(phase))
  let clk_ripple_tone_pp_ps = 2e12*sqrt(quad*quad + inph*inph)
  let vddo_v = vrail
  let delay_ps = 1e12*mean(delays)
  let ripple_in = -1
  let ripple_lo = -1
  let ripple_hi = -1
  meas tran ripple_hi max v(vddo) from=$&tstart to=$&tstop > /dev/null
  meas tran ripple_lo min v(vddo) from=$&tstart to=$&tstop > /dev/null
  let vddo_ripple_mv = 1e3*(ripple_hi - ripple_lo)
  print clk_ripple_pp_ps clk_ripple_tone_pp_ps vddo_v vddo_ripple_mv delay_ps
  let ibuf = -1
  meas tran ibuf avg i(vbuf) from=$&tstart to=$&tstop > /dev/null
  if ibuf > 0
    let buf_vddo_ma = 1e3*ibuf
    let buf_step_ma = 1e3*istep
    print buf_vddo_ma buf_step_ma
  else
    echo "bufripple: the buffer's current on VDDO is missing"
  end
  if clk_ripple_pp_ps > 100
    echo "bufripple: clk_out slipped by a whole cycle"
  end
else
  echo "bufripple: a clk_out edge is missing, no figures"
end

* CPU time of this run
shell python3 $ROOT/bench/cpu_time.py deck
.endc
.end

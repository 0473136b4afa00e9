div2: five stages from a kit-inverter clock, division and swing at 6 GHz and 300 MHz and at the ring's lowest clock
.param fin=6g tedge={min(15p, 0.2/fin)}
vdd vdd 0 {vdd}
vddck vddck 0 {vdd}
vck ck0 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
xdrv1 0 vddck ck0 ckb INVx2_ASAP7_75t_L
xdrv2 0 vddck ckb ck INVx2_ASAP7_75t_L

* chain under test, then a sixth stage as the load. stages four and five and the load are on the
* driver supply, so that the power is that of the first three
xd1 ck d1 d1b vdd 0 div2
xd2 d1 d2 d2b vdd 0 div2
xd3 d2 d3 d3b vdd 0 div2
xd4 d3 d4 d4b vddck 0 div2
xd5 d4 d5 d5b vddck 0 div2
xload d5 d6 d6b vddck 0 div2
cw1 d1 0 {1f*wscale}
cw2 d2 0 {1f*wscale}
cw3 d3 0 {1f*wscale}
cw4 d1b 0 {1f*wscale}
cw5 d2b 0 {1f*wscale}
cw6 d3b 0 {1f*wscale}
cw7 d4 0 {1f*wscale}
cw8 d5 0 {1f*wscale}
cw9 d4b 0 {1f*wscale}
cw10 d5b 0 {1f*wscale}

* the flip-flops have no dc operating point, so every run starts with uic
.tran 0.5p 4n uic

.control
set nodes = ( ck d1 d1b d2 d2b d3 d3b d4 d4b d5 d5b )
let ok_all = 1

* 6 GHz and 300 MHz judge the first three stages, in a window of 2 periods of the third after 8
* input cycles, one period at 300 MHz.
* 0.83 GHz is the ring's lowest clock (band 7 at 0.30 V, slow corner and 125 C), used at every
* corner. stage k then sees its lowest clock in the loop, 0.83 GHz over 2^(k-1), down to 52 MHz at
* the fifth, and all five are judged in a window of 2 periods of the fifth after the same 8 input
* cycles. the lead-in only clears the start from uic, and any of it left in the window would fail
* the run, so a longer one would only cost steps.
* the step grows with the clock period, from 1 ps at 6 GHz to 1.5 ps below 1 GHz. a 4 ps step at
* 300 MHz stopped the run with a time step too small at the driver at the fast corner, and 2 ps did
* the same at 300 MHz at the fast corner and at 0.83 GHz at the typical corner with five stages
foreach f 6e9 300e6 0.83e9
  alterparam fin = $f
  reset
  let stages = 3
  let cycles = 16
  let settle = 8
  if $f lt 1e9
    let cycles = 8
  end
  if $f eq 0.83e9
    let stages = 5
    let cycles = 64
  end
  let tstart = settle/$f
  let tstop = tstart + cycles/$f
  set tstop = "$&tstop"
  let tstep = 1e-12*(6e9/$f)
  if tstep > 1.5e-12
    let tstep = 1.5e-12
  end
  set tstep = "$&tstep"
  tran $tstep $tstop 0 $tstep uic
  let ok = 1
  let vs = v(vdd)[length(time) - 1]
  let counts = vector(11)
  let k = 0
  foreach nd $nodes
    let above = v($nd) gt vs/2
    let n = length(above)
    let rises = pos(above[1,n-1] - above[0,n-2]) * (time[1,n-1] ge tstart)
    let counts[k] = mean(rises)*length(rises)
    let win = time ge tstart
    let hi = vecmax(v($nd)*win)
    let lo = -vecmax(-v($nd)*win - vs*(1 - win))
    if k le 2*stages
      if hi lt 0.9*vs
        let ok = 0
      end
      if lo gt 0.1*vs
        let ok = 0
      end
    end
    let k = k + 1
  end
  * each stage must rise exactly half as often as its clock
  let stage = 1
  while stage le stages
    let q = 2*stage - 1
    let clock = max(2*stage - 3, 0)
    if abs(counts[q] - counts[clock]/2) gt 0.5 | abs(counts[q + 1] - counts[q]) gt 0.5
      let ok = 0
    end
    let stage = stage + 1
  end
  if counts[0] lt cycles - 1
    let ok = 0
  end
  echo "rises at $f Hz: $&counts"
  let ok_all = ok_all*ok
  set okall = "$&ok_all"
  if $f gt 1e9
    let p = -v(vdd)*i(vdd)
    set tstart = "$&tstart"
    meas tran pavg avg p from=$tstart to=$tstop
    let pw = 1e6*pavg
    set power = "$&pw"
  end
end

* highest clock that the first stage still divides, by bisection
* a pass at 20 GHz leaves 20 to 40 GHz and a fail 6 to 20 GHz. The figure is the highest clock that passed,
* a lower bound within 0.63 GHz of the top speed, or 0.44 GHz below 20 GHz.
set flo = 20e9
set fhi = 40e9
set ftry = 20e9
repeat 6
  alterparam fin = $ftry
  reset
  let tstart = 8/$ftry
  let tstop = tstart + 16/$ftry
  set tstop = "$&tstop"
  tran 0.5p $tstop 0 0.5p uic
  let vs = v(vdd)[length(time) - 1]
  let win = time ge tstart
  let n = length(time)
  let ab0 = v(ck) gt vs/2
  let ab1 = v(d1) gt vs/2
  let r0 = mean(pos(ab0[1,n-1] - ab0[0,n-2])*win[1,n-1])*(n - 1)
  let r1 = mean(pos(ab1[1,n-1] - ab1[0,n-2])*win[1,n-1])*(n - 1)
  let hi = vecmax(v(d1)*win)
  let lo = -vecmax(-v(d1)*win - vs*(1 - win))
  if abs(r1 - r0/2) lt 0.5 & r0 gt 15 & hi gt 0.9*vs & lo lt 0.1*vs
    set flo = $ftry
  else
    if $ftry eq 20e9
      set flo = 6e9
      set fhi = 20e9
    end
    set fhi = $ftry
  end
  let fmid = ($flo + $fhi)/2
  set ftry = "$&fmid"
end
let fmax_ghz = $flo/1e9
print fmax_ghz

let div_ok = $okall
let power_uw = $power
print div_ok
print power_uw
.endc
.end

pfd_hold: input holds of the loop-gain calibration, asserted from reset with both inputs low
.param tper=1n
.param e0=0.5n
.param vic=0.4
vdd vdd 0 {vdd}

* fb is regular. ref leads by 5 ps on the first edge, then lags by 5 ps, leads by 300 ps, lags by
* 300 ps, is aligned and leads by 5 ps, one cycle each. both are driven by sources, because the edge
* shape does not bear on the holds and the kit inverters' parasitics only add nodes
vfb fb 0 pulse(0 {vdd} {e0} 15p 15p {tper/2} {tper})
vref ref 0 pwl(0 0
+ {e0-5p} 0 {e0+10p} {vdd} {e0+tper/2} {vdd} {e0+tper/2+15p} 0
+ {e0+tper+5p} 0 {e0+tper+20p} {vdd} {e0+1.5*tper} {vdd} {e0+1.5*tper+15p} 0
+ {e0+2*tper-300p} 0 {e0+2*tper-285p} {vdd} {e0+2.5*tper} {vdd} {e0+2.5*tper+15p} 0
+ {e0+3*tper+300p} 0 {e0+3*tper+315p} {vdd} {e0+3.5*tper} {vdd} {e0+3.5*tper+15p} 0
+ {e0+4*tper} 0 {e0+4*tper+15p} {vdd} {e0+4.5*tper} {vdd} {e0+4.5*tper+15p} 0
+ {e0+5*tper-5p} 0 {e0+5*tper+10p} {vdd} {e0+5.5*tper} {vdd} {e0+5.5*tper+15p} 0)
cwr ref 0 {1f*wscale}
cwf fb 0 {1f*wscale}

* holds, asserted at 0.1 ns with both inputs low and both latches in reset
.param ref_held=0 fb_held=0 thold=0.1n
vhr hold_ref 0 pwl(0 0 {thold} 0 {thold+15p} {ref_held*vdd})
vhf hold_fb 0 pwl(0 0 {thold} 0 {thold+15p} {fb_held*vdd})

xdut ref fb hold_ref hold_fb up upb dn dnb vdd 0 pfd
cw1 up 0 {1f*wscale}
cw2 upb 0 {1f*wscale}
cw3 dn 0 {1f*wscale}
cw4 dnb 0 {1f*wscale}

* pump and filter as load, middle code, preset low
ib vdd ibias 10u
xcp up upb dn dnb vctrl vmid ibias 0 0 vdd 0 0 0 0 vdd 0 cp
xlf vctrl vmid 0 lf
cw5 vctrl 0 {1f*wscale}
cw6 vmid 0 {1f*wscale}

* the latches are bistable, so the operating point is steered to reset and the transient's
* operating point holds them there
.nodeset v(xdut.xref.x)={vdd} v(xdut.xref.y)={vdd} v(xdut.xfb.x)={vdd} v(xdut.xfb.y)={vdd}
.ic v(vctrl)={vic} v(vmid)={vic}
+ v(xdut.xref.x)={vdd} v(xdut.xref.y)={vdd} v(xdut.xfb.x)={vdd} v(xdut.xfb.y)={vdd}
.tran 1p 6n 0 4p

.control
* feedback held leaves up on, reference held leaves dn on, both held neither. judged from 0.7 ns,
* after the first edge that follows the hold, to 6 ns, which spans 5 more cycles of each input.
* steps are held to 4 ps. with the reference held at the fast corner and -40 C, 6 ps stops with a
* time step too small as the fb latch sets, whatever trtol, and 5 ps passes at every corner
set hold_ok = 1
foreach held 1 2 3
  let r = $held ge 2
  let f = $held ne 2
  set r = "$&r"
  set f = "$&f"
  alterparam ref_held = $r
  alterparam fb_held = $f
  reset
  tran 1p 6n 0 4p
  let vs = v(vdd)[0]
  let win = time ge 0.7e-9
  let up_hi = vecmax(v(up)*win)
  let up_lo = -vecmax(-v(up)*win - vs*(1 - win))
  let upb_hi = vecmax(v(upb)*win)
  let upb_lo = -vecmax(-v(upb)*win - vs*(1 - win))
  let dn_hi = vecmax(v(dn)*win)
  let dn_lo = -vecmax(-v(dn)*win - vs*(1 - win))
  let dnb_hi = vecmax(v(dnb)*win)
  let dnb_lo = -vecmax(-v(dnb)*win - vs*(1 - win))
  * an aborted run leaves the window empty, which would read as held
  let ok = 1
  if time[length(time) - 1] lt 5.99e-9
    let ok = 0
  end
  if $held eq 1
    if up_lo lt 0.9*vs | upb_hi gt 0.1*vs
      let ok = 0
    end
  else
    if up_hi gt 0.1*vs | upb_lo lt 0.9*vs
      let ok = 0
    end
  end
  if $held eq 2
    if dn_lo lt 0.9*vs | dnb_hi gt 0.1*vs
      let ok = 0
    end
  else
    if dn_hi gt 0.1*vs | dnb_lo lt 0.9*vs
      let ok = 0
    end
  end
  echo "holds ref $r fb $f: up $&up_lo to $&up_hi, dn $&dn_lo to $&dn_hi, ok $&ok"
  let hold_ok = $hold_ok*ok
  set hold_ok = "$&hold_ok"
end
let hold_ok = $hold_ok
print hold_ok
.endc
.end

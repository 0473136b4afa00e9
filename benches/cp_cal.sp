cp_cal: calibration step, up held on by the phase detector with vmid held and vctrl free on the filter
.param tup=20n vic=0.40
vdd vdd 0 {vdd}

* one reference edge at tup and none on fb, which leaves up on. the inputs are driven by sources and
* not by kit inverters, because the inverters' parasitics ring under trap integration at steps above
* 5 ps, and nothing else switches after the edge
vref ref 0 pwl(0 0 {tup} 0 {tup+20p} {vdd})
vfb fb 0 0

* calibration mode, middle tap, preset low
vpreset preset 0 0
vb0 trim0 0 0
vb1 trim1 0 0
vb2 trim2 0 {vdd}
vs0 sel0 0 {vdd}
vs1 sel1 0 0
vcal cal 0 {vdd}

* bias
xiref ibias iamp ildo vdd vdd 0 iref
nmamp iamp iamp 0 0 nmos_lvt l=40n nfin=4
nmldo ildo ildo 0 0 nmos_lvt l=40n nfin=4

xpfd ref fb 0 0 up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vctrl vmid ibias trim0 trim1 trim2 preset cal sel0 sel1 vdd 0 cp
xlf vctrl vmid 0 lf

cw1 ref 0 {1f*wscale}
cw2 fb 0 {1f*wscale}
cw3 up 0 {1f*wscale}
cw4 upb 0 {1f*wscale}
cw5 dn 0 {1f*wscale}
cw6 dnb 0 {1f*wscale}
cw7 vctrl 0 {1f*wscale}
cw8 vmid 0 {1f*wscale}
cw9 ibias 0 {1f*wscale}
cw10 preset 0 {1f*wscale}

* the latches are bistable, and an unsteered operating point lands midway with up and dn both near
* 0.6 V instead of idle. so both are steered to reset, and the transient's operating point holds them
* there
.nodeset v(xpfd.xref.x)={vdd} v(xpfd.xref.y)={vdd} v(xpfd.xfb.x)={vdd} v(xpfd.xfb.y)={vdd}
.ic v(vctrl)={vic} v(vmid)={vic}
+ v(xpfd.xref.x)={vdd} v(xpfd.xref.y)={vdd} v(xpfd.xfb.x)={vdd} v(xpfd.xfb.y)={vdd}
.tran 1p 278n 0 100p

.control
* vctrl and vmid start where the hold leaves them
op
let m0 = v(vmid)
set m0 = "$&m0"
alterparam vic=$m0
reset

* vctrl at 64, 96 and 128 reference periods of 500 MHz after the edge; the last two differences give
* the remaining tail of a single exponential.
* trtol 1 holds the steps short through the edge, where the default let them grow into the latches'
* switching and the run stopped with a time step too small. steps of 100 ps then carry the settling
option trtol=1
tran 1p 278n 0 100p
meas tran vstart avg v(vctrl) from=15n to=19.9n
meas tran mstart avg v(vmid) from=15n to=19.9n
meas tran v64 find v(vctrl) at=148n
meas tran v96 find v(vctrl) at=212n
meas tran v128 find v(vctrl) at=276n
meas tran m128 find v(vmid) at=276n
meas tran ustep avg v(up) from=20.2n to=276n
let first = v96 - v64
let second = v128 - v96
let ratio = second/(first + 1e-12*(first eq 0))
let kept = ratio*(ratio gt 0)*(ratio lt 0.95) + 0.95*(ratio ge 0.95)
let tail = abs(second)*kept/(1 - kept) + abs(second)*(ratio le 0)
let cal_settle_pct = tail/abs(v128 - vstart)*100
let cal_step_mv = (v128 - vstart)*1e3
let cal_up_duty = ustep/v(vdd)[0]
let cal_vmid_shift_mv = (m128 - mstart)*1e3
print cal_settle_pct cal_step_mv cal_up_duty cal_vmid_shift_mv
.endc
.end

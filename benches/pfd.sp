pfd: reset pulse, output alignment, pump switch turn-on, dead zone and the charge of an aligned cycle
.param tper=1n
.param e0=0.5n
.param vic=0.4
vdd vdd 0 {vdd}

* fb is regular. ref is aligned for one cycle, then leads by 5 ps, lags by 5 ps, leads by 300 ps and
* lags by 300 ps, one cycle each; both are inverted by kit inverters. the period is 1 ns because the
* pump settles within 200 ps of an edge and the rest of a reference period would only cost steps
vfs fbs 0 pulse({vdd} 0 {e0} 15p 15p {tper/2} {tper})
vrs refs 0 pwl(0 {vdd}
+ {e0} {vdd} {e0+15p} 0 {e0+tper/2} 0 {e0+tper/2+15p} {vdd}
+ {e0+tper-5p} {vdd} {e0+tper+10p} 0 {e0+1.5*tper} 0 {e0+1.5*tper+15p} {vdd}
+ {e0+2*tper+5p} {vdd} {e0+2*tper+20p} 0 {e0+2.5*tper} 0 {e0+2.5*tper+15p} {vdd}
+ {e0+3*tper-300p} {vdd} {e0+3*tper-285p} 0 {e0+3.5*tper} 0 {e0+3.5*tper+15p} {vdd}
+ {e0+4*tper+300p} {vdd} {e0+4*tper+315p} 0 {e0+4.5*tper} 0 {e0+4.5*tper+15p} {vdd})
xir 0 vdd refs ref INVx2_ASAP7_75t_L
xif 0 vdd fbs fb INVx2_ASAP7_75t_L
cwr ref 0 {1f*wscale}
cwf fb 0 {1f*wscale}

* holds released. the hold inputs stay on sources of their own, because with them tied to ground
* the operating point at 0.50 V failed at the slow corner and -40 C
vhr hold_ref 0 0
vhf hold_fb 0 0

xdut ref fb hold_ref hold_fb up upb dn dnb vdd 0 pfd
cw1 up 0 {1f*wscale}
cw2 upb 0 {1f*wscale}
cw3 dn 0 {1f*wscale}
cw4 dnb 0 {1f*wscale}

* pump and filter as load, middle code, preset low; vprobe reads the pump's output current.
* the operating point holds vctrl at vic, so the pump's replica node starts settled there and
* the first cycle needs no run-in
ib vdd ibias 10u
xcp up upb dn dnb vcp vmid ibias 0 0 vdd 0 0 0 0 vdd 0 cp
vprobe vcp vctrl 0
xlf vctrl vmid 0 lf
cw5 vctrl 0 {1f*wscale}
cw6 vmid 0 {1f*wscale}
.ic v(vctrl)={vic} v(vmid)={vic}
* the latches are bistable, so the operating point is steered to reset. without it the operating
* point at 0.30 V fails at the fast corner and -40 C
.nodeset v(xdut.xref.x)={vdd} v(xdut.xref.y)={vdd} v(xdut.xfb.x)={vdd} v(xdut.xfb.y)={vdd}

.tran 0.5p 4.9n
.control
option maxstep=0.5p
run
let hv = 0.5*v(vdd)[0]
set hv = "$&hv"
let ipump = i(vprobe)

* aligned cycle: reset pulse and alignment
meas tran t_ur when v(up)=$hv rise=1 td=0.3n
meas tran t_uf when v(up)=$hv fall=1 td=0.3n
meas tran t_bf when v(upb)=$hv fall=1 td=0.3n
meas tran t_br when v(upb)=$hv rise=1 td=0.3n
meas tran t_dr when v(dn)=$hv rise=1 td=0.3n
meas tran t_df when v(dn)=$hv fall=1 td=0.3n
meas tran t_ef when v(dnb)=$hv fall=1 td=0.3n
meas tran t_er when v(dnb)=$hv rise=1 td=0.3n
meas tran t_a when v(xdut.ua)=$hv rise=1 td=0.3n
meas tran t_d when v(xdut.da)=$hv rise=1 td=0.3n
meas tran t_r when v(xdut.rst)=$hv rise=1 td=0.3n
let reset_ps = 0.5*((t_uf - t_ur) + (t_df - t_dr))*1e12
let delay_ps = (t_r - max(t_a, t_d))*1e12
let s1 = abs(t_ur - t_bf)
let s2 = abs(t_uf - t_br)
let s3 = abs(t_dr - t_ef)
let s4 = abs(t_df - t_er)
let skew_ps = max(max(s1, s2), max(s3, s4))*1e12
meas tran t_ref when v(ref)=$hv rise=1 td=0.3n
meas tran t_fb when v(fb)=$hv rise=1 td=0.3n
let ref_up_ps = (t_ur - t_ref)*1e12
let fb_dn_ps = (t_dr - t_fb)*1e12
print reset_ps delay_ps skew_ps ref_up_ps fb_dn_ps

* switch turn-on: from the switch input crossing half supply until the pump current stays
* within 10 % of its value 180 to 260 ps later
meas tran t_on_up when v(up)=$hv rise=1 td=3n
meas tran i_up avg ipump from={t_on_up+180p} to={t_on_up+260p}
let window = (time gt t_on_up - 20p) & (time lt t_on_up + 180p)
let off = abs(ipump - i_up) gt 0.1*abs(i_up)
let up_on_ps = (vecmax(time*window*off) - t_on_up)*1e12
meas tran t_on_dn when v(dn)=$hv rise=1 td=4.3n
meas tran i_dn avg ipump from={t_on_dn+180p} to={t_on_dn+260p}
let window = (time gt t_on_dn - 20p) & (time lt t_on_dn + 180p)
let off = abs(ipump - i_dn) gt 0.1*abs(i_dn)
let dn_on_ps = (vecmax(time*window*off) - t_on_dn)*1e12
let turn_on_ps = max(up_on_ps, dn_on_ps)
let margin = delay_ps/turn_on_ps
let i_up_ua = i_up*1e6
let i_dn_ua = -i_dn*1e6
print up_on_ps dn_on_ps turn_on_ps margin i_up_ua i_dn_ua

* dead zone: pump charge of the 5 ps lead and lag cycles against the aligned one, as time at
* the pump current
meas tran q_zero integ ipump from=0.43n to=1.13n
meas tran q_lead integ ipump from=1.43n to=2.13n
meas tran q_lag integ ipump from=2.43n to=3.13n
let lead_ps = (q_lead - q_zero)/i_up*1e12
let lag_ps = (q_zero - q_lag)/(-i_dn)*1e12
let deadzone_error_pct = max(abs(lead_ps - 5), abs(lag_ps - 5))/5*100
let zero_charge_ps = q_zero/(0.5*(i_up - i_dn))*1e12
print lead_ps lag_ps deadzone_error_pct zero_charge_ps
let imean = 0.5*(i_up - i_dn)
set imean = "$&imean"
set zero_charge_ps = "$&zero_charge_ps"

* charge of the aligned cycle at both ends of the control window, as time at the pump current
* at 0.40 V. steps of 1 ps move it by about 0.1 ps
option maxstep=1p
alterparam vic=0.3
reset
tran 1p 1.13n
meas tran q_zero_30 integ i(vprobe) from=0.43n to=1.13n
let zero_charge_30_ps = q_zero_30/$imean*1e12
set zero_charge_30_ps = "$&zero_charge_30_ps"
alterparam vic=0.5
reset
tran 1p 1.13n
meas tran q_zero_50 integ i(vprobe) from=0.43n to=1.13n
let zero_charge_50_ps = q_zero_50/$imean*1e12
let zero_charge_30_ps = $zero_charge_30_ps
let zero_charge_40_ps = $zero_charge_ps
let aligned_charge_ps = max(max(abs(zero_charge_30_ps), abs(zero_charge_40_ps)), abs(zero_charge_50_ps))
print zero_charge_30_ps zero_charge_50_ps aligned_charge_ps
.endc
.end

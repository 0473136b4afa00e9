pfd: reset pulse, output alignment, dead zone
.param dt=0
.param tper=2.2857n
vdd vdd 0 {vdd}

* clocks through kit inverters; fb leads ref by dt
vrs refs 0 pulse({vdd} 0 {0.5n+dt} 15p 15p {tper/2} {tper})
vfs fbs 0 pulse({vdd} 0 0.5n 15p 15p {tper/2} {tper})
xir 0 vdd refs ref INVx2_ASAP7_75t_L
xif 0 vdd fbs fb INVx2_ASAP7_75t_L
cwr ref 0 {1f*wscale}
cwf fb 0 {1f*wscale}

xdut ref fb up upb dn dnb vdd 0 pfd
cw1 up 0 {1f*wscale}
cw2 upb 0 {1f*wscale}
cw3 dn 0 {1f*wscale}
cw4 dnb 0 {1f*wscale}

* pump and filter as load, middle code, preset low
ib vdd ibias 10u
xcp up upb dn dnb vctrl vmid ibias 0 0 vdd 0 0 0 vdd 0 cp
xlf vctrl vmid 0 lf
.ic v(vctrl)=0.4 v(vmid)=0.4

.tran 0.5p 6n
.control
option maxstep=0.5p
* aligned clocks: reset pulse and alignment
run
let hv = 0.5*v(vdd)[0]
set hv = "$&hv"
meas tran t_ur when v(up)=$hv rise=1 td=4.9n
meas tran t_uf when v(up)=$hv fall=1 td=4.9n
meas tran t_bf when v(upb)=$hv fall=1 td=4.9n
meas tran t_br when v(upb)=$hv rise=1 td=4.9n
meas tran t_dr when v(dn)=$hv rise=1 td=4.9n
meas tran t_df when v(dn)=$hv fall=1 td=4.9n
meas tran t_ef when v(dnb)=$hv fall=1 td=4.9n
meas tran t_er when v(dnb)=$hv rise=1 td=4.9n
meas tran t_a when v(xdut.ua)=$hv rise=1 td=4.9n
meas tran t_d when v(xdut.da)=$hv rise=1 td=4.9n
meas tran t_r when v(xdut.rst)=$hv rise=1 td=4.9n
let reset_ps = 0.5*((t_uf - t_ur) + (t_df - t_dr))*1e12
let delay_ps = (t_r - max(t_a, t_d))*1e12
let s1 = abs(t_ur - t_bf)
let s2 = abs(t_uf - t_br)
let s3 = abs(t_dr - t_ef)
let s4 = abs(t_df - t_er)
let skew_ps = max(max(s1, s2), max(s3, s4))*1e12
print reset_ps delay_ps skew_ps
let sk_up_rise_ps = (t_ur - t_bf)*1e12
let sk_up_fall_ps = (t_uf - t_br)*1e12
print sk_up_rise_ps sk_up_fall_ps

* ref leads by 5 ps
alterparam dt=-5p
reset
run
meas tran p_ur when v(up)=$hv rise=1 td=4.9n
meas tran p_uf when v(up)=$hv fall=1 td=4.9n
meas tran p_dr when v(dn)=$hv rise=1 td=4.9n
meas tran p_df when v(dn)=$hv fall=1 td=4.9n
meas tran p_umax max v(up) from=4.9n to=5.4n
let lead_ps = ((p_uf - p_ur) - (p_df - p_dr))*1e12
set lead = "$&lead_ps"
let full = p_umax/v(vdd)[0]
set full = "$&full"

* fb leads by 5 ps
alterparam dt=5p
reset
run
meas tran q_ur when v(up)=$hv rise=1 td=4.9n
meas tran q_uf when v(up)=$hv fall=1 td=4.9n
meas tran q_dr when v(dn)=$hv rise=1 td=4.9n
meas tran q_df when v(dn)=$hv fall=1 td=4.9n
let lag_ps = ((q_uf - q_ur) - (q_df - q_dr))*1e12
let lead_ps = $lead
let gain_ps = 0.5*(lead_ps - lag_ps)
let full = $full
let deadzone_ok = (abs(gain_ps - 5) lt 1.5) & (full gt 0.9)
print lead_ps lag_ps gain_ps full deadzone_ok
.endc
.end

* phase detector's up and down pulse widths with aligned inputs, for the pump's mismatch samples
* the supply ramps up with the inputs low, a first pair of edges resets whatever state the latches powered up
* in, and the second pair is measured. each output drives a kit inverter, standing in for the pump's input
* stage, and its wire
.param tedge=15p tramp=50p tfirst=0.15n tsecond=0.45n tstop=0.65n tmax=2p
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref 0 pwl(0 0 {tfirst} 0 {tfirst+tedge} {vdd} {tfirst+0.1n} {vdd} {tfirst+0.1n+tedge} 0 {tsecond} 0
+ {tsecond+tedge} {vdd})
vfb fb 0 pwl(0 0 {tfirst} 0 {tfirst+tedge} {vdd} {tfirst+0.1n} {vdd} {tfirst+0.1n+tedge} 0 {tsecond} 0
+ {tsecond+tedge} {vdd})
xpfd ref fb 0 0 up upb dn dnb vdd 0 pfd
xlup 0 vdd up upl INVx2_ASAP7_75t_L
xlupb 0 vdd upb upbl INVx2_ASAP7_75t_L
xldn 0 vdd dn dnl INVx2_ASAP7_75t_L
xldnb 0 vdd dnb dnbl INVx2_ASAP7_75t_L
cw1 up 0 {1f*wscale}
cw2 upb 0 {1f*wscale}
cw3 dn 0 {1f*wscale}
cw4 dnb 0 {1f*wscale}

* steps of 2 ps give the width difference within 0.02 ps of 1 ps steps, 4 ps within 0.1 ps
.tran {tmax} {tstop} 0 {tmax} uic
.control
run
let half = 0.5*v(vdd)[length(v(vdd))-1]
set half = "$&half"
meas tran up_rise when v(up)=$half rise=1 td=0.4n
meas tran up_fall when v(up)=$half fall=1 td=0.4n
meas tran dn_rise when v(dn)=$half rise=1 td=0.4n
meas tran dn_fall when v(dn)=$half fall=1 td=0.4n
let up_width = up_fall - up_rise
let dn_width = dn_fall - dn_rise
echo "up_width = $&up_width"
echo "dn_width = $&dn_width"
.endc

* ring, buffer and dividers from a fixed ring supply, for the phase-domain loop
.param band=3 vring=0.40 tstop=4n

vring vreg 0 {vring}
vsup vdd 0 {vdd}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

xring vreg band0 band1 band2 ring_out 0 ring
xbuf ring_out clkp clkn clkdiv vdd 0 buf
xdiv1 clkdiv d2 d2b vdd 0 div2
xdiv2 d2 d4 d4b vdd 0 div2
xdiv3 d4 fb fbb vdd 0 div2
cring ring_out 0 {1f*wscale}
cdiv clkdiv 0 {1f*wscale}
cd2 d2 0 {1f*wscale}
cd4 d4 0 {1f*wscale}
cfb fb 0 {2f*wscale}
cclkp clkp 0 10f
cclkn clkn 0 10f

.csparam vhalf={vdd/2}
.ic v(ring_out)=0
.options klu
.tran 1p {tstop} 0 1p
.control
run
meas tran first when v(clkp)=$&vhalf rise=2
meas tran last when v(clkp)=$&vhalf rise=7
meas tran iring avg i(vring) from=$&first to=$&last
let fring = 5/(last-first)
echo "fit_f_hz = $&fring"
echo "fit_i_a = $&iring"
.endc

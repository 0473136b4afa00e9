* regulator from control input to ring supply, ring running in band 3
.param vin0=0.40 amp=1m

* control tones at odd multiples of 40 MHz, so second-order products fall between them
.func tone(f, p) {sin(2*pi*f*1e6*time + p)}

vsup vdd 0 {vdd}
ven en 0 {vdd}
vb0 band0 0 {vdd}
vb1 band1 0 {vdd}
vb2 band2 0 0
vin vin_dc 0 {vin0}
bin vin vin_dc v = amp*(tone(40,0.00) + tone(120,0.35) + tone(200,1.40) + tone(280,3.14) + tone(440,5.59)
+ + tone(600,2.44) + tone(760,4.54) + tone(1000,3.49))

xiref ibias_cp ibias_amp ibias_ldo en vdd 0 iref
xldo vin vreg en ibias_ldo vdd 0 ldo
xring vreg band0 band1 band2 ring_out 0 ring
nload_cp ibias_cp ibias_cp 0 0 nmos_lvt l=40n nfin=2
nload_amp ibias_amp ibias_amp 0 0 nmos_lvt l=40n nfin=2
* the buffer's input, seen through its coupling capacitor
cl_ring ring_out 0 2f
cw_vin vin 0 {1f*wscale}
cw_vreg vreg 0 {1f*wscale}
cw_ildo ibias_ldo 0 {1f*wscale}
cw_ring ring_out 0 {1f*wscale}

.ic v(ring_out)=0
.options klu
.param tstop=33n
* 5 ps steps move the fitted bandwidth by under 0.1 % from 2 ps
.tran 1p {tstop} 0 5p
.control
run
set wr_singlescale
set wr_vecnames
wrdata ldo.dat v(vin) v(vreg)
.endc

* ring impulse sensitivity: a kicked ring beside an untouched one
* a kick of twice the charge at `double` for the linearity check, then a train of kicks every `spacing` from
* `first`, all into stage 1's output of xa
.param vring=0.40 band=1 charge=0.25f double=2n first=3n spacing=1.7n width=0.75p edge=0.25p
.param tstop=60n tmax=1.5p
.param amps={charge/(width+edge)}

vring vreg 0 {vring}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

xa vreg band0 band1 band2 outa 0 ring
xb vreg band0 band1 band2 outb 0 ring

* the buffer's input through its coupling capacitor, and the wire
cla outa 0 2f
clb outb 0 2f
cwa outa 0 {1f*wscale}
cwb outb 0 {1f*wscale}

ikick 0 xa.n2 pulse(0 {amps} {first} {edge} {edge} {width} {spacing})
idouble 0 xa.n2 pulse(0 {2*amps} {double} {edge} {edge} {width} {2*tstop})

* both rings start from the same state, so they stay in step to the first kick
.ic v(outa)=0 v(xa.n2)={vring} v(xa.n3)=0 v(outb)=0 v(xb.n2)={vring} v(xb.n3)=0
.options klu
.tran 1p {tstop} 0 {tmax} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata ring_isf.dat v(outa) v(outb) v(xa.n2) v(xb.n2)
.endc

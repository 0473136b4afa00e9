* ring and buffer, every band over the control window
* from 0.40 V up the windows are band 7's, shortened for the faster bands in proportion to their period.
* the two lowest points keep band 7's windows in every band, because a cold run of the slow corner leaves
* the faster bands fewer than two periods there otherwise
* a band whose window held no whole period is run again alone with that window lengthened by k0 to k4
.param band=0 settle=2n first=3n dwell=0.5n window=1.5n tstep=100p offset=5
.param first_band=0 last_band=7 k0=1 k1=1 k2=1 k3=1 k4=1
.param v0=0.30 v1=0.34 v2=0.40 v3=0.46 v4=0.50
.param stretch={(offset+band)/(offset+7)}
.param t1={settle+first*k0} t2={t1+dwell+window*k1} t3={t2+dwell+window*stretch*k2}
.param t4={t3+dwell+window*stretch*k3} tstop={t4+dwell+window*stretch*k4}
.csparam first_band={first_band}
.csparam last_band={last_band}

* ring supply held at each point in turn, the macro supply ramped because nothing here has an operating point
vring vreg 0 pwl(0 {v0} {t1} {v0} {t1+tstep} {v1} {t2} {v1} {t2+tstep} {v2} {t3} {v2} {t3+tstep} {v3}
+ {t4} {v3} {t4+tstep} {v4})
vsup vdd 0 pwl(0 0 0.5n {vdd})
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

xring vreg band0 band1 band2 ring_out 0 ring
xbuf ring_out clkp clkn clkdiv vdd 0 buf
cring ring_out 0 {1f*wscale}
cdiv clkdiv 0 {1f*wscale}

* the divider's clock input as its 8 gate fins: with a TSPC stage on the tap, the run stopped on a
* time step too small at the fast corner at -40 C
nclkn 0 clkdiv 0 0 nmos_lvt l=20n nfin=4
nclkp vdd clkdiv vdd vdd pmos_lvt l=20n nfin=4
cclkp clkp 0 10f
cclkn clkn 0 10f

* one stage node away from the others, so the ring starts at once, and the buffer's input at its bias
* with the coupling capacitor charged to the ring's mean, about half its supply
.ic v(ring_out)=0 v(xring.n2)={v0} v(xring.n3)=0 v(xbuf.a)={vdd/2-v0/2}
.options klu
* steps of up to 4 ps move every point by under 0.4 % from 2 ps, and those in 3.0 to 4.0 GHz by under 0.1 %, at
* typical. 8 ps stopped with a time step too small
.tran 1p {tstop} 0 4p uic
.control
set wr_singlescale
set wr_vecnames
let b = first_band
while b <= last_band
  alterparam band = $&b
  reset
  run
  wrdata ring_b{$&b}.dat v(clkp) i(vring)
  let b = b + 1
end
.endc

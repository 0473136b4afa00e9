.subckt iref ibias_cp ibias_amp ibias_ldo en vdd vss

* beta multiplier in weak inversion
mn1 vn vn vss vss nmos_lvt l=40n nfin=40 $ 0.25 uA a fin keeps 10 uA in weak inversion
mn2 pb vn rs vss nmos_lvt l=40n nfin=320 $ 8x mn1, so rs sees n*vt*ln(8), about 60 mV
rs rs vss {6k*rscale} $ 10 uA typical, and the current goes as 1/r
mpa vn pb vdd vdd pmos_lvt l=80n nfin=16 $ long for output resistance, vsg near 0.3 V
mpb pb pb vdd vdd pmos_lvt l=80n nfin=16 $ same as mpa

* outputs
mpcp ibias_cp pb vdd vdd pmos_lvt l=80n nfin=16 $ 1:1 copy of mpb
mpamp ibias_amp pb vdd vdd pmos_lvt l=80n nfin=16 $ 1:1 copy of mpb
mpldo ibias_ldo pb vdd vdd pmos_lvt l=80n nfin=16 $ 1:1 copy of mpb

* enable
mie enb en vss vss nmos_lvt l=20n nfin=1 $ minimum
mip enb en vdd vdd pmos_lvt l=20n nfin=1 $ minimum
mdp pb en vdd vdd pmos_lvt l=20n nfin=2 $ holds the mirrors off
mdn vn enb vss vss nmos_lvt l=20n nfin=2 $ holds the core off

* start-up
* mup is a permanent pull-up while enabled. msense must outrun it at every corner,
* so it is twice mn1 and sinks about 20 uA against 2 to 5 uA once the core runs.
mup ns enb vdd vdd pmos_lvt l=500n nfin=1 $ 2 to 5 uA over corners
msense ns vn vss vss nmos_lvt l=40n nfin=80 $ 2x mn1
mnsoff ns enb vss vss nmos_lvt l=20n nfin=1 $ clears ns while disabled
mstart pb ns vss vss nmos_lvt l=40n nfin=2 $ pulls pb down until ns falls

cw1 vn vss {0.15f*wscale}
cw2 pb vss {0.15f*wscale}
cw3 rs vss {0.15f*wscale}
cw4 ns vss {0.15f*wscale}
cw5 enb vss {0.15f*wscale}
.ends

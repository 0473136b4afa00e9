.subckt iref ibias_cp ibias_amp ibias_ldo en vdd vss

* beta multiplier in weak inversion
mn1 vn vn vss vss nmos_lvt l=40n nfin=40 $ 0.25 uA a fin keeps 10 uA in weak inversion
mn2 pb vn rs vss nmos_lvt l=40n nfin=320 $ 8x mn1, so rs sees n*vt*ln(8), about 60 mV
rs rs vss {6k*rscale} $ 10 uA typical, and the current goes as 1/r
mpa vn pb vdd vdd pmos_lvt l=80n nfin=16 $ long for output resistance, vsg near 0.3 V
mpb pb pb vdd vdd pmos_lvt l=80n nfin=16 $ same as mpa

* gate-source voltage over a resistor
* mvgs runs from a copy of the core current, so its vgs needs no loop of its own to start.
* mfol closes a local loop that holds that vgs across rc.
mpv vg_d pb vdd vdd pmos_lvt l=80n nfin=4 $ 2.5 uA, the current enters vgs only through its log
mvgs vg_d vg vss vss nmos_lvt l=40n nfin=96 $ deep weak inversion, vgs 0.17 V typical, falling 0.5 mV/K
rc vg vss {54k*rscale} $ same type as rs, 3.1 uA typical
mfol ctat vg_d vg vss nmos_lvt l=40n nfin=8 $ vds still 0.14 V at the slow corner, -40 C
mpc ctat ctat vdd vdd pmos_lvt l=80n nfin=8

* pump branch
* mostly ptat, so the pump current rises about 1.6 times from -40 to 125 C and cancels the fall of the
* ring's gain; the ctat part flattens the pure ptat slope of 1.7
mpcp ibias_cp pb vdd vdd pmos_lvt l=640n nfin=96 $ 12/16 of the core at eight times the length and fins, 7.6 uA typical
mpcc ibias_cp ctat vdd vdd pmos_lvt l=640n nfin=48 $ 3/4 of mpc, 2.3 uA typical

* other outputs
mpamp ibias_amp pb vdd vdd pmos_lvt l=80n nfin=16 $ 1:1 copy of mpb
mpldo ibias_ldo pb vdd vdd pmos_lvt l=80n nfin=16 $ 1:1 copy of mpb

* enable
mie enb en vss vss nmos_lvt l=20n nfin=1 $ minimum
mip enb en vdd vdd pmos_lvt l=20n nfin=1 $ minimum
mdp pb en vdd vdd pmos_lvt l=20n nfin=2 $ holds the mirrors off
mdn vn enb vss vss nmos_lvt l=20n nfin=2 $ holds the core off
mdg vg_d enb vss vss nmos_lvt l=20n nfin=1 $ keeps mfol off
mdc ctat en vdd vdd pmos_lvt l=20n nfin=1 $ holds mpc and mpcc off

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
cw6 vg_d vss {0.15f*wscale}
cw7 vg vss {0.15f*wscale}
cw8 ctat vss {0.15f*wscale}
.ends

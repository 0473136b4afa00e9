.subckt cp up upb dn dnb vctrl vmid ibias trim0 trim1 trim2 preset cal sel0 sel1 vdd vss

* control inverters
mip0 presetb preset vdd vdd pmos_lvt l=20n nfin=2
min0 presetb preset vss vss nmos_lvt l=20n nfin=2
mip4 trim0b trim0 vdd vdd pmos_lvt l=20n nfin=1
min4 trim0b trim0 vss vss nmos_lvt l=20n nfin=1
mip5 trim2b trim2 vdd vdd pmos_lvt l=20n nfin=1
min5 trim2b trim2 vss vss nmos_lvt l=20n nfin=1
mip1 trim1b trim1 vdd vdd pmos_lvt l=20n nfin=1
min1 trim1b trim1 vss vss nmos_lvt l=20n nfin=1
mip2 sel0b sel0 vdd vdd pmos_lvt l=20n nfin=1
min2 sel0b sel0 vss vss nmos_lvt l=20n nfin=1
mip3 sel1b sel1 vdd vdd pmos_lvt l=20n nfin=1
min3 sel1b sel1 vss vss nmos_lvt l=20n nfin=1
mip6 calb cal vdd vdd pmos_lvt l=20n nfin=1
min6 calb cal vss vss nmos_lvt l=20n nfin=1

* calibration hold, cal and not preset
mpk1 kx calb vdd vdd pmos_lvt l=20n nfin=2
mpk2 calh preset kx vdd pmos_lvt l=20n nfin=2
mnk1 calh calb vss vss nmos_lvt l=20n nfin=1
mnk2 calh preset vss vss nmos_lvt l=20n nfin=1
mpk3 calhb calh vdd vdd pmos_lvt l=20n nfin=2
mnk3 calhb calh vss vss nmos_lvt l=20n nfin=2

* bias input, 10 uA from iref
mn0 ibias ibias vss vss nmos_lvt l=60n nfin=20

* trim chain, stages multiply by 1 or 1.25, 1.5625, 2.44; segments 3/11, 9/15, 20/13 are a
* little over nominal to make up for the drain voltages, which move with the code
* segments are switched at the gate, so no switch drop spoils the ratio
mna pa ibias vss vss nmos_lvt l=60n nfin=11
mnat pa ga vss vss nmos_lvt l=60n nfin=3
mtan ibias trim0 ga vss nmos_lvt l=20n nfin=2
mtap ibias trim0b ga vdd pmos_lvt l=20n nfin=2
mtaz ga trim0b vss vss nmos_lvt l=20n nfin=1
mpa pa pa vdd vdd pmos_lvt l=60n nfin=24

mpb nb pa vdd vdd pmos_lvt l=60n nfin=15
mpbt nb gb vdd vdd pmos_lvt l=60n nfin=9
mtbn pa trim1 gb vss nmos_lvt l=20n nfin=2
mtbp pa trim1b gb vdd pmos_lvt l=20n nfin=2
mtbz gb trim1 vdd vdd pmos_lvt l=20n nfin=1
mnb nb nb vss vss nmos_lvt l=60n nfin=12

mnc pc nb vss vss nmos_lvt l=60n nfin=13
mnct pc gc vss vss nmos_lvt l=60n nfin=20
mtcn nb trim2 gc vss nmos_lvt l=20n nfin=2
mtcp nb trim2b gc vdd pmos_lvt l=20n nfin=2
mtcz gc trim2b vss vss nmos_lvt l=20n nfin=1
mpc pc pc vdd vdd pmos_lvt l=60n nfin=17

* pump unit: every code's current scales with this fin count, 2.8 uA at code 0
mpd vbn pc vdd vdd pmos_lvt l=60n nfin=10
mnd vbn vbn vss vss nmos_lvt l=60n nfin=16

* up bias, slaved to the down current by the replica below
mnbase vbp vbn vss vss nmos_lvt l=60n nfin=8
mpdio vbp vbp vdd vdd pmos_lvt l=60n nfin=24
mntail tail vbn vss vss nmos_lvt l=60n nfin=16
mn1 vbp vctrl tail vss nmos_lvt l=40n nfin=32
mn2 vdd nr tail vss nmos_lvt l=40n nfin=32

* replica branch at half current, its midpoint held at vctrl
mprep ru vbp vdd vdd pmos_lvt l=60n nfin=12
mpr1 ru vss nr vdd pmos_lvt l=20n nfin=4
mnr1 ru vdd nr vss nmos_lvt l=20n nfin=4
mnr2 rd vdd nr vss nmos_lvt l=20n nfin=4
mpr2 rd vss nr vdd pmos_lvt l=20n nfin=4
mnrep rd vbn vss vss nmos_lvt l=60n nfin=8
crep nr vss {100f*cscale}

* output sources, weak inversion for headroom at 0.50 V and 0.665 V supply
mpup su vbp vdd vdd pmos_lvt l=60n nfin=24
mndn sd vbn vss vss nmos_lvt l=60n nfin=16

* steering, transmission gates because either device alone is weak at one end of the window
mpu1 su upb po vdd pmos_lvt l=20n nfin=8
mnu1 su up po vss nmos_lvt l=20n nfin=8
mpu2 su up dummy vdd pmos_lvt l=20n nfin=8
mnu2 su upb dummy vss nmos_lvt l=20n nfin=8
mnd1 sd dn po vss nmos_lvt l=20n nfin=8
mpd1 sd dnb po vdd pmos_lvt l=20n nfin=8
mnd2 sd dnb dummy vss nmos_lvt l=20n nfin=8
mpd2 sd dn dummy vdd pmos_lvt l=20n nfin=8

* preset: output cut off, both currents forced to the dummy node
mpo po preset vctrl vdd pmos_lvt l=20n nfin=16
mno po presetb vctrl vss nmos_lvt l=20n nfin=16
mpf1 su presetb dummy vdd pmos_lvt l=20n nfin=8
mnf1 su preset dummy vss nmos_lvt l=20n nfin=8
mpf2 sd presetb dummy vdd pmos_lvt l=20n nfin=8
mnf2 sd preset dummy vss nmos_lvt l=20n nfin=8

* dummy node follower, fed a 10 uA copy of the bias, 40 uA during the calibration hold, when one pump
* current flows into the dummy node all the time
mnq pq ibias vss vss nmos_lvt l=60n nfin=20
mpq pq pq vdd vdd pmos_lvt l=60n nfin=16
mpq2 ampbias pq vdd vdd pmos_lvt l=60n nfin=16
mpq3 ampbias pq qx vdd pmos_lvt l=60n nfin=48
mpqs qx calhb vdd vdd pmos_lvt l=20n nfin=8
xamp vctrl dummy ampbias vdd vss cp_amp
cdummy dummy vss {500f*cscale}

* preset taps, 0.34 0.40 0.46 V at 0.70 V; 5 uA, drawn only during either hold. a lower value would
* waste power, a higher one lets the follower's turn-on kick the tap for 50 ns or more
rt4 vdd t46 {48k*rscale}
rt3 t46 t40 {12k*rscale}
rt2 t40 t34 {12k*rscale}
rt1 t34 tb {68k*rscale}
mtl tb preset vss vss nmos_lvt l=20n nfin=16
mtlc tb calh vss vss nmos_lvt l=20n nfin=16

* tap select, sel1 high gives 0.46 V
mns1 t40 sel0 m1 vss nmos_lvt l=20n nfin=2
mps1 t40 sel0b m1 vdd pmos_lvt l=20n nfin=2
mns2 t34 sel0b m1 vss nmos_lvt l=20n nfin=2
mps2 t34 sel0 m1 vdd pmos_lvt l=20n nfin=2
mns3 t46 sel1 tap vss nmos_lvt l=20n nfin=2
mps3 t46 sel1b tap vdd pmos_lvt l=20n nfin=2
mns4 m1 sel1b tap vss nmos_lvt l=20n nfin=2
mps4 m1 sel1 tap vdd pmos_lvt l=20n nfin=2

* tap follower, on only during preset; about 200 uA so that it and the gates stay under 1 kohm at 125 C
mtb tbt ibias tbs vss nmos_lvt l=60n nfin=400
mtbs tbs preset vss vss nmos_lvt l=20n nfin=48
mtb1 tbm tap tbt vss nmos_lvt l=40n nfin=160
mtb2 vp vp tbt vss nmos_lvt l=40n nfin=160
mtbp1 tbm tbm vdd vdd pmos_lvt l=40n nfin=96
mtbp2 vp tbm vdd vdd pmos_lvt l=40n nfin=96

* tap onto both ends of r1
mpv vp presetb vctrl vdd pmos_lvt l=20n nfin=48
mnv vp preset vctrl vss nmos_lvt l=20n nfin=48
mpm vp presetb vmid vdd pmos_lvt l=20n nfin=48
mnm vp preset vmid vss nmos_lvt l=20n nfin=48

* vp held at the dummy node while preset is low, so no voltage lies across the off tap gates. the
* off mtbp2 leaks up to 0.2 uA onto vp at 125 c, which would otherwise reach the filter through them
mcn vp presetb dummy vss nmos_lvt l=20n nfin=4
mcp vp preset dummy vdd pmos_lvt l=20n nfin=4

* calibration hold: vmid alone at the selected tap, sensed at vmid so that the gate's resistance lies inside
* the loop. c1 is the dominant pole; the amplifier's gain is kept low so that its own pole stays above the
* crossover
mht hsrc ibias vss vss nmos_lvt l=60n nfin=20
mhts htail calh hsrc vss nmos_lvt l=20n nfin=8
mh1 hm vmid htail vss nmos_lvt l=60n nfin=16
mh2 hg tap htail vss nmos_lvt l=60n nfin=16
mhp1 hm hm vdd vdd pmos_lvt l=20n nfin=8
mhp2 hg hm vdd vdd pmos_lvt l=20n nfin=8
mhu hg calh vdd vdd pmos_lvt l=20n nfin=1
mho vh hg vdd vdd pmos_lvt l=20n nfin=16
mhn hsn ibias vss vss nmos_lvt l=60n nfin=80
mhns vh calh hsn vss nmos_lvt l=20n nfin=16
mhgp vh calhb vmid vdd pmos_lvt l=20n nfin=16
mhgn vh calh vmid vss nmos_lvt l=20n nfin=16

* vh held at the dummy node while the hold is off, as vp is
mhcn vh calhb dummy vss nmos_lvt l=20n nfin=4
mhcp vh calh dummy vdd pmos_lvt l=20n nfin=4

cw1 su vss {0.15f*wscale}
cw2 sd vss {0.15f*wscale}
cw3 po vss {0.15f*wscale}
cw4 dummy vss {0.15f*wscale}
cw5 vbp vss {0.15f*wscale}
cw6 vbn vss {0.15f*wscale}
cw7 nr vss {0.15f*wscale}
cw8 tap vss {0.15f*wscale}
cw9 vp vss {0.15f*wscale}
cw10 presetb vss {0.15f*wscale}
cw11 ampbias vss {0.15f*wscale}
cw12 vh vss {0.15f*wscale}
cw13 hg vss {0.15f*wscale}
cw14 calh vss {0.15f*wscale}
.ends

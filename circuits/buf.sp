.subckt buf in clkp clkn clkdiv vdd vss

* input slicer
* rf closes around mi1 alone. Closed over the whole chain it trimmed little
* duty and turned the buffer into a ring oscillator whenever the input stopped.
cc in a {20f*cscale} $ about 20x the slicer gate, so most of the ring swing reaches a
rf a o1 {300k*rscale} $ bias settles in a few ns, corner far below the lowest band
mi1n o1 a vss vss nmos_lvt l=20n nfin=6 $ 6:8 puts the trip point within 8 mV of vdd/2 over corners
mi1p o1 a vdd vdd pmos_lvt l=20n nfin=8 $ 6 fins a side to hold trip mismatch down
mi2n x o1 vss vss nmos_lvt l=20n nfin=6 $ same as mi1
mi2p x o1 vdd vdd pmos_lvt l=20n nfin=8
mdxn vss x vss vss nmos_lvt l=20n nfin=6 $ dummy gate, loads x as mi3p loads o1
mdxp vdd x vdd vdd pmos_lvt l=20n nfin=8

* complementary pair
mi3pn p1 o1 vss vss nmos_lvt l=20n nfin=6 $ 3:4 ratio kept through the chain
mi3pp p1 o1 vdd vdd pmos_lvt l=20n nfin=8
mi3nn n1 x vss vss nmos_lvt l=20n nfin=6
mi3np n1 x vdd vdd pmos_lvt l=20n nfin=8
mx1an n1 p1 vss vss nmos_lvt l=20n nfin=3 $ half of mi3, pulls the late n1 into step with p1
mx1ap n1 p1 vdd vdd pmos_lvt l=20n nfin=4
mx1bn p1 n1 vss vss nmos_lvt l=20n nfin=3
mx1bp p1 n1 vdd vdd pmos_lvt l=20n nfin=4
mi4pn p2 p1 vss vss nmos_lvt l=20n nfin=6 $ drives mi5 and the divider tap at fanout 3
mi4pp p2 p1 vdd vdd pmos_lvt l=20n nfin=8
mi4nn n2 n1 vss vss nmos_lvt l=20n nfin=6
mi4np n2 n1 vdd vdd pmos_lvt l=20n nfin=8
mx2an n2 p2 vss vss nmos_lvt l=20n nfin=3 $ second cross-coupled pair, half strength
mx2ap n2 p2 vdd vdd pmos_lvt l=20n nfin=4
mx2bn p2 n2 vss vss nmos_lvt l=20n nfin=3
mx2bp p2 n2 vdd vdd pmos_lvt l=20n nfin=4

* output drivers
mi5pn clkp p2 vss vss nmos_lvt l=20n nfin=12 $ 11 fF at 6 GHz
mi5pp clkp p2 vdd vdd pmos_lvt l=20n nfin=16
mi5nn clkn n2 vss vss nmos_lvt l=20n nfin=12
mi5np clkn n2 vdd vdd pmos_lvt l=20n nfin=16

* divider tap and its twin on n2
mi5dn clkdiv p2 vss vss nmos_lvt l=20n nfin=6 $ one div2 clock input
mi5dp clkdiv p2 vdd vdd pmos_lvt l=20n nfin=8
mi5en dum n2 vss vss nmos_lvt l=20n nfin=6 $ loads n2 exactly as mi5d loads p2
mi5ep dum n2 vdd vdd pmos_lvt l=20n nfin=8
mdln vss dum vss vss nmos_lvt l=20n nfin=4 $ 8 gate fins, as on the div2 clock
mdlp vdd dum vdd vdd pmos_lvt l=20n nfin=4

cw1 a vss {0.15f*wscale}
cw2 o1 vss {0.15f*wscale}
cw3 x vss {0.15f*wscale}
cw4 p1 vss {0.15f*wscale}
cw5 n1 vss {0.15f*wscale}
cw6 p2 vss {0.15f*wscale}
cw7 n2 vss {0.15f*wscale}
cw8 dum vss {0.15f*wscale}
.ends

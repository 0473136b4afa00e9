.subckt div2 clk q qb vdd vss

* tspc flip-flop, d tied to its own inverted output m
* s2 and m are dynamic and the cell has no dc operating point of its own,
* so start transients with uic. m holds through a 1.7 ns low clock phase at 125 C.
mp1 n1 m vdd vdd pmos_lvt l=20n nfin=2 $ series pair, two fins against the single mn3
mp2 s1 clk n1 vdd pmos_lvt l=20n nfin=2
mn3 s1 m vss vss nmos_lvt l=20n nfin=1 $ unstacked, one fin
mp4 s2 clk vdd vdd pmos_lvt l=20n nfin=2 $ precharges s2 in half a 6 GHz cycle
mn5 s2 s1 n2 vss nmos_lvt l=20n nfin=2 $ series pair
mn6 n2 clk vss vss nmos_lvt l=20n nfin=2
mp7 m s2 vdd vdd pmos_lvt l=20n nfin=2 $ m also drives mp1, mn3 and the q inverter
mn8 m clk n3 vss nmos_lvt l=20n nfin=2 $ series pair
mn9 n3 s2 vss vss nmos_lvt l=20n nfin=2

* output buffers
mqn q m vss vss nmos_lvt l=20n nfin=3 $ 3:4 for equal edges, drives the next div2 clock
mqp q m vdd vdd pmos_lvt l=20n nfin=4
mqbn qb q vss vss nmos_lvt l=20n nfin=3
mqbp qb q vdd vdd pmos_lvt l=20n nfin=4

cw1 s1 vss {0.15f*wscale}
cw2 s2 vss {0.15f*wscale}
cw3 m vss {0.15f*wscale}
cw4 n1 vss {0.15f*wscale}
cw5 n2 vss {0.15f*wscale}
cw6 n3 vss {0.15f*wscale}
.ends

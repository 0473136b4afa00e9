.subckt pfd ref fb hold_ref hold_fb up upb dn dnb vdd vss
xref ref hold_ref rst ua up upb vdd vss pfd_half
xfb fb hold_fb rst da dn dnb vdd vss pfd_half

* reset: and of both sides through a delay longer than the pump switches' turn-on
mra1 rn ua vdd vdd pmos_lvt l=20n nfin=1
mra2 rn da vdd vdd pmos_lvt l=20n nfin=1
mra3 rn ua ra vss nmos_lvt l=20n nfin=2
mra4 ra da vss vss nmos_lvt l=20n nfin=2
mrd1 r1 rn vdd vdd pmos_lvt l=20n nfin=1
mrd2 r1 rn vss vss nmos_lvt l=20n nfin=1
* the rising edge passes an nmos with its gate at vdd, which slows as its threshold rises, as the
* pump's nmos switches do, so the delay follows their turn-on over process and temperature where a
* chain of plain inverters slows at 125 c and the switches do not. two fins, because r1p is slow
* and one fin gave 33 ps for each fF of wire on it
mrp r1 vdd r1p vss nmos_lvt l=20n nfin=2
mrd3 r2 r1p vdd vdd pmos_lvt l=20n nfin=2
mrd4 r2 r1p vss vss nmos_lvt l=20n nfin=2
mrd5 rst r2 vdd vdd pmos_lvt l=20n nfin=2
mrd6 rst r2 vss vss nmos_lvt l=20n nfin=2

cw1 rn vss {0.15f*wscale}
cw2 r1 vss {0.15f*wscale}
cw3 r2 vss {0.15f*wscale}
cw4 rst vss {0.15f*wscale}
cw5 r1p vss {0.15f*wscale}
.ends

.subckt pfd_half in hold rst a out outb vdd vss

* input gate, clk low while hold is asserted
* hold must be released while in is low, because releasing it with in high passes a rising
* edge to the flip-flop
mh1 holdb hold vdd vdd pmos_lvt l=20n nfin=1
mh2 holdb hold vss vss nmos_lvt l=20n nfin=1
mg1 g in vdd vdd pmos_lvt l=20n nfin=2
mg2 g holdb vdd vdd pmos_lvt l=20n nfin=2
mg3 g in n0 vss nmos_lvt l=20n nfin=3
mg4 n0 holdb vss vss nmos_lvt l=20n nfin=3
mg5 clk g vdd vdd pmos_lvt l=20n nfin=3
mg6 clk g vss vss nmos_lvt l=20n nfin=2

* precharge node x, cleared by reset
mp1 n1 clk vdd vdd pmos_lvt l=20n nfin=2
mp2 x rst n1 vdd pmos_lvt l=20n nfin=2
mn1 x rst vss vss nmos_lvt l=20n nfin=2
mxi1 xb x vdd vdd pmos_lvt l=20n nfin=1
mxi2 xb x vss vss nmos_lvt l=20n nfin=1
* keepers hold x and y through a whole slow cycle at 125 C, where leakage would flip them
mxk1 x xb vdd vdd pmos_lvt l=80n nfin=1
mxk2 x xb vss vss nmos_lvt l=80n nfin=1

* y falls on the clock edge while x is high
mp3 y x vdd vdd pmos_lvt l=20n nfin=2
mn3 y clk n2 vss nmos_lvt l=20n nfin=3
mn4 n2 x vss vss nmos_lvt l=20n nfin=3
mai1 a y vdd vdd pmos_lvt l=20n nfin=2
mai2 a y vss vss nmos_lvt l=20n nfin=2
myk1 y a vdd vdd pmos_lvt l=80n nfin=1
myk2 y a vss vss nmos_lvt l=80n nfin=1

* complement through a pass gate that matches the inverter delay
mtg1 y vdd b vss nmos_lvt l=20n nfin=1
mtg2 y vss b vdd pmos_lvt l=20n nfin=1

* b drives copies of the keeper and reset gate inputs on a, so that out and outb switch together.
* the pump's steering gates move charge between vctrl and the dummy node whenever they skew
mlk1 bk b vdd vdd pmos_lvt l=80n nfin=1
mlk2 bk b vss vss nmos_lvt l=80n nfin=1
mlr1 br b vdd vdd pmos_lvt l=20n nfin=1
mlr2 br b vss vss nmos_lvt l=20n nfin=2

* drivers
mo1 out b vdd vdd pmos_lvt l=20n nfin=4
mo2 out b vss vss nmos_lvt l=20n nfin=4
mo3 outb a vdd vdd pmos_lvt l=20n nfin=4
mo4 outb a vss vss nmos_lvt l=20n nfin=4

* weak cross-coupled pair pulls the crossings of out and outb together
mx1 out outb vdd vdd pmos_lvt l=20n nfin=1
mx2 out outb vss vss nmos_lvt l=20n nfin=1
mx3 outb out vdd vdd pmos_lvt l=20n nfin=1
mx4 outb out vss vss nmos_lvt l=20n nfin=1

cw1 x vss {0.15f*wscale}
cw2 y vss {0.15f*wscale}
cw3 a vss {0.15f*wscale}
cw4 b vss {0.15f*wscale}
cw5 n1 vss {0.15f*wscale}
cw6 n2 vss {0.15f*wscale}
cw7 xb vss {0.15f*wscale}
cw8 bk vss {0.15f*wscale}
cw9 br vss {0.15f*wscale}
cw10 holdb vss {0.15f*wscale}
cw11 g vss {0.15f*wscale}
cw12 n0 vss {0.15f*wscale}
cw13 clk vss {0.15f*wscale}
.ends

* pump currents at every code over the control window, the idle leak, and the calibration's settled vctrl
vdd vdd 0 {vdd}

* one dc sweep steps through every state, because each point starts from the last one's solution where a
* fresh operating point takes some 300 newton iterations. points 0 to 47, six a code: up alone, then down
* alone, at 0.30, 0.40 and 0.50 V. points 48 to 50: idle at code 4. points 51 to 74, three a code: the
* calibration hold idle, up alone and down alone
vstate state 0 0
bcal cal 0 v = v(state) > 50.5 ? {vdd} : 0
bhold hold 0 v = v(state) > 50.5 ? 0 : 1
bcode code 0 v = v(state) > 50.5 ? floor((v(state) - 51)/3 + 0.01) : (v(state) > 47.5 ? 4 : floor(v(state)/6 + 0.01))
bstep step 0 v = v(state) > 50.5 ? v(state) - 51 - 3*v(code) : (v(state) > 47.5 ? v(state) - 42 : v(state) - 6*v(code))
bt0 trim0 0 v = {vdd}*(v(code) - 2*floor(v(code)/2 + 0.01))
bt1 trim1 0 v = {vdd}*(floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
bt2 trim2 0 v = {vdd}*floor(v(code)/4 + 0.01)
blevel level 0 v = 0.30 + 0.10*(v(step) - 3*floor(v(step)/3 + 0.01))

* switch inputs. at dc the kit inverters of the other benches would only repeat the rails, and through them
* each state took about 250 newton iterations against 100
bup up 0 v = (v(state) > 50.5 ? abs(v(step) - 1) < 0.5 : v(step) < 2.5) ? {vdd} : 0
bdn dn 0 v = (v(state) > 50.5 ? v(step) > 1.5 : abs(v(step) - 4) < 1.5) ? {vdd} : 0
bupb upb 0 v = {vdd} - v(up)
bdnb dnb 0 v = {vdd} - v(dn)

* preset low, middle tap
vpreset preset 0 0
vs0 sel0 0 {vdd}
vs1 sel1 0 0

xiref ibias iamp ildo vdd vdd 0 iref
nmamp iamp iamp 0 0 nmos_lvt l=40n nfin=4
nmldo ildo ildo 0 0 nmos_lvt l=40n nfin=4

* the reference's core is steered to its running state, and every node gets a 1 Tohm shunt (0.5 pA, far
* below the leak read here). without them some samples at the fast corner fail the first point or a jump
* between codes in the calibration hold in every stepping method
.nodeset v(xiref.vn)=0.25 v(xiref.pb)={vdd-0.31}
.options rshunt=1e12
* 100 newton iterations a sweep point before gmin stepping, a third of the work of 500. the sweep is chaotic
* at code changes: seed 5 at the slow corner stops with 50 and with 150, so the bench runs a stopped sweep
* again at 500
.options itl2=100

xcp up upb dn dnb vctrl vmid ibias trim0 trim1 trim2 preset cal sel0 sel1 vdd 0 cp
xlf vctrl vmid 0 lf

* vctrl held for the currents and the leak, released for the calibration; vmid follows it through r1
vmeter vctrl held 0
shold held level hold 0 release
.model release sw vt=0.5 vh=0.1 ron=1m roff=1e13

.control
set wr_singlescale
set wr_vecnames
dc vstate 0 74 1
let pump = i(vmeter)
let volts = v(vctrl)
wrdata sample.dat pump volts
.endc

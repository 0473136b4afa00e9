* pump current of every code at 0.40 V, up and down apart, the preset taps and the calibration hold
* a 1 tohm shunt on every node, under 1 pa, because the loaded tap's operating point is singular at the fast
* corner at -40 c without it
.options rshunt=1e12
* more newton iterations: with the pump bias rising with temperature, the preset taps' operating points at the
* fast corner and -40 C ran out of the default 100 and failed through gmin and source stepping
.options itl1=1000 itl6=1000
* the reference steered to its running state. with only its core set, the first tap's operating point failed at
* the slow corner at -40 C in every stepping method, with the gate-source branch (vg, vg_d) going to nan
.nodeset v(xiref.vn)=0.25 v(xiref.pb)={vdd-0.31} v(xiref.vg)=0.17 v(xiref.vg_d)=0.4 v(xiref.ctat)={vdd-0.28}
+ v(ibias_cp)=0.27
vsup vdd 0 {vdd}
ven en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vpreset preset 0 0
vcal cal 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0

xiref ibias_cp ibias_amp ibias_ldo en vdd 0 iref
xcp up upb dn dnb vctrl vmid ibias_cp trim0 trim1 trim2 preset cal sel0 sel1 vdd 0 cp
xlf vctrl vmid 0 lf
nload_amp ibias_amp ibias_amp 0 0 nmos_lvt l=40n nfin=2
nload_ldo ibias_ldo ibias_ldo 0 0 nmos_lvt l=40n nfin=2
cw_vctrl vctrl 0 {1f*wscale}
cw_vmid vmid 0 {1f*wscale}
cw_icp ibias_cp 0 {1f*wscale}

* vctrl held at 0.40 V for the currents, released for the taps; itest loads the tap
rforce vctrl held 1m
vhold held 0 0.40
itest vctrl 0 0

.csparam vd={vdd}
.control
foreach code 0 1 2 3 4 5 6 7
  let b0 = vd*($code % 2)
  let b1 = vd*(floor($code/2) % 2)
  let b2 = vd*floor($code/4)
  alter vtrim0 dc = $&b0
  alter vtrim1 dc = $&b1
  alter vtrim2 dc = $&b2

  alter vup dc = $&vd
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $&vd
  op
  let current = i(vhold)
  echo "pump_up_$code = $&current"

  alter vup dc = 0
  alter vupb dc = $&vd
  alter vdn dc = $&vd
  alter vdnb dc = 0
  op
  let current = -i(vhold)
  echo "pump_down_$code = $&current"
end

* taps, pump idle. vctrl stays on the holding source through 1 Mohm, because with it open no operating
* point converged at the slow corner at -40 C; the outer taps move by about 0.04 mV
alter vdn dc = 0
alter vdnb dc = $&vd
alter rforce = 1e6
alter vpreset dc = $&vd
foreach tap 0 1 2
  alter vsel0 dc = 0
  alter vsel1 dc = 0
  if $tap = 1
    alter vsel0 dc = $&vd
  end
  if $tap = 2
    alter vsel1 dc = $&vd
  end
  op
  let volts = v(vctrl)
  echo "tap_$tap = $&volts"
end
alter vsel0 dc = $&vd
alter vsel1 dc = 0
alter itest dc = 10u
op
let volts = v(vctrl)
echo "tap_loaded = $&volts"

* calibration hold, vmid alone at the middle tap, loaded through r1
alter vpreset dc = 0
alter vcal dc = $&vd
alter itest dc = 0
op
let volts = v(vmid)
echo "cal_tap = $&volts"
alter itest dc = 10u
op
let volts = v(vmid)
echo "cal_loaded = $&volts"
.endc

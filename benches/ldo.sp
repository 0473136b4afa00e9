ldo regulator with the ring attached
.param vc=0.40 code=3 amp_in=1m amp_sup=3m amp_side=1m

* control tones sit at 20(4m+1) MHz and supply tones at 20(4m+3) MHz, so second-order
* products of either set fall between the bins of both
.func tone(f, p) {sin(2*pi*f*1e6*time + p)}

* supply {vdd} with its ac source, and the tones and dc step in series
vsup vsrc 0 {vdd} ac 0
bsup vdd vsrc v = 10m*u(time - 65n)*u(75n - time) + amp_sup*u(65n - time)*(tone(60,0.00) + tone(140,0.24)
+ + tone(220,0.97) + tone(300,2.17) + tone(380,3.87) + tone(460,6.04) + tone(540,2.42) + tone(620,5.56)
+ + tone(700,2.90) + tone(780,0.72) + tone(860,5.32) + tone(940,4.11))
ven en 0 {vdd}
vb0 band0 0 {vdd*(code-2*floor(code/2))}
vb1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 band2 0 {vdd*floor(code/4)}

* control input
vin vin_dc 0 pwl(0 {vc} 76n {vc} 77n 0.30 111n 0.30 112n 0.50) ac 1
bin vin vin_dc v = amp_in*u(65n - time)*(tone(20,0.00) + tone(100,0.29) + tone(180,1.14) + tone(260,2.57)
+ + tone(340,4.57) + tone(420,0.86) + tone(500,4.00) + tone(580,1.43) + tone(660,5.71) + tone(820,4.28)
+ + tone(980,3.43))
+ + amp_side*u(time - 77n)*(tone(40,0.00) + tone(120,0.35) + tone(200,1.40) + tone(280,3.14) + tone(360,5.59)
+ + tone(440,2.44) + tone(600,0.00) + tone(760,4.54) + tone(920,3.49))

* bias, regulator and ring (vldo, vbias and vring measure current)
xiref ibias_cp ibias_amp ibias_ldo en vdd 0 iref
vldo vdd vdd_ldo 0
vbias ibias_ldo ibias_in 0
xldo vin vreg en ibias_in vdd_ldo 0 ldo
vring vreg vreg_ring 0
xring vreg_ring band0 band1 band2 ring_out 0 ring

* next stages, with the buffer's input seen through its 10 fF coupling capacitor
nload_cp ibias_cp ibias_cp 0 0 nmos_lvt l=40n nfin=2
nload_amp ibias_amp ibias_amp 0 0 nmos_lvt l=40n nfin=2
cl_ring ring_out 0 2f

* wires between blocks
cw_vin vin 0 {1f*wscale}
cw_vreg vreg 0 {1f*wscale}
cw_ildo ibias_ldo 0 {1f*wscale}
cw_icp ibias_cp 0 {1f*wscale}
cw_iamp ibias_amp 0 {1f*wscale}
cw_ring ring_out 0 {1f*wscale}

* the ring starts from an unbalanced node
.ic v(ring_out)=0

.control

* small signal with the ring held at its dc trip point, printed for reference only, because
* there the ring draws 3 to 50 times less than when running and the replica no longer matches it
op
let ac_dc_error_mv = 1000*(v(vreg) - v(vin))
echo "ac_dc_error_mv = $&ac_dc_error_mv"
ac dec 50 1e6 1e9
let g = db(v(vreg))
let gn = g - g[0]
meas ac ac_bw_hz when gn=-3 fall=1
let ac_bw_mhz = ac_bw_hz/1e6
let ac_peak_db = vecmax(gn)
echo "ac_bw_mhz = $&ac_bw_mhz"
echo "ac_peak_db = $&ac_peak_db"
alter vin ac = 0
alter vsup ac = 1
ac dec 50 1e6 1e9
let p = db(v(vreg))
let ac_psr_db = vecmax(p)
echo "ac_psr_db = $&ac_psr_db"

* ring running, settled by 15 ns, with tones to 65 ns and the supply 10 mV up to 75 ns,
* then the control at 0.30 V (tones 85 to 110 ns) and at 0.50 V (tones 120 to 145 ns)
tran 5p 145n 15n 1p
linearize v(vreg) v(vin) v(vdd) i(vldo) i(vring) i(vbias)
let t = time
let vreg_all = v(vreg)
let vin_all = v(vin)
let vdd_all = v(vdd)

* first window, 15 to 65 ns
let va = vreg_all[0,9999]
let ia = vin_all[0,9999]
let sa = vdd_all[0,9999]
let ta = t[0,9999]
let vreg_a = mean(va)
let dc_error_mv = 1000*(vreg_a - mean(ia))
let iq_ua = 1e6*(mean(i(vldo)[0,9999]) - mean(i(vring)[0,9999]))
let iring_ua = 1e6*mean(i(vring)[0,9999])
let ibias_ua = 1e6*mean(i(vbias)[0,9999])
let va = va - vreg_a
let ia = ia - mean(ia)
let sa = sa - mean(sa)
compose fin values 20 100 180 260 340 420 500 580 660 820 980
compose fsup values 60 140 220 300 380 460 540 620 700 780 860 940
let gin = fin*0
let gsup = fsup*0
let k = 0
while k < length(fin)
  let w = 2*pi*fin[k]*1e6*ta
  let gin[k] = 10*log10((mean(va*cos(w))^2 + mean(va*sin(w))^2)/(mean(ia*cos(w))^2 + mean(ia*sin(w))^2))
  let k = k + 1
end
let k = 0
while k < length(fsup)
  let w = 2*pi*fsup[k]*1e6*ta
  let gsup[k] = 10*log10((mean(va*cos(w))^2 + mean(va*sin(w))^2)/(mean(sa*cos(w))^2 + mean(sa*sin(w))^2))
  let k = k + 1
end
print fin gin
print fsup gsup
* peaking above the 20 MHz gain, and the -3 dB point in log frequency (the top tone if never reached)
let gn = gin - gin[0]
let peak_db = vecmax(gn)
let gain_db = gin[0]
let bw_mhz = fin[length(fin)-1]
let k = length(fin) - 1
while k > 0
  if gn[k] < -3
    if gn[k-1] >= -3
      let bw_mhz = fin[k-1]*exp((gn[k-1] + 3)/(gn[k-1] - gn[k])*ln(fin[k]/fin[k-1]))
    end
  end
  let k = k - 1
end

* dc rejection, 70 to 75 ns against the first window
let psr_dc_db = 20*log10(abs(mean(vreg_all[11000,11999]) - vreg_a)/10m)
let psr_db = vecmax(gsup)
if psr_dc_db > psr_db
  let psr_db = psr_dc_db
end

* control at 0.30 and 0.50 V
compose fside values 40 120 200 280 360 440 600 760 920
let gside = fside*0
let n = 0
while n < 2
  let lo = 14000 + 7000*n
  let vb = vreg_all[lo,lo+4999]
  let ib = vin_all[lo,lo+4999]
  let tb = t[lo,lo+4999]
  let err = 1000*(mean(vb) - mean(ib))
  let vb = vb - mean(vb)
  let ib = ib - mean(ib)
  let k = 0
  while k < length(fside)
    let w = 2*pi*fside[k]*1e6*tb
    let gside[k] = 10*log10((mean(vb*cos(w))^2 + mean(vb*sin(w))^2)/(mean(ib*cos(w))^2 + mean(ib*sin(w))^2))
    let k = k + 1
  end
  print fside gside
  let gn = gside - gside[0]
  let pk = vecmax(gn)
  let g0 = gside[0]
  let bw = fside[length(fside)-1]
  let k = length(fside) - 1
  while k > 0
    if gn[k] < -3
      if gn[k-1] >= -3
        let bw = fside[k-1]*exp((gn[k-1] + 3)/(gn[k-1] - gn[k])*ln(fside[k]/fside[k-1]))
      end
    end
    let k = k - 1
  end
  if n = 0
    echo "dc_error_0p30_mv = $&err"
    echo "gain_0p30_db = $&g0"
    echo "peak_0p30_db = $&pk"
    echo "bw_0p30_mhz = $&bw"
  else
    echo "dc_error_0p50_mv = $&err"
    echo "gain_0p50_db = $&g0"
    echo "peak_0p50_db = $&pk"
    echo "bw_0p50_mhz = $&bw"
  end
  let n = n + 1
end

echo "bw_mhz = $&bw_mhz"
echo "peak_db = $&peak_db"
echo "psr_db = $&psr_db"
echo "psr_dc_db = $&psr_dc_db"
echo "gain_db = $&gain_db"
echo "dc_error_mv = $&dc_error_mv"
echo "iq_ua = $&iq_ua"
echo "iring_ua = $&iring_ua"
echo "ibias_ua = $&ibias_ua"
.endc
.end

ldo regulator with the ring attached
.param vc=0.40 code=3 amp_in=1m amp_sup=3m

* control tones sit at 20(4m+1) MHz and supply tones at 20(4m+3) MHz, so second-order
* products of either set fall between the bins of both
.func tone(f, p) {sin(2*pi*f*1e6*time + p)}

* three segments with the control at 0.40, 0.30 and 0.50 V: each settles for 8 ns, carries
* both sets of tones over a 50 ns window, then holds the supply 10 mV up for 10 ns
.func live(t) {u(65n - t) + u(t - 77n)*u(135n - t) + u(t - 147n)*u(205n - t)}
.func raised(t) {u(t - 65n)*u(75n - t) + u(t - 135n)*u(145n - t) + u(t - 205n)}

* supply {vdd} with its ac source, and the tones and dc steps in series
vsup vsrc 0 {vdd} ac 0
bsup vdd vsrc v = 10m*raised(time) + amp_sup*live(time)*(tone(60,0.00) + tone(140,0.24)
+ + tone(220,0.97) + tone(300,2.17) + tone(380,3.87) + tone(460,6.04) + tone(540,2.42) + tone(620,5.56)
+ + tone(700,2.90) + tone(780,0.72) + tone(860,5.32) + tone(940,4.11))
ven en 0 {vdd}
vb0 band0 0 {vdd*(code-2*floor(code/2))}
vb1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 band2 0 {vdd*floor(code/4)}

* control input
vin vin_dc 0 pwl(0 {vc} 76n {vc} 77n 0.30 146n 0.30 147n 0.50) ac 1
bin vin vin_dc v = amp_in*live(time)*(tone(20,0.00) + tone(100,0.29) + tone(180,1.14) + tone(260,2.57)
+ + tone(340,4.57) + tone(420,0.86) + tone(500,4.00) + tone(580,1.43) + tone(660,5.71) + tone(820,4.28)
+ + tone(980,3.43))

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
.options klu
.ic v(ring_out)=0

.control

* small signal with the ring held at its dc trip point, printed for reference only, because
* there the ring draws 3 to 50 times less than when running and the replica no longer matches it
op
let ac_dc_error_mv = 1000*(v(vreg) - v(vin))
echo "ac_dc_error_mv = $&ac_dc_error_mv"
* up to 10 GHz, because at the fast corner the small-signal bandwidth comes near 1 GHz
ac dec 50 1e6 1e10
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

* ring running, settled by 15 ns, then the three segments; steps of up to 8 ps give the figures of
* 5 ps steps within 0.2 % and 0.1 dB
tran 5p 215n 15n 8p
linearize v(vreg) v(vin) v(vdd) i(vldo) i(vring) i(vbias)
let t = time
let vreg_all = v(vreg)
let vin_all = v(vin)
let vdd_all = v(vdd)
let ildo_all = i(vldo)
let iring_all = i(vring)
compose fin values 20 100 180 260 340 420 500 580 660 820 980
compose fsup values 60 140 220 300 380 460 540 620 700 780 860 940
set points = ( "0p40" "0p30" "0p50" )
let gin = fin*0
let gsup = fsup*0
let bw_mhz = 1e9
let peak_db = -1e9
let psr_db = -1e9

* each tone window starts 70 ns after the last, its raised supply 55 ns after its start.
* a hann window keeps the slow settling after each control step out of the lowest bins, and
* tones two bins apart stay orthogonal under it
let n = 0
while n < 3
  let lo = 14000*n
  let va = vreg_all[lo,lo+9999]
  let ia = vin_all[lo,lo+9999]
  let sa = vdd_all[lo,lo+9999]
  let ta = t[lo,lo+9999]
  let vreg_mean = mean(va)
  let vdd_mean = mean(sa)
  let err = 1000*(vreg_mean - mean(ia))
  let iring = mean(iring_all[lo,lo+9999])
  let iq = mean(ildo_all[lo,lo+9999]) - iring
  let pq = 1e6*iq*vdd_mean
  let iq = 1e6*iq
  let iring = 1e6*iring
  let hw = 0.5 - 0.5*cos(2*pi*(ta - ta[0])/50n)
  let va = (va - vreg_mean)*hw
  let ia = (ia - mean(ia))*hw
  let sa = (sa - vdd_mean)*hw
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
  let pk = vecmax(gn)
  let g0 = gin[0]
  let bw = fin[length(fin)-1]
  let k = length(fin) - 1
  while k > 0
    if gn[k] < -3
      if gn[k-1] >= -3
        let bw = fin[k-1]*exp((gn[k-1] + 3)/(gn[k-1] - gn[k])*ln(fin[k]/fin[k-1]))
      end
    end
    let k = k - 1
  end

* dc rejection from the last 5 ns of the raised supply
  let psr_dc = 20*log10(abs(mean(vreg_all[lo+11000,lo+11999]) - vreg_mean)/10m)
  let psr = vecmax(gsup)
  if psr_dc > psr
    let psr = psr_dc
  end
  if bw < bw_mhz
    let bw_mhz = bw
  end
  if pk > peak_db
    let peak_db = pk
  end
  if psr > psr_db
    let psr_db = psr
  end

  let m = n + 1
  set m = "$&m"
  set point = "$points[$m]"
  echo "bw_{$point}_mhz = $&bw"
  echo "peak_{$point}_db = $&pk"
  echo "psr_{$point}_db = $&psr"
  echo "psr_dc_{$point}_db = $&psr_dc"
  echo "gain_{$point}_db = $&g0"
  echo "dc_error_{$point}_mv = $&err"
  echo "iq_{$point}_ua = $&iq"
  echo "power_{$point}_uw = $&pq"
  echo "iring_{$point}_ua = $&iring"
  let n = n + 1
end

let ibias_ua = 1e6*mean(i(vbias)[0,9999])
echo "bw_mhz = $&bw_mhz"
echo "peak_db = $&peak_db"
echo "psr_db = $&psr_db"
echo "ibias_ua = $&ibias_ua"
.endc
.end

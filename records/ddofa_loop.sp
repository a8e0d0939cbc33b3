* ddofa loop gain in the voltage-to-current connection
.include circuits/ddofa.sp
.include circuits/bias.sp

* one triode of the pair's size, without its bypass
.subckt triode a b g pwell vdd vss
xm a g b pwell sky130_fd_pr__nfet_01v8_lvt w=14 l=1 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
.ends triode

vdd vdd 0 {vdd}
ven en 0 {vdd}

* bench reference, 10 uA from its own rail
vrib rib 0 {vdd}
iref ribd 0 10u
xribd ribd ribd rib rib sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xribo ib ribd rib rib sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xbias ib en vcm nbias ncas pbias pcas pgm vdd 0 bias

* amplifier under test
vinp inp 0 0.6
vinn inn 0 0.6
rinp inp ap 1k
rinn inn an 1k
xdut ap an bp bn xp xn yp yn zp zn sp sn xp xn out out vcm nbias ncas pbias pcas pgm vdd 0 ddofa

* loop breaks at the gates of b and of the common-mode sense
vbp bp xp dc 0 ac 0.5
vbn bn xn dc 0 ac 0.5 180
vsp sp zp dc 0 ac 0
vsn sn zn dc 0 ac 0

* rf to an ac ground, y into the same node, z on the integrating capacitor
vout out 0 0.6
vrg rg 0 1.38
xrfp xp out rg vcm vdd 0 triode
xrfn xn out rg vcm vdd 0 triode
cxp xp 0 0.3p
cxn xn 0 0.3p
vyp yp out 0
vyn yn out 0
czp zp 0 28p
czn zn 0 28p
* stands in for the filter's hold on the differential level of node a
rzd zp zn 10k

* copy held at 120 uA a branch, the low side at 0.5 v
vsatvdd satvdd 0 {vdd}
vsatap satap 0 0.7
vsatan satan 0 0.5
vsatop satop 0 0.508
vsaton saton 0 0.692
rsatp satxp satop 1.6k
rsatn satxn saton 1.6k
rsatyp satyp satop 1.6k
rsatyn satyn saton 1.6k
rsatz satzp satzn 1.667k
xsat satap satan satxp satxn satxp satxn satyp satyn satzp satzn satzp satzn satxp satxn satop saton vcm nbias ncas pbias pcas pgm satvdd 0 ddofa

* resistor calibration device
vta ta 0 0.61
vtb tb 0 0.6
vtg tg 0 1.38
xrcal ta tb tg vcm vdd 0 triode

.control
set units = degrees

* operating point and output headroom
op
let idd_ma = -i(vdd)*1e3
let vcm_v = v(vcm)
let zcm_offset_mv = ((v(zp) + v(zn))/2 - v(vcm))*1e3
let zcm_err_mv = abs(zcm_offset_mv)
let xcm_offset_mv = ((v(xp) + v(xn))/2 - v(out))*1e3
let isat_ua = (v(saton) - v(satxn))/1.6k*1e6
let sat_margin_mv = 1e3
foreach o xp xn yp yn zp zn
  let m = @m.xsat.xsink{$o}.msky130_fd_pr__nfet_01v8[vds] - @m.xsat.xsink{$o}.msky130_fd_pr__nfet_01v8[vdsat]
  if m*1e3 < sat_margin_mv
    let sat_margin_mv = m*1e3
  end
  let m = @m.xsat.xncas{$o}.msky130_fd_pr__nfet_01v8[vds] - @m.xsat.xncas{$o}.msky130_fd_pr__nfet_01v8[vdsat]
  if m*1e3 < sat_margin_mv
    let sat_margin_mv = m*1e3
  end
  let m = @m.xsat.xtop{$o}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xsat.xtop{$o}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  if m*1e3 < sat_margin_mv
    let sat_margin_mv = m*1e3
  end
  let m = @m.xsat.xpcas{$o}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xsat.xpcas{$o}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  if m*1e3 < sat_margin_mv
    let sat_margin_mv = m*1e3
  end
end
echo "idd_ma = $&idd_ma"
echo "vcm_v = $&vcm_v"
echo "zcm_offset_mv = $&zcm_offset_mv"
echo "zcm_err_mv = $&zcm_err_mv"
echo "xcm_offset_mv = $&xcm_offset_mv"
echo "isat_ua = $&isat_ua"
echo "sat_margin_mv = $&sat_margin_mv"

* triode gate for each rf, small signal with both ends near 0.6 v
dc vtg 0.9 1.8 0.005
let r = 0.01/abs(i(vta))
meas dc vg1330 find v(tg) when r=1330
meas dc vg1600 find v(tg) when r=1600
meas dc vg2000 find v(tg) when r=2000

* differential loop, broken at b
set pmmin = 1000
set ugflo = 1e6
set ugfhi = 0
set gainmin = 1000
foreach rf 1330 1600 2000
  alter @vrg[dc] = dc1.vg{$rf}
  ac dec 20 100 2g
  let t = -(v(xp) - v(xn))/(v(bp) - v(bn))
  let tdb = db(t)
  let tph = cph(t)
  meas ac ugf when tdb=0
  meas ac ph find tph when tdb=0
  meas ac gdc find tdb at=100
  let pm = 180 + ph
  let ugf_mhz = ugf/1e6
  echo "pm_diff_deg_r$rf = $&pm"
  echo "ugf_diff_mhz_r$rf = $&ugf_mhz"
  echo "gain_diff_db_r$rf = $&gdc"
  if pm < $pmmin
    set pmmin = "$&pm"
  end
  if ugf_mhz < $ugflo
    set ugflo = "$&ugf_mhz"
  end
  if ugf_mhz > $ugfhi
    set ugfhi = "$&ugf_mhz"
  end
  if gdc < $gainmin
    set gainmin = "$&gdc"
  end
end
echo "pm_diff_deg = $pmmin"
echo "ugf_diff_min_mhz = $ugflo"
echo "ugf_diff_max_mhz = $ugfhi"
echo "gain_diff_db = $gainmin"

* common-mode loop, broken at the sense inputs
set pmcm = 1000
alter @vrg[dc] = dc1.vg1600
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @vsp[acmag] = 1
alter @vsn[acmag] = 1
foreach cz 28 43
  alter @czp[capacitance] = {$cz}p
  alter @czn[capacitance] = {$cz}p
  ac dec 20 100 2g
  let t = -(v(zp) + v(zn))/(v(sp) + v(sn))
  let tdb = db(t)
  let tph = cph(t)
  meas ac ugf when tdb=0
  meas ac ph find tph when tdb=0
  meas ac gdc find tdb at=100
  let pm = 180 + ph
  let ugf_mhz = ugf/1e6
  echo "pm_cm_deg_c$cz = $&pm"
  echo "ugf_cm_mhz_c$cz = $&ugf_mhz"
  echo "gain_cm_db_c$cz = $&gdc"
  if pm < $pmcm
    set pmcm = "$&pm"
  end
end
echo "pm_cm_deg = $pmcm"
.endc

* bias_wake: bias lines and vcm from enable, with both amplifiers as load
.include circuits/ddofa.sp
.include circuits/bias.sp

* supplies, the bias block on its own so that its share of the current shows
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* bench reference, 10 uA from its own rail
vrib rib 0 {vdd}
iref ribd 0 10u
xribd ribd ribd rib rib sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xribo ib ribd rib rib sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable at 100 ns through the driver's resistance
* vhigh holds en high for the operating point of the enabled state
ven enx 0 pwl(0 0 100n 0 100.2n {vdd})
vhigh enh enx 0
ren enh en 100

xbias ib en vcm nbias ncas pbias pcas pgm vddb 0 bias

* two amplifiers, each with port b on its own x, input and far ends held at 0.6 v
vin in 0 0.6
vout out 0 0.6
xamp1 in in x1p x1n x1p x1n y1p y1n z1p z1n z1p z1n x1p x1n out out vcm nbias ncas pbias pcas pgm vdd 0 ddofa
xamp2 in in x2p x2n x2p x2n y2p y2n z2p z2n z2p z2n x2p x2n out out vcm nbias ncas pbias pcas pgm vdd 0 ddofa
rx1p x1p out 1.6k
rx1n x1n out 1.6k
ry1p y1p out 1.6k
ry1n y1n out 1.6k
rz1p z1p out 1.6k
rz1n z1n out 1.6k
rx2p x2p out 1.6k
rx2n x2n out 1.6k
ry2p y2p out 1.6k
ry2n y2n out 1.6k
rz2p z2p out 1.6k
rz2n z2n out 1.6k

* wire load on vcm, as in the core
cwvcm vcm 0 50f
.csparam vsup={vdd}

.control
set num_threads=1

* final values, enabled
alter vhigh dc = $&vsup
op
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
set final_vcm = "$&v(vcm)"
set final_nbias = "$&v(nbias)"
set final_ncas = "$&v(ncas)"
let vsg = vsup - v(pbias)
set final_pbias = "$&vsg"
let vsg = vsup - v(pcas)
set final_pcas = "$&vsg"
let vsg = vsup - v(pgm)
set final_pgm = "$&vsg"

* wake from the disabled state
alter vhigh dc = 0
save v(vcm) v(nbias) v(ncas) v(pbias) v(pcas) v(pgm) v(en) i(vdd) i(vddb)
tran 0.1n 1.5u
meas tran ten when v(en)=$&vsup/2 rise=1

* disabled current, the amplifiers' part leaks into the held outputs
meas tran iamp_off avg i(vdd) from=20n to=95n
meas tran ibias_off avg i(vddb) from=20n to=95n
let idd_off_ua = -(iamp_off + ibias_off)*1e6
let idd_off_bias_ua = -ibias_off*1e6
echo "idd_off_ua = $&idd_off_ua"
echo "idd_off_bias_ua = $&idd_off_bias_ua"

* last time outside the band, 1% of each line from its own rail
let err_vcm = abs(v(vcm) - $final_vcm) - 3m
let err_nbias = abs(v(nbias) - $final_nbias) - 0.01*$final_nbias
let err_ncas = abs(v(ncas) - $final_ncas) - 0.01*$final_ncas
let err_pbias = abs(vsup - v(pbias) - $final_pbias) - 0.01*$final_pbias
let err_pcas = abs(vsup - v(pcas) - $final_pcas) - 0.01*$final_pcas
let err_pgm = abs(vsup - v(pgm) - $final_pgm) - 0.01*$final_pgm
foreach line vcm nbias ncas pbias pcas pgm
  meas tran tin_{$line} when err_{$line}=0 fall=last
  let t_ns = (tin_{$line} - ten)*1e9
  let end_err = err_{$line}[length(err_{$line}) - 1]
  if end_err > 0
    let t_ns = 1e4
  end
  echo "t_settle_{$line}_ns = $&t_ns"
end
.endc
.end

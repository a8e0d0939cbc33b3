* offset: untrimmed differential output offset, one mismatch sample a run
.include circuits/wasp_core.sp
.include benches/radio.sp

vdd vdd 0 {vdd}
vss vss 0 0
vbr vbr 0 {vdd}
vsp sp 0 0.6
vsn sn 0 0.6
xradio sp sn vinp vinn voutp voutn ib vbr radio
* vc held at 1.38 v, above the 6 mhz setting at tt (1.306 v). the output devices' current
* errors reach the output through rf, which grows as vc falls, so the offset at the 5 mhz
* setting is larger than this bench's
vvc vc 0 1.38
ven en 0 {vdd}
vhold hold 0 0
xdut vinp vinn voutp voutn vc en hold ib vdd vss wasp_core

* the loops hold these nodes at the input's common mode at every corner, so newton starts
* there; without it source stepping failed on 9 of 30 samples at ss_cold
.nodeset v(xdut.x1p)=0.6 v(xdut.x1n)=0.6 v(xdut.nap)=0.6 v(xdut.nan)=0.6 v(xdut.x2p)=0.6
+ v(xdut.x2n)=0.6 v(voutp)=0.6 v(voutn)=0.6 v(xdut.vcm)=0.6

* gmin stepping here, against the configuration's gminsteps=0, because the mismatch samples
* that source stepping can't solve are solved by true gmin stepping
.option gminsteps=1

.control
* the transient fallback's own 10 us leaves the compensation nodes up to 0.8 mV off at
* the output, so it runs 100 us where it is still needed
optran 1 1 1 100n 100u 0
op
let vos = 1000 * (v(voutp) - v(voutn))
echo "vos_out_mv = $&vos"
.endc
.end

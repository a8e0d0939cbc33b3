* offset: untrimmed differential output offset, one mismatch sample a run
.include circuits/wasp_core.sp
.include benches/radio.sp

vdd vdd 0 {vdd}
vss vss 0 0
vbr vbr 0 {vdd}
vsp sp 0 0.6
vsn sn 0 0.6
xradio sp sn vinp vinn voutp voutn ib vbr radio
* vc near the 5 mhz setting at tt; the offset barely depends on it
vvc vc 0 1.38
ven en 0 {vdd}
vhold hold 0 0
xdut vinp vinn voutp voutn vc en hold ib vdd vss wasp_core

.control
op
let vos = 1000 * (v(voutp) - v(voutn))
echo "vos_out_mv = $&vos"
.endc
.end

* power: supply current of the macro disabled with the clock running, then active
.include circuits/wasp_core.sp
.include circuits/wasp_top.sp
.include benches/radio.sp

vdd vdd 0 {vdd}
vss vss 0 0
vbr vbr 0 {vdd}
vsp sp 0 0.6
vsn sn 0 0.6
xradio sp sn vinp vinn voutp voutn ib vbr radio
vvc vc 0 1.38

* disabled for 1 us with the 50 mhz clock running, then enabled
ven enx 0 pwl(0 0 1u 0 1.0002u {vdd})
ren enx en 100
vclk clkx 0 pulse(0 {vdd} 5n 0.2n 0.2n 9.8n 20n)
rclk clkx clk 100
xdut vinp vinn voutp voutn vc en clk ib ready vdd vss wasp_top

.control
save i(vdd) v(ready)
* 1 ns largest step: the clock's edges are breakpoints, and a 0.1 ns step moved the figures
* by 0.2% at ff_hot (schematic)
tran 1n 2.2u
meas tran idd_off avg i(vdd) from=0.4u to=0.98u
meas tran idd_on avg i(vdd) from=2.0u to=2.2u
let idd_off_ua = -1e6 * idd_off
let idd_on_ma = -1e3 * idd_on
echo "idd_off_ua = $&idd_off_ua"
echo "idd_on_ma = $&idd_on_ma"
.endc
.end

wasp_seq wake-up and disable timing at tt, 1.80 V, 27 C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/seq/wasp_seq.spice

.param supply=1.80
.csparam vsupply={supply}
.temp 27

vdd vdd 0 {supply}
vss vss 0 0

* 50 mhz clock, running through the disabled window
vclk clk_drive 0 pulse(0 {supply} 5n 0.2n 0.2n 9.8n 20n)
rclk clk_drive clk 100

* en low from the start so the operating point is the cleared state
ven en_drive 0 pwl(0 0 200n 0 200.2n {supply} 1200n {supply} 1200.2n 0)
ren en_drive en 100

xseq clk en hold ready vdd vss wasp_seq

* gate loads of the hold switches and the ready pin
chold hold vss 100f
cready ready vss 20f

.control
set num_threads=1
save v(clk) v(en) v(hold) v(ready) i(vdd)
tran 50p 1300n

let half = vsupply/2
meas tran idd_off avg i(vdd) from=100n to=200n
meas tran hold_delay trig v(en) val=$&half rise=1 targ v(hold) val=$&half fall=1
meas tran ready_delay trig v(en) val=$&half rise=1 targ v(ready) val=$&half rise=1
meas tran ready_fall_delay trig v(en) val=$&half fall=1 targ v(ready) val=$&half fall=1
meas tran hold_rise_delay trig v(en) val=$&half fall=1 targ v(hold) val=$&half rise=1
meas tran ready_off_max max v(ready) from=0 to=200n

let idd_off_ua = -idd_off*1e6
let t_hold_ns = hold_delay*1e9
let t_ready_ns = ready_delay*1e9
let t_ready_fall_ns = ready_fall_delay*1e9
let t_hold_rise_ns = hold_rise_delay*1e9
print idd_off_ua t_hold_ns t_ready_ns t_ready_fall_ns t_hold_rise_ns ready_off_max
.endc

.end

* input quad operating point at ss_cold, lvt against the standard pfet
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40

* one device of the quad as drawn in ddofa, well on its source, drain at the folding node
vgate gate 0 0.6
ilvt 0 slvt 25u
xlvt dlvt gate slvt slvt sky130_fd_pr__pfet_01v8_lvt w=60 l=0.75 nf=5 ad=10.44 as=10.44 pd=73.74 ps=73.74
vdlvt dlvt 0 0.35

* the standard device at the same size
istd 0 sstd 25u
xstd dstd gate sstd sstd sky130_fd_pr__pfet_01v8 w=60 l=0.75 nf=5 ad=10.44 as=10.44 pd=73.74 ps=73.74
vdstd dstd 0 0.35

.control
op
let vsg_lvt_v = v(slvt) - v(gate)
let vsg_std_v = v(sstd) - v(gate)
let tail_room_lvt_v = 1.62 - v(slvt)
let tail_room_std_v = 1.62 - v(sstd)
echo "vsg_lvt_v = $&vsg_lvt_v"
echo "vsg_std_v = $&vsg_std_v"
echo "tail_room_lvt_v = $&tail_room_lvt_v"
echo "tail_room_std_v = $&tail_room_std_v"
.endc
.end

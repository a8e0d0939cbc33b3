yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/seq
file mkdir $out

read_liberty -lib $liberty
read_slang rtl/wasp_seq.sv
hierarchy -check -top wasp_seq
synth -top wasp_seq -flatten

# power-gating cells are avoided, and the clock gate needs more drive than and2_0
set avoid {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__and2_0}
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert

# clk reaches one and2 with en, and its output clocks every flop and nothing else
select -set clock_gate w:clk %co c:* %i
select -assert-count 1 @clock_gate
select -assert-count 1 @clock_gate t:sky130_fd_sc_hd__and2_* %i
select -assert-count 1 @clock_gate w:en %co c:* %i %i
select -assert-none @clock_gate %co w:* %i %co c:* %i t:sky130_fd_sc_hd__df* %d
select -assert-count 1 t:sky130_fd_sc_hd__df* {%ci:+[CLK]} w:* %i
select -clear

yosys rename -enumerate -pattern n% w:*
yosys rename -enumerate -pattern u% c:*
stat -liberty $liberty
write_json $out/wasp_seq.json
write_verilog -noattr $out/wasp_seq.v

* the macro: analog core and wake-up sequencer
.subckt wasp_top vinp vinn voutp voutn vc en clk ib ready vdd vss
xcore vinp vinn voutp voutn vc en hold ib vdd vss wasp_core
xseq clk en hold ready vdd vss wasp_seq
* estimated wire load
cwhold hold vss 30f
.ends wasp_top

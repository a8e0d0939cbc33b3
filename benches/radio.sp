* the receiver around the macro: mixer source, adc driver load, bias reference
.subckt radio sp sn vinp vinn voutp voutn ib vbr

* 10 ua reference from the bench's own rail through a pmos mirror
iref ibd 0 10u
xmr1 ibd ibd vbr vbr sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 ib ibd vbr vbr sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mixer, 1 kohm per side, noiseless so that only the filter is referred to the input
rsp sp vinp 1k noisy=0
rsn sn vinn 1k noisy=0

* adc driver
clp voutp 0 1p
cln voutn 0 1p
.ends radio

# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl

set leaf bias
set output build/layout/bias.gds

set ports {ib en vcm nbias ncas pbias pcas pgm vdd vss}

# devices, one line per netlist instance
# w is the total width; a device is drawn as units equal pieces of nf / units fingers each
# dummies have every terminal on their own rail, and LVS drops them as shorted
set devices {
    xinvp    pfet_01v8     1    0.15 1  enb   en    vdd   vdd  1
    xinvn    nfet_01v8     0.5  0.15 1  enb   en    vss   vss  1
    xibsw    nfet_01v8_lvt 8    0.15 2  ib    en    nref  vss  2
    xnref    nfet_01v8     2    1    1  nref  nref  vss   vss  1
    xnrpd    nfet_01v8     1    0.15 1  nref  enb   vss   vss  1
    xprsrc   nfet_01v8     8    1    4  pref  nref  vss   vss  1
    xpref    pfet_01v8_lvt 16   2    4  pref  pref  vdd   vdd  1
    xprpu    pfet_01v8     1    0.15 1  pref  en    vdd   vdd  1
    xnbsrc   pfet_01v8_lvt 64   1    16 nbsw  pgm   vdd   vdd  1
    xnbsw    nfet_01v8_lvt 8    0.15 2  nbsw  en    nbias vss  2
    xnbias   nfet_01v8     32   2    8  nbias nbias vss   vss  1
    xnbpd    nfet_01v8     1    0.15 1  nbias enb   vss   vss  1
    xpbsrc   nfet_01v8     16   1    8  pbias nref  vss   vss  1
    xpbias   pfet_01v8_lvt 64   1    16 pbias pbias vdd   vdd  1
    xpbpu    pfet_01v8     1    0.15 1  pbias en    vdd   vdd  1
    xpcsrc   nfet_01v8     8    1    4  pcas  nref  vss   vss  1
    xpcas    pfet_01v8_lvt 4    1.45 4  pcas  pcas  vdd   vdd  1
    xpcpu    pfet_01v8     1    0.15 1  pcas  en    vdd   vdd  1
    xncsrc   pfet_01v8_lvt 32   2    8  ncas  pref  vdd   vdd  1
    xncas    nfet_01v8     8    3.8  8  ncas  ncas  vss   vss  1
    xncpd    nfet_01v8     1    0.15 1  ncas  enb   vss   vss  1
    xvsrc    pfet_01v8_lvt 22.8 2    5  vref  pref  vdd   vdd  1
    xvdiode  nfet_01v8_lvt 8    2    2  vref  vref  vss   vss  1
    xrsrc    pfet_01v8_lvt 16   4    4  rtop  pref  vdd   vdd  1
    xrdiode  nfet_01v8_lvt 8    1    2  rbot  rbot  vss   vss  1
    xisrc    pfet_01v8_lvt 16   4    4  ctl   pref  vdd   vdd  1
    xrpa     pfet_01v8_lvt 180  2.25 12 rd    rbot  rs    rs   2
    xrpb     pfet_01v8_lvt 180  2.25 12 ctl   rtop  rs    rs   2
    xrtail   pfet_01v8_lvt 56   1    14 rtsw  pgm   vdd   vdd  1
    xrtsw    pfet_01v8_lvt 16   0.35 4  rtsw  enb   rs    vdd  1
    xrmd     nfet_01v8_lvt 16   2    4  rd    rd    vss   vss  1
    xrmo     nfet_01v8_lvt 16   2    4  ctl   rd    vss   vss  1
    xsvpd    nfet_01v8     1    0.15 1  ctl   enb   vss   vss  1
    xsvdrv   nfet_01v8_lvt 18   1    4  pgm   ctl   vss   vss  1
    xpgm     pfet_01v8_lvt 64   1    16 pgm   pgm   vdd   vdd  1
    xpgpu    pfet_01v8     1    0.15 1  pgm   en    vdd   vdd  1
    dreplica pfet_01v8_lvt 30   2.25 2  vdd   vdd   vdd   vdd  2
}

# poly resistors, drawn upright with the first end at the top, body on the guard ring
set resistors {
    xvrt     res_high_po   0.35 10   vref  vcm   vss
    xvr1     res_high_po   0.35 10   vcm   vr1   vss
    xvr2     res_high_po   0.35 10   vr1   vr2   vss
    xvr3     res_high_po   0.35 10   vr2   vr3   vss
    xvr4     res_high_po   0.35 10   vr3   vss   vss
    xrref    res_high_po   1    6.2  rtop  rbot  vss
    drefa    res_high_po   1    6.2  vss   vss   vss
    drefb    res_high_po   1    6.2  vss   vss   vss
}

# capacitors, top plate first, each an nx by ny array of the same total area
set capacitors {
    xscap    ctl  vss  26   26   1 1
    xvcap    vcm  vss  27   27   1 1
    xcdec    ncas vss  15.8 15.8 1 1
}

# placement rows, top to bottom, one entry per drawn piece
# the replica row is one common-centroid line: each device of the pair has a piece either side of
# rref, so the pair and the resistor share one centroid, and a dummy closes each end
# every mirror's diode stands among its outputs, and the pull-ups and pull-downs close the rows of their lines
set rows {
    pref     {xncsrc xrsrc xpref xisrc xvsrc}
    pgm      {xnbsrc xpgm xrtail xrtsw}
    pbias    {xpbias xpcas xinvp xprpu xpbpu xpcpu xpgpu}
    replica  {dreplica xrpa xrpb drefa xrref drefb xrpb xrpa dreplica}
    servo    {xrmo xrmd xsvdrv xrdiode xsvpd}
    nref     {xpbsrc xprsrc xnref xpcsrc xibsw xibsw xinvn xnrpd xnbsw xnbsw xnbpd xncpd}
    lines    {xnbias xncas xvdiode xvrt xvr1 xvr2 xvr3 xvr4}
}

# the replica's drains and gates run beside their own pair
set strap_order {rbot rtop rd ctl rs}

# plan, in um
set strap_pitch 0.6
set strap_width 0.4
set track_width 0.4
set track_pitch 1.8
set quiet_nets {ctl rd rs rtop rbot}
set quiet_space 0.4
set power_width 1.2
set piece_gap(p) 1.3
set piece_gap(n) 0.5
set piece_gap(r) 0.5
set channel_margin 0.5
set row_gap 0.6
set well_space 1.4

source layout/lib/rows.tcl

# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ddofa.tcl

set leaf ddofa
set output build/layout/ddofa.gds

set ports {ap an bp bn xp xn yp yn zp zn sp sn xsp xsn fsp fsn vcm nbias ncas pbias pcas pgm vdd vss}

# devices, one line per netlist instance
# w is the total width; a device is drawn as units equal pieces of nf / units fingers each
# dummies have every terminal on vdd, and LVS drops them as shorted
set devices {
    xqap     pfet_01v8_lvt 60   0.75 4  f1   ap    sa   sa   2
    xqbp     pfet_01v8_lvt 60   0.75 4  f2   bp    sa   sa   2
    xqan     pfet_01v8_lvt 60   0.75 4  f2   an    sb   sb   2
    xqbn     pfet_01v8_lvt 60   0.75 4  f1   bn    sb   sb   2
    xtaila   pfet_01v8_lvt 56   1    14 sa   pgm   vdd  vdd  1
    xtailb   pfet_01v8_lvt 56   1    14 sb   pgm   vdd  vdd  1
    xfsink1  nfet_01v8     44   2    11 f1   nbias vss  vss  1
    xfsink2  nfet_01v8     44   2    11 f2   nbias vss  vss  1
    xfncas1  nfet_01v8     10   0.5  2  fd   ncas  f1   vss  1
    xfncas2  nfet_01v8     10   0.5  2  g    ncas  f2   vss  1
    xfpcas1  pfet_01v8_lvt 10   0.5  2  fd   pcas  fe1  vdd  1
    xfpcas2  pfet_01v8_lvt 10   0.5  2  g    pcas  fe2  vdd  1
    xfmir1   pfet_01v8_lvt 8    0.5  2  fe1  fd    vdd  vdd  1
    xfmir2   pfet_01v8_lvt 8    0.5  2  fe2  fd    vdd  vdd  1
    xotail   pfet_01v8_lvt 120  1    30 so   pgm   vdd  vdd  1
    xop      pfet_01v8_lvt 30   0.5  3  dp   g     so   so   1
    xon      pfet_01v8_lvt 30   0.5  3  dn   vcm   so   so   1
    xdcasp   nfet_01v8     15   0.5  1  dp   ncas  dpl  vss  1
    xdcasn   nfet_01v8     15   0.5  1  dn   ncas  dnl  vss  1
    xdp      nfet_01v8     8    0.5  2  dpl  dp    vss  vss  1
    xdn      nfet_01v8     8    0.5  2  dnl  dn    vss  vss  1
    xtopxp   pfet_01v8_lvt 28.6 0.5  3  txp  pcm   vdd  vdd  3
    xpcasxp  pfet_01v8_lvt 30   0.5  3  xp   pcas  txp  vdd  3
    xncasxp  nfet_01v8     30   0.5  3  xp   ncas  bxp  vss  3
    xsinkxp  nfet_01v8     16   0.5  4  bxp  dp    vss  vss  4
    xtopxn   pfet_01v8_lvt 28.6 0.5  3  txn  pcm   vdd  vdd  3
    xpcasxn  pfet_01v8_lvt 30   0.5  3  xn   pcas  txn  vdd  3
    xncasxn  nfet_01v8     30   0.5  3  xn   ncas  bxn  vss  3
    xsinkxn  nfet_01v8     16   0.5  4  bxn  dn    vss  vss  4
    xtopyp   pfet_01v8_lvt 28.6 0.5  3  typ  pcm   vdd  vdd  3
    xpcasyp  pfet_01v8_lvt 30   0.5  3  yp   pcas  typ  vdd  3
    xncasyp  nfet_01v8     30   0.5  3  yp   ncas  byp  vss  3
    xsinkyp  nfet_01v8     16   0.5  4  byp  dp    vss  vss  4
    xtopyn   pfet_01v8_lvt 28.6 0.5  3  tyn  pcm   vdd  vdd  3
    xpcasyn  pfet_01v8_lvt 30   0.5  3  yn   pcas  tyn  vdd  3
    xncasyn  nfet_01v8     30   0.5  3  yn   ncas  byn  vss  3
    xsinkyn  nfet_01v8     16   0.5  4  byn  dn    vss  vss  4
    xtopzp   pfet_01v8_lvt 39   0.5  3  tzp  pcm   vdd  vdd  3
    xpcaszp  pfet_01v8_lvt 30   0.5  3  zp   pcas  tzp  vdd  3
    xncaszp  nfet_01v8     30   0.5  3  zp   ncas  bzp  vss  3
    xsinkzp  nfet_01v8     16   0.5  4  bzp  dp    vss  vss  4
    xtopzn   pfet_01v8_lvt 39   0.5  3  tzn  pcm   vdd  vdd  3
    xpcaszn  pfet_01v8_lvt 30   0.5  3  zn   pcas  tzn  vdd  3
    xncaszn  nfet_01v8     30   0.5  3  zn   ncas  bzn  vss  3
    xsinkzn  nfet_01v8     16   0.5  4  bzn  dn    vss  vss  4
    xctaila  pfet_01v8_lvt 16   1    4  ca   pgm   vdd  vdd  1
    xctailb  pfet_01v8_lvt 16   1    4  cb   pgm   vdd  vdd  1
    xcsp     pfet_01v8_lvt 4    0.5  1  cs   sp    ca   ca   1
    xcvp     pfet_01v8_lvt 4    0.5  1  cv   vcm   ca   ca   1
    xcsn     pfet_01v8_lvt 4    0.5  1  cs   sn    cb   cb   1
    xcvn     pfet_01v8_lvt 4    0.5  1  cv   vcm   cb   cb   1
    xcdiode  nfet_01v8     8    1    2  cs   cs    vss  vss  1
    xcmir    nfet_01v8     20   1    5  pcm  cs    vss  vss  1
    xcdummy  nfet_01v8     8    1    2  cv   cv    vss  vss  1
    xpdcas   pfet_01v8_lvt 10   0.5  1  pcm  pcas  pcml vdd  1
    xpdiode  pfet_01v8_lvt 13   0.5  1  pcml pcm   vdd  vdd  1
    xmta     pfet_01v8_lvt 20   1    5  ma   pbias vdd  vdd  1
    xmtb     pfet_01v8_lvt 20   1    5  mb   pbias vdd  vdd  1
    xmxp     pfet_01v8_lvt 30   1    4  ex   xsp   ma   ma   2
    xmfp     pfet_01v8_lvt 30   1    4  vi   fsp   ma   ma   2
    xmxn     pfet_01v8_lvt 30   1    4  ex   xsn   mb   mb   2
    xmfn     pfet_01v8_lvt 30   1    4  vi   fsn   mb   mb   2
    xmex     nfet_01v8_lvt 4    1    1  ex   ex    vss  vss  1
    xmem     nfet_01v8_lvt 4    1    1  vi   ex    vss  vss  1
    xst      pfet_01v8_lvt 128  1    32 st   pgm   vdd  vdd  1
    xsxp     pfet_01v8_lvt 4    0.5  2  bxp  vi    st   vdd  2
    xsxn     pfet_01v8_lvt 4    0.5  2  bxn  vi    st   vdd  2
    xsyp     pfet_01v8_lvt 4    0.5  2  byp  vcm   st   vdd  2
    xsyn     pfet_01v8_lvt 4    0.5  2  byn  vcm   st   vdd  2
    dquad    pfet_01v8_lvt 60   0.75 4  vdd  vdd   vdd  vdd  4
}

# poly resistors, drawn upright with the first end at the top, body on the guard ring
set resistors {
    xrz      res_high_po   1    3.14 g    gc   vss
    xri      res_high_po   0.35 20   vi   vri  vss
}

# capacitors, top plate first, each an nx by ny array of the same total area
set capacitors {
    xcc      gc   vss  42.4 42.4 2 2
    xci      vri  vss  16 16 1 1
    xcdp     dpl  vss  5 20 1 1
    xcdn     dnl  vss  5 20 1 1
}

# placement rows, top to bottom, one entry per drawn piece
# the rows follow the loop from the quad down to the output sinks, which keeps the folding, mirror,
# g and diode nets a few rows long; the hold and the common-mode sense take the rows below
# the quad is a common-centroid array of source-drain-source pieces, so each folding node takes half
# the drain diffusion of single fingers
# the output rows keep every branch's fingers on the centre of its half row
# the hold's sense pairs are mirrored about their own half row, the steering devices about the row's centre
set rows {
    quad1   {dquad xqap xqbp xqan xqbn dquad}
    quad2   {dquad xqbn xqan xqbp xqap dquad}
    tails   {xtaila xotail xtailb}
    nfold   {xfsink1 xfncas1 xfncas2 xfsink2}
    folded  {xfmir1 xfpcas1 xpdiode xpdcas xfpcas2 xfmir2}
    pairs   {xctaila xcsp xcvp xrz xop xon xcvn xcsn xctailb}
    diodes  {xdp xdcasp xcdiode xcmir xcdummy xmex xmem xdcasn xdn}
    sinks   {xsinkxp xsinkyp xsinkzp xsinkzp xsinkyp xsinkxp xsinkxp xsinkyp xsinkzp xsinkzp xsinkyp xsinkxp
             xsinkxn xsinkyn xsinkzn xsinkzn xsinkyn xsinkxn xsinkxn xsinkyn xsinkzn xsinkzn xsinkyn xsinkxn}
    ncas    {xncasxp xncasyp xncaszp xncaszp xncasxp xncasyp xncasyp xncaszp xncasxp
             xncasxn xncasyn xncaszn xncaszn xncasxn xncasyn xncasyn xncaszn xncasxn}
    pcas    {xpcasxp xpcasyp xpcaszp xpcaszp xpcasxp xpcasyp xpcasyp xpcaszp xpcasxp
             xpcasxn xpcasyn xpcaszn xpcaszn xpcasxn xpcasyn xpcasyn xpcaszn xpcasxn}
    tops    {xtopxp xtopyp xtopzp xtopzp xtopxp xtopyp xtopyp xtopzp xtopxp
             xtopxn xtopyn xtopzn xtopzn xtopxn xtopyn xtopyn xtopzn xtopxn}
    steer   {xsxp xsyp xsxn xsyn xsyn xsxn xsyp xsxp}
    sense   {xmxp xmfp xmfp xmxp xmxn xmfn xmfn xmxn}
    hold    {xmta xst xmtb}
    poly    {xri}
}

# straps named here come first in their channel, in this order, and the rest follow by name;
# the quad's drains then run between the two tails, each beside one
set strap_order {sa f1 f2 sb}

# plan, in um
set strap_pitch 0.6
set strap_width 0.4
set track_width 0.4
# the tracks lie over the rows, so the wide pitch costs no area and keeps coupling off the loop
set track_pitch 1.8
set quiet_nets {f1 f2 fd g dp dn bxp bxn}
set quiet_space 0.4
set power_width 1.2
set piece_gap(p) 1.3
set piece_gap(n) 0.5
set piece_gap(r) 0.5
set channel_margin 0.5
set row_gap 0.6
set well_space 1.4

source layout/lib/rows.tcl

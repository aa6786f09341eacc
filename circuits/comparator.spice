* ==============================================================================
* comparator.spice -- PMOS-input StrongArm with SR latch and valid
* ==============================================================================

.subckt comparator inp inn clk outp outn valid vdd vss

* ------------------------------------------------------------------------------
* Clock inverter
* ------------------------------------------------------------------------------
* clkb low evaluates, high resets
xckp   clkb  clk   vdd   vdd   sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
xckn   clkb  clk   vss   vss   sky130_fd_pr__nfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58

* ------------------------------------------------------------------------------
* StrongArm
* ------------------------------------------------------------------------------
* Tail switch: limits the pair's current at low common mode, which sets the
* latch's share of the offset; 2.0 ns decision at ss_cold
xtail  tail  clkb  vdd   vdd   sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58

* Input pair: lvt for headroom at 0.65 V CM at ss_cold; area from the offset budget
* The inn device drives the rawp side, so rawp wins when inp > inn.
xinp   dn    inp   tail  vdd   sky130_fd_pr__pfet_01v8_lvt  w=52    l=0.5   nf=8  ad=7.54   as=9.43   pd=54.32  ps=67.90
xinn   dp    inn   tail  vdd   sky130_fd_pr__pfet_01v8_lvt  w=52    l=0.5   nf=8  ad=7.54   as=9.43   pd=54.32  ps=67.90

* Cross-coupled PMOS: lvt so the pair stays saturated when they turn on at
* 0.3 V common mode; area from their share of the offset
xcpp   rawp  rawn  dp    vdd   sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35  ad=2.32   as=2.32   pd=16.58  ps=16.58
xcpn   rawn  rawp  dn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35  ad=2.32   as=2.32   pd=16.58  ps=16.58

* Cross-coupled NMOS
xcnp   rawp  rawn  vss   vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xcnn   rawn  rawp  vss   vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* Reset switches: 0.7 ns reset at ss_cold
xrdp   dp    clkb  vss   vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xrdn   dn    clkb  vss   vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xrrp   rawp  clkb  vss   vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xrrn   rawn  clkb  vss   vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* Buffers keep the held decision off the raw nodes, so that the load on each
* raw node does not depend on the latch state.
xbpa   sb    rawp  vdd   vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xbpb   sb    rawp  vss   vss   sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.19   as=0.19   pd=1.88   ps=1.88
xbpc   set   sb    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xbpd   set   sb    vss   vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.15   as=0.15   pd=1.58   ps=1.58
xbna   rb    rawn  vdd   vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xbnb   rb    rawn  vss   vss   sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.19   as=0.19   pd=1.88   ps=1.88
xbnc   rst   rb    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xbnd   rst   rb    vss   vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.15   as=0.15   pd=1.58   ps=1.58

* outp = nor(rst, outn), outn = nor(set, outp); 25 fF of logic on each output
xlpa   lp    rst   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xlpb   outp  outn  lp    vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xlpc   outp  rst   vss   vss   sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.19   as=0.19   pd=1.88   ps=1.88
xlpd   outp  outn  vss   vss   sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.19   as=0.19   pd=1.88   ps=1.88

xlna   ln    set   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xlnb   outn  outp  ln    vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xlnc   outn  set   vss   vss   sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.19   as=0.19   pd=1.88   ps=1.88
xlnd   outn  outp  vss   vss   sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.19   as=0.19   pd=1.88   ps=1.88

* ------------------------------------------------------------------------------
* Valid detector
* ------------------------------------------------------------------------------
* Threshold inverters: the weak long NMOS puts the threshold above the
* metastable level and the latch buffers' trip level at every corner
xtpp   hpb   rawp  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35  ad=0.58   as=0.58   pd=4.58   ps=4.58
xtpn   hpb   rawp  vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.12   as=0.12   pd=1.42   ps=1.42
xtnp   hnb   rawn  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35  ad=0.58   as=0.58   pd=4.58   ps=4.58
xtnn   hnb   rawn  vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.12   as=0.12   pd=1.42   ps=1.42

xhpp   hp    hpb   vdd   vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xhpn   hp    hpb   vss   vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.15   as=0.15   pd=1.58   ps=1.58
xhnp   hn    hnb   vdd   vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xhnn   hn    hnb   vss   vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.15   as=0.15   pd=1.58   ps=1.58

* XOR: valid = not(hp.hn + hpb.hnb); low in reset and when both sides are high
xvpa   va    hp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xvpb   va    hn    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xvpc   valid hpb   va    vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xvpd   valid hnb   va    vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xvna   valid hp    vb    vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xvnb   vb    hn    vss   vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xvnc   valid hpb   vc    vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xvnd   vc    hnb   vss   vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_clkb   clkb   vss  4f
cw_tail   tail   vss  3f
cw_dp     dp     vss  1f
cw_dn     dn     vss  1f
cw_rawp   rawp   vss  2f
cw_rawn   rawn   vss  2f
cw_outp   outp   vss  2f
cw_outn   outn   vss  2f
cw_valid  valid  vss  1f

.ends comparator

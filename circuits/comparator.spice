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
* Tail switches. The weak one alone runs the pair while it integrates, so
* that the pair stays in saturation longer at 0.3 V common mode; the strong
* one joins after the delayed clock for a fast regeneration. The latch
* PMOS share of the offset then moves less with common mode (offset drift).
* Weak tail 3/0.3: the tail now starts each evaluation from ground, and the
* wider weak switch wins back that charge (comp_cell at ss_cold, schematic:
* 2.40 ns, against 2.65 ns with 1.5/0.3 and one 0.42/0.15 pin), at about the
* same drift.
xtailw tail  clkb  vdd   vdd   sky130_fd_pr__pfet_01v8      w=3     l=0.3   nf=2  ad=0.435  as=0.87   pd=3.58   ps=7.16
xtails tail  clkd  vdd   vdd   sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58

* Tail pins: the tail sits at ground in reset, so the pair is off and each
* input's charge depends on its own top plate alone. A floating tail tied
* the two top plates together through the pair, and the conversion's DAC
* steps came out 1.4 % short of the charge step at ff_hot (design note on
* the drawn comparator in the slice). Weak, because the strong tail stays on
* for the regeneration delay after clkb rises: 1/0.15 pins drew 53 uW more
* at tt through it. The pair first pulls the tail down to its turn-on level
* through the dp and dn resets; the pins take it on to ground. Drawn
* abutted to the dp and dn resets on a shared ground column.
xtrsp  tail  clkb  vss   vss   sky130_fd_pr__nfet_01v8      w=1     l=0.6   ad=0.29   as=0.145  pd=2.58   ps=1.29
xtrsn  tail  clkb  vss   vss   sky130_fd_pr__nfet_01v8      w=1     l=0.6   ad=0.29   as=0.145  pd=2.58   ps=1.29

* Regeneration delay: four slow inverters, about 0.3 ns at tt
xdl1p  clkd1 clkb  vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.5   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xdl1n  clkd1 clkb  vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xdl2p  clkd2 clkd1 vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.5   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xdl2n  clkd2 clkd1 vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xdl3p  clkd3 clkd2 vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.5   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xdl3n  clkd3 clkd2 vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xdl4p  clkd  clkd3 vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.5   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xdl4n  clkd  clkd3 vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Input pair: lvt for headroom at 0.65 V CM at ss_cold; area from the offset
* target of 3.2 mV
* The inn device drives the rawp side, so rawp wins when inp > inn.
xinp   dn    inp   tail  vdd   sky130_fd_pr__pfet_01v8_lvt  w=60    l=0.5   nf=8  ad=8.7    as=10.875 pd=62.32  ps=77.90
xinn   dp    inn   tail  vdd   sky130_fd_pr__pfet_01v8_lvt  w=60    l=0.5   nf=8  ad=8.7    as=10.875 pd=62.32  ps=77.90

* Cross-coupled PMOS: lvt so the pair stays saturated when they turn on at
* 0.3 V common mode. Their share of the offset is about 0.19 of their
* threshold step at 0.3 V and 0.12 at 0.65 V, so their area sets the drift.
xcpp   rawp  rawn  dp    vdd   sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.35  ad=4.64   as=4.64   pd=32.58  ps=32.58
xcpn   rawn  rawp  dn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.35  ad=4.64   as=4.64   pd=32.58  ps=32.58

* Cross-coupled NMOS: L 0.25, because the kit's minimum-length NMOS matches
* about twice as badly as its area suggests (11.7 mV for 2/0.15)
xcnp   rawp  rawn  vss   vss   sky130_fd_pr__nfet_01v8      w=3     l=0.25  ad=0.87   as=0.87   pd=6.58   ps=6.58
xcnn   rawn  rawp  vss   vss   sky130_fd_pr__nfet_01v8      w=3     l=0.25  ad=0.87   as=0.87   pd=6.58   ps=6.58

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
xbpa   sb    rawp  vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xbpb   sb    rawp  vss   vss   sky130_fd_pr__nfet_01v8      w=1.15  l=0.15  ad=0.3335 as=0.3335 pd=2.88   ps=2.88
xbpc   set   sb    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xbpd   set   sb    vss   vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.15   as=0.15   pd=1.58   ps=1.58
xbna   rb    rawn  vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xbnb   rb    rawn  vss   vss   sky130_fd_pr__nfet_01v8      w=1.15  l=0.15  ad=0.3335 as=0.3335 pd=2.88   ps=2.88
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

* Latch clear. outp is held low while clk is high and rawp has not risen
* (set low), so each evaluation starts from outp = 0, outn = 1. A timeout
* that trips neither latch input then stores 0, as one that trips both does.
* Strong enough to overcome outp's two-high PMOS stack at every corner.
* The clear flips the latch as an evaluation starts after a decision of 1.
* Its gate comes from an inverter on set, three stages from rawp: gated by
* sb, the clear's middle node kicked rawp through sb and the first buffer,
* and the next threshold moved by 0.08 mV at ff_hot (design note on the
* comparator's memory of the previous decision).
xclra  outp  clk   clr_s vss   sky130_fd_pr__nfet_01v8      w=1.8   l=0.15  nf=2  ad=0.261  as=0.522  pd=2.38   ps=4.76
xclrb  clr_s clrg  vss   vss   sky130_fd_pr__nfet_01v8      w=1.8   l=0.15  nf=2  ad=0.261  as=0.522  pd=2.38   ps=4.76
xcgp   clrg  set   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcgn   clrg  set   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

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

.ends comparator

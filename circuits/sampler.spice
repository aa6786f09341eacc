* ==============================================================================
* sampler.spice -- lvt transmission-gate sampler with clock buffers
* ==============================================================================

.subckt sampler vinp vinn topp topn samp samp_d vdd vss

* ------------------------------------------------------------------------------
* Transmission gates
* ------------------------------------------------------------------------------
* Widths set by f x tau at ss_cold (PMOS for mid-scale and above, NMOS for the
* low end of the swing); settling then has a wide margin. Two fingers with the
* top plate on the shared middle diffusion halve its junction capacitance.
xnp  vinp  ck   topp  vss   sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.15  nf=2  ad=4.64  as=2.32  pd=33.16   ps=16.58
xpp  vinp  ckb  topp  vinp  sky130_fd_pr__pfet_01v8_lvt  w=60  l=0.35  nf=2  ad=17.4  as=8.7   pd=121.16  ps=60.58
xnn  vinn  ck   topn  vss   sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.15  nf=2  ad=4.64  as=2.32  pd=33.16   ps=16.58
xpn  vinn  ckb  topn  vinn  sky130_fd_pr__pfet_01v8_lvt  w=60  l=0.35  nf=2  ad=17.4  as=8.7   pd=121.16  ps=60.58

* Coupling caps from the opposite input
* Each input reaches its own top plate through its PMOS well junction, and a
* MIM from the same input to the other plate makes that coupling common mode.
* A dummy PMOS in this place put its drain junction at the differential input,
* forward biased near full scale at 125 C (design note on the slice at ff,
* 125 C, 1.62 V). At 3 x 3 um the MIM is about as large as the well junction.
xcp  topp  vinn  sky130_fd_pr__cap_mim_m3_1  w=3  l=3
xcn  topn  vinp  sky130_fd_pr__cap_mim_m3_1  w=3  l=3

* ------------------------------------------------------------------------------
* Clock buffers
* ------------------------------------------------------------------------------
* Input inverter
xpin   sampb   samp   vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
xnin   sampb   samp   vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58

* ck, NMOS gates: pass gate and driver
* The always-on pass gate stands in for the extra inverter of the ckb path,
* so that ck and ckb cross within 50 ps at every corner.
xntg   ckin    vdd    sampb  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
xptg   ckin    vss    sampb  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
xpck   ck      ckin   vdd    vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58    ps=8.58
xnck   ck      ckin   vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58

* ckb, PMOS gates: two inverters
* Driver sized for the PMOS gate load, about five times that of ck
xpm    ckbin   sampb  vdd    vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58    ps=8.58
xnm    ckbin   sampb  vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
xpckb  ckb     ckbin  vdd    vdd  sky130_fd_pr__pfet_01v8  w=20    l=0.15  ad=5.8     as=5.8     pd=40.58   ps=40.58
xnckb  ckb     ckbin  vss    vss  sky130_fd_pr__nfet_01v8  w=10    l=0.15  ad=2.9     as=2.9     pd=20.58   ps=20.58

* samp_d: four inverters from ck
* Taken from ck so that its falling edge always follows the gates. Four
* stages give at least 0.2 ns after both gates are off at ff_hot.
xpd1   dl1     ck     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xnd1   dl1     ck     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xpd2   dl2     dl1    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xnd2   dl2     dl1    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xpd3   dl3     dl2    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xnd3   dl3     dl2    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xpd4   samp_d  dl3    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
xnd4   samp_d  dl3    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_ck      ck      vss  10f
cw_ckb     ckb     vss  10f
cw_samp_d  samp_d  vss  5f

.ends sampler

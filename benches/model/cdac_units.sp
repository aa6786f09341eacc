cdac_units -- capacitance of each bit group of both CDAC halves by charge
* ==============================================================================
* cdac_units.sp -- bit-group capacitances of both halves by charge
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* One group a slot, b6 first, then b5 .. b0 and the dummy. The groups are
* solved together from the charge and every bottom plate at every point, so
* a slot need not outlast the drivers' settling.
.param t_edge   = 100p
.param t_first  = 1n
.param t_slot   = 3n
.param t_stop   = {t_first + 8*t_slot}
* Top plates held mid-way through the decisions' span
.param v_top    = 0.5

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vdd_src    vdd_ideal    0  {vdd}
rdd        vdd_ideal    vdd    1
vrefp_src  vrefp_ideal  0  {vrefp}
rrefp      vrefp_ideal  vrefp  20
vrefn_src  vrefn_ideal  0  {vrefn}
rrefn      vrefn_ideal  vrefn  20

* Reference decoupling as in the slice
xdecp  vrefp  0  sky130_fd_pr__cap_mim_m3_1  w=20 l=20  mult=12
xdecn  vrefn  0  sky130_fd_pr__cap_mim_m3_1  w=20 l=20  mult=12

* Controls, 100 ohm each: a group's bottom plates fall from vrefp to vrefn
* in its own slot, on both halves at once
vc6_src  c6_ideal  0  pwl(0 0 {t_first+0*t_slot} 0 {t_first+0*t_slot+t_edge} {vdd})
rc6      c6_ideal  c6  100
vc5_src  c5_ideal  0  pwl(0 0 {t_first+1*t_slot} 0 {t_first+1*t_slot+t_edge} {vdd})
rc5      c5_ideal  c5  100
vc4_src  c4_ideal  0  pwl(0 0 {t_first+2*t_slot} 0 {t_first+2*t_slot+t_edge} {vdd})
rc4      c4_ideal  c4  100
vc3_src  c3_ideal  0  pwl(0 0 {t_first+3*t_slot} 0 {t_first+3*t_slot+t_edge} {vdd})
rc3      c3_ideal  c3  100
vc2_src  c2_ideal  0  pwl(0 0 {t_first+4*t_slot} 0 {t_first+4*t_slot+t_edge} {vdd})
rc2      c2_ideal  c2  100
vc1_src  c1_ideal  0  pwl(0 0 {t_first+5*t_slot} 0 {t_first+5*t_slot+t_edge} {vdd})
rc1      c1_ideal  c1  100
vc0_src  c0_ideal  0  pwl(0 0 {t_first+6*t_slot} 0 {t_first+6*t_slot+t_edge} {vdd})
rc0      c0_ideal  c0  100
vcd_src  cd_ideal  0  pwl(0 0 {t_first+7*t_slot} 0 {t_first+7*t_slot+t_edge} {vdd})
rcd      cd_ideal  cd  100

* Measurement sources hold each top plate, so that the charge it takes can be
* read. Each source's current is mirrored into a 1 pF charge meter, so that
* v(q...) in volts reads the charge in pC.
vtopp  topp  0  {v_top}
vtopn  topn  0  {v_top}
fqtopp  0  qtopp  vtopp  -1
fqtopn  0  qtopn  vtopn  -1
cqtopp  qtopp  0  1p
cqtopn  qtopn  0  1p
* DC path for the operating point, slow enough to hold the run's charge
rqtopp  qtopp  0  100g
rqtopn  qtopn  0  100g

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xdacp  topp c6 c5 c4 c3 c2 c1 c0 cd vrefp vrefn vdd 0  cdac
xdacn  topn c6 c5 c4 c3 c2 c1 c0 cd vrefp vrefn vdd 0  cdac

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
.csparam t_first = {t_first}
.csparam t_slot  = {t_slot}
.csparam t_stop  = {t_stop}

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(qtopp) v(qtopn)
+    v(xdacp.db6) v(xdacp.db5) v(xdacp.db4) v(xdacp.db3) v(xdacp.db2) v(xdacp.db1) v(xdacp.db0) v(xdacp.dbd)
+    v(xdacn.db6) v(xdacn.db5) v(xdacn.db4) v(xdacn.db3) v(xdacn.db2) v(xdacn.db1) v(xdacn.db0) v(xdacn.dbd)
tran 100p $&t_stop 0 500p

set wr_singlescale
set wr_vecnames
wrdata cdac_units.dat v(qtopp) v(qtopn)
+    v(xdacp.db6) v(xdacp.db5) v(xdacp.db4) v(xdacp.db3) v(xdacp.db2) v(xdacp.db1) v(xdacp.db0) v(xdacp.dbd)
+    v(xdacn.db6) v(xdacn.db5) v(xdacn.db4) v(xdacn.db3) v(xdacn.db2) v(xdacn.db1) v(xdacn.db0) v(xdacn.dbd)
echo "t_first = $&t_first"
echo "t_slot = $&t_slot"
echo "t_stop = $&t_stop"

* batch mode would run the analysis a second time after this block
quit
.endc

.end

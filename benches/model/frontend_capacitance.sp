frontend_capacitance -- top-plate capacitances of the front end by charge
* ==============================================================================
* frontend_capacitance.sp -- top-plate capacitances by charge
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* One step a slot: bottom plates, each top plate with the comparator in
* reset, clk rise, each top plate again while it evaluates. A slot covers the
* bottom plates' return through their drivers at ss_cold.
.param t_edge   = 100p
.param t_slot   = 8n
.param t_bottom = 1n
.param t_reset  = {t_bottom + t_slot}
.param t_clk    = {t_bottom + 3*t_slot}
.param t_eval   = {t_bottom + 4*t_slot}
.param t_stop   = {t_bottom + 6*t_slot}
* Top-plate span of the decisions' common mode
.param v_low    = 0.36
.param v_high   = 0.64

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

* Inputs at the common mode, 100 ohm a side, one pair for each sampler
vinp_src   vinp_ideal   0  {vin_cm}
rinp       vinp_ideal   vinp     100
vinn_src   vinn_ideal   0  {vin_cm}
rinn       vinn_ideal   vinn     100
vinp2_src  vinp2_ideal  0  {vin_cm}
rinp2      vinp2_ideal  vinp2    100
vinn2_src  vinn2_ideal  0  {vin_cm}
rinn2      vinn2_ideal  vinn2    100

* Sampling pulse low, so every gate is off
vsamp_src  samp_ideal   0  0
rsamp      samp_ideal   samp     100

* Controls: every bottom plate falls from vrefp to vrefn at t_bottom
vctl_src   ctl_ideal    0  pwl(0 0 {t_bottom} 0 {t_bottom+t_edge} {vdd})
rctl       ctl_ideal    ctl      100

* Comparator clock: reset, then high from t_clk
vclk_src   clk_ideal    0  pwl(0 0 {t_clk} 0 {t_clk+t_edge} {vdd})
rclk       clk_ideal    clk      100

* Measurement sources hold each top plate, so that the charge it takes can be
* read. topn steps down in reset, so that the plates differ by 0.28 V when clk
* rises and the comparator decides at once.
vtopp  topp  0  pwl(0 {v_low}
+                   {t_reset}          {v_low}  {t_reset+t_edge}          {v_high}
+                   {t_eval}           {v_high} {t_eval+t_edge}           {v_low})
vtopn  topn  0  pwl(0 {v_high}
+                   {t_reset+t_slot}   {v_high} {t_reset+t_slot+t_edge}   {v_low}
+                   {t_eval+t_slot}    {v_low}  {t_eval+t_slot+t_edge}    {v_high})
vsmpp  smpp  0  pwl(0 {v_low}  {t_reset} {v_low}  {t_reset+t_edge} {v_high})
vsmpn  smpn  0  pwl(0 {v_high} {t_reset+t_slot} {v_high} {t_reset+t_slot+t_edge} {v_low})
vdac   dac   0  pwl(0 {v_low}  {t_reset} {v_low}  {t_reset+t_edge} {v_high})

* Charge meters: each holding source's current is mirrored into 1 pF, so
* that v(q...) in volts reads the charge delivered in pC. The meter integrates
* with the simulator's own steps, which keeps the charge exact across the
* breakpoints, where a sum of the printed currents is not.
fqtopp  0  qtopp  vtopp  -1
fqtopn  0  qtopn  vtopn  -1
fqsmpp  0  qsmpp  vsmpp  -1
fqsmpn  0  qsmpn  vsmpn  -1
fqdac   0  qdac   vdac   -1
cqtopp  qtopp  0  1p
cqtopn  qtopn  0  1p
cqsmpp  qsmpp  0  1p
cqsmpn  qsmpn  0  1p
cqdac   qdac   0  1p
* DC path for the operating point, slow enough to hold a slot's charge
rqtopp  qtopp  0  100g
rqtopn  qtopn  0  100g
rqsmpp  qsmpp  0  100g
rqsmpn  qsmpn  0  100g
rqdac   qdac   0  100g

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
* Front end as in the slice
xsampler  vinp vinn topp topn samp samp_d vdd 0                      sampler
xdacp     topp ctl ctl ctl ctl ctl ctl ctl ctl vrefp vrefn vdd 0      cdac
xdacn     topn ctl ctl ctl ctl ctl ctl ctl ctl vrefp vrefn vdd 0      cdac
xcomp     topp topn clk outp outn valid vdd 0                        comparator

* Sampler and one CDAC half alone, so the comparator is the remainder
xsmp      vinp2 vinn2 smpp smpn samp samp_d2 vdd 0                   sampler
xdac      dac ctl ctl ctl ctl ctl ctl ctl ctl vrefp vrefn vdd 0       cdac

* Stand in for the SAR logic and clock generator on each output
cl_samp_d   samp_d   0  150f
cl_samp_d2  samp_d2  0  150f
cl_outp     outp     0  10f
cl_outn     outn     0  10f
cl_valid    valid    0  5f

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
.csparam t_bottom = {t_bottom}
.csparam t_slot   = {t_slot}
.csparam t_clk    = {t_clk}
.csparam t_stop   = {t_stop}

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(qtopp) v(qtopn) v(qsmpp) v(qsmpn) v(qdac) v(topp) v(topn) v(smpp) v(smpn) v(dac)
+    v(xdacp.db6) v(xdacn.db6) v(xdac.db6)
tran 100p $&t_stop 0 500p

set wr_singlescale
set wr_vecnames
wrdata frontend_capacitance.dat v(qtopp) v(qtopn) v(qsmpp) v(qsmpn) v(qdac) v(topp) v(topn)
+    v(smpp) v(smpn) v(dac) v(xdacp.db6) v(xdacn.db6) v(xdac.db6)
echo "t_bottom = $&t_bottom"
echo "t_slot = $&t_slot"
echo "t_clk = $&t_clk"
echo "t_stop = $&t_stop"

* batch mode would run the analysis a second time after this block
quit
.endc

.end

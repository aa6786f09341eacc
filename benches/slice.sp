* ==============================================================================
* slice.sp -- one DC conversion of the whole slice
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include $ROOT/circuits/ocoslice.spice
.include $ROOT/build/sarlogic/sar_logic.spice

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
* KLU runs the slice in about two thirds of the time of the default solver,
* with the same codes and conversion times to four digits
.option klu

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* vin is the row condition (differential, V); the code is the chosen timeout
.param vin      = 0
.param code     = 4
.param tfall    = 12.5n
.param tperiod  = 100n
.param tedge    = 100p
* sampler gain run: input and stop time
.param vcal     = 0.4
.param tcal     = 15n

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* supply and references through their source impedance
vdd_src    vdd_ideal   0  {vdd}
rdd        vdd_ideal   vdd        1
vrefp_src  vrefp_ideal 0  {vrefp}
rrefp      vrefp_ideal vrefp      20
vrefn_src  vrefn_ideal 0  {vrefn}
rrefn      vrefn_ideal vrefn      20

* differential DC input, 100 ohm each side
vinp_src   vinp_ideal  0  {vin_cm + vin/2}
rinp       vinp_ideal  vinp       100
vinn_src   vinn_ideal  0  {vin_cm - vin/2}
rinn       vinn_ideal  vinn       100

* sampling pulse: tracking from the start, falls at tfall, tracks again one period later
vsamp_src  samp_ideal  0  pwl(0 {vdd} {tfall} {vdd} {tfall+tedge} 0
+                             {tperiod} 0 {tperiod+tedge} {vdd}
+                             {tperiod+tfall} {vdd} {tperiod+tfall+tedge} 0)
rsamp      samp_ideal  samp       100

* static timeout code through pin resistance
vdly2_src  dly2_ideal  0  {vdd*floor(code/4)}
rdly2      dly2_ideal  dly2       1k
vdly1_src  dly1_ideal  0  {vdd*(floor(code/2)-2*floor(code/4))}
rdly1      dly1_ideal  dly1       1k
vdly0_src  dly0_ideal  0  {vdd*(code-2*floor(code/2))}
rdly0      dly0_ideal  dly0       1k

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xdut  vinp vinn samp dly2 dly1 dly0 vrefp vrefn
+     d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0  ocoslice

* output loads
cl_d7   d7   0 5f
cl_d6   d6   0 5f
cl_d5   d5   0 5f
cl_d4   d4   0 5f
cl_d3   d3   0 5f
cl_d2   d2   0 5f
cl_d1   d1   0 5f
cl_d0   d0   0 5f
cl_done done 0 5f

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
.csparam supply  = {vdd}
.csparam upper   = {vrefp}
.csparam lower   = {vrefn}
.csparam t_begin = {tfall}
.csparam t_end   = {tfall+tperiod}
.csparam cal_p   = {vin_cm + vcal/2}
.csparam cal_n   = {vin_cm - vcal/2}
.csparam run_p   = {vin_cm + vin/2}
.csparam run_n   = {vin_cm - vin/2}
.csparam t_cal   = {tcal}

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(samp) v(xdut.samp_d) v(xdut.clk) v(xdut.rdy) v(xdut.valid) v(xdut.dacgo) v(vinp) v(vinn)
+    v(xdut.outp) v(xdut.outn) v(xdut.topp) v(xdut.topn) v(vrefp) v(vrefn)
+    v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(done)
+    i(vdd_src) i(vrefp_src) i(vrefn_src)

* sampler gain: one sample of a large input, read before the bottom plates move
alter vinp_src dc = $&cal_p
alter vinn_src dc = $&cal_n
tran 50p $&t_cal
set wr_singlescale
set wr_vecnames
wrdata sample.dat v(samp) v(xdut.samp_d) v(xdut.topp) v(xdut.topn) v(vinp) v(vinn)

* conversion; 50 ps step ceiling, edges resolved by truncation-error control
alter vinp_src dc = $&run_p
alter vinn_src dc = $&run_n
tran 50p 113n

* one period from the sampling edge, each source counted as drawn
meas tran i_vdd   avg i(vdd_src)   from=$&t_begin to=$&t_end
meas tran i_vrefp avg i(vrefp_src) from=$&t_begin to=$&t_end
meas tran i_vrefn avg i(vrefn_src) from=$&t_begin to=$&t_end
let power_uw = 1e6*(abs(i_vdd)*supply + abs(i_vrefp)*upper + abs(i_vrefn)*lower)
echo "power_uw = $&power_uw"
wrdata slice.dat v(samp) v(xdut.samp_d) v(xdut.clk) v(xdut.rdy) v(xdut.valid)
+    v(xdut.outp) v(xdut.outn) v(xdut.topp) v(xdut.topn) v(vrefp) v(vrefn)
+    v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(done) v(xdut.dacgo)

* batch mode would run the analysis a second time after this block
quit
.endc

.end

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
* sampler gain run: input and stop time
.param vcal     = 0.4
.param tcal     = 15n

* ------------------------------------------------------------------------------
* Sources, DUT and loads
* ------------------------------------------------------------------------------
.include $ROOT/benches/slice_circuit.spice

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

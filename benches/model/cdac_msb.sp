cdac_msb -- MSB settling of each CDAC half after a sampled mid-scale input
* ==============================================================================
* cdac_msb.sp -- MSB settling of each half in the front end
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Sample at mid-scale, drop every bottom plate, then raise the p-side MSB
* and later the n-side MSB, as the first decision would
.param t_edge   = 100p
.param t_rise   = 1n
.param t_pulse  = 12.5n
.param t_bottom = 16n
.param t_msb_p  = 24n
.param t_msb_n  = 36n
.param t_stop   = 48n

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

* Input at mid-scale, 100 ohm a side
vinp_src   vinp_ideal   0  {vin_cm}
rinp       vinp_ideal   vinp   100
vinn_src   vinn_ideal   0  {vin_cm}
rinn       vinn_ideal   vinn   100

* Sampling pulse, 100 ohm
vsamp_src  samp_ideal   0  pwl(0 0 {t_rise} 0 {t_rise+t_edge} {vdd}
+                              {t_rise+t_pulse} {vdd} {t_rise+t_pulse+t_edge} 0)
rsamp      samp_ideal   samp   100

* Controls, 100 ohm each: every bottom plate falls at t_bottom; each MSB
* control returns low at its own time, which raises that bottom plate
vctl_src   ctl_ideal    0  pwl(0 0 {t_bottom} 0 {t_bottom+t_edge} {vdd})
rctl       ctl_ideal    ctl    100
vmsbp_src  msbp_ideal   0  pwl(0 0 {t_bottom} 0 {t_bottom+t_edge} {vdd}
+                              {t_msb_p} {vdd} {t_msb_p+t_edge} 0)
rmsbp      msbp_ideal   msbp   100
vmsbn_src  msbn_ideal   0  pwl(0 0 {t_bottom} 0 {t_bottom+t_edge} {vdd}
+                              {t_msb_n} {vdd} {t_msb_n+t_edge} 0)
rmsbn      msbn_ideal   msbn   100

* Comparator clock low: reset
vclk_src   clk_ideal    0  0
rclk       clk_ideal    clk    100

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xsampler  vinp vinn topp topn samp samp_d vdd 0                      sampler
xdacp     topp msbp ctl ctl ctl ctl ctl ctl ctl vrefp vrefn vdd 0     cdac
xdacn     topn msbn ctl ctl ctl ctl ctl ctl ctl vrefp vrefn vdd 0     cdac
xcomp     topp topn clk outp outn valid vdd 0                        comparator

* Stand in for the SAR logic and clock generator on each output
cl_samp_d  samp_d  0  150f
cl_outp    outp    0  10f
cl_outn    outn    0  10f
cl_valid   valid   0  5f

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
.csparam t_bottom = {t_bottom}
.csparam t_msb_p  = {t_msb_p}
.csparam t_msb_n  = {t_msb_n}
.csparam t_stop   = {t_stop}
.csparam v_supply = {vdd}

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(topp) v(topn) v(msbp) v(msbn) v(vrefp) v(vrefn)
tran 20p $&t_stop 0 100p

set wr_singlescale
set wr_vecnames
wrdata cdac_msb.dat v(topp) v(topn) v(msbp) v(msbn) v(vrefp) v(vrefn)
echo "t_bottom = $&t_bottom"
echo "t_msb_p = $&t_msb_p"
echo "t_msb_n = $&t_msb_n"
echo "t_stop = $&t_stop"
echo "v_supply = $&v_supply"

* batch mode would run the analysis a second time after this block
quit
.endc

.end

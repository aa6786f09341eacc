sampler_sine -- sampler tracking a full-scale sine, both CDAC halves as load
* ==============================================================================
* sampler_sine.sp -- sampler tracking a full-scale differential sine
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option reltol=1e-5 abstol=1e-14 vntol=1e-8

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Input frequency, set for each run
.param frequency = 4.9meg
* 1.0 Vpp differential, each side starting at its peak, where the top plate
* is settled at the operating point and the slope is zero
.param amplitude = 0.25
.param t_stop    = {1/frequency + 2n}
.param t_max     = {1/(400*frequency)}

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

* Input, 100 ohm a side
vinp_src   vinp_ideal   0  sin({vin_cm} {amplitude} {frequency} 0 0 90)
rinp       vinp_ideal   vinp   100
vinn_src   vinn_ideal   0  sin({vin_cm} {amplitude} {frequency} 0 0 270)
rinn       vinn_ideal   vinn   100

* Sampling pulse held high through 100 ohm: tracking throughout
vsamp_src  samp_ideal   0  {vdd}
rsamp      samp_ideal   samp   100

* Controls low: every bottom plate on vrefp, as while tracking
vctl_src   ctl_ideal    0  0
rctl       ctl_ideal    ctl    100

* Comparator clock low: reset
vclk_src   clk_ideal    0  0
rclk       clk_ideal    clk    100

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xsampler  vinp vinn topp topn samp samp_d vdd 0                      sampler
xdacp     topp ctl ctl ctl ctl ctl ctl ctl ctl vrefp vrefn vdd 0      cdac
xdacn     topn ctl ctl ctl ctl ctl ctl ctl ctl vrefp vrefn vdd 0      cdac
xcomp     topp topn clk outp outn valid vdd 0                        comparator

* Stand in for the SAR logic and clock generator on each output
cl_samp_d  samp_d  0  150f
cl_outp    outp    0  10f
cl_outn    outn    0  10f
cl_valid   valid   0  5f

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
.csparam t_stop    = {t_stop}
.csparam t_max     = {t_max}
.csparam frequency = {frequency}

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(topp) v(topn) v(vinp_ideal) v(vinn_ideal)
tran $&t_max $&t_stop 0 $&t_max

set wr_singlescale
set wr_vecnames
wrdata sampler_sine.dat v(topp) v(topn) v(vinp_ideal) v(vinn_ideal)
echo "frequency = $&frequency"
echo "t_stop = $&t_stop"

* batch mode would run the analysis a second time after this block
quit
.endc

.end

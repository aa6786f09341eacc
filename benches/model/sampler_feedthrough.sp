sampler_feedthrough -- held top plates against a moving input
* ==============================================================================
* sampler_feedthrough.sp -- held top plates against a moving input
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Sample at the common mode, drop the bottom plates, then step each input
.param t_edge   = 100p
.param t_rise   = 1n
.param t_pulse  = 12.5n
.param t_bottom = 16n
.param t_step_p = 26n
.param t_step_n = 34n
.param t_stop   = 42n
* Input steps, inside the full-scale swing of each side
.param v_step_p = 0.25
.param v_step_n = -0.25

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

* Input, 100 ohm a side: vinp steps first, then vinn
vinp_src   vinp_ideal   0  pwl(0 {vin_cm} {t_step_p} {vin_cm} {t_step_p+t_edge} {vin_cm+v_step_p})
rinp       vinp_ideal   vinp   100
vinn_src   vinn_ideal   0  pwl(0 {vin_cm} {t_step_n} {vin_cm} {t_step_n+t_edge} {vin_cm+v_step_n})
rinn       vinn_ideal   vinn   100

* Sampling pulse, 100 ohm
vsamp_src  samp_ideal   0  pwl(0 0 {t_rise} 0 {t_rise+t_edge} {vdd}
+                              {t_rise+t_pulse} {vdd} {t_rise+t_pulse+t_edge} 0)
rsamp      samp_ideal   samp   100

* Controls: every bottom plate falls from vrefp to vrefn after samp_d
vctl_src   ctl_ideal    0  pwl(0 0 {t_bottom} 0 {t_bottom+t_edge} {vdd})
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
.csparam t_step_p = {t_step_p}
.csparam t_step_n = {t_step_n}
.csparam t_stop   = {t_stop}

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(topp) v(topn) v(vinp_ideal) v(vinn_ideal) v(samp_d)
tran 100p $&t_stop 0 500p

set wr_singlescale
set wr_vecnames
wrdata sampler_feedthrough.dat v(topp) v(topn) v(vinp_ideal) v(vinn_ideal) v(samp_d)
echo "t_step_p = $&t_step_p"
echo "t_step_n = $&t_step_n"
echo "t_stop = $&t_stop"

* batch mode would run the analysis a second time after this block
quit
.endc

.end

sampler_held -- held differential of the sampler against the input
* ==============================================================================
* sampler_held.sp -- held differential against the differential input
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* One sampling pulse, 12.5 ns high, from a settled start
.param t_edge   = 100p
.param t_rise   = 1n
.param t_pulse  = 12.5n
.param t_stop   = {t_rise + t_pulse + 2.5n}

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

* Differential input, 100 ohm a side; each run sets the levels
vinp_src   vinp_ideal   0  {vin_cm}
rinp       vinp_ideal   vinp   100
vinn_src   vinn_ideal   0  {vin_cm}
rinn       vinn_ideal   vinn   100

* Sampling pulse, 100 ohm
vsamp_src  samp_ideal   0  pwl(0 0 {t_rise} 0 {t_rise+t_edge} {vdd}
+                              {t_rise+t_pulse} {vdd} {t_rise+t_pulse+t_edge} 0)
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
.csparam t_stop  = {t_stop}
.csparam t_look  = {t_rise + t_pulse - 1n}
.csparam v_half  = {vdd/2}
.csparam v_cm    = {vin_cm}

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* The held differential is read 10 ps before samp_d falls, after the gates'
* charge has landed. The input is read 1 ns before samp falls, because the
* gates kick the input pins back through their 100 ohm as they turn off.
.control
set num_threads=1
save v(topp) v(topn) v(vinp) v(vinn) v(samp) v(samp_d)
let inputs = vector(5)
let inputs[0] = -0.495
let inputs[1] = -0.25
let inputs[2] = 0
let inputs[3] = 0.25
let inputs[4] = 0.495
let count = length(inputs)
echo "inputs = $&count"

let index = 0
repeat 5
  let level_p = v_cm + inputs[index]/2
  let level_n = v_cm - inputs[index]/2
  alter vinp_src dc = $&level_p
  alter vinn_src dc = $&level_n
  tran 100p $&t_stop 0 500p
  meas tran t_hold when v(samp_d)=$&v_half fall=1
  meas tran t_samp when v(samp)=$&v_half fall=1
  let t_read = t_hold - 10p
  let delay = t_hold - t_samp
  meas tran held_p  find v(topp) at=$&t_read
  meas tran held_n  find v(topn) at=$&t_read
  meas tran input_p find v(vinp) at=$&t_look
  meas tran input_n find v(vinn) at=$&t_look
  let vin_read  = input_p - input_n
  let held_read = held_p - held_n
  echo "vin_$&index = $&vin_read"
  echo "held_$&index = $&held_read"
  echo "held_p_$&index = $&held_p"
  echo "held_n_$&index = $&held_n"
  echo "samp_d_delay_$&index = $&delay"
  let index = index + 1
end

* batch mode would run the analysis a second time after this block
quit
.endc

.end

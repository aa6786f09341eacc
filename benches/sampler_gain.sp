sampler_gain -- held gain of the sampler against input amplitude
* ==============================================================================
* sampler_gain.sp -- held gain of the sampler against amplitude
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Differential input, set per step
.param vid      = 0.4
* One sampling pulse, 12.5 ns high, from a settled start
.param t_edge   = 100p
.param t_rise   = 1n
.param t_pulse  = 12.5n
.csparam t_stop = {t_rise + t_pulse + 2n}
.csparam t_look = {t_rise + t_pulse - 1n}
.csparam vhalf  = {vdd/2}
* Reference decoupling, one kit MIM a rail (side in um)
.param dec_side = 100

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply  vdd_src  0    {vdd}
rsupply  vdd_src  vdd  1
rground  vss      0    1

vrefp_src  vrefp_src  0      {vrefp}
rrefp      vrefp_src  vrefp  20
vrefn_src  vrefn_src  0      {vrefn}
rrefn      vrefn_src  vrefn  20
xdec_p  vrefp  vss  sky130_fd_pr__cap_mim_m3_1  w={dec_side}  l={dec_side}
xdec_n  vrefn  vss  sky130_fd_pr__cap_mim_m3_1  w={dec_side}  l={dec_side}

* Input, 100 ohm a side
vinp_src  vinp_src  0  {vin_cm + vid/2}
rinp      vinp_src  vinp  100
vinn_src  vinn_src  0  {vin_cm - vid/2}
rinn      vinn_src  vinn  100

* Sampling pulse, 100 ohm
vsamp  samp_src  0  pwl(0 0 {t_rise} 0 {t_rise+t_edge} {vdd} {t_rise+t_pulse} {vdd} {t_rise+t_pulse+t_edge} 0)
rsamp  samp_src  samp  100

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
* Bottom plates at vrefp (every control low), comparator held in reset
xdut    vinp vinn  topp topn  samp samp_d  vdd vss  sampler
xcdac_p topp  vss vss vss vss vss vss vss vss  vrefp vrefn  vdd vss  cdac
xcdac_n topn  vss vss vss vss vss vss vss vss  vrefp vrefn  vdd vss  cdac
xcomp   topp topn vss  outp outn valid  vdd vss  comparator

* Stands in for the reset of the SAR logic and the clock generator
cload_samp_d  samp_d  vss  150f

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* The held differential is read 10 ps before samp_d falls, after the gates'
* charge has landed. The input is read 1 ns before samp falls, because the
* gates kick the input pins back through their 100 ohm as they turn off.
.control
set num_threads=1
save v(topp) v(topn) v(vinp) v(vinn) v(samp_d)
let amplitudes = vector(6)
let amplitudes[0] = 0.1
let amplitudes[1] = 0.2
let amplitudes[2] = 0.3
let amplitudes[3] = 0.4
let amplitudes[4] = 0.495
let amplitudes[5] = -0.495
let gains = vector(6)
let index = 0
repeat 6
  let amplitude = amplitudes[index]
  alterparam vid = $&amplitude
  reset
  tran 10p $&t_stop
  meas tran t_hold when v(samp_d)=$&vhalf fall=1
  let t_read = t_hold - 10p
  meas tran held_p  find v(topp) at=$&t_read
  meas tran held_n  find v(topn) at=$&t_read
  meas tran input_p find v(vinp) at=$&t_look
  meas tran input_n find v(vinn) at=$&t_look
  let gains[index] = (held_p - held_n)/(input_p - input_n)
  let index = index + 1
end

let gain_100mv  = gains[0]
let gain_200mv  = gains[1]
let gain_300mv  = gains[2]
let gain_400mv  = gains[3]
let gain_495mv  = gains[4]
let gain_m495mv = gains[5]
let full_scale_over_400mv = gain_495mv/gain_400mv
echo "gain_100mv = $&gain_100mv"
echo "gain_200mv = $&gain_200mv"
echo "gain_300mv = $&gain_300mv"
echo "gain_400mv = $&gain_400mv"
echo "gain_495mv = $&gain_495mv"
echo "gain_m495mv = $&gain_m495mv"
echo "full_scale_over_400mv = $&full_scale_over_400mv"

* batch mode would run the analysis a second time after this block
quit
.endc

.end

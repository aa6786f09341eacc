comp_offset -- comparator offset and memory at both common modes by binary search
* ==============================================================================
* comp_offset.sp -- comparator offset and memory at both common modes
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option reltol=1e-4 abstol=1e-13 vntol=1e-7 klu

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* vicm is the row's common mode
.param vicm     = 0.65
.param vcm      = 0.65
.csparam cm_row  = {vicm}
* The two searched modes; the linearity sweep sets the model's d7 and d0
* common modes of a corner here
.param vcm7     = 0.3
.param vcm0     = 0.65
.csparam cm_low  = {vcm7}
.csparam cm_high = {vcm0}
* Inputs of the two measured decisions, and the preset ahead of each, beyond
* the search range so that it forces its decision whatever the offset
.param vid_zero = 0
.param vid_one  = 0
.param vpreset  = 50m
* Clock: four evaluations after a short reset, preset 0, measured, preset 1,
* measured. A measured window holds a decision 30 uV from the threshold at
* ss_cold, a preset window the 50 mV decision there (2.65 ns to valid), and
* the reset between them is about as long as the slice's.
.param t_first  = 0.5n
.param t_preset = 3.5n
.param t_eval   = 5n
.param t_gap    = 3n
.param t_edge   = 100p
.param t_fall1  = {t_first + t_preset}
.param t_rise2  = {t_fall1 + t_gap}
.param t_fall2  = {t_rise2 + t_eval}
.param t_rise3  = {t_fall2 + t_gap}
.param t_fall3  = {t_rise3 + t_preset}
.param t_rise4  = {t_fall3 + t_gap}
.param t_end    = {t_rise4 + t_eval}
.csparam t_stop = {t_end}
* outp and valid are read at the end of each window
.csparam t_read1 = {t_fall1 - 50p}
.csparam t_read2 = {t_fall2 - 50p}
.csparam t_read3 = {t_fall3 - 50p}
.csparam t_read4 = {t_end - 50p}
* CDAC top plate, kit MIM side in um (about 1.4 pF)
.param top_side = 26.5
.csparam vhalf  = {vdd/2}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply  vdd_src  0        {vdd}
rsupply  vdd_src  vdd      1
rground  vss      0        1

* Differential input: preset 0, measured, preset 1, measured
vdiff    diff     0        pwl(0 {-vpreset}
+                              {t_fall1} {-vpreset} {t_fall1+t_edge} {vid_zero}
+                              {t_fall2} {vid_zero} {t_fall2+t_edge} {vpreset}
+                              {t_fall3} {vpreset}  {t_fall3+t_edge} {vid_one})

* Inputs through 100 ohm to the top plates, so that they settle from the
* preset to within a microvolt in the reset between decisions
binp_src  inp_src  0       v = {vcm} + v(diff)/2
rinp      inp_src  inp     100
xtopp     inp      vss     sky130_fd_pr__cap_mim_m3_1  w={top_side}  l={top_side}
binn_src  inn_src  0       v = {vcm} - v(diff)/2
rinn      inn_src  inn     100
xtopn     inn      vss     sky130_fd_pr__cap_mim_m3_1  w={top_side}  l={top_side}

* Clock: kit inverter standing in for the clock generator's buffer
vclk_src  clk_src  0       pwl(0 {vdd} {t_first} {vdd} {t_first+t_edge} 0
+                              {t_fall1} 0 {t_fall1+t_edge} {vdd} {t_rise2} {vdd} {t_rise2+t_edge} 0
+                              {t_fall2} 0 {t_fall2+t_edge} {vdd} {t_rise3} {vdd} {t_rise3+t_edge} 0
+                              {t_fall3} 0 {t_fall3+t_edge} {vdd} {t_rise4} {vdd} {t_rise4+t_edge} 0)
rclk      clk_src  clk_in  100
xclkbuf   clk_in   vss  vss  vdd  vdd  clk  sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xdut  inp  inn  clk  outp  outn  valid  vdd  vss  comparator

* Loads standing in for the SAR logic's mux inputs and the clock generator
cload_outp   outp   vss  25f
cload_outn   outn   vss  25f
cload_valid  valid  vss  10f

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* A SAR decision always follows another, so the threshold is searched twice,
* once after a forced 0 and once after a forced 1, both in the same run of
* each step. The offset is their mean and the memory half their difference
* (positive when a 1 raises the next threshold). Ten halvings of +-30 mV
* leave a 0.06 mV bracket. A step whose preset went the wrong way or whose
* measured decision did not finish would steer the search blindly, so it is
* counted, and the count is a figure that must stay zero.
*
* Runs at the low common mode search that mode alone, and runs at the high
* one search both, so that each seed gives its own drift.
.control
set num_threads=1
save outp valid
let undecided = 0
let offsets = vector(2)
let memories = vector(2)
let cms = vector(2)
let cms[0] = cm_low
let cms[1] = cm_high
if cm_row lt (cm_low + cm_high)/2
  let modes = 1
else
  let modes = 2
end
let index = 0
repeat $&modes
  let cm = cms[index]
  alterparam vcm = $&cm
  set lo_zero = -30m
  set hi_zero = 30m
  set lo_one = -30m
  set hi_one = 30m
  repeat 10
    let mid_zero = ($lo_zero + $hi_zero)/2
    let mid_one = ($lo_one + $hi_one)/2
    alterparam vid_zero = $&mid_zero
    alterparam vid_one = $&mid_one
    reset
    tran 20p $&t_stop

    * outp and valid at the end of each window, preset 0 first
    let reads = vector(4)
    let reads[0] = t_read1
    let reads[1] = t_read2
    let reads[2] = t_read3
    let reads[3] = t_read4
    let out = vector(4)
    let decided = vector(4)
    let window = 0
    repeat 4
      let near = abs(time - reads[window])
      let pick = near le vecmin(near)
      let out[window] = mean(v(outp)*pick)/mean(pick)
      let decided[window] = mean(v(valid)*pick)/mean(pick)
      let window = window + 1
    end
    if (out[0] gt vhalf) or (out[2] lt vhalf)
      let undecided = undecided + 1
    end
    if (decided[1] lt vhalf) or (decided[3] lt vhalf)
      let undecided = undecided + 1
    end

    if out[1] gt vhalf
      set hi_zero = "$&mid_zero"
    else
      set lo_zero = "$&mid_zero"
    end
    if out[3] gt vhalf
      set hi_one = "$&mid_one"
    else
      set lo_one = "$&mid_one"
    end
  end
  let after_zero = ($lo_zero + $hi_zero)/2
  let after_one = ($lo_one + $hi_one)/2
  let offsets[index] = (after_zero + after_one)/2*1e3
  let memories[index] = (after_one - after_zero)/2*1e3
  let index = index + 1
end

let offset_low_mv = offsets[0]
let memory_low_mv = memories[0]
let offset_mv     = offset_low_mv
let memory_mv     = memory_low_mv
echo "offset_low_mv = $&offset_low_mv"
echo "memory_low_mv = $&memory_low_mv"
if modes gt 1
  let offset_high_mv = offsets[1]
  let memory_high_mv = memories[1]
  let offset_mv      = offset_high_mv
  let memory_mv      = memory_high_mv
  let drift_mv       = offset_high_mv - offset_low_mv
  echo "offset_high_mv = $&offset_high_mv"
  echo "memory_high_mv = $&memory_high_mv"
  echo "drift_mv = $&drift_mv"
end
echo "offset_mv = $&offset_mv"
echo "memory_mv = $&memory_mv"
echo "undecided_steps = $&undecided"

* batch mode would run the analysis a second time after this block
quit
.endc

.end

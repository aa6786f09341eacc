comp_offset -- comparator input offset at both common modes by binary search
* ==============================================================================
* comp_offset.sp -- comparator offset at both common modes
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
.param vid      = 0
.csparam cm_row  = {vicm}
.csparam cm_low  = 0.3
.csparam cm_high = 0.65
* Clock: reset, then one evaluation. The inputs start settled from the
* operating point, so a short reset is enough.
.param t_rise   = 0.5n
.param t_edge   = 100p
.csparam t_stop = {t_rise + 3n}
* CDAC top plate, kit MIM side in um (about 1.4 pF)
.param top_side = 26.5
.csparam vhalf  = {vdd/2}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply  vdd_src  0        {vdd}
rsupply  vdd_src  vdd      1
rground  vss      0        1

* Inputs through the CDAC's source impedance
vinp_src  inp_src  0       {vcm + vid/2}
rinp      inp_src  inp     1k
xtopp     inp      vss     sky130_fd_pr__cap_mim_m3_1  w={top_side}  l={top_side}
vinn_src  inn_src  0       {vcm - vid/2}
rinn      inn_src  inn     1k
xtopn     inn      vss     sky130_fd_pr__cap_mim_m3_1  w={top_side}  l={top_side}

* Clock: kit inverter standing in for the clock generator's buffer
vclk_src  clk_src  0       pwl(0 {vdd} {t_rise} {vdd} {t_rise+t_edge} 0)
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
* Each step starts from the operating point with the inputs settled, resets,
* and evaluates once. Ten halvings of +-30 mV leave a 0.06 mV bracket. A step
* without a decision would steer the search blindly, so every such step is
* counted and the count is a figure that must stay zero.
*
* A step ends once valid has risen, because the latch holds the decision
* from then on. Runs at the low common mode search that mode alone, and
* runs at the high one search both, so that each seed gives its own drift.
.control
set num_threads=1
save outp valid
let undecided = 0
let offsets = vector(2)
let cms = vector(2)
let cms[0] = cm_low
let cms[1] = cm_high
let first = 0
if cm_row lt (cm_low + cm_high)/2
  let modes = 1
else
  let modes = 2
end
let index = 0
repeat $&modes
  let cm = cms[index]
  alterparam vcm = $&cm
  set lo = -30m
  set hi = 30m
  repeat 10
    let mid = ($lo + $hi)/2
    alterparam vid = $&mid
    reset
    delete all
    stop when v(valid) > $&vhalf
    tran 5p $&t_stop
    let last = length(time) - 1
    let vout   = v(outp)[$&last]
    let vvalid = v(valid)[$&last]
    if vvalid lt vhalf
      let undecided = undecided + 1
    end
    if vout gt vhalf
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
  end
  let offsets[index] = ($lo + $hi)/2*1e3
  let index = index + 1
end

let offset_low_mv = offsets[0]
let offset_mv     = offset_low_mv
echo "offset_low_mv = $&offset_low_mv"
if modes gt 1
  let offset_high_mv = offsets[1]
  let offset_mv      = offset_high_mv
  let drift_mv       = offset_high_mv - offset_low_mv
  echo "offset_high_mv = $&offset_high_mv"
  echo "drift_mv = $&drift_mv"
end
echo "offset_mv = $&offset_mv"
echo "undecided_steps = $&undecided"

* batch mode would run the analysis a second time after this block
quit
.endc

.end

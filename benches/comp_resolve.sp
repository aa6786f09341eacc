comp_resolve -- smallest input resolved within the timeout
* ==============================================================================
* comp_resolve.sp -- smallest input resolved within the timeout
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Timeout code on dly2..dly0
.param code     = 4
.param bit2     = {floor(code/4)}
.param bit1     = {floor(code/2) - 2*floor(code/4)}
.param bit0     = {code - 2*floor(code/2)}
* Input: last decision's common mode, opposite decision first
.param vicm     = 0.64
.param vid      = 4.1m
.param v_first  = 200m
* Timing: samp_d falls, then dacgo toggles once cycle 1 is stored
.param t_samp   = 2n
.param t_dacgo  = 14n
.param t_edge   = 100p
.param t_stop   = 30n
* CDAC top plate, kit MIM side in um (about 1.4 pF)
.param top_side = 26.5
* Bisection bounds
.param vid_low  = 10u
.param vid_high = 200m
.csparam vhalf    = {vdd/2}
.csparam vclean_h = {0.8*vdd}
.csparam vclean_l = {0.2*vdd}
.csparam vid_lo   = {vid_low}
.csparam vid_hi   = {vid_high}
.csparam t_end    = {t_stop}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply  vdd_src  0        {vdd}
rsupply  vdd_src  vdd      1
rground  vss      0        1

* The input steps from -v_first to +vid with the dacgo edge. 100 ohm keeps
* the step settled well inside the shortest DAC wait, so no residue of the
* first cycle biases the bisection.
vinp_src  inp_src  0       pwl(0 {vicm - v_first/2} {t_dacgo} {vicm - v_first/2} {t_dacgo+t_edge} {vicm + vid/2})
rinp      inp_src  inp     100
xtopp     inp      vss     sky130_fd_pr__cap_mim_m3_1  w={top_side}  l={top_side}
vinn_src  inn_src  0       pwl(0 {vicm + v_first/2} {t_dacgo} {vicm + v_first/2} {t_dacgo+t_edge} {vicm - vid/2})
rinn      inn_src  inn     100
xtopn     inn      vss     sky130_fd_pr__cap_mim_m3_1  w={top_side}  l={top_side}

* SAR logic stand-ins: samp_d falls once, dacgo toggles once, done stays low
vsampd   sampd_src 0       pwl(0 {vdd} {t_samp} {vdd} {t_samp+t_edge} 0)
rsampd   sampd_src samp_d  100
vdacgo   dacgo_src 0       pwl(0 0 {t_dacgo} 0 {t_dacgo+t_edge} {vdd})
rdacgo   dacgo_src dacgo   100
rdone    done      vss     1k

* Static timeout code through 1 kohm
vdly2    dly2_src  0       {bit2*vdd}
vdly1    dly1_src  0       {bit1*vdd}
vdly0    dly0_src  0       {bit0*vdd}
rdly2    dly2_src  dly2    1k
rdly1    dly1_src  dly1    1k
rdly0    dly0_src  dly0    1k

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xcomp    inp inn clk outp outn valid vdd vss                   comparator
xclkgen  samp_d valid done dacgo dly2 dly1 dly0 clk rdy vdd vss clkgen

* Slice wire loads, SAR logic inputs and flop clock pins
cload_outp   outp   vss  35f
cload_outn   outn   vss  35f
cload_valid  valid  vss  5f
cload_clk    clk    vss  10f
cload_rdy    rdy    vss  75f

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
save clk rdy outp outn

* Each run stores cycle 1 at -v_first, then cycle 2 at +vid. A cycle counts
* as resolved when outp and outn stand at clean, correct levels at the rdy
* edge that stores them. Cycle 1 must leave the opposite decision in the
* latch, or the run proves nothing.
set preset_misses = 0

* Largest input: it must resolve
alterparam vid = $&vid_hi
reset
tran 10p $&t_end
meas tran tr1 when v(rdy)=$&vhalf rise=1
meas tran tr2 when v(rdy)=$&vhalf rise=2
meas tran op1 find v(outp) at=tr1
meas tran on1 find v(outn) at=tr1
meas tran op2 find v(outp) at=tr2
meas tran on2 find v(outn) at=tr2
let preset = (op1 lt $&vclean_l) * (on1 gt $&vclean_h)
let ok = (op2 gt $&vclean_h) * (on2 lt $&vclean_l)
if preset = 0
  let misses = $preset_misses + 1
  set preset_misses = $&misses
end
set top_ok = $&ok

* Smallest input: where it resolves too, the floor is the answer
alterparam vid = $&vid_lo
reset
tran 10p $&t_end
meas tran tc2r when v(clk)=$&vhalf rise=2
meas tran tc2f when v(clk)=$&vhalf fall=2
meas tran tr1 when v(rdy)=$&vhalf rise=1
meas tran tr2 when v(rdy)=$&vhalf rise=2
meas tran op1 find v(outp) at=tr1
meas tran on1 find v(outn) at=tr1
meas tran op2 find v(outp) at=tr2
meas tran on2 find v(outn) at=tr2
let preset = (op1 lt $&vclean_l) * (on1 gt $&vclean_h)
let ok = (op2 gt $&vclean_h) * (on2 lt $&vclean_l)
if preset = 0
  let misses = $preset_misses + 1
  set preset_misses = $&misses
end
set floor_ok = $&ok
let eval_floor_ns = (tc2f - tc2r) / 1n
echo "eval_floor_ns = $&eval_floor_ns"

* Geometric bisection between the two, a fixed count of steps
set lo = $&vid_lo
set hi = $&vid_hi
if $top_ok = 0
  set lo = $&vid_hi
end
if $floor_ok = 1
  set hi = $&vid_lo
end
if $top_ok = 1
  if $floor_ok = 0
    repeat 10
      let mid = sqrt($lo * $hi)
      set try = $&mid
      alterparam vid = $try
      reset
      tran 10p $&t_end
      meas tran tr1 when v(rdy)=$&vhalf rise=1
      meas tran tr2 when v(rdy)=$&vhalf rise=2
      meas tran op1 find v(outp) at=tr1
      meas tran on1 find v(outn) at=tr1
      meas tran op2 find v(outp) at=tr2
      meas tran on2 find v(outn) at=tr2
      let preset = (op1 lt $&vclean_l) * (on1 gt $&vclean_h)
      let ok = (op2 gt $&vclean_h) * (on2 lt $&vclean_l)
      if preset = 0
        let misses = $preset_misses + 1
        set preset_misses = $&misses
      end
      if ok = 1
        set hi = $try
      else
        set lo = $try
      end
    end
  end
end

let resolve_mv = $hi * 1e3
let unresolved_mv = $lo * 1e3
echo "resolve_mv = $&resolve_mv"
echo "unresolved_mv = $&unresolved_mv"
echo "resolved_at_top = $top_ok"
echo "resolved_at_floor = $floor_ok"
echo "preset_misses = $preset_misses"

* batch mode would run the analysis a second time after this block
quit
.endc

.end

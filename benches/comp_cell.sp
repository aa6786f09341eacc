comp_cell -- comparator decision time at 1 LSB from the opposite state
* ==============================================================================
* comp_cell.sp -- comparator decision time at 1 LSB from the opposite state
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Input: 1 LSB at the last decision's common mode, and a large input of the
* other sign ahead of each 1 LSB decision
.param vicm     = 0.64
.param vid      = 4.1m
.param vbig     = 40m
* Clock: four evaluations, each after a reset long enough for the inputs to
* settle through the CDAC's time constant (1.4 ns) to well under 0.1 LSB
.param t_reset  = 10n
.param t_eval   = 4n
.param t_edge   = 100p
.param t_cycle  = {t_reset + t_eval}
.param t_stop   = {4*t_cycle + 1n}
* CDAC top plate, kit MIM side in um (about 1.4 pF)
.param top_side = 26.5
.csparam vhalf  = {vdd/2}
.csparam t_win  = {t_eval}
.csparam t_end  = {t_stop}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply  vdd_src  0        {vdd}
rsupply  vdd_src  vdd      1
vaux     vdd_aux  0        {vdd}
rground  vss      0        1

* Differential input steps at the end of each evaluation: -big, +1 LSB,
* +big, -1 LSB
vdiff    diff     0        pwl(0 {-vbig}
+                              {1*t_cycle} {-vbig} {1*t_cycle+t_edge} {vid}
+                              {2*t_cycle} {vid}   {2*t_cycle+t_edge} {vbig}
+                              {3*t_cycle} {vbig}  {3*t_cycle+t_edge} {-vid})
binp_src inp_src  0        v = {vicm} + v(diff)/2
binn_src inn_src  0        v = {vicm} - v(diff)/2

* Inputs through the CDAC's source impedance
rinp      inp_src  inp     1k
xtopp     inp      vss     sky130_fd_pr__cap_mim_m3_1  w={top_side}  l={top_side}
rinn      inn_src  inn     1k
xtopn     inn      vss     sky130_fd_pr__cap_mim_m3_1  w={top_side}  l={top_side}

* Clock: kit inverter standing in for the clock generator's buffer
vclk_src  clk_src  0       pulse({vdd} 0 {t_reset} {t_edge} {t_edge} {t_eval} {t_cycle})
rclk      clk_src  clk_in  100
xclkbuf   clk_in   0  0  vdd_aux  vdd_aux  clk  sky130_fd_sc_hd__inv_4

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
.control
set num_threads=1
save clk outp outn
tran 2p $&t_end

* Clock rises of the two 1 LSB evaluations
meas tran t_rise_p  when v(clk)=$&vhalf rise=2
meas tran t_rise_n  when v(clk)=$&vhalf rise=4
meas tran outp_start_v  find v(outp) at=$&t_rise_p
meas tran outn_start_v  find v(outn) at=$&t_rise_n

* First sample of the correct output above half the supply inside each
* window. A decision that is wrong, missing, later than the window or not
* from the opposite state reads as the whole window, so that the figure
* fails its row instead of voiding the run.
let window_p   = (time gt t_rise_p) and (time lt t_rise_p + t_win)
let window_n   = (time gt t_rise_n) and (time lt t_rise_n + t_win)
let high_p     = window_p and (v(outp) gt vhalf)
let high_n     = window_n and (v(outn) gt vhalf)
let first_p    = vecmin(time*high_p + t_end*(1 - high_p))
let first_n    = vecmin(time*high_n + t_end*(1 - high_n))
let late_p     = ((first_p - t_rise_p) gt t_win) or (outp_start_v gt vhalf)
let late_n     = ((first_n - t_rise_n) gt t_win) or (outn_start_v gt vhalf)
let decide_p   = (first_p - t_rise_p)*(1 - late_p) + t_win*late_p
let decide_n   = (first_n - t_rise_n)*(1 - late_n) + t_win*late_n
let slower     = decide_p gt decide_n
let decide_p_ns = decide_p*1e9
let decide_n_ns = decide_n*1e9
let decide_ns   = (decide_p*slower + decide_n*(1 - slower))*1e9
echo "decide_p_ns = $&decide_p_ns"
echo "decide_n_ns = $&decide_n_ns"
echo "decide_ns = $&decide_ns"

* batch mode would run the analysis a second time after this block
quit
.endc

.end

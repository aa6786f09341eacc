clkgen bit cycle testbench
* ==============================================================================
* clkgen_cycle.sp -- clocking of one conversion at the bench code
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.options method=gear

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param code   = 4                            $ timeout code on dly2..dly0
.param bit2   = {floor(code/4)}
.param bit1   = {floor(code/2) - 2*floor(code/4)}
.param bit0   = {code - 2*floor(code/2)}
.param t_samp = 12.5n                        $ samp_d high time

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vdd      vdd      0  {vdd}
vss      vss      0  0

* Sampling pulse, 100 ps edges through 100 ohm into a kit inverter
vsamp    samp_src 0  pulse(0 {vdd} {t_samp} 100p 100p 200n 400n)
rsamp    samp_src samp_in 100
xsampinv samp_in  vss vss vdd vdd samp_d  sky130_fd_sc_hd__inv_2

* Static timeout code through 1 kohm
vdly2    dly2_src 0  {bit2*vdd}
vdly1    dly1_src 0  {bit1*vdd}
vdly0    dly0_src 0  {bit0*vdd}
rdly2    dly2_src dly2 1k
rdly1    dly1_src dly1 1k
rdly0    dly0_src dly0 1k

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xdut     samp_d valid done dacgo dly2 dly1 dly0 clk rdy vdd vss  clkgen

* Comparator clock input, stand-in until the comparator is placed here
c_comp_clk  clk  vss  30f
* Clock pins of the eleven flops of the logic that this stand-in lacks
c_rdy_pins  rdy  vss  35f

* ------------------------------------------------------------------------------
* SAR logic stand-in
* ------------------------------------------------------------------------------
* Cleared while samp_d is high
xrstinv  samp_d   vss vss vdd vdd rstb  sky130_fd_sc_hd__inv_1

* dacgo toggles on every rdy rising edge
xtogff   rdy dacgob rstb vss vss vdd vdd dacgo  sky130_fd_sc_hd__dfrtp_1
xtoginv  dacgo    vss vss vdd vdd dacgob  sky130_fd_sc_hd__inv_1

* One-hot step register, done with the eighth rdy
xstep1   rdy vdd    rstb vss vss vdd vdd q1    sky130_fd_sc_hd__dfrtp_1
xstep2   rdy q1     rstb vss vss vdd vdd q2    sky130_fd_sc_hd__dfrtp_1
xstep3   rdy q2     rstb vss vss vdd vdd q3    sky130_fd_sc_hd__dfrtp_1
xstep4   rdy q3     rstb vss vss vdd vdd q4    sky130_fd_sc_hd__dfrtp_1
xstep5   rdy q4     rstb vss vss vdd vdd q5    sky130_fd_sc_hd__dfrtp_1
xstep6   rdy q5     rstb vss vss vdd vdd q6    sky130_fd_sc_hd__dfrtp_1
xstep7   rdy q6     rstb vss vss vdd vdd q7    sky130_fd_sc_hd__dfrtp_1
xstep8   rdy q7     rstb vss vss vdd vdd done  sky130_fd_sc_hd__dfrtp_1

* ------------------------------------------------------------------------------
* Comparator valid stand-in
* ------------------------------------------------------------------------------
* valid rises about 1 ns after clk and falls with it. Cycles 1 and 5 never
* decide, so the timeout ends them.
xclkdly  clk      vss vss vdd vdd clk_late  sky130_fd_sc_hd__clkdlybuf4s50_1
xq4inv   q4       vss vss vdd vdd q4b       sky130_fd_sc_hd__inv_1
xdecide  q5 q4b q1 vss vss vdd vdd decide   sky130_fd_sc_hd__o21a_1
xvalid   clk clk_late decide vss vss vdd vdd valid  sky130_fd_sc_hd__and3_1

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
save samp_d clk rdy valid dacgo done vdd

* Conversion at the bench code
tran 10p 95n 0 20p
let vmid = v(vdd)[0]/2

meas tran t_sf   when v(samp_d)=$&vmid fall=1
meas tran t_done when v(done)=$&vmid   rise=1

meas tran tcr1 when v(clk)=$&vmid rise=1
meas tran tcr2 when v(clk)=$&vmid rise=2
meas tran tcr3 when v(clk)=$&vmid rise=3
meas tran tcr4 when v(clk)=$&vmid rise=4
meas tran tcr5 when v(clk)=$&vmid rise=5
meas tran tcr6 when v(clk)=$&vmid rise=6
meas tran tcr7 when v(clk)=$&vmid rise=7
meas tran tcr8 when v(clk)=$&vmid rise=8
meas tran tcf1 when v(clk)=$&vmid fall=1

meas tran tdg1 when v(dacgo)=$&vmid cross=1
meas tran tdg2 when v(dacgo)=$&vmid cross=2
meas tran tdg3 when v(dacgo)=$&vmid cross=3
meas tran tdg4 when v(dacgo)=$&vmid cross=4
meas tran tdg5 when v(dacgo)=$&vmid cross=5
meas tran tdg6 when v(dacgo)=$&vmid cross=6
meas tran tdg7 when v(dacgo)=$&vmid cross=7

* First decided cycle is cycle 2
meas tran tvr1  when v(valid)=$&vmid rise=1
meas tran tvf1  when v(valid)=$&vmid fall=1
meas tran trdy2 when v(rdy)=$&vmid   rise=2

* Rising edges over the run
let clk_hi = v(clk) gt vmid
let rdy_hi = v(rdy) gt vmid
let npts   = length(clk_hi)
let nlast  = npts - 1
let nprev  = npts - 2
let clk_up = clk_hi[1,$&nlast] gt clk_hi[0,$&nprev]
let rdy_up = rdy_hi[1,$&nlast] gt rdy_hi[0,$&nprev]
let clk_count = floor(mean(clk_up) * length(clk_up) + 0.5)
let rdy_count = floor(mean(rdy_up) * length(rdy_up) + 0.5)

let start_wait_ns = (tcr1 - t_sf) / 1n
let timeout_ns    = (tcf1 - tcr1) / 1n
let rdy_delay_ns  = (trdy2 - tvr1) / 1n
let rdy_reset_ns  = (trdy2 - tvf1) / 1n
let decide_ns     = (tvr1 - tcr2) / 1n
let t_done_ns     = (t_done - t_sf) / 1n

* DAC wait, worst of the seven dacgo edges
let dac_wait = vector(7)
let dac_wait[0] = tcr2 - tdg1
let dac_wait[1] = tcr3 - tdg2
let dac_wait[2] = tcr4 - tdg3
let dac_wait[3] = tcr5 - tdg4
let dac_wait[4] = tcr6 - tdg5
let dac_wait[5] = tcr7 - tdg6
let dac_wait[6] = tcr8 - tdg7
let dac_wait_ns     = vecmax(dac_wait) / 1n
let dac_wait_min_ns = vecmin(dac_wait) / 1n

* Bit cycle, worst of the decided cycles 2, 3, 6 and 7
let cycle = vector(4)
let cycle[0] = tcr3 - tcr2
let cycle[1] = tcr4 - tcr3
let cycle[2] = tcr7 - tcr6
let cycle[3] = tcr8 - tcr7
let bit_cycle_ns = vecmax(cycle) / 1n

* Same cycle with a 2 ns decision and the logic's 1.75 ns rdy to dacgo
let bit_cycle_budget_ns = 2.0 + rdy_delay_ns + 1.75 + dac_wait_ns

echo "start_wait_ns = $&start_wait_ns"
echo "dac_wait_ns = $&dac_wait_ns"
echo "dac_wait_min_ns = $&dac_wait_min_ns"
echo "decide_ns = $&decide_ns"
echo "rdy_delay_ns = $&rdy_delay_ns"
echo "rdy_after_valid_low_ns = $&rdy_reset_ns"
echo "timeout_ns = $&timeout_ns"
echo "bit_cycle_ns = $&bit_cycle_ns"
echo "bit_cycle_budget_ns = $&bit_cycle_budget_ns"
echo "clk_count = $&clk_count"
echo "rdy_count = $&rdy_count"
echo "t_done_ns = $&t_done_ns"

* batch mode would run the analysis a second time after this block
quit
.endc

.end

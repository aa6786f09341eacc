clkgen race testbench
* ==============================================================================
* clkgen_race.sp -- valid stepped across the timeout edge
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
.param t_on   = 1                            $ valid pulse start, set per step
.param t_edge = 100p                         $ valid rise and fall time
.param t_high = 200p                         $ 300 ps wide at half swing
* The second clk rise comes near 26 ns at ss, 125 C, 1.62 V, so the run
* reaches 32 ns.
.param t_stop = 32n
.csparam t_end = {t_stop}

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

* The conversion never finishes here
rdone    done     vss 1k

* Late decision, the only valid pulse of the run
vvalid   valid_src 0 pwl(0 0 {t_on} 0 {t_on+t_edge} {vdd} {t_on+t_edge+t_high} {vdd} {t_on+2*t_edge+t_high} 0)
rvalid   valid_src valid 100

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xdut     samp_d valid done dacgo dly2 dly1 dly0 clk rdy vdd vss  clkgen

* Comparator clock input, stand-in until the comparator is placed here
c_comp_clk  clk  vss  30f
* Clock pins of the logic's other flops
c_rdy_pins  rdy  vss  57f

* ------------------------------------------------------------------------------
* SAR logic stand-in
* ------------------------------------------------------------------------------
xrstinv  samp_d   vss vss vdd vdd rstb  sky130_fd_sc_hd__inv_1
xtogff   rdy dacgob rstb vss vss vdd vdd dacgo  sky130_fd_sc_hd__dfrtp_1
xtoginv  dacgo    vss vss vdd vdd dacgob  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
save clk rdy vdd

* Reference run, no valid pulse, so the first cycle ends on the timeout.
* Values kept from run to run are shell variables, because each tran
* starts a new plot.
tran 10p $&t_end 0 10p
let vmid = v(vdd)[0]/2
meas tran tref_r when v(clk)=$&vmid rise=1
meas tran tref_f when v(clk)=$&vmid fall=1
let t_out = tref_f - tref_r
let race_timeout_ns = t_out / 1n
echo "race_timeout_ns = $&race_timeout_ns"
set t_clk = $&tref_r
set t_out = $&t_out

* Step valid across the timeout, counting edges of the first cycle
set edges_min = 99
set edges_max = 0
set clk_max   = 0
foreach delta_ps -200 -180 -160 -140 -120 -100 -80 -60 -40 -20 0 20 40 60 80 100 120 140 160 180 200
  let ton = $t_clk + $t_out + $delta_ps*1e-12 - 50e-12
  alterparam t_on = $&ton
  reset
  tran 10p $&t_end 0 10p
  let vmid = v(vdd)[0]/2
  meas tran tc1 when v(clk)=$&vmid rise=1
  meas tran tc2 when v(clk)=$&vmid rise=2
  let npts   = length(time)
  let nlast  = npts - 1
  let nprev  = npts - 2
  let window = (time gt (tc1 + 20p)) * (time lt (tc2 - 20p))
  let rdy_hi = v(rdy) gt vmid
  let clk_hi = v(clk) gt vmid
  let rdy_up = (rdy_hi[1,$&nlast] gt rdy_hi[0,$&nprev]) * window[1,$&nlast]
  let clk_up = (clk_hi[1,$&nlast] gt clk_hi[0,$&nprev]) * window[1,$&nlast]
  let n_rdy  = floor(mean(rdy_up) * length(rdy_up) + 0.5)
  let n_clk  = floor(mean(clk_up) * length(clk_up) + 0.5)
  echo "step delta_ps $delta_ps rdy edges $&n_rdy, extra clk rises $&n_clk"
  if n_rdy < $edges_min
    set edges_min = $&n_rdy
  end
  if n_rdy > $edges_max
    set edges_max = $&n_rdy
  end
  if n_clk > $clk_max
    set clk_max = $&n_clk
  end
end

echo "rdy_edges_min = $edges_min"
echo "rdy_edges_max = $edges_max"
echo "extra_clk_max = $clk_max"

* batch mode would run the analysis a second time after this block
quit
.endc

.end

clk_timeout -- timeout of an evaluation that never decides
* ==============================================================================
* clk_timeout.sp -- timeout of an evaluation that never decides
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Written by the caller: timeout code and stop time
.include $RUN/clk_timeout.param
.param bit2     = {floor(code/4)}
.param bit1     = {floor(code/2) - 2*floor(code/4)}
.param bit0     = {code - 2*floor(code/2)}
.param t_samp   = 2n
.param t_edge   = 100p
.csparam t_end  = {t_samp + t_run}
.csparam vhalf  = {vdd/2}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply   vdd_src    0        {vdd}
rsupply   vdd_src    vdd      1
rground   vss        0        1

* Sampling edge: 100 ps through 100 ohm into a kit inverter, so that samp_d
* falls at t_samp
vsamp     samp_src   0        pwl(0 0 {t_samp} 0 {t_samp+t_edge} {vdd})
rsamp     samp_src   samp_in  100
xsampinv  samp_in    vss  vss  vdd  vdd  samp_d  sky130_fd_sc_hd__inv_2

* Static timeout code through 1 kohm
vdly2     dly2_src   0        {bit2*vdd}
vdly1     dly1_src   0        {bit1*vdd}
vdly0     dly0_src   0        {bit0*vdd}
rdly2     dly2_src   dly2     1k
rdly1     dly1_src   dly1     1k
rdly0     dly0_src   dly0     1k

* valid, dacgo and done held low through 1 kohm
rvalid    valid      vss      1k
rdacgo    dacgo      vss      1k
rdone     done       vss      1k

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xclkgen   samp_d valid done dacgo dly2 dly1 dly0 clk rdy vdd vss  clkgen

* The comparator loads clk, with its inputs at the common mode; its valid
* goes nowhere
vcm       cm_src     0        {vin_cm}
rcm       cm_src     cm       1k
xcomp     cm cm clk outp outn valid_open vdd vss                 comparator

* Wire loads of the slice top, and the flops' clock pins on rdy
cw_samp_d samp_d vss 20f
cw_clk    clk    vss 10f
cw_rdy    rdy    vss 75f

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
save clk

tran 50p $&t_end
meas tran t_clk_rise when v(clk)=$&vhalf rise=1
meas tran t_clk_fall when v(clk)=$&vhalf fall=1
let t_timeout = t_clk_fall - t_clk_rise
echo "t_timeout = $&t_timeout"

* batch mode would run the analysis a second time after this block
quit
.endc

.end

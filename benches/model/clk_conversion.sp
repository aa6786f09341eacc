clk_conversion -- loop timing of one conversion
* ==============================================================================
* clk_conversion.sp -- loop timing of one conversion
* ==============================================================================

* The slice without its sampler: the top plates start at the input from the
* operating point, held there through 100 Mohm (140 us against a 70 ns
* conversion), and the sampling edge drops every bottom plate as in the
* slice.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Written by the caller: timeout code, differential input and stop time
.include $RUN/clk_conversion.param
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
* Supplies and references through their source impedance
vsupply   vdd_src    0        {vdd}
rsupply   vdd_src    vdd      1
rground   vss        0        1
vrefp_src vrefp_src  0        {vrefp}
rrefp     vrefp_src  vrefp    20
vrefn_src vrefn_src  0        {vrefn}
rrefn     vrefn_src  vrefn    20

* Reference decoupling as in the slice
xdecp     vrefp  vss  sky130_fd_pr__cap_mim_m3_1  w=20 l=20  mult=12
xdecn     vrefn  vss  sky130_fd_pr__cap_mim_m3_1  w=20 l=20  mult=12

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

* Top-plate holders at the input
vtopp     topp_src   0        {vin_cm + vin/2}
rtopp     topp_src   topp     100meg
vtopn     topn_src   0        {vin_cm - vin/2}
rtopn     topn_src   topn     100meg

* ------------------------------------------------------------------------------
* Conversion
* ------------------------------------------------------------------------------
xdacp     topp ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1 ctlp0 ctld vrefp vrefn vdd vss  cdac
xdacn     topn ctln6 ctln5 ctln4 ctln3 ctln2 ctln1 ctln0 ctld vrefp vrefn vdd vss  cdac
xcomp     topp topn clk outp outn valid vdd vss                                 comparator
xclkgen   samp_d valid done dacgo dly2 dly1 dly0 clk rdy vdd vss                clkgen
xlogic    samp_d rdy outp outn
+         ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1 ctlp0
+         ctln6 ctln5 ctln4 ctln3 ctln2 ctln1 ctln0
+         ctld dacgo d7 d6 d5 d4 d3 d2 d1 d0 done vdd vss                       sar_logic

* Wire loads of the slice top, and the outputs' load
cw_samp_d samp_d vss 20f
cw_clk    clk    vss 10f
cw_rdy    rdy    vss 15f
cw_outp   outp   vss 10f
cw_outn   outn   vss 10f
cw_valid  valid  vss 5f
cw_dacgo  dacgo  vss 5f
cl_d7     d7     vss 5f
cl_d6     d6     vss 5f
cl_d5     d5     vss 5f
cl_d4     d4     vss 5f
cl_d3     d3     vss 5f
cl_d2     d2     vss 5f
cl_d1     d1     vss 5f
cl_d0     d0     vss 5f
cl_done   done   vss 5f

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
* KLU: a third faster than the default solver on this circuit
option klu
set wr_singlescale
set wr_vecnames
save samp_d clk valid rdy dacgo done
+    ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1 ctlp0
+    ctln6 ctln5 ctln4 ctln3 ctln2 ctln1 ctln0

* The run stops once done has risen
stop when v(done) > $&vhalf
tran 50p $&t_end
let last = length(time) - 1
let t_last = time[$&last]
echo "t_last = $&t_last"
wrdata $RUN/clk_conversion.txt samp_d clk valid rdy dacgo done
+    ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1 ctlp0
+    ctln6 ctln5 ctln4 ctln3 ctln2 ctln1 ctln0

* batch mode would run the analysis a second time after this block
quit
.endc

.end

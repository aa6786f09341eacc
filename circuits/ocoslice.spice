* ==============================================================================
* ocoslice.spice -- one 8-bit SAR ADC slice, top level
* ==============================================================================

.subckt ocoslice vinp vinn samp dly2 dly1 dly0 vrefp vrefn
+ d7 d6 d5 d4 d3 d2 d1 d0 done vdd vss

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------
xsampler  vinp vinn topp topn samp samp_d vdd vss                        sampler
xdacp     topp ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1 ctlp0 ctld vrefp vrefn vdd vss cdac
xdacn     topn ctln6 ctln5 ctln4 ctln3 ctln2 ctln1 ctln0 ctld vrefp vrefn vdd vss cdac

* ------------------------------------------------------------------------------
* Comparator and self-timed clock
* ------------------------------------------------------------------------------
xcomp     topp topn clk outp outn valid vdd vss                          comparator
xclkgen   samp_d valid done dacgo dly2 dly1 dly0 clk rdy vdd vss         clkgen

* ------------------------------------------------------------------------------
* SAR logic
* ------------------------------------------------------------------------------
xlogic    samp_d rdy outp outn
+         ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1 ctlp0
+         ctln6 ctln5 ctln4 ctln3 ctln2 ctln1 ctln0
+         ctld dacgo d7 d6 d5 d4 d3 d2 d1 d0 done vdd vss                 sar_logic

* ------------------------------------------------------------------------------
* Reference and supply decoupling
* ------------------------------------------------------------------------------
* MIM arrays, 20 x 20 um each (about 0.84 pF)
xdecp1    vrefp vss  sky130_fd_pr__cap_mim_m3_1  w=20 l=20  mult=12
xdecn1    vrefn vss  sky130_fd_pr__cap_mim_m3_1  w=20 l=20  mult=12
* thin-oxide gate capacitor on the logic supply
xdecdd    vss vdd vss vss  sky130_fd_pr__nfet_01v8  w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 m=4

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_samp_d samp_d vss 20f
cw_clk    clk    vss 10f
cw_rdy    rdy    vss 15f
cw_outp   outp   vss 10f
cw_outn   outn   vss 10f
cw_valid  valid  vss 5f
cw_dacgo  dacgo  vss 5f

.ends ocoslice

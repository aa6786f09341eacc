sar_logic strobe and control edges testbench
* ==============================================================================
* strobe_edges.sp -- dacgo and control edges of the synthesized logic
* ==============================================================================

.include $ROOT/build/sarlogic/sar_logic.spice

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
* Every input comes through a kit inverter, so its edges are gate edges. The
* comparator answers 1 at every decision (code 255), which is the case where
* decided and d of a bit rise on the same rdy edge.
vdd      vdd    0  {vdd}
vss      vss    0  0

vsamp_n  samp_n 0 pwl(0 0 4n 0 4.1n {vdd})
vrdy_n   rdy_n  0 pwl(0 {vdd}
+ 10n {vdd} 10.1n 0 13n 0 13.1n {vdd}
+ 18n {vdd} 18.1n 0 21n 0 21.1n {vdd}
+ 26n {vdd} 26.1n 0 29n 0 29.1n {vdd}
+ 34n {vdd} 34.1n 0 37n 0 37.1n {vdd}
+ 42n {vdd} 42.1n 0 45n 0 45.1n {vdd}
+ 50n {vdd} 50.1n 0 53n 0 53.1n {vdd}
+ 58n {vdd} 58.1n 0 61n 0 61.1n {vdd}
+ 66n {vdd} 66.1n 0 69n 0 69.1n {vdd})
voutp_n  outp_n 0 pwl(0 {vdd} 7n {vdd} 7.1n 0)
voutn_n  outn_n 0 pwl(0 0 7n 0 7.1n {vdd})

xsamp    samp_n vss vss vdd vdd samp_d sky130_fd_sc_hd__inv_2
xrdy     rdy_n  vss vss vdd vdd rdy    sky130_fd_sc_hd__inv_2
xoutp    outp_n vss vss vdd vdd outp   sky130_fd_sc_hd__inv_2
xoutn    outn_n vss vss vdd vdd outn   sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Logic and loads
* ------------------------------------------------------------------------------
xdut     samp_d rdy outp outn ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1 ctlp0
+        ctln6 ctln5 ctln4 ctln3 ctln2 ctln1 ctln0 ctld dacgo d7 d6 d5 d4 d3 d2 d1 d0
+        done vdd vss sar_logic

* gate of each group's bottom-plate driver in the CDAC, with its wire
cload_p6  ctlp6  0  60f
cload_n6  ctln6  0  60f
cload_p5  ctlp5  0  30f
cload_n5  ctln5  0  30f
cload_p4  ctlp4  0  15f
cload_n4  ctln4  0  15f
cload_p3  ctlp3  0  8f
cload_n3  ctln3  0  8f
cload_p2  ctlp2  0  4f
cload_n2  ctln2  0  4f
cload_p1  ctlp1  0  3f
cload_n1  ctln1  0  3f
cload_p0  ctlp0  0  3f
cload_n0  ctln0  0  3f
cload_go  dacgo  0  10f

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(dacgo) v(ctln6) v(ctlp6) v(ctlp5) v(ctlp4) v(ctlp3) v(ctlp2) v(ctlp1) v(ctlp0)
tran 10p 76n
let vmid = v(vdd)[0]/2

* dacgo between the sampling edge and the first rdy, where it must stay low
meas tran strobe_pulse_v max v(dacgo) from=4.1n to=10n

* both controls of group 6 rising at the sampling edge
meas tran ctln6_rise when v(ctln6)=vmid rise=1
meas tran ctlp6_rise when v(ctlp6)=vmid rise=1
let group6_skew_ns = (ctlp6_rise - ctln6_rise) * 1e9

* dacgo edges in the run; it is low in reset, and seven decisions lower a control
let high  = v(dacgo) gt vmid
let last  = length(high) - 1
let prev  = length(high) - 2
let strobe_edges = floor(mean(abs(high[1,$&last] - high[0,$&prev])) * last + 0.5)

* decision k lowers ctln of group k-1, so each ctlp stays high
meas tran p6_low min v(ctlp6) from=10n to=13n
meas tran p5_low min v(ctlp5) from=18n to=21n
meas tran p4_low min v(ctlp4) from=26n to=29n
meas tran p3_low min v(ctlp3) from=34n to=37n
meas tran p2_low min v(ctlp2) from=42n to=45n
meas tran p1_low min v(ctlp1) from=50n to=53n
meas tran p0_low min v(ctlp0) from=58n to=61n
let lowest = min(min(min(p6_low, p5_low), min(p4_low, p3_low)), min(min(p2_low, p1_low), p0_low))
let control_dip_v = v(vdd)[0] - lowest
print group6_skew_ns strobe_edges control_dip_v
.endc
.end

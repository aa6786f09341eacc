sampler -- sampled error at mid-scale after the worst preceding state
* ==============================================================================
* sampler.sp -- sampler settling into mid-scale, both CDAC halves as load
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Sampling pulses, 12.5 ns high every 100 ns
.param t_edge   = 100p
.param t_pulse  = 12.5n
.param t_first  = 1n
.param t_second = 101n
* Controls follow samp_d; these times lie after samp_d at every corner
.param t_delay  = 2n
* End of the first conversion: every n-side bit raised
.param t_raise  = 40n
* Input: full scale for the first sample, mid-scale for the second
.param v_half   = 0.25
.param t_input  = 30n
* Reference decoupling, one kit MIM a rail (side in um)
.param dec_side = 100

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply  vdd_src  0    {vdd}
rsupply  vdd_src  vdd  1
rground  vss      0    1

vrefp_src  vrefp_src  0      {vrefp}
rrefp      vrefp_src  vrefp  20
vrefn_src  vrefn_src  0      {vrefn}
rrefn      vrefn_src  vrefn  20
xdec_p  vrefp  vss  sky130_fd_pr__cap_mim_m3_1  w={dec_side}  l={dec_side}
xdec_n  vrefn  vss  sky130_fd_pr__cap_mim_m3_1  w={dec_side}  l={dec_side}

* Input, 100 ohm a side
vinp_src  vinp_src  0  pwl(0 {vin_cm+v_half} {t_input} {vin_cm+v_half} {t_input+t_edge} {vin_cm})
rinp      vinp_src  vinp  100
vinn_src  vinn_src  0  pwl(0 {vin_cm-v_half} {t_input} {vin_cm-v_half} {t_input+t_edge} {vin_cm})
rinn      vinn_src  vinn  100

* Sampling pulse, 100 ohm
vsamp  samp_src  0  pwl(0 0
+                       {t_first}                   0     {t_first+t_edge}            {vdd}
+                       {t_first+t_pulse}           {vdd} {t_first+t_pulse+t_edge}    0
+                       {t_second}                  0     {t_second+t_edge}           {vdd}
+                       {t_second+t_pulse}          {vdd} {t_second+t_pulse+t_edge}   0)
rsamp  samp_src  samp  100

* Controls, inverted by the kit inverters (low here puts a bottom plate at vrefn).
* Every p-side control and the n-side dummy: fall after each sampling edge,
* return to vrefp at the start of the second track.
vctl_a  ctl_a_src  0  pwl(0 {vdd}
+                         {t_first+t_pulse+t_delay}   {vdd} {t_first+t_pulse+t_delay+t_edge}   0
+                         {t_second+t_delay}          0     {t_second+t_delay+t_edge}          {vdd}
+                         {t_second+t_pulse+t_delay}  {vdd} {t_second+t_pulse+t_delay+t_edge}  0)
rctl_a  ctl_a_src  ctl_a  100
* n-side bits: fall after the first sampling edge, raised by the first conversion
vctl_b  ctl_b_src  0  pwl(0 {vdd}
+                         {t_first+t_pulse+t_delay}   {vdd} {t_first+t_pulse+t_delay+t_edge}   0
+                         {t_raise}                   0     {t_raise+t_edge}                   {vdd}
+                         {t_second+t_pulse+t_delay}  {vdd} {t_second+t_pulse+t_delay+t_edge}  0)
rctl_b  ctl_b_src  ctl_b  100

xinvp6  ctl_a  vss vss vdd vdd  bp6  sky130_fd_sc_hd__inv_2
xinvp5  ctl_a  vss vss vdd vdd  bp5  sky130_fd_sc_hd__inv_2
xinvp4  ctl_a  vss vss vdd vdd  bp4  sky130_fd_sc_hd__inv_2
xinvp3  ctl_a  vss vss vdd vdd  bp3  sky130_fd_sc_hd__inv_2
xinvp2  ctl_a  vss vss vdd vdd  bp2  sky130_fd_sc_hd__inv_2
xinvp1  ctl_a  vss vss vdd vdd  bp1  sky130_fd_sc_hd__inv_2
xinvp0  ctl_a  vss vss vdd vdd  bp0  sky130_fd_sc_hd__inv_2
xinvpd  ctl_a  vss vss vdd vdd  bpd  sky130_fd_sc_hd__inv_2
xinvn6  ctl_b  vss vss vdd vdd  bn6  sky130_fd_sc_hd__inv_2
xinvn5  ctl_b  vss vss vdd vdd  bn5  sky130_fd_sc_hd__inv_2
xinvn4  ctl_b  vss vss vdd vdd  bn4  sky130_fd_sc_hd__inv_2
xinvn3  ctl_b  vss vss vdd vdd  bn3  sky130_fd_sc_hd__inv_2
xinvn2  ctl_b  vss vss vdd vdd  bn2  sky130_fd_sc_hd__inv_2
xinvn1  ctl_b  vss vss vdd vdd  bn1  sky130_fd_sc_hd__inv_2
xinvn0  ctl_b  vss vss vdd vdd  bn0  sky130_fd_sc_hd__inv_2
xinvnd  ctl_a  vss vss vdd vdd  bnd  sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xdut    vinp vinn  topp topn  samp samp_d  vdd vss  sampler
xcdac_p topp  bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd  vrefp vrefn  vdd vss  cdac
xcdac_n topn  bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd  vrefp vrefn  vdd vss  cdac

* Stand in for the comparator inputs in reset
ccomp_p  topp  vss  30f
ccomp_n  topn  vss  30f
* Stands in for the reset of the SAR logic and the clock generator
cload_samp_d  samp_d  vss  150f

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(samp) v(topp) v(topn) v(vinp_src) v(vinn_src) v(vrefp) v(vrefn) v(vdd) v(samp_d) v(xdut.ck) v(xdut.ckb)
tran 10p 123n 0 20p

* Supply and reference span at rest
meas tran supply_v   avg v(vdd)               from=100n to=100.9n
let ref_span = v(vrefp) - v(vrefn)
meas tran span_v     avg ref_span             from=100n to=100.9n
let half    = 0.5 * supply_v
let ck_off  = 0.1 * supply_v
let ckb_off = 0.9 * supply_v

* Clock crossing at the sampling edge and at the track start
meas tran t_ck_fall_s   when v(xdut.ck)=$&half   fall=1 from=110n
meas tran t_ckb_rise_s  when v(xdut.ckb)=$&half  rise=1 from=110n
meas tran t_ck_rise_s   when v(xdut.ck)=$&half   rise=1 from=100n
meas tran t_ckb_fall_s  when v(xdut.ckb)=$&half  fall=1 from=100n
let skew_fall = abs(t_ck_fall_s - t_ckb_rise_s)
let skew_rise = abs(t_ck_rise_s - t_ckb_fall_s)
let clock_skew_ps = 1e12 * max(skew_fall, skew_rise)

* samp_d against the gates reaching their off levels (10% and 90% of vdd)
meas tran t_ck_off_s    when v(xdut.ck)=$&ck_off    fall=1 from=110n
meas tran t_ckb_off_s   when v(xdut.ckb)=$&ckb_off  rise=1 from=110n
meas tran t_hold_s      when v(samp_d)=$&half       fall=1 from=110n
meas tran t_samp_s      when v(samp)=$&half         fall=1 from=110n
let t_gates_off_s = max(t_ck_off_s, t_ckb_off_s)
let samp_d_margin_ns = 1e9 * (t_hold_s - t_gates_off_s)
let samp_d_delay_ns  = 1e9 * (t_hold_s - t_samp_s)

* First sample: full-scale input held at its samp_d edge
meas tran t_hold1_s    when v(samp_d)=$&half  fall=1 from=10n
meas tran topp_fs_v    find v(topp)           at=$&t_hold1_s
meas tran topn_fs_v    find v(topn)           at=$&t_hold1_s
meas tran vinp_fs_v    find v(vinp_src)       at=$&t_hold1_s
meas tran vinn_fs_v    find v(vinn_src)       at=$&t_hold1_s
let gain_error_pct = 100 * ((topp_fs_v - topn_fs_v) / (vinp_fs_v - vinn_fs_v) - 1)

* Hold: drift of each plate while its bottom plates stand still
meas tran topp_hold_a_v  find v(topp)  at=20n
meas tran topp_hold_b_v  find v(topp)  at=100n
meas tran topn_hold_a_v  find v(topn)  at=45n
meas tran topn_hold_b_v  find v(topn)  at=100n
let hold_droop_mv = 1e3 * max(abs(topp_hold_b_v - topp_hold_a_v), abs(topn_hold_b_v - topn_hold_a_v))

* Held values at the samp_d edge, before the bottom plates fall
meas tran topp_held_v  find v(topp)     at=$&t_hold_s
meas tran topn_held_v  find v(topn)     at=$&t_hold_s
meas tran vinp_held_v  find v(vinp_src) at=$&t_hold_s
meas tran vinn_held_v  find v(vinn_src) at=$&t_hold_s

* Attenuation by charge: top-plate step when every bottom plate falls
meas tran topp_step_v  find v(topp)  at=122n
meas tran topn_step_v  find v(topn)  at=122n
let alpha_p = (topp_held_v - topp_step_v) / span_v
let alpha_n = (topn_held_v - topn_step_v) / span_v
let alpha   = 0.5 * (alpha_p + alpha_n)

let lsb_v            = 2 * alpha * span_v / 256
let settle_error_lsb = abs((topp_held_v - topn_held_v) - (vinp_held_v - vinn_held_v)) / lsb_v
let topp_error_mv    = 1e3 * (topp_held_v - vinp_held_v)
let topn_error_mv    = 1e3 * (topn_held_v - vinn_held_v)
print settle_error_lsb alpha alpha_p alpha_n topp_error_mv topn_error_mv
print clock_skew_ps samp_d_margin_ns samp_d_delay_ns gain_error_pct hold_droop_mv

* batch mode would run the analysis a second time after this block
quit
.endc

.end

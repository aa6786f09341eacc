sampler_rv -- on-resistance of one sampler transmission gate versus input level
* ==============================================================================
* sampler_rv.sp -- transmission-gate on-resistance versus input level
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option reltol=1e-5 abstol=1e-15

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Top plate held this far below the input
.param v_delta = 5m

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply  vdd_src  0     {vdd}
rsupply  vdd_src  vdd   1
rground  vss      0     1

vrefp_src  vrefp_src  0      {vrefp}
rrefp      vrefp_src  vrefp  20
vrefn_src  vrefn_src  0      {vrefn}
rrefn      vrefn_src  vrefn  20

* Sampling pulse held high, so the gates stay on
vsamp  samp_src  0     {vdd}
rsamp  samp_src  samp  100

* Swept input; the top plate follows it through a small offset source, which
* also carries the AC probe for the top-plate capacitance
vin       vinp  0     {vin_cm}
vdelta    vinp  topp  dc {v_delta}  ac 1
vcm       vinn  0     {vin_cm}
vdelta_n  vinn  topn  {v_delta}

* CDAC controls low: every bottom plate on vrefp, as in tracking
vctl   ctl_src  0    {vdd}
rctl   ctl_src  ctl  100
xinv   ctl  vss vss vdd vdd  ctl_b  sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xdut    vinp vinn  topp topn  samp samp_d  vdd vss  sampler
xcdac_p topp  ctl_b ctl_b ctl_b ctl_b ctl_b ctl_b ctl_b ctl_b  vrefp vrefn  vdd vss  cdac

* Stands in for the comparator input in reset
ccomp_p  topp  vss  30f
* Stands in for the reset of the SAR logic and the clock generator
cload_samp_d  samp_d  vss  150f

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
save vdelta#branch

* Top-plate capacitance at mid-scale, gate on: imaginary part of the probe current
ac lin 1 10meg 10meg
let c_top_pf = 1e12 * abs(imag(vdelta#branch)) / (2 * pi * 10e6)

dc vin 0.4 1.4 0.005
let r = -5m / vdelta#branch
meas dc r_mid_ohm find r at=0.9
meas dc r_min_ohm min r from=0.65 to=1.15
meas dc r_max_ohm max r from=0.65 to=1.15

* f: change of the gate's tau over the swing, as a fraction of its mid-scale value
let f_swing  = (r_max_ohm - r_min_ohm) / r_mid_ohm
let c_top_pf = ac1.c_top_pf
let f_tau_ns = f_swing * r_mid_ohm * c_top_pf * 1e-3
print c_top_pf f_swing f_tau_ns

let r_ohm = r
wrdata sampler_rv.dat r_ohm

* batch mode would run the analysis a second time after this block
quit
.endc

.end

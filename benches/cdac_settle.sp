cdac_settle -- MSB settling and attenuation of one CDAC side
* ==============================================================================
* cdac_settle.sp -- MSB settling and attenuation of one CDAC side
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Reference decoupling, one kit MIM a rail (side in um, about 20 pF)
* The MSB figure holds from 0.5 pF to 180 pF here; larger values only add a
* slow droop tail with the 20 ohm source.
.param dec_side = 100
* Control timing
.param t_reset  = 20n
.param t_sample = 25n
.param t_msb    = 40n
.param t_edge   = 100p

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply  vdd_src  0         {vdd}
rsupply  vdd_src  vdd       1
rground  vss      0         1

vrefp_src  vrefp_src  0      {vrefp}
rrefp      vrefp_src  vrefp  20
vrefn_src  vrefn_src  0      {vrefn}
rrefn      vrefn_src  vrefn  20

* Local decoupling, kit MIM from each reference to vss
xdec_p  vrefp  vss  sky130_fd_pr__cap_mim_m3_1  w={dec_side}  l={dec_side}
xdec_n  vrefn  vss  sky130_fd_pr__cap_mim_m3_1  w={dec_side}  l={dec_side}

* Top-plate reset to the input common mode before the first step
vcm    vcm_src  0       {vin_cm}
rcm    vcm_src  vcm     100
vrst   rst_src  0       pwl(0 {vdd} {t_reset} {vdd} {t_reset+t_edge} 0)
rrst   rst_src  rst     100
xreset top  rst  vcm  vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58

* Controls, inverted by the kit inverters: low here puts a bottom plate at vrefn
vlsb   lsb_src  0       pwl(0 {vdd} {t_sample} {vdd} {t_sample+t_edge} 0)
rlsb   lsb_src  lsb_in  100
vmsb   msb_src  0       pwl(0 {vdd} {t_sample} {vdd} {t_sample+t_edge} 0 {t_msb} 0 {t_msb+t_edge} {vdd})
rmsb   msb_src  msb_in  100

xinv6  msb_in  vss  vss  vdd  vdd  b6  sky130_fd_sc_hd__inv_2
xinv5  lsb_in  vss  vss  vdd  vdd  b5  sky130_fd_sc_hd__inv_2
xinv4  lsb_in  vss  vss  vdd  vdd  b4  sky130_fd_sc_hd__inv_2
xinv3  lsb_in  vss  vss  vdd  vdd  b3  sky130_fd_sc_hd__inv_2
xinv2  lsb_in  vss  vss  vdd  vdd  b2  sky130_fd_sc_hd__inv_2
xinv1  lsb_in  vss  vss  vdd  vdd  b1  sky130_fd_sc_hd__inv_2
xinv0  lsb_in  vss  vss  vdd  vdd  b0  sky130_fd_sc_hd__inv_2
xinvd  lsb_in  vss  vss  vdd  vdd  bd  sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xdut  top  b6 b5 b4 b3 b2 b1 b0 bd  vrefp vrefn  vdd vss  cdac

* Stands in for the sampler and comparator on the top plate
cload_top  top  vss  40f

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(top) v(b6) v(vdd) v(vrefp) v(vrefn)
tran 5p 75n 0 10p

* Supply and reference span at rest
meas tran supply_v  avg v(vdd)     from=1n  to=2n
let ref_span = v(vrefp) - v(vrefn)
meas tran span_v    avg ref_span   from=24n to=24.9n
let half = 0.5 * supply_v

* Attenuation by charge: the top-plate step when every bottom plate falls
meas tran top_track_v    find v(top)  at=24.9n
meas tran top_sampled_v  find v(top)  at=39.9n
let alpha = (top_track_v - top_sampled_v) / span_v
let lsb_v = 2 * alpha * span_v / 256

* MSB raise: error left 2.0 ns after the control edge, against the value 30 ns on
meas tran t_msb_s   when v(b6)=$&half fall=1 from=35n
let t_2ns = t_msb_s + 2n
let t_end = t_msb_s + 30n
meas tran top_2ns_v    find v(top)  at=$&t_2ns
meas tran top_final_v  find v(top)  at=$&t_end
let dac_settle_lsb = abs(top_2ns_v - top_final_v) / lsb_v

* Largest error from 2.0 ns on, so that a zero crossing cannot flatter the figure
let error_lsb = abs(v(top) - top_final_v) / lsb_v
meas tran dac_settle_max_lsb  max error_lsb  from=$&t_2ns to=$&t_end
print alpha dac_settle_lsb

* batch mode would run the analysis a second time after this block
quit
.endc

.end

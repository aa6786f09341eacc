comp_noise -- comparator input noise, an estimate from .noise
* ==============================================================================
* comp_noise.sp -- comparator input noise, an estimate from .noise
* ==============================================================================

* This is an estimate from .noise, because ngspice has no periodic noise
* analysis and its devices make no noise in a transient. A transient of the
* comparator measures the integration time T, from clk rising to the raw
* outputs' common mode reaching the latch NMOS threshold. A copy of the input
* stage is then held at its integration operating point (tail on, drains at
* their level at T/2), and its input-referred noise is integrated from 1 kHz
* to 1/(2T), the noise bandwidth of an integrator that runs for T. The latch
* devices are left out: they act only after the pair's gain has built up.

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Input common mode, set per row; 1 LSB for the transient
.param vicm     = 0.65
.param vid      = 4.1m
* Clock: reset, then one evaluation
.param t_rise   = 3n
.param t_edge   = 100p
* CDAC top plate, kit MIM side in um (about 1.4 pF)
.param top_side = 26.5
* Drain level of the input-stage copy, from the transient
.param vdrain   = 0.3
.csparam vhalf  = {vdd/2}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply  vdd_src  0        {vdd}
rsupply  vdd_src  vdd      1
vaux     vdd_aux  0        {vdd}
rground  vss      0        1

* Inputs through the CDAC's source impedance
vinp_src  inp_src  0       {vicm + vid/2}
rinp      inp_src  inp     1k
xtopp     inp      vss     sky130_fd_pr__cap_mim_m3_1  w={top_side}  l={top_side}
vinn_src  inn_src  0       {vicm - vid/2}
rinn      inn_src  inn     1k
xtopn     inn      vss     sky130_fd_pr__cap_mim_m3_1  w={top_side}  l={top_side}

* Clock: kit inverter standing in for the clock generator's buffer
vclk_src  clk_src  0       pwl(0 {vdd} {t_rise} {vdd} {t_rise+t_edge} 0)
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

* Latch NMOS threshold: the cross-coupled device's size at 0.1 uA per square
ivtn      vdd_aux  vtn     {0.1u*3/0.25}
xvtn      vtn      vtn     0  0  sky130_fd_pr__nfet_01v8      w=3   l=0.25  ad=0.87  as=0.87  pd=6.58   ps=6.58

* Input stage copy at its integration operating point: the integrating tail
* switch and the pair, same sizes as in the comparator (a unit test compares
* them). Gates are driven straight from the noise source: the top plate
* is a capacitor, and the bench's 1 kohm stands in for the CDAC's settling only.
vnp       nz_inp   0       dc {vicm} ac 1
vnn       nz_inn   0       {vicm}
xnz_tail  nz_tail  0       vdd_aux  vdd_aux  sky130_fd_pr__pfet_01v8      w=3    l=0.3   nf=2  ad=0.435  as=0.87    pd=3.58   ps=7.16
xnz_inp   nz_dn    nz_inp  nz_tail  vdd_aux  sky130_fd_pr__pfet_01v8_lvt  w=60   l=0.5   nf=8  ad=8.7    as=10.875  pd=62.32  ps=77.90
xnz_inn   nz_dp    nz_inn  nz_tail  vdd_aux  sky130_fd_pr__pfet_01v8_lvt  w=60   l=0.5   nf=8  ad=8.7    as=10.875  pd=62.32  ps=77.90
vnz_dn    nz_dn    nz_d    0
vnz_dp    nz_dp    nz_d    0
vnz_d     nz_d     0       {vdrain}
* Differential drain current as a voltage, 1 V per mA
hnz_p     nz_out   nz_mid  vnz_dn   1k
hnz_n     nz_mid   0       vnz_dp  -1k

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
save clk xdut.rawp xdut.rawn xdut.dp xdut.dn vtn

* Integration time and drain level from the transient
tran 2p 6n
meas tran vtn_v       find v(vtn) at=1n
let raw_cm = (v(xdut.rawp) + v(xdut.rawn))/2
let d_cm   = (v(xdut.dp) + v(xdut.dn))/2
meas tran t_clk_rise  when v(clk)=$&vhalf rise=1
meas tran t_int_end   when raw_cm=$&vtn_v rise=1
let t_int   = t_int_end - t_clk_rise
let t_mid   = t_clk_rise + t_int/2
meas tran vdrain_v    find d_cm at=$&t_mid
let t_int_ns = t_int*1e9
let bw       = 1/(2*t_int)
let bw_ghz   = bw*1e-9
echo "t_int_ns = $&t_int_ns"
echo "vdrain_v = $&vdrain_v"
echo "bw_ghz = $&bw_ghz"

* Input-referred noise over the integration bandwidth
alterparam vdrain = $&vdrain_v
reset
noise v(nz_out) vnp dec 20 1k $&bw
setplot noise2
let noise_mv = inoise_total*1e3
echo "noise_mv = $&noise_mv"

* batch mode would run the analysis a second time after this block
quit
.endc

.end

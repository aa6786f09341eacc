comp_offset -- comparator input offset by binary search
* ==============================================================================
* comp_offset.sp -- comparator input offset by binary search
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Input common mode, set per row
.param vicm     = 0.65
.param vid      = 0
* Clock: reset, then one evaluation
.param t_rise   = 3n
.param t_eval   = 2.9n
.param t_edge   = 100p
* CDAC top plate, kit MIM side in um (about 1.4 pF)
.param top_side = 26.5
.csparam vhalf  = {vdd/2}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply  vdd_src  0        {vdd}
rsupply  vdd_src  vdd      1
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
xclkbuf   clk_in   vss  vss  vdd  vdd  clk  sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xdut  inp  inn  clk  outp  outn  valid  vdd  vss  comparator

* Loads standing in for the SAR logic's mux inputs and the clock generator
cload_outp   outp   vss  25f
cload_outn   outn   vss  25f
cload_valid  valid  vss  10f

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* Each step starts from the operating point with the inputs settled, resets,
* and evaluates once. Ten halvings of +-30 mV leave a 0.06 mV bracket.
.control
set num_threads=1
save outp valid
set lo = -30m
set hi = 30m
repeat 10
  let mid = ($lo + $hi)/2
  alterparam vid = $&mid
  reset
  tran 5p 6n
  meas tran vout    find v(outp)  at=5.95n
  meas tran vvalid  find v(valid) at=5.95n
  if vvalid < $&vhalf
    echo "no decision at vid = $&mid"
  end
  if vout > $&vhalf
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
end
let offset_mv = ($lo + $hi)/2*1e3
echo "offset_mv = $&offset_mv"

* batch mode would run the analysis a second time after this block
quit
.endc

.end

comp_regeneration -- comparator decision time against input, and input noise
* ==============================================================================
* comp_regeneration.sp -- decision time against input, input noise
* ==============================================================================

* The noise is an estimate from .noise, because ngspice has no periodic noise
* analysis and its devices make no noise in a transient. As in the comp_noise
* bench, a transient gives the integration time T (clk rising to the raw common mode
* at the latch NMOS threshold) and the drain level at T/2, and a copy of the
* input stage held there gives the input-referred noise from 1 kHz to 1/(2T).

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Written by the caller: common modes cm_low and cm_high, the thresholds
* th_low and th_high found there after a decision of 0, and the two input
* sizes v_lsb and v_small
.include $RUN/comp_regeneration.param
.csparam cm_a       = {cm_low}
.csparam cm_b       = {cm_high}
.csparam th_a       = {th_low}
.csparam th_b       = {th_high}
.csparam v_large    = {v_lsb}
.csparam v_tiny     = {v_small}
* Clock: a preset evaluation that decides 0, a reset as long as the slice's,
* then the measured evaluation, cut short once valid has risen. The timing is
* the comp_threshold body's. The integration runs take the first evaluation
* with the preset off.
.param t_rise       = 0.5n
.param t_preset     = 3.5n
.param t_gap        = 3n
.param t_edge       = 100p
.param t_start      = {t_rise + t_preset + t_gap}
.csparam t_measure  = {t_start}
.csparam t_stop     = {t_start + 8n}
.csparam v_preset   = 50m
.csparam t_step     = 10p
.csparam t_int_stop = {t_rise + 5n}
.csparam t_settled  = {t_rise}
.csparam vhalf      = {vdd/2}
* CDAC top plate, kit MIM side in um (about 1.4 pF)
.param top_side     = 26.5
* Drain level of the input-stage copy, set from each transient
.param vdrain       = 0.3

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The devices ahead of xdut are placed as in the comp_threshold body, so that
* a seed draws the same mismatch for the comparator and its thresholds hold.
vsupply  vdd_src  0        {vdd}
rsupply  vdd_src  vdd      1
rground  vss      0        1

* Common mode, measured input and preset, each set with alter; the preset
* acts only while the window source is high, up to the preset's clk fall
vcm_src     cm       0     {cm_high}
vmeasure    measure  0     0
vpreset     preset   0     0
vwindow     window   0     pwl(0 1 {t_rise+t_preset} 1 {t_rise+t_preset+t_edge} 0)

* Inputs through 100 ohm to the top plates, as in the comp_threshold body
binp_src  inp_src  0       v = v(cm) + (v(measure) + v(preset)*v(window))/2
rinp      inp_src  inp     100
xtopp     inp      vss     sky130_fd_pr__cap_mim_m3_1  w={top_side}  l={top_side}
binn_src  inn_src  0       v = v(cm) - (v(measure) + v(preset)*v(window))/2
rinn      inn_src  inn     100
xtopn     inn      vss     sky130_fd_pr__cap_mim_m3_1  w={top_side}  l={top_side}

* Clock: kit inverter standing in for the clock generator's buffer
vclk_src  clk_src  0       pwl(0 {vdd} {t_rise} {vdd} {t_rise+t_edge} 0
+                              {t_rise+t_preset} 0 {t_rise+t_preset+t_edge} {vdd}
+                              {t_start-t_edge} {vdd} {t_start} 0)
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
* Noise fixture
* ------------------------------------------------------------------------------
vaux      vdd_aux  0       {vdd}

* Latch NMOS threshold: the cross-coupled device's size at 0.1 uA per square
ivtn      vdd_aux  vtn     {0.1u*3/0.25}
xvtn      vtn      vtn     0  0  sky130_fd_pr__nfet_01v8      w=3   l=0.25  ad=0.87  as=0.87  pd=6.58   ps=6.58

* Input stage copy at its integration operating point: the integrating tail
* switch and the pair, as in the comparator. The drains are held by a source
* and the differential drain current is read as a voltage, 1 V per mA.
vnp       nz_inp   0       dc {cm_high} ac 1
vnn       nz_inn   0       {cm_high}
xnz_tail  nz_tail  0       vdd_aux  vdd_aux  sky130_fd_pr__pfet_01v8      w=3    l=0.3   nf=2  ad=0.435  as=0.87    pd=3.58   ps=7.16
xnz_inp   nz_dn    nz_inp  nz_tail  vdd_aux  sky130_fd_pr__pfet_01v8_lvt  w=60   l=0.5   nf=8  ad=8.7    as=10.875  pd=62.32  ps=77.90
xnz_inn   nz_dp    nz_inn  nz_tail  vdd_aux  sky130_fd_pr__pfet_01v8_lvt  w=60   l=0.5   nf=8  ad=8.7    as=10.875  pd=62.32  ps=77.90
vnz_dn    nz_dn    nz_d    0
vnz_dp    nz_dp    nz_d    0
vnz_d     nz_d     0       {vdrain}
hnz_p     nz_out   nz_mid  vnz_dn   1k
hnz_n     nz_mid   0       vnz_dp  -1k

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* Each measured decision follows a forced 0, as a SAR decision follows
* another, and the input is moved with alter, which keeps the circuit and its
* mismatch as parsed. The inputs are set about the threshold after a 0, on
* both sides.
.control
set num_threads=1
save clk valid xdut.rawp xdut.rawn xdut.dp xdut.dn vtn

* Decisions at the high common mode
let value = cm_b
set cm = "$&value"
let value = th_b
set th = "$&value"
let value = v_large
set large = "$&value"
let value = v_tiny
set tiny = "$&value"
foreach index 1 2 3 4
  if $index eq 1
    set case = lsb_pos
    let value = $large
  end
  if $index eq 2
    set case = lsb_neg
    let value = -$large
  end
  if $index eq 3
    set case = small_pos
    let value = $tiny
  end
  if $index eq 4
    set case = small_neg
    let value = -$tiny
  end
  let vid = $th + value
  alter vcm_src dc = $cm
  alter vmeasure dc = $&vid
  alter vpreset dc = -$&v_preset
  delete all
  stop when time > $&t_measure
  tran $&t_step $&t_stop
  delete all
  stop when v(valid) > $&vhalf
  resume
  meas tran t_clk   when v(clk)=$&vhalf rise=2
  meas tran t_valid when v(valid)=$&vhalf rise=2
  let last = length(time) - 1
  let split = xdut.rawp[$&last] - xdut.rawn[$&last]
  let t_decide = t_valid - t_clk
  echo "t_{$case} = $&t_decide"
  echo "split_{$case} = $&split"
end

* Integration time, drain level and input noise at both common modes
foreach index 1 2
  if $index eq 1
    set mode = low
    let value = cm_a
    set cm = "$&value"
    let value = th_a
    set th = "$&value"
  else
    set mode = high
    let value = cm_b
    set cm = "$&value"
    let value = th_b
    set th = "$&value"
  end
  let vid = $th + $large
  alter vcm_src dc = $cm
  alter vmeasure dc = $&vid
  alter vpreset dc = 0
  delete all
  tran $&t_step $&t_int_stop
  meas tran vtn_v      find v(vtn) at=$&t_settled
  let raw_cm = (xdut.rawp + xdut.rawn)/2
  let d_cm   = (xdut.dp + xdut.dn)/2
  meas tran t_clk      when v(clk)=$&vhalf rise=1
  meas tran t_int_end  when raw_cm=$&vtn_v rise=1
  let t_int = t_int_end - t_clk
  let t_mid = t_clk + t_int/2
  meas tran vdrain_v   find d_cm at=$&t_mid
  let bandwidth = 1/(2*t_int)
  echo "t_int_$mode = $&t_int"
  echo "vdrain_$mode = $&vdrain_v"

  alter vnz_d dc = $&vdrain_v
  alter vnp dc = $cm
  alter vnn dc = $cm
  noise v(nz_out) vnp dec 20 1k $&bandwidth
  let sigma = inoise_total
  echo "noise_$mode = $&sigma"
end

* batch mode would run the analysis a second time after this block
quit
.endc

.end

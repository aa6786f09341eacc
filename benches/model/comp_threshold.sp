comp_threshold -- comparator threshold after a 0 and after a 1 at two common modes
* ==============================================================================
* comp_threshold.sp -- comparator threshold after each decision, secant steps
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Common modes cm_a and cm_b, written by the caller
.include $RUN/comp_threshold.param
.csparam cm_first    = {cm_a}
.csparam cm_second   = {cm_b}
* Clock: a preset evaluation after a short reset, a reset as long as the
* slice's, then the measured evaluation, cut short once a raw node passes
* v_won. The timing is the comp_offset bench's.
.param t_rise        = 0.5n
.param t_preset      = 3.5n
.param t_gap         = 3n
.param t_edge        = 100p
.param t_start      = {t_rise + t_preset + t_gap}
.csparam t_measure   = {t_start}
.csparam t_read      = {t_rise + t_preset - 0.1n}
.csparam t_stop      = {t_start + 4n}
.csparam t_step      = 40p
* Preset: beyond any threshold, so that it forces its decision
.csparam v_preset    = 50m
.csparam v_won       = {0.75*vdd}
* Raw-node split up to which the response is taken as linear in the input
.csparam v_lin       = 0.3
* Steering steps towards the threshold
.csparam step_wide   = 1m
.csparam step_narrow = 0.3m
.csparam step_close  = 0.6m
* CDAC top plate, kit MIM side in um (about 1.4 pF)
.param top_side      = 26.5

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The devices ahead of xdut are placed as in the comp_offset bench, so that a
* seed draws the same mismatch for the comparator in both benches.
vsupply  vdd_src  0        {vdd}
rsupply  vdd_src  vdd      1
rground  vss      0        1

* Common mode, measured input and preset, each set with alter; the preset
* acts only while the window source is high, up to the preset's clk fall
vcm_src     cm       0     {cm_a}
vmeasure    measure  0     0
vpreset     preset   0     0
vwindow     window   0     pwl(0 1 {t_rise+t_preset} 1 {t_rise+t_preset+t_edge} 0)

* Inputs through 100 ohm to the top plates, as in the comp_offset bench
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
* Control
* ------------------------------------------------------------------------------
* A SAR decision always follows another, so every run forces a decision
* first (after 0 or after 1) and measures the one that follows. The inputs
* are moved with alter, which keeps the circuit and its mismatch as parsed.
* The raw-node split of the measured evaluation of each run is written out
* (zero before it), and each threshold is taken from those tables afterwards.
* The steps here only steer the input towards it. Actions: 0 probe, 1 wide
* step towards the threshold, 2 narrow step, 3 secant of the last two runs at
* the last instant both were linear.
* Each search after a 0 starts from the last threshold found, which at the
* other common mode can lie several millivolts away, so it takes a wide step
* first. Each search after a 1 starts from the threshold after a 0, which
* lies twice the memory away. Far from the threshold the secant can overshoot,
* so a secant step that leaves the bracket of the runs made so far halves it
* instead, and secant and narrow steps repeat, up to four times, until the
* last two runs of a search decide opposite ways less than step_close apart.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.rawp xdut.rawn

* Values that outlive a run are kept in variables, because a vector belongs
* to the plot of the run that made it.
let value = cm_first
set cm_a = "$&value"
let value = cm_second
set cm_b = "$&value"
let value = t_read
set t_preset_read = "$&value"
set seed = 0
set run = 0
foreach cm $cm_a $cm_b
  foreach after 0 1
    set actions = ( 0 2 3 2 3 2 3 2 3 2 )
    if $after eq 0
      set actions = ( 0 1 3 2 3 2 3 2 3 2 )
    end
    let value = (2*$after - 1)*v_preset
    set preset = "$&value"
    set group_runs = 0
    set found = 0
    set below = -40m
    set above = 40m
    foreach action $actions

      * Input
      if $action eq 0
        set v = $seed
      end
      if ($action eq 1) and ($found eq 0)
        let value = $v - $sign*step_wide
        set v = "$&value"
      end
      if ($action eq 2) and ($found eq 0)
        let value = $v - $sign*step_narrow
        set v = "$&value"
      end
      if ($action eq 3) and ($found eq 0)
        let t_fit = min($t_lin, $t_lin_old)
        let near = abs({$plot_old}.time - t_fit)
        let y_old = mean({$plot_old}.vd*(near le vecmin(near)))/mean(near le vecmin(near))
        let near = abs({$plot}.time - t_fit)
        let y_new = mean({$plot}.vd*(near le vecmin(near)))/mean(near le vecmin(near))
        let gain = (y_new - y_old)/($v - $v_old)
        let value = $v - $sign*step_wide
        if gain gt 0
          let value = $v - y_new/gain
        end
        if value gt $v + 30m
          let value = $v + 30m
        end
        if value lt $v - 30m
          let value = $v - 30m
        end
        if (value ge $above) or (value le $below)
          let value = ($below + $above)/2
        end
        set v = "$&value"
        set seed = "$&value"
      end
      if $found eq 0
        alter vcm_src dc = $cm
        alter vmeasure dc = $v
        alter vpreset dc = $preset

        * Preset and reset, then the measured evaluation, stopped once a
        * raw node has won
        delete all
        stop when time > $&t_measure
        tran $&t_step $&t_stop
        delete all
        stop when v(xdut.rawp) > $&v_won
        stop when v(xdut.rawn) > $&v_won
        resume

        * Record
        let near = abs(time - $t_preset_read)
        let preset_split = mean((xdut.rawp - xdut.rawn)*(near le vecmin(near)))/mean(near le vecmin(near))
        let vd = (xdut.rawp - xdut.rawn)*(time ge t_measure)
        let last = length(vd) - 1
        let t_end = time[$&last]
        let value = $run + 1
        set run = "$&value"
        wrdata $RUN/comp_threshold_{$run}.txt vd
        echo "run{$run}_cm = $cm"
        echo "run{$run}_after = $after"
        echo "run{$run}_preset_split = $&preset_split"
        echo "run{$run}_vid = $v"
        echo "run{$run}_end = $&t_end"

        * Kept for the next step
        let over = abs(vd) ge v_lin
        let value = min(vecmin(time + (1 - over)), t_end)
        if $run gt 1
          set plot_old = $plot
          set t_lin_old = $t_lin
          set v_old = $v_last
        end
        set plot = $curplot
        set t_lin = "$&value"
        set v_last = $v
        let value = 2*(vd[$&last] gt 0) - 1
        if value gt 0
          if $v lt $above
            set above = $v
          end
        else
          if $v gt $below
            set below = $v
          end
        end
        if $group_runs gt 0
          if (value ne $sign) and (abs($v_last - $v_old) lt step_close)
            set found = 1
          end
        end
        set sign = "$&value"
        let value = $group_runs + 1
        set group_runs = "$&value"
      end
    end
  end
end
echo "runs = $run"

* batch mode would run the analysis a second time after this block
quit
.endc

.end

* ==============================================================================
* code_width.sp -- DC conversions of the slice on a fine input grid
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include $ROOT/circuits/ocoslice.spice
.include $ROOT/build/sarlogic/sar_logic.spice

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option klu

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Grid: count inputs from first LSB upwards in steps of step LSB, with the
* LSB measured by the caller; vin only sets the operating point
.param vin      = 0
.param code     = 4
.param lsb      = 4m
.param first    = 4
.param step     = 0.1
.param count    = 31
.csparam grid_lsb   = {lsb}
.csparam grid_first = {first}
.csparam grid_step  = {step}
.csparam grid_count = {count}
.csparam common     = {vin_cm}
.csparam vhalf      = {vdd/2}
.csparam high       = {0.8*vdd}
.csparam low        = {0.2*vdd}
* longest run: the sampling edge and the specification's 70 ns
.csparam t_stop     = {tfall + 70n}

* ------------------------------------------------------------------------------
* Sources, DUT and loads
* ------------------------------------------------------------------------------
.include $ROOT/benches/slice_circuit.spice

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* Each input is one conversion from a tracking start, stopped 1 ns after done
* rises. A conversion that never raises done, or leaves a bit between 20 and
* 80 % of the supply, prints a code of -1, which the caller rejects.
.control
set num_threads=1
save v(done) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
let index = 0
repeat $&grid_count
  let vin_now = (grid_first + index*grid_step)*grid_lsb
  let vp = common + vin_now/2
  let vn = common - vin_now/2
  alter vinp_src dc = $&vp
  alter vinn_src dc = $&vn

  delete all
  stop when v(done) > $&vhalf
  tran 50p $&t_stop
  let last = length(time) - 1
  let t_done = time[$&last]
  let code_now = -1
  if t_done lt t_stop - 1p
    let t_read = t_done + 1n
    delete all
    stop when time > $&t_read
    resume
    let last = length(time) - 1
    let levels = vector(8)
    let levels[0] = v(d0)[$&last]
    let levels[1] = v(d1)[$&last]
    let levels[2] = v(d2)[$&last]
    let levels[3] = v(d3)[$&last]
    let levels[4] = v(d4)[$&last]
    let levels[5] = v(d5)[$&last]
    let levels[6] = v(d6)[$&last]
    let levels[7] = v(d7)[$&last]
    let bits = levels gt vhalf
    let unclear = mean((levels gt low) and (levels lt high))
    if unclear eq 0
      let code_now = bits[0] + 2*bits[1] + 4*bits[2] + 8*bits[3] + 16*bits[4] + 32*bits[5] + 64*bits[6] + 128*bits[7]
    end
  end
  echo "vin_$&index = $&vin_now"
  echo "code_$&index = $&code_now"
  let index = index + 1
end
echo "grid_points = $&index"

* batch mode would run the analysis a second time after this block
quit
.endc

.end

* ==============================================================================
* slice_circuit.spice -- sources, slice and loads of the slice decks
* ==============================================================================

* Included by slice.sp and code_width.sp, which set vin and code, include the
* slice and its logic, and run it.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param tfall    = 12.5n
.param tperiod  = 100n
.param tedge    = 100p

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* supply and references through their source impedance
vdd_src    vdd_ideal   0  {vdd}
rdd        vdd_ideal   vdd        1
vrefp_src  vrefp_ideal 0  {vrefp}
rrefp      vrefp_ideal vrefp      20
vrefn_src  vrefn_ideal 0  {vrefn}
rrefn      vrefn_ideal vrefn      20

* differential DC input, 100 ohm each side
vinp_src   vinp_ideal  0  {vin_cm + vin/2}
rinp       vinp_ideal  vinp       100
vinn_src   vinn_ideal  0  {vin_cm - vin/2}
rinn       vinn_ideal  vinn       100

* sampling pulse: tracking from the start, falls at tfall, tracks again one period later
vsamp_src  samp_ideal  0  pwl(0 {vdd} {tfall} {vdd} {tfall+tedge} 0
+                             {tperiod} 0 {tperiod+tedge} {vdd}
+                             {tperiod+tfall} {vdd} {tperiod+tfall+tedge} 0)
rsamp      samp_ideal  samp       100

* static timeout code through pin resistance
vdly2_src  dly2_ideal  0  {vdd*floor(code/4)}
rdly2      dly2_ideal  dly2       1k
vdly1_src  dly1_ideal  0  {vdd*(floor(code/2)-2*floor(code/4))}
rdly1      dly1_ideal  dly1       1k
vdly0_src  dly0_ideal  0  {vdd*(code-2*floor(code/2))}
rdly0      dly0_ideal  dly0       1k

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xdut  vinp vinn samp dly2 dly1 dly0 vrefp vrefn
+     d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0  ocoslice

* output loads
cl_d7   d7   0 5f
cl_d6   d6   0 5f
cl_d5   d5   0 5f
cl_d4   d4   0 5f
cl_d3   d3   0 5f
cl_d2   d2   0 5f
cl_d1   d1   0 5f
cl_d0   d0   0 5f
cl_done done 0 5f

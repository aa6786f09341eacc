* ==============================================================================
* cdac.spice -- one side of the binary capacitor DAC
* ==============================================================================

.subckt cdac top b6 b5 b4 b3 b2 b1 b0 bd vrefp vrefn vdd vss
* vdd is not used inside: the drivers run between the references.

* ------------------------------------------------------------------------------
* Bottom-plate drivers
* ------------------------------------------------------------------------------
* One inverter a group. Each PMOS sits in its own n-well on vrefp, so its
* body is tied to its source; the NMOS bodies are on vss.

* MSB: 0.25 LSB left 2.0 ns after the control edge at ss_cold, with
* the references through 20 ohm. The P/N ratio balances the rising plate
* against the return of the other groups to vrefn.
xpb6  db6  b6   vrefp vrefp  sky130_fd_pr__pfet_01v8_lvt  w=16     l=0.35  ad=4.64    as=4.64    pd=32.58   ps=32.58
xnb6  db6  b6   vrefn vss    sky130_fd_pr__nfet_01v8_lvt  w=6      l=0.15  ad=1.74    as=1.74    pd=12.58   ps=12.58

* Lower groups: scaled with weight, down to the minimum width
xpb5  db5  b5   vrefp vrefp  sky130_fd_pr__pfet_01v8_lvt  w=8      l=0.35  ad=2.32    as=2.32    pd=16.58   ps=16.58
xnb5  db5  b5   vrefn vss    sky130_fd_pr__nfet_01v8_lvt  w=3      l=0.15  ad=0.87    as=0.87    pd=6.58    ps=6.58
xpb4  db4  b4   vrefp vrefp  sky130_fd_pr__pfet_01v8_lvt  w=4      l=0.35  ad=1.16    as=1.16    pd=8.58    ps=8.58
xnb4  db4  b4   vrefn vss    sky130_fd_pr__nfet_01v8_lvt  w=1.5    l=0.15  ad=0.435   as=0.435   pd=3.58    ps=3.58
xpb3  db3  b3   vrefp vrefp  sky130_fd_pr__pfet_01v8_lvt  w=2      l=0.35  ad=0.58    as=0.58    pd=4.58    ps=4.58
xnb3  db3  b3   vrefn vss    sky130_fd_pr__nfet_01v8_lvt  w=0.75   l=0.15  ad=0.2175  as=0.2175  pd=2.08    ps=2.08
xpb2  db2  b2   vrefp vrefp  sky130_fd_pr__pfet_01v8_lvt  w=1      l=0.35  ad=0.29    as=0.29    pd=2.58    ps=2.58
xnb2  db2  b2   vrefn vss    sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xpb1  db1  b1   vrefp vrefp  sky130_fd_pr__pfet_01v8_lvt  w=0.5    l=0.35  ad=0.145   as=0.145   pd=1.58    ps=1.58
xnb1  db1  b1   vrefn vss    sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xpb0  db0  b0   vrefp vrefp  sky130_fd_pr__pfet_01v8_lvt  w=0.42   l=0.35  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xnb0  db0  b0   vrefn vss    sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* Dummy unit, minimum
xpbd  dbd  bd   vrefp vrefp  sky130_fd_pr__pfet_01v8_lvt  w=0.42   l=0.35  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xnbd  dbd  bd   vrefn vss    sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* ------------------------------------------------------------------------------
* Unit capacitors
* ------------------------------------------------------------------------------
* 2.3 x 2.3 um, about 12 fF: C_dac stays above 1.04 pF at ff_hot, cap low.
* One instance a unit so that every unit draws its own mismatch.
* b6, 64 units
xcb6_0  top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_1  top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_2  top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_3  top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_4  top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_5  top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_6  top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_7  top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_8  top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_9  top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_10 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_11 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_12 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_13 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_14 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_15 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_16 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_17 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_18 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_19 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_20 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_21 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_22 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_23 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_24 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_25 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_26 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_27 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_28 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_29 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_30 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_31 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_32 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_33 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_34 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_35 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_36 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_37 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_38 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_39 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_40 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_41 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_42 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_43 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_44 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_45 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_46 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_47 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_48 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_49 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_50 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_51 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_52 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_53 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_54 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_55 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_56 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_57 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_58 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_59 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_60 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_61 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_62 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb6_63 top db6  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
* b5, 32 units
xcb5_0  top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_1  top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_2  top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_3  top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_4  top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_5  top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_6  top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_7  top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_8  top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_9  top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_10 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_11 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_12 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_13 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_14 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_15 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_16 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_17 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_18 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_19 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_20 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_21 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_22 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_23 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_24 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_25 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_26 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_27 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_28 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_29 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_30 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb5_31 top db5  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
* b4, 16 units
xcb4_0  top db4  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb4_1  top db4  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb4_2  top db4  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb4_3  top db4  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb4_4  top db4  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb4_5  top db4  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb4_6  top db4  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb4_7  top db4  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb4_8  top db4  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb4_9  top db4  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb4_10 top db4  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb4_11 top db4  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb4_12 top db4  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb4_13 top db4  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb4_14 top db4  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb4_15 top db4  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
* b3, 8 units
xcb3_0  top db3  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb3_1  top db3  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb3_2  top db3  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb3_3  top db3  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb3_4  top db3  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb3_5  top db3  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb3_6  top db3  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb3_7  top db3  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
* b2, 4 units
xcb2_0  top db2  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb2_1  top db2  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb2_2  top db2  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb2_3  top db2  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
* b1, 2 units
xcb1_0  top db1  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
xcb1_1  top db1  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
* b0, 1 unit
xcb0_0  top db0  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3
* bd, 1 unit
xcbd_0  top dbd  sky130_fd_pr__cap_mim_m3_1  w=2.3 l=2.3

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Top-plate routing, then each group's bottom-plate net (plates and routing)
cw_top  top  vss  30f
cw_b6   db6  vss  70f
cw_b5   db5  vss  37f
cw_b4   db4  vss  21f
cw_b3   db3  vss  13f
cw_b2   db2  vss  9f
cw_b1   db1  vss  7f
cw_b0   db0  vss  6f
cw_bd   dbd  vss  6f

.ends cdac

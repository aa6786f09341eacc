# clkgen: abutted guard rings fail Magic's DRC

## 1 Seen

The first drawing placed every transistor with the generator's own guard ring and abutted the rings, so that neighbors shared a ring side (`layout/clkgen.tcl`, Magic's `drc check` in the script). Magic's full DRC reported 54 errors of the kind "This layer can't abut or partially overlap between subcells", all on shared sides of rings of different heights. With the rings 0.45 um apart the drawing passed, but its rows were 96 um long and the bit cycle at tt was 7.10 ns after extraction, against 3.59 ns on the schematic (`signoff sim signoff/clkgen.toml clkgen --corner tt`, with and without `--schematic`).

## 2 Cause

Each ring side carries a row of tap contacts whose length follows the device width. Two rings of different heights put two contact rows of different lengths on the same side, which partly overlap, and Magic refuses contact areas that partly overlap between cells. Each ring, with the gap that kept the wells merged, also added about 0.65 um to the width of every device, which made the rows long and the wiring heavy.

## 3 Fix

The transistors are now drawn with `guard 0`, and each row has one tap strip along the channel, tied to its supply every eight devices. The PMOS row stands in one well drawn over the whole row. The rows are now about 75 um long, with zero DRC errors in Magic's rules and in the kit's KLayout deck (`signoff run signoff/clkgen.toml`).

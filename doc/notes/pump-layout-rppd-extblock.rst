Pump layout: zero resistor without EXTBlock
===========================================

Magic wrote Rz (rppd, bar 0) without the EXTBlock layer (111/0), so the extraction found no resistor and LVS failed with rep and repc unmatched.
Magic has no paint type that writes 111/0, and its GDS output rule for the layer gave nothing here.
The script now writes a one-rectangle GDS cell on 111/0 (the resistor's poly grown by 0.18 um, rule Rppd.d) with Tcl's binary format, reads it back after ``gds readonly true`` and places it over the resistor.
Magic copies a read-only cell unchanged into its output, so the layer reaches the GDS, and LVS matches.

Pump layout: integer finger widths
==================================

The first LVS of the drawn pump reported XMq1 and XMq2 (w=10u, ng=4) at W=8 in the layout.
The script read w=10u as the integer 10, and Tcl's expr divided it by ng as integers, so every finger came out 2 um wide instead of 2.5 um.
Every other device divided evenly and matched, which hid the fault.
The finger width is now computed in floating point (double(w) / ng), and LVS matches.

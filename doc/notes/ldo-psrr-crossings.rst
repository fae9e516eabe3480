LDO supply rejection at the crossings
=====================================

The hand LDO bench (schematic, 1.13 V, 6 mA) misses the 40 dB rejection at
10 MHz at three of the four crossings: 33.6 dB with ff, bcs passives, 105 C
and 1.14 V, 34.0 dB with ff, wcs passives, 105 C and 1.26 V, and 38.3 dB with
ss, wcs passives, -40 C and 1.14 V. Only ss with bcs passives at -40 C holds
(42.2 dB worst). At 0.1 and 1 MHz every crossing gives 42 dB or more.

The cause is the one the note on regulator supply rejection gives for the
slow and fast corners. The vdd feed into the divider tap is sized to cancel
the output conductance of the typical pass device, so the cancellation is
off wherever the pass device is not typical, and at 10 MHz the loop has too
little gain left to make up the difference.

The fix is the one planned there, a feed that tracks a replica of the pass
device. It is not in the netlist yet (ldo d9492ad0fe0d), so the miss stays
listed, and the bench must be rerun at the crossings when the fix lands.

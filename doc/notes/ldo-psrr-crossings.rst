LDO supply rejection at the crossings
=====================================

The hand LDO bench (schematic, 1.13 V, 6 mA) missed the 40 dB rejection at
three of the four crossings with the first fix of this release: 33.6 dB with
ff, bcs passives, 105 C and 1.14 V, 34.0 dB with ff, wcs passives, 105 C and
1.26 V, and 38.3 dB with ss, wcs passives, -40 C and 1.14 V, each at 10 MHz.
Only ss with bcs passives at -40 C held (42.2 dB at 0.1 MHz).

The cause was a vdd feed into the divider tap that was sized to cancel the
output conductance of the typical pass device, through 1.7 Mohm for the flat
part and 16 fF for the phase advance above the gate pole. Neither part tracks the pass
device. We checked this on the old netlist with vref at 0.50 V (runs b50,
brsf07, bcsf0 and bcsf2 in build/ldo3, schematic).

- At slow the pass device is closer to the linear region and its gds/gm is
  larger, so the resistive part is short at every frequency. With 1.4 times
  the share the rejection at 0.1 MHz rose from 35.3 to 39.7 dB.
- At fast (-40 C) the capacitive part is too large. Without it the 10 MHz
  figure rose from 35.2 to 36.9 dB, and with twice the capacitance it fell to
  29.9 dB.
- At ff_hot_low (105 C) the capacitive part is too small. Without it the
  10 MHz figure fell from 33.7 to 29.4 dB, and with twice the capacitance it
  rose to 35.5 dB.

So the 10 MHz error has opposite signs at the two ff corners, and no single
feed can serve both.

The feed is gone. The pass gate is now driven through a cascoded replica of
the pass device, which moves the gate by vdd times (1 + gds/gm) of a device
at the same process, temperature and supply, and nearly the same Vsd, as the
pass device (see the note on regulator supply rejection). The rejection now
holds at every crossing.

The bench holds vref at 0.50 V and ran in build/ldo3/after-CROSSING (ldo
3fa5deeaaab3). The figures before are from build/ldo3/before-CROSSING (ldo
d9492ad0fe0d, vref 0.5015 V).

===========  ===============  ========  ===========================  ============  =============
Crossing     vreg at 0 and    Dropout   PSRR at 0.1, 1 and 10 MHz    Worst before  Phase margin
             6 mA             (6 mA)    (1.13 V, 6 mA)                             (tank load)
===========  ===============  ========  ===========================  ============  =============
ss_cold_low  0.984, 0.949 V   39 mV     50.9, 50.9, 47.2 dB          38.3 dB       87 deg
ff_hot_low   1.007, 0.950 V   31 mV     48.9, 49.0, 50.0 dB          33.6 dB       84 deg
ss_bcs_cold  0.984, 0.949 V   39 mV     51.0, 51.0, 55.5 dB          42.2 dB       83 deg
ff_wcs_hot   1.010, 0.951 V   31 mV     48.8, 48.9, 56.7 dB          34.0 dB       88 deg
===========  ===============  ========  ===========================  ============  =============

The worst case at the crossings is now ss_cold_low at 10 MHz (47.2 dB). With
a current-source load the phase margin stays at 75 degrees or more from 0.3
to 6 mA at every crossing. vreg at 6 mA stays within 1 mV of 0.95 V.

Loop filter
===========

Design
------

The filter is the plan's third-order network built from kit devices. R1 and
C1 set the zero, C2 sits at the pump output and R3 with C3 adds the ripple
pole in front of the varactors. Two NMOS switches tie vcp and ser to vmid
while preset is high.

======  ========  =========================  ================================
Device  Value     Size                       Note
======  ========  =========================  ================================
XR1     12.5 kΩ   rppd 2u x 96.5u            48 squares, wide for small edge error
XC1     54 pF     cap_cmim 63.19u square x9  the kit allows 8 pF a cell
XC2     2.5 pF    cap_cmim 40.77u square
XR3     5 kΩ      rppd 1u x 19.2u
XC3     0.3 pF    cap_cmim 14.09u square     varactors add about 0.6 pF
XM1     switch    nmos 4u/0.25u, ng=2        ser, charges C1
XM2     switch    nmos 1u/0.25u              vcp, charges C2
======  ========  =========================  ================================

Measured at typical, R1 is 12.50 kΩ and C1 54.0 pF. At slow R1 is 13.96 kΩ
(+11.7%, wcs sheet resistance and 105 °C) and at fast 11.15 kΩ (−10.8%). The
MIM capacitors move by exactly ±10%.

Preset switches
---------------

vmid is 0.55 V, so a switch gate at vdd has about 0.3 V of overdrive at slow.
We use l = 0.25u rather than the minimum because at 0.13u the threshold is
higher and the on-resistance is worse (16.7 kΩ for 1u/0.13u against about
7 kΩ for 1u/0.25u at ss and 105 °C). XM1 is about 1.7 kΩ at slow. From a filter
at 0 V or 1.2 V and vmid driven through 100 Ω, ser is within 1 mV of vmid
after 0.3 to 0.54 µs at typical and 0.59 to 1.15 µs at slow. Releasing
preset moves ser by less than 0.1 mV.

When released, the gates sit at 0 V while vcp and ser stay above 0.3 V, so
each switch is off with Vgs below −0.3 V. The off current is about 1 pA at
105 °C, which the pump replaces in 0.1 fs a reference cycle.

The bias block's vmid is a divider with a Thevenin resistance of about
20 kΩ. With C1 that is a 1.1 µs time constant, which sets the preset time
rather than the switches. Through 20 kΩ, ser comes within 5 mV of vmid after
5.6 µs from 0 V and 7.3 µs from 1.2 V at typical, and 6.3 and 9.2 µs at
slow. This is slower than the 2 µs we aimed for. It matters at start-up,
where the sequencer waits 1024 reference cycles (10.24 µs) before the band
search counts the bands with vtune at vmid, so it fits, but with little
margin at slow. A follower on vmid would bring it back to the times above.

Loop gain
---------

The loop_ac bench drives the filter with Icp/2π (Icp = 100 µA) and follows it
with Kvco/s (160 MHz/V), 1/N and a 5 ns delay for the PFD's sampling. The
delay is an ideal transmission line, which is exact in an AC run. vtune is
loaded by 0.6 pF for the varactors. The pump current at the corners follows
1/R1, as the bias block sets it, and the low and high gain rows add the
Icp·R1 (±7%) and Kvco (±10%) budgets.

======  ===========  ================  ================
Corner  Gain         N = 30            N = 31
======  ===========  ================  ================
tt      1.00         0.992 MHz, 59.2°  0.964 MHz, 59.3°
tt      0.84 (low)   0.846 MHz, 59.5°  0.822 MHz, 59.5°
tt      1.18 (high)  1.148 MHz, 58.3°  1.115 MHz, 58.5°
slow    0.90         0.973 MHz, 58.7°  0.945 MHz, 59.0°
slow    0.75 (low)   0.830 MHz, 59.7°  0.806 MHz, 59.8°
slow    1.05 (high)  1.124 MHz, 57.3°  1.092 MHz, 57.6°
fast    1.12         1.014 MHz, 58.8°  0.984 MHz, 58.7°
fast    0.94 (low)   0.866 MHz, 58.4°  0.841 MHz, 58.2°
fast    1.32 (high)  1.172 MHz, 58.6°  1.138 MHz, 58.7°
======  ===========  ================  ================

The gain column is the loop gain against Icp = 100 µA and 160 MHz/V.
The crossover stays within 0.81 to 1.17 MHz and the margin at or above 57.3°,
inside the 0.79 to 1.18 MHz and 57° that the loop was planned for. With the
pump current held at 100 µA instead, slow gives 1.073 MHz and 57.8° and fast
0.916 MHz and 58.6° at N = 30.

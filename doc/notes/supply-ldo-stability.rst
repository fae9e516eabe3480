Regulator stability and supply rejection
========================================

The first regulator had a 100 uA error amplifier and a 49 pF output capacitor.
The testbench load steps settled, but a loop-gain deck that breaks the loop
at the amplifier input showed only 20 to 23 degrees of phase margin from 1 to
6 mA. PSRR at 1.13 V and 6 mA was
22.7 dB at 10 MHz at typical and 19.0 dB at slow, below the 25 dB the
pushing budget needs.

The cause is the pass device. With 0.18 V across it at 1.13 V its gm/gds is
about 4, so the supply rejection at 10 MHz depends on loop gain there, and
the gate and output poles both sit near a few MHz. Larger or longer pass
devices raise gm/gds but add gate capacitance and lose more loop gain than
they win. A gate capacitor to vdd makes the gate pole dominant but leaves no
loop gain at 10 MHz (PSRR fell to 5 to 15 dB). Doubling the amplifier current
alone gave 34 dB but oscillated at 6 mA.

The fix keeps the 200 uA amplifier and makes the output pole dominant with a
375 pF internal capacitor. Without the 10 ohm in series the margin stayed
near 20 degrees, because the output capacitance alone gives no phase lead.
With it the margin rose to 47 degrees, and a 150 fF capacitor across the
upper divider resistor brought it to at least 60 degrees at every corner.
The worst PSRR is now 27.4 dB (slow). The PSRR at 10 MHz hardly depends on
the capacitor size, so a smaller capacitor trades only margin (240 pF gives
about 62 degrees at typical).

The same work moved vref. The first reference was an I*R node of the
constant-gm core, and it spread by 12% over the corners. At slow that put
vreg at 1.01 V on a 1.14 V supply, inside the dropout region, and the PSRR
of the bias and regulator together fell to 21 dB. The two-diode stack now
used spreads by 3%.

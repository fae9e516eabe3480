Pump layout: narrow fingers
===========================

The kit's generator puts the gate contact 0.22 um outside the channel.
For fingers under 1 um wide at l=0.13 (the logic's 0.5 um nmos and the DAC switches' 0.3 um fingers) that brought the gate's Metal1, Via1 and Metal2 within 0.18, 0.22 and 0.21 um of the drain's and source's (M1.b, V1.b and M2.b, 220 Metal2 errors at first).
The 0.3 um fingers' contacts were also under Metal1's minimum area (M1.d).
Fingers under 1 um now get gate_to_polycont 0.5, and the 0.3 um fingers a Metal1 patch 0.45 um long on each contact, which clears all four rules.

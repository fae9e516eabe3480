Divider delay on a transmission line
====================================

The first vcodiv delayed the frequency by the divider delay on a lossless line (T
element, 400 ps) and integrated the delayed frequency, so that the phase was the
phase of one delay ago. A 1 µs deck did not finish in ten minutes. From the first
divided edge on, the step fell to about 1e-16 s every 400 ps, because the line sets a
breakpoint one delay after each of its own breakpoints and so keeps them coming.
vcodiv now holds the time at which each count ends and makes div as a function of
time, one delay later, with no line.

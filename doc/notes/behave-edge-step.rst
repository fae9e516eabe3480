Div edge and the time step
==========================

An edge made by a behavioural source is not found by ngspice's truncation error
control. A 27 ps tanh edge driving a 1 nF capacitor was stepped over at 100 ps, and an
edge timer that integrated a sharp internal edge came out 0.2 to 8 ps late or early,
depending on where the steps fell. With the edge made as a function of time its timing
no longer depended on the step, but a reader still saw it only at the time points: at
a 20 ps maximum step the measured edges into the schematic pfd were up to 0.33 ps off
(0.04 ps at 10 ps, 0.009 ps at 6 ps). vcodiv now lays a train of 13 breakpoints, 10 ps
apart, over each edge, timed from an alert 200 ps ahead. The edges then hold within
0.006 ps at maximum steps from 6 to 50 ps, and 0.7 ps at 100 ps, where the alert's
time point can fall past the train.

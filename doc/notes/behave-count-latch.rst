Count end on an analog latch
============================

The end of the running count was first held on an analog master-slave latch, each
node a 1 pF capacitor with a 20 ps tracking current, copied once a count. The count
end came out up to 3e-6 cycles short after each copy, so the edges drifted by
0.05 ps over 450 ns at 3 GHz. At a 100 ps step the trapezoidal rule turns the 20 ps
relaxation into a ringing of -0.43 a step, which had not settled when the copy window
closed. Nothing shortened the step, because the truncation tolerance of a node near
1000 V is a thousand times wider than the error. The count end is now the sum of two
event-driven real accumulators, which hold exact values.

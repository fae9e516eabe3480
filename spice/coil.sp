* tank coil, ideal pi model
.subckt coil a b ct

* 1 nH a half, series loss for Q = 10 at 3.05 GHz (2*pi*3.05G*1n/10)
L1 a ma 1n
R1 ma ct 1.916
L2 b mb 1n
R2 mb ct 1.916

* winding capacitance
C1 a ct 20f
C2 b ct 20f

.ends coil

* oscillator and coil stand-in, sine at f0(band) + kvco*(vtune - 0.55)
.subckt vco_ideal vreg vss vtune vvar b0 b1 b2 iref outp outn
+ params: ftop=3.218g fstep=42meg kvco=160meg vcentre=0.55 fmid=3.05g amplitude=0.45

* Bands are 42 MHz apart and code 0 is the highest. With these values 3.0 GHz
* locks in band 5 at vtune = 0.50 V and 3.1 GHz in band 3 at 0.60 V.
Bband band vss v=u(v(b0,vss) - {vdd/2}) + 2*u(v(b1,vss) - {vdd/2}) + 4*u(v(b2,vss) - {vdd/2})

* frequency less fmid in Hz (benches read it), and the phase in cycles less
* the fmid*time ramp, so both nodes stay small
* The integrator starts from zero at time 0. Rphase only gives the node a DC
* path, its 1000 s time constant is far beyond any run.
Bdeviation deviation vss v={ftop - fmid} - {fstep}*v(band,vss) + {kvco}*(v(vtune,vss) - {vcentre})
Bphase vss phase i=1e-9*v(deviation,vss)*u(time - 1e-15)
Cphase phase vss 1n
Rphase phase vss 1e12

Bp outp vss v=v(vreg,vss) + {amplitude}*sin(2*pi*({fmid}*time + v(phase,vss)))
Bn outn vss v=v(vreg,vss) - {amplitude}*sin(2*pi*({fmid}*time + v(phase,vss)))

* loads standing in for the tail and the bias inputs
Itail vreg vss 4m
Riref iref vss 10k
Rvvar vvar vss 1meg
.ends vco_ideal

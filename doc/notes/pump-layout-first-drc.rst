Pump layout: plate pad and ring tie
===================================

Two smaller DRC errors came up while the pump's wiring took shape.
The Metal5 pad that brings Crep's top plate down to Metal3 sat within 0.21 um of the bottom plate (M5.b), so the capacitors' channel now starts 2 um below the plates.
The via that ties each guard ring to vss sat on the ring's corner, where Metal1 and Metal2 lacked their end enclosure of Via1 (V1.c, V1.c1, M2.c1), so the tie now sits 1 um in from the corner on the top side.

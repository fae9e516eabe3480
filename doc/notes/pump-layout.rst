Charge pump layout
==================

Floorplan
---------

The pump is drawn by ``layout/chargepump.tcl`` in Magic from the kit's own device generators (``make layout``, a few seconds).
The same run extracts it for simulation, as the note Simulating the drawn pump describes.
Every finger of the schematic is one single-finger kit device, so a device with ng=N becomes N fingers of w/N, and netgen merges them back in LVS.
Fingers stand in rows, one row of pmos or nmos each, with a tap strip along the row (an nwell tie for pmos, a substrate tie for nmos).
The rows are stacked from top to bottom as in the table.

==========================  =====================================================================  ==========
Rows                        Contents                                                               Ring
==========================  =====================================================================  ==========
capacitors                  Crep (52 x 52 um) and Cdump (26 x 26 um), cap_cmim                       none
bias_p, bias_n              bias branches, dump buffer mirror, Rz (rppd, bar 0)                      bias
buffer_input                Mj1, Mj2 interleaved, nwell on tail2                                     bias
amp_input                   Mi1, Mi2 interleaved, nwell on tail                                      amplifier
amp_p, amp_n                tails, loads, folds and the nmos input pair                              amplifier
dac_unit_p0 to p5           364 pmos unit fingers (1u/1u): masters and every source leg              core
dac_cascode_p0              pmos cascodes of the DAC's masters and ser legs                          core
up_branch                   Md, Mu0 to Mu2 and the replica sources, then their cascodes              core
up_logic_p, up_logic_n      pulse buffers and bit gates of the source legs, pmos segment gates       core
switch_p, switch_n          DAC switches (vcp legs with their cascodes), then the pump's switches    core
down_logic_p, down_logic_n  pulse buffers and bit gates of the sink legs, nmos segment gates         core
down_branch                 cascodes of Mr, Mi0, Mn0 to Mn2, replica and Mbsn, then their sources    core
dac_cascode_n0              nmos cascodes of the DAC's master and ser legs                           core
dac_unit_n0 to n5           332 nmos unit fingers (1u/1u): sink master and every sink leg            core
==========================  =====================================================================  ==========

The switch rows sit in the middle of the core, with everything that feeds them above (source side) and below (sink side).
vcp and ser therefore stay within the two switch rows, apart from vcp's run up to the replica amplifier and the dump buffer.

Matching
--------

The fingers of the devices that must match are spread evenly along their rows: each device's fingers are sorted by their fraction of the device (k + 0.5)/N, so that a 128-finger leg and a 1-finger leg both sit about the middle of the sequence, and the sequence is cut into rows in order.
So every DAC leg has a share of its fingers in every unit row, and the masters (Mbs, Mbnp, Mbns) are spread the same way among the legs they set.
The series legs of the four lowest vcp bits stay series devices, each chain side by side in one place, so their inner nodes stay short.
Each vcp leg's cascode stands next to its switch and dump in the switch row rather than in the cascode row, because that switch node has to stay small (the note Boost vcp leg on the drawn pump).
The pump's master (Md) and the replica's sources are interleaved with the up sources they copy, and likewise on the sink side.

Each row has a dummy finger at each end, and a row that holds two groups (sources beside cascodes, DAC switches beside pump switches) has one more on each side of the joint.
A dummy is the size of its neighbour with drain, gate, source and body on the row's body net (vdd, vss, or tail and tail2 in the input rows), so it is off.
The schematic has no dummies: signoff's LVS drops them as shorted devices, and the extracted netlist keeps them.

Wiring
------

Each gate is brought up and each drain and source down on Metal2 to a Metal3 track of its own net in the channel above or below its row.
A channel holds one track a net, and nets that do not overlap share a track line.
A net that reaches more than one channel joins on a Metal4 column over the array, placed as near the middle of the net's pins as the other columns allow.
Vias sit only where a wire meets a track of its own net.
The capacitor plates come down on Metal5 (bottom) and TopMetal1 (top) to their channel.
A substrate ring of p+ taps on vss surrounds the bias rows, the amplifier and the core, each tied from its top side.

Every port is labelled in the top cell on its Metal4 column, or on its Metal3 track if the net stays in one channel.
en drives nothing in the schematic and is labelled on a Metal4 stub of its own.

Results
-------

From ``signoff run signoff/chargepump.toml --only drc,lvs,pex`` on the layout of commit 68c14a4 (extracted layout, folder build/signoff/chargepump):

======================  ==========================================================================================
Item                    Result
======================  ==========================================================================================
DRC (kit KLayout deck)  no violations (density and antenna rules not run)
LVS                     match
Area                    73,611 um2 (Magic's bounding box is 141.6 x 519.6 um)
Devices                 394 in the flattened schematic, drawn as 1286 MOS fingers (64 of them dummies), 2 MIM, 1 rppd
Wiring capacitance      6587 fF in all
======================  ==========================================================================================

The wiring capacitance of the sensitive nets, coupling included, is 136 fF on vcp, 52 fF on ser, 153 fF on vbp, 119 fF on iref, 455 fF on vbs, 446 fF on vbns, 160 fF on vcasp and 168 fF on vcn.
On vcp the largest couplings are to dump (29 fF), vbp (22 fF) and rep (10 fF); no switching net couples more than 0.2 fF to it.

The spur row of the specification needs a bench named spur, which is not part of this layout, so ``--only spec`` fails on it.

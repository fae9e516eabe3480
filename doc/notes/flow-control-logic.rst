Control logic through the OpenROAD flow
=======================================

stophop_ctrl is placed and routed by the stock OpenROAD flow on the ihp-sg13g2 platform (``flow/run.sh``, ``make flow``). The flow repairs and times the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) standard-cell libraries together, with a 5% derate on every delay, early and late, set in ``flow/constraint.sdc``. Both clocks have a 10 ns period. The divided clock div reaches the clk domain only through the Gray count and its synchroniser, so the two clocks are asynchronous groups. The flow bench (``benches/flow.py``) reads the worst slack of each path group at each corner from a report that the final stage writes after extraction, and the detailed router's last violation count from its log.

Setup miss on the search's seed
-------------------------------

The first run missed setup at the slow corner by 1.22 ns (hand run ``build/flow/original-rtl``, commit d8b953c, routed and extracted layout). Every one of the 18 failing endpoints was a bit of boost_up or boost_dn. At the end of the last search window the logic used to add the window's last Gray step to the count, take its error against the target, pick the best band, subtract that band's count from the 3.0 GHz count, multiply by the seed factor, round and saturate, all within one clock cycle. That is about 45 gate levels, and at placement it arrived 1.66 ns after the required time (11.26 ns against 9.60 ns).

Synthesis settings did not help. With ABC's delay target at 4, 6 or 10 ns the synthesised netlist had the same area and the same slack. Swapping the arithmetic operators for faster adders (``SWAP_ARITH_OPERATORS``, which needs the hierarchical flow) left −3.96 ns at the floorplan against −0.97 ns without it.

Fix: the seed is now taken one cycle after the last window, from the registered best count (best_count), and no rate step can start in that cycle. The codes are written a cycle later than before. The status register shows search_done at the same clock edge that writes them, so a read that follows a read of search_done gets the new codes. The logic bench passed all its cases with the change (``make logic``, ``build/hand/logic``, failures 0, reset_unknowns 0).

A first SDC named its period ``$period``. The platform's synthesis reads ABC's target from a line starting with ``set clk_period`` or from a numeric ``-period``, so ABC got a target of 0. The SDC now sets ``clk_period``, although the target made no difference here.

Results
-------

All figures come from the routed layout with the flow's own extraction. The runs are hand runs of ``flow/run.sh`` through the flow bench.

==============================  ===================  ===================  ===================
Figure                          Before the fix       After the fix        After the fix
==============================  ===================  ===================  ===================
core utilisation                45%                  45%                  60%
run folder                      original-rtl         build/flow           util60
commit                          d8b953c              c580d70              c580d70 (1)
setup slack, slow               −1.217 ns            1.281 ns             1.070 ns
setup slack, fast               4.375 ns             4.454 ns             4.571 ns
hold slack, slow                0.235 ns             0.161 ns             0.237 ns
hold slack, fast                0.071 ns             0.072 ns             0.066 ns
detailed routing violations     0                    0                    0
die                             352 µm square        344 µm square        303 µm square
cells besides fill              4008                 3149                 3144
wall time, CPU time             9.0 min, 14.9 min    6.9 min, 11.9 min    8.7 min, 14.3 min
==============================  ===================  ===================  ===================

(1) with CORE_UTILIZATION=60 and PLACE_DENSITY=0.72 given on the command line, the settings that d0dafbb commits.

The folders original-rtl and util60 lie under build/flow. The flow now runs at 60%, for a die of 91,600 µm², 23% less than at 45%. The router then needs more iterations (367 s against 299 s of detailed routing, with one violation left for two iterations before the last), and still ends clean. The hold slack sits near the flow's repair margin (HOLD_SLACK_MARGIN, 50 ps) at the fast corner, as expected after hold repair. The wall and CPU times are for the whole flow on two cores at nice 19, on a machine shared with other runs.

One ``signoff sim`` run of the flow bench at commit 82efa0b (``build/signoff/flow``) gave no figures. It ran while the machine's load average was 22 to 70 on its 8 cores, and at nice 19 the flow was still in the first iteration of detailed routing when the bench's 60 minutes ran out (20 minutes, tripled by the configuration's patience). Alone the same flow takes under 9 minutes, so under a full CI run the flow's time is set by the load and not by the design.

Falling-edge outputs
--------------------

preset and pump_en leave from falling-edge flops (the note Pump enable on the reference's falling edge). Their output delay stays referenced to the rising edge of clk, so they are timed over half a period, because the PFD and the filter must see them settled before the next rising reference edge. The hand run ``build/hand/flow-fall`` of the flow bench on commit db505ec gave setup slack 1.144 ns at slow and 2.281 ns at fast, hold slack 0.140 ns at slow and 0.071 ns at fast, and no routing violation, in 10.6 min of wall time and 17.4 min of CPU.

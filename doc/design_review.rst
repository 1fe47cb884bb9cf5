herzlock: cases from the second review of the plan
====================================================

Cases found by reading the plan and the specification, each taken through the shortest run
that shows it, and kept as a row of the project's own configuration or as a pending item.

Case 1: lock across the junction range with the code frozen
-----------------------------------------------------------

The reach of the tuning window about vmid (at least 73 MHz a side) was sized as half a band
step plus 1.5 counts plus 20 MHz of drift. A part calibrated at one end of the junction range
and then taken to the other keeps its code, so the whole frequency drift of the tank over
145 K must fit in what is left of the reach. About 40 % of the tank capacitance is neither
bank nor varactor (junctions of the core, the stage inputs, wire), and a drift of 100 ppm/K
there alone moves the frequency by about 46 MHz, more than the 20 MHz budget. Each row of the
specification picks its code at the temperature where it is judged, so none of them sees this.

Rule (held for the plan): a code picked at either temperature end, frozen, must leave 16 GHz
inside the tuning window at the other end. The lock detector flags loss of lock and does not
recalibrate, so this is a requirement on the oscillator's drift against its reach.

Run: the ``drift`` command bench (benches/drift.py), at each process corner with its supplies:
it picks the code at one end as the search does (least error with vtune on vmid, the herzlock
level in hold, by bisection over the monotonic bank), freezes it, and runs the oscillator at the
other end with vtune at 0.30 and 0.90 V through the loop filter. It prints ``margin_mhz``, the
least distance of 16 GHz inside that range over both directions, held by the project's own row
``lock_across_temperature`` (at least 0 MHz) in signoff/herzlock.toml.

Result (schematic, the drift bench in a whole ``.ci/run`` on a clean clone): the case holds at
every corner. At a frozen code and vmid the oscillator moves by 42 to 99 MHz over the 145 K
(falling as it warms), more than the plan's 20 MHz, and the reach of the built window covers it:

- tt: codes 41 (picked cold) and 40 (picked hot); margin 43.4 MHz (cold to hot), 73.5 MHz (hot to cold).
- slow: codes 31 and 30; margin 67.2 MHz and 31.2 MHz.
- fast: code 52 both ways; margin 79.5 MHz and 104.0 MHz.

Status: fixed by the built oscillator's reach; kept as the row lock_across_temperature.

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

Status: STATUS_CASE1

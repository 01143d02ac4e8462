.. ==============================================================================
.. held_rail_excursion.rst        held rail in the fast ramps
.. ==============================================================================

Held rail in the fast ramps
===========================

With the enables on one edge (ramp bench, tt, schematic) VVDD fell 170 mV in the fast VSS ramp and
VVSS rose 69 mV in the fast VDD ramp, against 50 mV. Two faults added up.

The interlock dropped the held switch. A main switch was allowed to close while another was read
off, and in off-high to on the header's permission passed from "footer off" to "equalizer off". The
footer request ended the first at the edge and the second came only after the equalizer's 3 ns
reading delay, so MPH opened for about 3 ns and closed again with the footer, through its shaped
driver. Off-low to on dropped the footer in the same way, and off-low to off-high the equalizer.
Each main switch now also stays closed while it is requested and read closed at its gate (hside_live,
fside_live and the equalizer gate as a third input of its permission), so a closed switch is never
reopened by the interlock. A closed switch still opens at once when its request ends.

The resolving cells load the held rail. In a fast VSS ramp both nodes of every cell fall with VVSS
from VDD, meet near the trip point and draw crowbar current through the held header until they
resolve, about 6 ns at tt with 256 cells, 5 to 6 mA in all. The plan sized the holding switches for
the well junction current alone. MPH is now 700 um at L 0.25 um and MNF 100 um at L 0.18 um, and the
header's shaped pull-down is 1.2/0.6 so that the VVDD edge keeps its speed. The longer devices keep
the off leakage at ff, 105 C, 1.98 V near 9 nA (MPH) and 1.4 nA (MNF), where MPH at L 0.18 would leak
3.6 nA/um, 1.7 uA at 480 um, close to the VVDD bleed.

On the schematic at tt the ramp bench now gives held_rail_mv 24.9 (VVSS in the fast VDD ramp; VVDD
in the fast VSS ramp 16.0), fast_vdd_ns 1.34 and fast_vss_ns 1.66. On the way, MPH at 400 um and L
0.18 gave 51.5 mV, and the same with the footer's shaped pull-up at 0.84/0.35 (VSS edge 1.10 ns)
gave 57 mV, since a faster moving edge lines the cells' crowbar up in time. MPH at 480 um and L 0.18
gave 50.4 mV.

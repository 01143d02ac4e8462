.. ==============================================================================
.. footer_edge_corners.rst        main footer and its edge across corners
.. ==============================================================================

Main footer across corners
==========================

With the MIM capacitor on each storage node, two figures of the ramp bench missed on the schematic
(a copy of the deck stopped after its fast ramps, which gives the same fast figures at tt). At ss
the fast VSS ramp took 2.35 ns against 2 ns, and at fs VVSS rose 73.8 mV in the fast VDD ramp
against 50 mV. The second is a spike of about 0.2 ns when the cells resolve near the top of the VDD
edge, because each falling node then empties its MIM into VVSS through MNF (100 um), about 1 pC
for the array. MNF is now 200 um at L 0.18 um, which halves the spike.

The VVSS edge is a Miller plateau on the MNF gate, so its slope is the pull-up current over the
gate-drain capacitance. The 0.84/0.55 PMOS pull-up gave three times the current at fs (1.98 V, 105 C)
as at ss (1.62 V, -40 C), and the edge spread with it. The p-well excursion in the fast VSS ramp
follows the slope (at fs about 70 mV times ns over the 10-90% time), so no pull-up size met both
limits. With the PMOS doubled for MNF at 160 um (same copy of the deck), the ss edge took 1.96 ns
while the fs edge took 1.03 ns and the p-well excursion at fs rose to 70.2 mV.

The pull-up is now an 8/0.15 PMOS switch in series with 80 um of res_generic_po at W 0.33 um (about
12 kOhm). Its current follows VDD less the plateau voltage, and the poly's temperature coefficient
is small, so the ss and fs edges now differ by 10% (1.72 and 1.56 ns). The ramp bench on the
schematic gives the figures below at each corner (bench runs; the CI run of fbee774 printed the
same).

======  ===========  ===========  ============  =======
Corner  fast_vdd_ns  fast_vss_ns  held_rail_mv  well_mv
======  ===========  ===========  ============  =======
ss      1.218        1.720        35.3          26.1
sf      0.998        1.433        32.4          16.0
tt      1.174        1.406        39.3          27.7
fs      1.571        1.563        38.4          45.7
ff      1.360        1.283        30.4          25.9
======  ===========  ===========  ============  =======

The slow ramps and slow_gate_mv stay close to their earlier values at every corner. At fs the
p-well excursion is 45.0 mV in the fast VSS ramp and 45.7 mV in the fast VDD ramp, where the
header's edge sets it. MNF at 200 um leaks 6.7 nA at ff, 105 C, 1.98 V (the device alone), far
below the 2 uA VVSS bleed, and the hold bench at ff, VREF 0.12 V still gives a hold error of -1.6
to 4.3 mV over two samples.

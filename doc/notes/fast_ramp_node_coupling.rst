.. ==============================================================================
.. fast_ramp_node_coupling.rst        static node capacitance for fast ramps
.. ==============================================================================

Fast ramps and the cell's node capacitance
==========================================

The powerup bench at tt (schematic, a copy with 200 us dwells and 1 ms slow ramps) gave 6 and 21
cells of 64 whose fast-VDD and fast-VSS states differ, against at least 16, and the CI run of
7535986 printed 10 and 11 in its state maps. A fast VDD ramp is to set each cell by its PMOS pair
and a fast VSS ramp by its NMOS pair, so about half the cells should differ.

The cause is the cell's node capacitance. In deep n-well with the n-well on VVDD and the p-well on
VVSS, every capacitance of a storage node (junctions, gates, the other pair's channel) goes to one
of the two rails, and in a fast ramp one of them moves. The ramp drags both nodes to the level set
by that capacitive division before the devices can act, and the cell then resolves from equal
nodes as in a balanced start, the same way in both ramps. 64 cells alone on ideal rails (the
project's bit cell with the kit's mismatch, seed 1, tt, 1 ns 10-90%, each ramp from its own
operating point) gave:

=================================  ===============  ===============  ===============
Static capacitance a node          fast VDD          fast VSS          cells that
(to a still net)                   follows P sign    follows N sign    differ
=================================  ===============  ===============  ===============
none                               50 of 64          41 of 64          0
0.1 fF                             53                43                5
0.2 fF                             55                50                14
0.3 fF                             57                54                20
0.5 fF                             60                61                30
2.6 fF (MIM 1 x 1 um)              64                64                37
=================================  ===============  ===============  ===============

P and N are each pair's threshold difference from the kit's mismatch (sigma 27 and 42 mV); 37 of
the 64 cells have P and N of opposite sign. With 0.2 fF a 2 ns ramp gave 18 and a 0.4 ns ramp 10,
so a faster ramp does not help. In the macro (powerup copy above, tt, samples 1 and 2) an ideal
0.4 fF from each node to ground raised the count from 6 and 21 to 17 and 25.

Inside the deep n-well a still net can reach a node only through the metal above it: a MOS
capacitor would need a well on a still net, and its junctions would forward-bias in one of the
rail states. Drawn metal over a 3.2 x 2.6 um cell gives about 0.2 fF (local interconnect under a
metal1 strap, 114 aF/um2 in the kit's extraction rules). Each node now carries the kit's MIM
capacitor at its minimum size (1 x 1 um drawn, about 2.6 fF) to the true VSS grid, one per node,
above the cell. On the same powerup copy with the new foot (slow_foot_floor note) the count is 25
in both samples, against 7 and 22 without the capacitors.

The capacitors cost elsewhere. In the ramp bench at tt (schematic) fast VDD went from 1.03 to
1.18 ns, fast VSS from 1.46 to 1.51 ns and the held rail from 34.2 to 44.8 mV, since the losing
nodes now discharge their static share into the held rail; read_timing's smallest split rose from
364 to 424 mV and hold_loop's phase margin stayed at 71.7 degrees or more. They also slow the
nodes in a slow ramp by about the same factor, which the foot has to outlast (R1 of the design
review). A wider main footer with a resistor-shaped driver took the held rail back to
30 to 39 mV at every corner (footer_edge_corners note). The whole powerup bench at tt then gave 26
and 28 differing cells (bench run, samples 1 and 2), and the CI run of fbee774 29 and 26.

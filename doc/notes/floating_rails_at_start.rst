.. ==============================================================================
.. floating_rails_at_start.rst        macro runs stopped at the first edge
.. ==============================================================================

Floating rails at the first clock edge
======================================

Every macro bench with the core in place stopped about 1.3 ns after the first clock edge with
"timestep too small" (read_timing deck, tt, schematic). The same deck with the rails tied through
1 Ohm ran to the end. The control's registers came out of the operating point at zero, which turned
the main header, the main footer and the equalizer all off. Both rails then floated, the park gates
dumped the precharged bitlines onto VVSS, and VVSS rose above VVDD through the well junctions.

The footer, clear and park registers now store their complements (dfxbp, output Q_N), so registers at
zero mean off-low: the footer and the equalizer hold both rails at VSS from the first instant. The
read_timing deck then ran through and read correctly (clock to data 1.64 ns at tt).

.. ==============================================================================
.. slow_ramp_start_kick.rst        storage nodes below VSS at a slow ramp's start
.. ==============================================================================

Slow ramps that decide like fast ones
=====================================

On a copy of the powerup bench with 200 us dwells and 1 ms slow ramps (tt, schematic, samples 1
and 2) slow VDD and slow VSS differed in 15 to 26 cells of 64 with the new foot, and in 34 with
the static node capacitors, against at most 3. The slow VDD states then matched the fast VDD
states in 54 and 61 cells: the slow VDD ramp decided as a fast one.

The waveforms show why. When the slow VDD request lowers the wordlines from the clear, the access
devices' channel charge goes into the storage nodes and leaves them 45 to 72 mV below VSS. They
recover only through the off access devices, so when the foot ends (VVDD near 0.1 V, 125 us at tt
without the capacitors, about 600 us with them) the nodes still sit near 0 V, and the cell decides
in the I_S ramp at 36 mV/us, where the moving pair wins as in a fast ramp. On the VSS side the
nodes entered the slow VSS ramp 10 to 110 mV apart after 200 us of off-high: the rise into
off-high leaves a PMOS imprint that decays only by leakage (offhigh_node_gap in signoff/pending),
which at tt takes well under the 30 ms dwell of the whole bench but at ss and -40 C takes seconds.

Not mended yet. The wordlines need to leave the clear without injecting charge into floating nodes
(for example a slow wordline fall or the clear released before the nodes are left floating), and
the foot has to outlast the nodes' recovery at every corner.

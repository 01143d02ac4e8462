.. ==============================================================================
.. hold_operating_point.rst        hold bench operating point
.. ==============================================================================

Hold operating point
====================

The hold bench's operating point converged only through ngspice's transient fallback on the first
cut. With the rail switch's latches added, dynamic gmin stepping failed and true gmin stepping
found the point after about 100 CPU-s (tt, schematic, mismatch on).

The bench now sets nodesets from a settled hold: VVDD at VREF, HGATE and the OTA output at
0.79 V, the pre-slew latch set, the header request low and MPH off. The operating point then
converges directly, without gmin stepping, in about 2 CPU-s of analysis and 9.5 CPU-s a sample at
tt. Each inner node has its own nodeset line with a plain value, because
ngspice stops on a line that names a missing node together with others or with an expression.

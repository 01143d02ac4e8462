.. ==============================================================================
.. sense_enable_timing.rst        sense enable from a replica column
.. ==============================================================================

Sense enable timing
===================

In the first cut, sense enable came from a chain of delay cells that fired about 0.4 ns after the
wordline, 1.37 to 1.42 ns after CLK. On eight reads of a checkerboard (tt, schematic) the data-line
split at sense enable ranged from 29 to 146 mV, below the 100 mV that the offset row is built on in
several reads. A delay chain follows the logic, not the cells' read current, so the split would have
shrunk further wherever the cells are slow against the gates.

Sense enable is now timed by a replica column (labis_replica). Its wordline has the same decode gate,
driver and gate load as a row and fires on reads only. Six replica cells storing 0 discharge the
replica bitline, which reaches the detector through a column switch and a data line loaded as a real
one. The detector's output READY fires sense enable, so the split at sense enable follows the read
current at every corner. On the same eight reads the smallest split is now several hundred mV.

READY drives sense enable through one gate, and the same edge closes the read's wordline and
column select one gate later, so the bitlines swing no further than the latch needs. The StrongARM
input pair (W 16 um) couples several hundred mV onto both data lines when the tail switches on, and
lifts them about 0.2 V above VDD when the latch resets. Sense enable is therefore held until the
precharge has restored the replica, so the latch resets while the precharge devices hold the data
lines. The split is taken at the rising crossing of SAE through VDD/2, as the benches print it.

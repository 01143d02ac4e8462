.. ==============================================================================
.. open_macro_faults.rst        faults seen in the CI run, not yet mended
.. ==============================================================================

Faults seen in the CI run
=========================

Three faults were seen in the CI run of commit 747894a (schematic) and are not mended yet.

At ff and fs the ramp bench stops 100 ns into the run, at the start of the fast VDD ramp, with
"timestep too small" at xcore.xhold.nfs1, a node of the hold OTA. The checkerboard at fs stops at
103 ns in the same way. The OTA is off in that ramp. Its bias was changed to stay on while SLOWH_EN
is high, and that path at 1.98 V and 105 C is the first suspect.

In the powerup bench at ss (sample 1) the transient ran to its end, and the fast-VDD and fast-VSS
states of the 64 cells differ in 34, as the technique expects. VVDD was still at 0 V 300 ms after
the slow VDD request, although the ramp bench at ss ends the foot after 947 us and ramps in 52 us.
The powerup bench reaches the slow VDD request from on through two clock edges of off-low, while the
ramp bench drives the enables directly, so the sequence through the control is the first suspect.
The slow VSS states of that run were all 1.

The slow ramps at sf take about 1 ms (10-90%), against 20 to 80 us.

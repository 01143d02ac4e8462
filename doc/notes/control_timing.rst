.. ==============================================================================
.. control_timing.rst        control delays of the first cut
.. ==============================================================================

Control delays of the first cut
===============================

Break-before-make steps of four dlygate4sd3 cells left gaps of 1.3 ns at tt (about 0.9 ns estimated at
ff), because the first step's outputs land 0.8 ns after the clock edge. Six cells a step gave at least
1.97 ns at tt in the control bench.

Sense enable first came 0.2 ns after the wordline (1.23 ns after CLK). CLK_D was lengthened to 0.56 ns
and CLK_S to 1.47 ns after CLK at tt.

Both chains are gone from the present control. The rail switch orders its own switches from their
gates (core_interlock.rst), and a replica column times sense enable (sense_enable_timing.rst).

In ngspice control scripts, < and > in a let statement are taken as redirection, so a check written with
them writes a file and drops the comparison. Every deck uses lt and gt.

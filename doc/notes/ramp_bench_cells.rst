.. ==============================================================================
.. ramp_bench_cells.rst        ramp bench enables and metastable cells
.. ==============================================================================

Ramp bench: enables and cells
=============================

The ramp bench stepped the rail enables 1 to 4 ns apart, as the first control did with its delay
chains. The control now changes every enable of a transition on one clock edge and raises the
wordlines into the clear one clock (20 ns) after the equalizer is enabled, so the bench now does the
same and the core orders its own switches.

The slow ramps stopped short of 90% at tt (VVDD at 1.49 V, VVSS at 0.216 V), while the rail switch
alone with lumped rail loads ran both ramps in 47.0 us and 41.0 us. The array was the difference.
The bench runs without mismatch, so every cell is exactly symmetric and powers up at its metastable
point. In a slow VDD ramp from a cleared array both nodes of every cell sat at 0.65 V with VVDD at
1.49 V, and the array drew 270 uA, which the 20/1 slow header carries only with its gate at 0 V.
Fast ramps hide this, since the main switches carry the crowbar current until the cells drift apart.

The bench now weakens one pull-up of each cell by 10 mV (delvto, in a checkerboard) before the
transient, added to any mismatch draw of the run. That is about 0.4 sigma of the pull-up pair's
mismatch in the kit, so every cell resolves as a cell with a small mismatch does. At tt the slow
ramps then took 45.3 us (VDD) and 47.4 us (VSS) with the rail switch of held_rail_excursion.rst at
MPH 480 um, schematic.

Two measurement faults were found on the way. The slow-gate windows were opened with
from=$&t_low3, and $& prints six digits, so the window opened 0.4 us early, before the slow header's
release at the end of the slow VDD ramp, and slow_gate_mv reported the gate that is low by design
(1803 mV). The windows are now masks on the time vector, and the gate stays within 46 mV of VDD in
the whole window. The held-rail reference is now taken at the enable edge, not 4 ns after it.

Large time steps damp the cells' unstable mode. A private copy of the slow VDD part with a 2 ms step
limit left the cells at their metastable point even with the imprint, and VVDD again stopped at
1.49 V, while 0.5 us steps let them resolve. The bench's own limit is 4 ms (a two-hundredth of the
run), and with the final rail switch it gave slow_vdd_us 90.4 at tt, while the slow VDD part alone
with 0.5 us steps gives 44.9 us. The slow figures of this bench therefore still depend on the step
and are not yet to be trusted; a step limit through the two slow ramps alone is the fix to try.

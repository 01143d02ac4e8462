.. ==============================================================================
.. hold_exit_handover.rst        leaving hold without a foot
.. ==============================================================================

Leaving hold
============

In the macro HOLD_EN fell about 4.8 ns before SLOWH_EN rose. In that gap the HGATE clamp closed,
MPS turned off, the VVDD bleed pulled the rail through V_F, and the raise ran a whole leakage foot
(96.5 us at tt), so every written complement was lost.

The hand-over is now make before break, in either order of the two enables. The clamp release and
the OTA output gate each outlast HOLD_EN by about 20 ns (a 100 kOhm, 200 fF delay on its falling
edge), so the OTA keeps HGATE until the I_S sink holds it. A latch set by HOLD_EN and cleared only
by the clamp sends the slow driver straight to I_S, so a raise out of hold runs no foot whatever
VVDD is.

A first version still dipped 3.3 mV below the held level when the OTA was switched off: its input
pair (then two 40 um devices) lost its tail current and pulled VVDD down through its gate capacitance.
The OTA bias now stays on while SLOWH_EN is high and goes off with the raise complete, and only the
output gate opens at the hand-over.

The hold_entry bench drops HOLD_EN 1 ns before SLOWH_EN rises. On the schematic at tt
exit_undershoot_mv is 0.33 mV at VREF = 0.12 V and 0.36 mV at 0.40 V, and the raise from the exit
request to 90% of VDD takes 46.9 us and 38.1 us. The opposite order (SLOWH_EN 1 ns first, private
run of the same deck with mismatch on) gives 0.46 mV and 0.50 mV.

With the main header at 700 um and L 0.25 um (held_rail_excursion.rst) exit_undershoot_mv is
0.31 mV and 0.34 mV at tt, and the raise takes 46.9 us and 38.1 us (schematic).

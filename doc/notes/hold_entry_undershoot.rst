.. ==============================================================================
.. hold_entry_undershoot.rst        hold entry falls through VREF = 0.40 V
.. ==============================================================================

Hold entry undershoot at VREF = 0.40 V
======================================

The hold_entry bench (tt, schematic) showed 0.43 mV of undershoot at VREF = 0.12 V but 215 mV at
VREF = 0.40 V, against the 5 mV row. MPH opened while HGATE still sat at VDD, so MPS was off, the
VVDD bleed pulled the rail down at about 1.1 V/us into 1.7 pF, and the OTA slewed HGATE at only
0.18 V/us.

Entry is now make before break. HOLD_EN releases the HGATE clamp and starts the pre-slew while
the rail switch keeps MPH closed. In hold the pre-slew sinks 1 uA, so HGATE falls against the OTA
output (0.18 uA upward while VVDD is above VREF). When the MPS replica conducts, a latch ends the
pre-slew and only then does MPH open. The Miller loop holds VVDD from the first instant and lowers
it at the OTA slew rate.

The hold_entry bench (schematic) now gives 0.69 mV at VREF = 0.12 V and 1.39 mV at 0.40 V at tt,
with a descent of 0.088 V/us. At ss and sf VVDD stays above VREF. At ff the descent is 0.19 V/us
and the loop leaves slew closer to VREF: 5.8 mV at 0.40 V with the bench's 100 ns step limit and
4.5 mV with 5 ns steps, so that corner is marginal.

Without mismatch every cell of the bench's operating point sat at its metastable point and drew
about 8 uA, 2 mA in all at tt, which loaded VVDD during the descent. The bench now starts the
cells as a checkerboard (.ic), and the descent at tt is 0.16 V/us with 0.72 mV of undershoot at
0.12 V and 1.04 mV at 0.40 V. The run then costs about 245 CPU-s at tt, against 73 CPU-s with
metastable cells. The ss, sf and ff figures above are from metastable cells.

With the main header at 700 um and L 0.25 um (held_rail_excursion.rst) the bench gives 0.90 mV at
VREF = 0.12 V and 1.25 mV at 0.40 V at tt (schematic), and hold_loop at tt gives 69.7 to 73.0
degrees of phase margin.

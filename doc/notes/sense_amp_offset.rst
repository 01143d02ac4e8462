.. ==============================================================================
.. sense_amp_offset.rst        first sense amplifier missed its offset
.. ==============================================================================

Sense amplifier offset of the first cut
=======================================

The first StrongARM latch had an input pair of W 4 um, L 0.3 um and cross-coupled pairs of W 1 um,
L 0.15 um. The sense_offset bench (40 mismatch samples, tt, schematic) gave an offset sigma of 35.4 mV
against the 15 mV limit, and three samples ran to the ends of the +-60 mV search.

The data lines sit near VDD when the latch fires, so the input pair runs at a large overdrive and its
threshold mismatch dominates. Raising the cross-coupled pairs to W 2 um, L 0.3 um alone changed little.
The input pair was widened to W 16 um, L 0.5 um, which gave 9.9 mV sigma in the same run. W 12 um,
L 0.4 um gave 12.1 mV and was not kept, to leave margin at the other corners.

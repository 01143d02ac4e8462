.. ==============================================================================
.. hold_entry_undershoot.rst        hold entry falls through VREF = 0.40 V
.. ==============================================================================

Hold entry undershoot at VREF = 0.40 V
======================================

The hold_entry bench (tt, schematic) shows 0.43 mV of undershoot at VREF = 0.12 V but 215 mV at
VREF = 0.40 V, against the 5 mV row. When HDR_EN falls, VVDD drops by about 0.4 V in 2 ns and then falls
at about 1.1 V/us, which is the VVDD bleed into about 1.7 pF of rail. The slow header's gate starts at
VDD, so MPS is off, and the OTA slews HGATE at only about 0.18 V/us. VVDD therefore reaches 0.18 V
before the loop catches it. At 0.12 V the bleed's own saturation floor hides the effect.

The fix is in the rail switch: pre-slew HGATE to the edge of MPS conduction on hold entry, as the slow
ramp already does, so that the Miller loop sets the slew from the start. It is not made yet, and the row
stands in signoff/pending.

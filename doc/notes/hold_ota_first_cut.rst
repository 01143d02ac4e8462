.. ==============================================================================
.. hold_ota_first_cut.rst        hold OTA offset and leakage fixes
.. ==============================================================================

Hold OTA, first cut
===================

Folding current sinks mirrored straight from NBIAS ran at gm/Id of about 22 and put 5 mV sigma of offset
at the input. Sinks of L 40 um in strong inversion, fed from their own diode, bring it to 1.6 mV sigma
(hold bench, 30 samples, tt, schematic).

Power-down devices of L 0.15 um on the output and mirror nodes leaked nA at 105 C into branches of
0.1 uA. They are now L 1 um.

The pfet threshold of about 1 V left the top mirror in triode under a plain cascode bias. A separate
cascode bias from an L 40 um diode fixes it.

At tt and 105 C about 5.9 nA leaks into HGATE from the rail switch (the MPS clamp and the foot bank),
which costs about -3 mV of hold error. At ff, 1.98 V, 105 C the clamp's leakage is expected to exceed
the OTA's 0.18 uA output; that corner has not been simulated yet.

.. ==============================================================================
.. footer_edge_corners.rst        main footer and its edge across corners
.. ==============================================================================

Main footer across corners
==========================

Design
------

MNF is 200 um at L 0.18 um. In a fast VDD ramp each falling node empties its MIM capacitor into
VVSS through MNF (about 1 pC for the array) when the cells resolve near the top of the VDD edge, and
at 100 um that spike lifted VVSS 73.8 mV at fs against 50 mV.

The VVSS edge is a Miller plateau on the MNF gate, so its slope is the pull-up current over the
gate-drain capacitance, plus the gate charge that a hot, slow MNF needs as its drain falls. The
p-well excursion in the fast VSS ramp follows the slope, at fs about 70 mV times ns over the 10-90%
time, so the edge must stay above about 1.45 ns at fs and below 2 ns at ss, 1.62 V, 105 C. Two
currents close the gate in parallel:

- 140 um of res_generic_po at W 0.33 um (about 20 kOhm) behind the 8/0.15 PMOS switch MDFP. Its
  current follows VDD less the plateau, and it closes MNF whether or not IREF is present.
- 28 uA from IREF through a PMOS mirror (MFBN copies NBIAS into the 1/1 diode MFBP, and MFI is 28
  fingers of 1/1), switched on the drain side by MFS. This part does not follow VDD. CFB (1 pF from
  the mirror gate to VDD) absorbs the kick of the drop on the drain of MFI at turn-on.

The bias branch draws 1 uA from VDD in every state. A DC deck of the mirror and MFS alone, with
the MNF gate held at 0.8 V (schematic, no mismatch), gives 27.9 uA at tt, 28.3 uA at ss with 105 C
and 26.6 uA at fs, with 0.20 to 0.33 V across MFS.

Fault at slow devices, 1.62 V and 105 C
---------------------------------------

With the resistor alone (80 um, about 12 kOhm) the fast VSS ramp took 2.11 ns without mismatch and
2.26 and 2.19 ns in samples 1 and 2 at ss with 105 C (limit 2 ns), while fs took 1.56 ns. The
sign-off corners paired slow devices with -40 C only, where the edge took 1.72 ns. Against fs the
hot, slow corner has 0.36 V less supply, res high and a plateau that rises further across the edge,
so the resistor's current fell by about a third while the charge it has to move grew. The two edges
stood a factor of 1.44 apart, so no resistor length meets 2 ns there and the p-well limit at fs:
64 um met the first and broke the second. These attempts were run on a copy of the ramp deck that
stops after the fast ramps (schematic, bench runs), and the kept row on the whole bench.

.. list-table::
   :header-rows: 1

   * - Pull-up
     - ss 105 C, samples 1 and 2 (ns)
     - fs (ns)
     - p-well at fs (mV)
   * - 80 um (before)
     - 2.256, 2.187
     - 1.564
     - 45.0
   * - 64 um
     - 1.877 (sample 1)
     - 1.315
     - 54.1
   * - 140 um and a 30 uA mirror with 8 fF for CFB
     - 1.285, 1.278
     - 1.261
     - 56.5
   * - 140 um and the 28 uA mirror with CFB (kept)
     - 1.782, 1.788
     - 1.620
     - 43.2

Without CFB the drop on the drain of MFI coupled into the mirror gate and about doubled the edge
current. A first mirror with a 25 um single-finger output gave 10 uA instead of 25 uA, because the
narrow diode's threshold differs from the wide device's, so the output is made of fingers of the
diode's width.

Figures
-------

The whole ramp bench on the schematic gives the figures below (the CI run of 9a7f53f; the
ss 105 C row is the worse of its two samples). The fast VDD edge, the slow gates and the slow ramps
are within 0.6% of their figures before the change. The held rail at tt rose from 38.4 to 39.0 mV
with the faster VSS edge there.

======  ===========  ===========  ============  =======
Corner  fast_vdd_ns  fast_vss_ns  held_rail_mv  well_mv
======  ===========  ===========  ============  =======
ss      1.215        1.453        34.8          29.3
sf      1.003        1.312        32.4          17.4
tt      1.172        1.387        39.0          28.0
fs      1.571        1.620        37.7          45.7
ff      1.360        1.406        29.9          23.7
ss 105  1.968        1.788        21.7          45.6
======  ===========  ===========  ============  =======

At fs the p-well excursion is 43.2 mV in the fast VSS ramp, and the 45.7 mV of the table comes
from the fast VDD ramp, where the header's edge sets it. MNF at 200 um leaks 6.7 nA at ff, 105 C,
1.98 V (the device alone), far below the 2 uA VVSS bleed.

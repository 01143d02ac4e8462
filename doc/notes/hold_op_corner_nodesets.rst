.. ==============================================================================
.. hold_op_corner_nodesets.rst        hold operating point at every corner
.. ==============================================================================

Hold operating point at every corner
====================================

The hold bench finds its operating point from nodesets, and a run whose point needs gmin stepping,
source stepping or the transient operating point is void (row hold_op_fallbacks). Bench runs of
a8d8fd4 (schematic, 30 samples, three VREF values) reproduced the CI run of fa4dab5: 6 of 90 runs
stepped gmin at ff and none at tt, ss, sf or fs. With itl1 at 5000 the same runs still stepped, so
Newton swung between iterations and did not just run out of them. The solutions of the runs that
stepped differed from those that did not by less than 0.15 V at any node.

Cause
-----

Most of the rail's nodes had no nodeset and started from 0 V, and the fixed values of NBIAS (0.64
V) and of some logic nodes (1.7 V) sat up to 0.28 V from their settled values at the 1.62 V and 1.98
V corners. Nodesets taken from one settled sample's solution cleared every ff run that stepped, so a
close start is enough. A start that is close at one corner but not at another is not: the trial with
a nodeset on every rail node cleared ff and stepped 19 of 90 runs at ss. Three kinds of node
made a start worse than none.

- NBIAS and the bleed gate that follows it settle 48 mV apart at ss and sf, both at 1.62 V, so a fit
  in vdd misses them by 24 mV. The bleed's current is exponential in that gate, and at ss a wrong
  start there stepped gmin in every run that was tried.
- Leakage-held nodes of the feet and the rail switches (cmp_f_ref, fc_p3, fc_p5, foot_f_src,
  foot_h_snk, tail_f, tail_h1, sense_h1, fsn1 and hsn1) move by 60 to 370 mV between mismatch samples
  at one corner, so no single value is close for every sample.
- In the OTA, Y1, Y2 and PCAS move by 60 to 80 mV with mismatch.

Fix
---

The bench now gives every node of the rail's logic a nodeset at its rail, {vdd} or 0, which is
exact at every corner. Every analog node of the rail, the OTA and HGATE that mismatch moves by less
than 50 mV has a nodeset fitted in vdd (a quadratic through the means of the 30 samples at the
corners, ss and sf together at 1.62 V, ff and fs together at 1.98 V). The nodes above have no
nodeset.

Runs
----

The table below gives the hold bench runs (schematic, 30 samples, VREF 0.12, 0.26 and 0.40 V, so
90 runs a corner). It lists the runs that stepped gmin with each set of nodesets. The hold_error_mv
column gives the worst mean plus or minus 3 sigma with the final nodesets. It equals the figure
before the change to within 1 uV at every corner.

.. list-table::
   :header-rows: 1

   * - Nodesets
     - tt
     - ss
     - ff
     - sf
     - fs
   * - before (a8d8fd4)
     - 0
     - 0
     - 6
     - 0
     - 0
   * - rail logic at its rails only
     -
     -
     - 11
     -
     -
   * - every rail node, fits in vdd
     -
     - 19
     - 0
     -
     -
   * - every analog node, fits in vdd
     - 1
     - 1
     - 0
     - 7
     - 3
   * - without the wide nodes, NBIAS and the bleed gate
     - 0
     - 0
     - 0
     - 1
     - 0
   * - final, also without Y1, Y2 and PCAS
     - 0
     - 0
     - 0
     - 0
     - 0
   * - hold_error_mv, final (mV)
     - -7.972
     - -7.900
     - -7.490
     - -8.024
     - -7.610

The margin is narrow. In the last run that stepped (sf, VREF 0.40 V, sample 4), dropping any one of
several groups of nodesets cleared it, so a change to the core can bring stepping back. The
crossing at ss and 1.98 V, where 89 of 90 runs stepped before, was not rerun. The fits carry
expressions, which stop the run on a node that a flattened core lacks, so they must be refitted
when the drawn core replaces the schematic.

Load state
----------

The bench prints load_split_pct, the difference between the two storage nodes of the array's
equivalent load in percent of the cell supply. It is 0 at the metastable point, where the load
holds no data. The row hold_load_split_pct asks for at least 50% at every corner.

A private deck with the load alone, its supply held at 0.12 V, showed the cause at -40 C. ngspice
puts gmin across each junction, and at the default of 1e-12 S that current is far larger than the
cell's own device currents there. At ss with gmin at 1e-12 S the load settled at 0.040 V on both
nodes, from the operating point and from a 1 s transient started from the written state. With gmin
at 1e-18 S it held (0.119 and 0.0003 V). At sf it settled near 1 mV on both nodes even at 1e-18 S.

Bench gmin
----------

The core then gained the VVSS edge current's mirror (footer_edge_corners), five devices whose
mismatch draws shift those of every later device, so each sample became another circuit. With the
nodesets unchanged, 2 of 450 runs stepped gmin, both at sf with VREF 0.40 V. Without the load's two
nodesets both converged, so the written start was at fault where the default gmin leaves the load
no written solution. Removing or tying off any one of the mirror's devices, or giving its gate node
fpb any start from 0.36 to 0.41 V, still left 1 to 4 of the 30 runs at sf and 0.40 V stepping, while the same core without
the mirror, with one or two spare MIM capacitors shifting the draws, stepped none. A start with the
load's low node at 30% of VREF stepped 3 of 450 and lost the written state in 3 runs at ss.

The bench now runs at gmin 1e-15 S, as the ramp and powerup benches do, and fpb has a nodeset fitted
like the other analog nodes (ss and sf put it 36 mV apart). Bench runs of the new core (schematic,
30 samples, three VREF values) give op_fallbacks 0 in all 450 runs, and hold_error_mv within 0.01
mV of its figure at the default gmin at every corner and VREF. The load split is then as below (least
and greatest over 30 samples, in percent).

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF 0.12 V
     - 0.26 V
     - 0.40 V
   * - tt
     - 90.1 to 93.7
     - 99.9
     - 100
   * - ss
     - 0.05 to 2.9
     - 99.7 to 99.8
     - 100
   * - ff
     - 0.55 to 6.1
     - 98.0 to 98.5
     - 99.9
   * - sf
     - 0.009 to 1.5
     - 89.0 to 93.9
     - 99.9 to 100
   * - fs
     - 0.002 to 0.07
     - 0.02 to 0.8
     - 96.8 to 97.7

At the default gmin the load lost its state at ss at 0.12 and 0.26 V and at sf at every VREF. At
1e-15 S it holds at both from 0.26 V and loses it at 0.12 V, and at 105 C nothing changed (ff 0.12
V, fs 0.12 and 0.26 V), where the cause is not analysed.

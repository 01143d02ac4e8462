.. ==============================================================================
.. well_diode_series_resistance.rst        well diodes that stall the VSS side
.. ==============================================================================

Well diode series resistance
============================

The VSS side of the macro did not simulate. The kit's p-well to deep n-well card
(sky130_fd_pr__model__parasitic__diode_pw2dn) sets rs = 900e-12 together with an area scale of 1e12,
and ngspice divides rs by the bare instance area (about 2,500 um2 for the array), so about 3.6e-13 Ohm
sits in series with the junction. That is a conductance of about 3e12 S on VVSS. While the footer
holds VVSS the solver copes, but in off-high only the equalizer EQ holds it, and the rise from off-low
into off-high stopped with "timestep too small" (ramp and powerup benches, tt, schematic). The
substrate to deep n-well card (ps2dn) has the same rs. A trial on a copy of the ramp bench, extended by
the rise into off-high and both VSS ramps, ran through with the kit's cards at rs = 0, split per row:
fast VSS 1.55 ns, slow VSS 40.2 us and VVDD held within 24.5 mV at tt, in 67 CPU-s.

The array generator now reads both cards from the kit at generation time and writes them into
spice/labis_array.spice as labis_diode_pw2dn and labis_diode_ps2dn, with rs = 0 and every other
parameter kept, so the corner parameters (sw_pw_dnw_cj, sw_dnw_sub_cj) still apply. A missing or
garbled card stops the generator. Against the kit's card, the copy gives the same junction charge
from 0 to 1.8 V (1.4055 pC for 2,500 um2 at tt) and the same forward current at 0.7 V (1.912 mA).

A second fault came with the first fix. With the well resistance only in series with the junction,
the cells' bodies stayed on the rail nets, while a row tapped only at its ends carries about 80 uA of
junction current in a fast VDD ramp and would lift its mid-row p-well by about 0.5 V. The floorplan
now has a well tap every two columns (0.48 um strips), and each row's p-well and n-well is a ladder of
the kit's sheet resistance between taps (sw_pw_rs on a 1.3 um strip, with the temperature coefficients
of the kit's isolated p-well resistor; sw_rnw for the n-well, which stands in for the deep n-well).
Each cell has a rung on each ladder, its bodies are tied to it through the bit cell's new VPB and VNB
ports, and each rung carries an equal share of both junctions. The array's own ports are unchanged.

The ramp bench now runs the rise into off-high and both VSS ramps and prints well_mv, the largest
excursion of any rung from its rail in either fast ramp. On the schematic the whole VSS side now
simulates at tt and at ss. The figures below are from one run at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - fast_vdd_ns
     - 1.26
     - 1.39
   * - fast_vss_ns
     - 1.62
     - 2.67
   * - slow_vdd_us
     - not reached (VVDD stops at 1.49 V)
     - 187
   * - slow_vss_us
     - not reached (VVSS stops at 0.216 V)
     - 417
   * - held_rail_mv (VVSS in fast VDD, VVDD in fast VSS)
     - 68.6, 170.5
     - 451.3, 63.1
   * - slow_gate_mv
     - 1803
     - 1604
   * - well_mv
     - 32.5
     - 26.5
   * - CPU time
     - 441 s
     - 239 s

The wells stay within 33 mV of their rails. The slow ramps, the held rail and the slow header's gate
in the table were misses of the bench and of the rail switch, not of the wells. The bench then drove
the enables on staggered steps, left every cell at its metastable point in the slow ramps and read
the slow header's gate in a window that opened before its release (ramp_bench_cells.rst), and the
rail switch dropped its held switch in the interlock and was too weak for the cells' crowbar current
(held_rail_excursion.rst).

With those fixed, the same bench on the schematic gives the figures below, one run at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - fast_vdd_ns
     - 1.34
     - 1.45
   * - fast_vss_ns
     - 1.66
     - 2.65
   * - slow_vdd_us
     - 90.4 (44.9 with a 0.5 us step limit)
     - 52.2
   * - slow_vss_us
     - 40.2
     - 611
   * - held_rail_mv
     - 24.9
     - 15.2
   * - slow_gate_mv
     - 45.8
     - 52.4
   * - well_mv
     - 33.7
     - 30.1
   * - CPU time
     - 465 s
     - 199 s

The wells stay within 34 mV of their rails at both corners. The CPU time of the tt run varied from
189 s to 596 s between runs of nearly the same circuit, most of it in the rise into off-high and the
fast VSS ramp.

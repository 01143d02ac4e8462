.. ==============================================================================
.. design_review.rst        plan review findings and their fixes
.. ==============================================================================

LABIS PUF256 design review
==========================

1. Findings
-----------

The plan was reviewed before design work from the specification and the plan alone. The reviewers
worked each failing case from device figures and the plan's budgets, without simulation; the table
gives the change made and the run that is to show it fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A slow ramp at 36 mV/us crosses the cells' decision window (0.05 to 0.15 V of cell supply) in
       3 us, while the storage nodes settle in 1 to 40 us at tt and far longer at ss, -40 C, so the
       moving rail's pair decides as in a fast ramp. Default gmin (1e-12 S) also exceeds the device
       currents at ss, -40 C.
     - critical
     - Each slow ramp starts with a foot moved by the leakage of a bank of off cell-size devices up to
       V_F of about 0.12 V, after which a comparator switches on the starve current I_S. Benches that
       resolve cell states run with the clock stopped and gmin at 1e-15 S.
     - powerup (slow_disagree at tt and ss), ramp (slow_vdd_us, slow_vss_us)
   * - R2
     - MPS at W/L 2/1 and 2 uA is in strong inversion, so gm2 is 16 to 23 uS; with gm1 at 10.7 uS the
       hold loop has 30 to 45 degrees of phase margin and hold entry rings 30 mV below VREF.
     - critical
     - MPS at about 20/1 in weak inversion at the least load, input pair at about 0.1 uA a side,
       C(VVDD) counted with the well junction and the MPS gate, bleed sink saturated at 0.12 V.
     - hold_loop (phase_margin_deg at -40 C and 105 C), hold_entry (undershoot_mv)
   * - R3
     - With 1 pF from the MNS gate to VVSS and 36 nA holding it, the rise into off-high lifts the gate
       about 1.7 V and stores a state; a fast VSS ramp drives it to about -0.8 V; with IREF absent both
       gates float.
     - critical
     - Each CM in series with a kit poly resistor, and each slow switch held off outside its ramp by a
       logic-driven clamp that does not depend on IREF.
     - ramp (slow_gate_mv)
   * - R4
     - About 2 pF of p-well to deep n-well junction lies between the rails; with 150 Ohm switches a fast
       VDD ramp lifts VVSS to about 0.5 V and a fast VSS ramp pulls VVDD to 0.9 to 1.1 V.
     - major
     - Holding switch at most 30 Ohm at ss, 1.62 V, -40 C (MPH about 200 um, MNF about 40 um), moving
       switch shaped for about 1.5 ns, bleeds resized against the larger header's leakage.
     - ramp (held_rail_mv, fast_vdd_ns, fast_vss_ns)
   * - R5
     - In a VDD ramp the wordlines and parked bitlines sit at VVSS, so each access device leaks at
       Vgs = 0; in a VSS ramp with wordlines at 0 V the access devices are cut off. That alone gives 2
       to 5 of 64 slow-ramp disagreements.
     - major
     - Wordline drivers with VGND on VVSS, bitlines parked to VVSS through transmission gates in every
       ramp, off state and hold.
     - powerup (slow_disagree)
   * - R6
     - Raising both rails from a cleared off-low lifts the nodes through the PMOS while the NMOS stay
       off, so the stronger PMOS side regenerates and a fast-VSS ramp returns the fast-VDD winner.
     - major
     - The rails rise into off-high with every wordline high and every bitline parked to VVSS, so the
       access devices hold both nodes of a cell together; the off-high dwell is a sequencer parameter.
     - powerup (fast_disagree, imprint_changed)
   * - R7
     - A request for off-high straight from on or hold leaves the stored data in place, so the next
       fast-VSS ramp returns written data.
     - major
     - The power control honours off-high only after a cleared off-low of t_clear; a request from on
       or hold passes through off-low by itself.
     - control (errors)
   * - R8
     - The runs implied by the limits total about 314 CPU minutes, over the 30 minute aim on 8 cores.
     - major
     - Budget of 240 CPU minutes and no run over 20 minutes; hold as one operating point a sample;
       the clock stopped through ramps, waits and holds; measured times replace the estimates.
     - README, measured run times

2. Second review
----------------

A second reading of the plan and the specification gave six more cases, again estimated from device
figures without simulation. The table gives each case as it held for the plan and what the tree does
about it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Status and coverage
   * - S1
     - At ss, 1.62 V, -40 C the foot current (about 1.6 pA) must first pull the MPS gate about 0.9 V
       from its clamp before MPS conducts, about 0.56 s, longer than the sequencer's 0.3 s wait; the
       main header then closes on a rail still near 0 and the array gets a fast ramp.
     - The gate is moved quickly to the edge of conduction before the leakage foot starts, and the
       wait from enable to the 10% point is printed by the ramp bench.
     - rail switch and ramp bench; the sequencer's waits are to come from the simulated total
   * - S2
     - In a VSS ramp the wordline driver's NMOS, source on VVSS and body on VSS, cannot pull a
       wordline down with VVSS, so the access devices conduct while the cells decide.
     - Each wordline has its own transmission gate to VVSS, on through every ramp and in hold.
     - built in labis_control; the control bench shows every wordline within 0.36 V of a falling VVSS
   * - S3
     - The function bench passes when hold never lowers the rail, since every read then agrees with
       the cells' own nodes.
     - Cell nodes are sampled before each dummy cycle, a hold rail more than 10 mV from VREF counts as
       an error, and so does a run without both flipped and unflipped cells.
     - built in the function bench
   * - S4
     - With 1 us of off-high at ss, -40 C, the nodes sit about 0.2 V below VDD and differ by the access
       pair's mismatch when the fast VSS ramp starts.
     - A minimum off-high dwell that covers node settling at ss, -40 C.
     - the powerup bench dwells 30 ms; the sequencer parameter waits for the sequencer
   * - S5
     - The strength mask reports cells that enrollment rejected, since every flipped-back cell is
       strobed out.
     - Each flipped-back nibble is ANDed with the candidate mask before its strobe, and the sequencer
       bench gets a disagreeing cell that flips back.
     - the sequencer is not built; the rule stands in signoff/pending
   * - S6
     - The model's flip error is signed with only an upper limit, so a model that reads 100 mV low
       passes.
     - flip_error_mv is the largest absolute difference over the compared cells, tested with errors of
       both signs.
     - model_check is not built; the rule stands in signoff/pending

3. Review of the first circuit
------------------------------

The first circuit was reviewed from one whole CI run in a fresh clone, short runs of its decks and a
reading of every netlist and bench. The table gives each finding, its fix and the run that covers it;
the figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The kit's p-well to deep n-well card reaches ngspice with rs divided by the bare area number
       (about 3.6e-13 Ohm); with only EQ on VVSS in off-high, the rise into off-high stopped with
       "timestep too small".
     - critical
     - The array generator writes the kit's pw2dn and ps2dn cards with rs = 0 and every other
       parameter kept, one share of each junction on every cell's well rung.
     - ramp (fast_vss_ns, slow_vss_us at every corner), powerup at tt and ss
   * - F2
     - 12 CPU-s a 20 ns clock cycle (4,287 MOSFETs, 121 points a cycle, 5.1 iterations a point); no
       whole-macro bench finished in 20 minutes.
     - critical
     - Control without delay chains (1,308 MOSFETs), break before make in the rail switch, bench
       inputs scheduled in bursts so that nothing toggles through ramps and holds, no tmax, a
       critically damped supply model, inputs on the clock's breakpoints, the hold OTA's stack
       midpoints held while off, and the hold bench on the array's equivalent load. A cycle still
       costs about 8.3 CPU-s alone (signoff/pending, macro_cost).
     - the README's cost table and the CI's run times
   * - F3
     - Leaving hold, the HGATE clamp closed before the slow driver took the gate; VVDD fell through
       V_F and the raise ran a leakage foot, so every written complement was lost.
     - critical
     - Make-before-break hand-over (clamp release and OTA output outlast HOLD_EN) and a latch that
       sends a raise out of hold straight to I_S.
     - hold_entry (exit_undershoot_mv at VREF 0.12 and 0.40 V), function
   * - F4
     - Sense enable from a delay chain came with data-line splits of 5 to 111 mV; one read returned
       0000 for 1111.
     - critical
     - A replica column times sense enable; READY also ends the wordline and column select.
     - read_timing and checkerboard (min_split_mv, at least 100 mV at every corner)
   * - F5
     - The hold bench's operating point converged only through the transient fallback.
     - major
     - Nodesets from a settled hold; the point converges directly.
     - hold (no fallback note in the run log)
   * - F6
     - Build outputs were committed, and docs claimed work that was not run.
     - minor
     - build/ is no longer tracked; this table and the README say what was run.
     - review of the tree
   * - F7
     - Entering hold, MPH opened while HGATE sat at VDD; VVDD fell 215 mV below VREF at 0.40 V
       (tt).
     - critical
     - MPH stays closed until a replica of MPS conducts under the pre-slew; only then does the
       Miller loop take the rail.
     - hold_entry (undershoot_mv at VREF 0.12 and 0.40 V, every corner)
   * - F8
     - With the well resistance only in series with the junction, the cells' bodies stayed on the
       rails, while an end-tapped row would lift its mid-row p-well about 0.5 V in a fast VDD ramp.
     - major
     - A well tap every two columns; each row's p-well and n-well a ladder of the kit's sheet
       resistance with a rung a cell, and bit cell body ports on the rungs.
     - ramp (well_mv, own row of at most 50 mV)

4. Findings during the design work
----------------------------------

Cases found while the first circuit was being repaired, from bench runs and private copies of the
benches (schematic). Each has a note in doc/notes/.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - In deep n-well with both wells on the rails, every node capacitance goes to a rail, so a fast
       ramp drags both nodes to one level and the cell decides alike in fast VDD and fast VSS: 6 to
       22 cells of 64 differed in the macro, 0 of 64 for cells alone on ideal rails.
     - critical
     - A MIM capacitor of minimum size from each storage node to true VSS (fast_ramp_node_coupling).
     - powerup (fast_disagree at tt)
   * - D2
     - At a slow ramp's request the wordlines leave the clear and inject charge that puts the nodes
       45 to 72 mV below VSS; they recover by leakage only, so the cell decides in the I_S ramp as in
       a fast one (slow_ramp_start_kick).
     - critical
     - Not mended; listed in signoff/pending under slow_ramp_disagreement.
     - powerup (slow_disagree at tt and ss)
   * - D3
     - The powerup bench's stop time passed through six printed digits and could fall before its
       last state read, which then read its sentinels (powerup_state_reads).
     - major
     - Powerup and offhigh run a few parts a million past the stop time and void a run that falls
       short.
     - powerup and offhigh at tt and ss
   * - D4
     - Fast VSS ramp took 2.26 ns at ss, 1.62 V, 105 C: the footer's gate pull-up followed VDD less
       the plateau (footer_edge_corners).
     - major
     - 28 uA from IREF beside a longer poly resistor.
     - ramp (fast_vss_ramp_slow_hot_ns)

5. Second review of the first circuit
-------------------------------------

The first circuit as landed was reviewed from one whole CI run in a clean clone, bench runs of powerup,
hold and hold_entry, a cost study of a short checkerboard and two studies of 64 bit cells on ideal
rails. The table gives the change made and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Slow VDD and slow VSS disagreed in 32 and 35 of 64 cells at tt. A capacitance from a storage
       node to a still net injects C times the slew into both nodes in a VSS ramp and not in a VDD
       ramp, and at ss the cells' deciding currents are about 1e4 below tt, so no foot mends it.
     - critical
     - The MIM plate net VS, switched by the core to true VSS for the fast ramps and to VVSS for the
       slow ramps (labis_plate_switch), and the feet from one picoamp current (G8). The remaining
       disagreements at tt come from the VSS foot comparator, which ends the VSS foot at 0.06 to
       0.08 V of cell supply against 0.12 V for the VDD foot (powerup_slow_agreement); two
       comparator changes met tt but broke ramp rows at sf and fs, and are not kept.
     - powerup (slow_disagree at tt and ss, slow_fast_vdd_disagreement at tt)
   * - G2
     - A clocked cycle cost 8.3 CPU-s alone and the clears took 32 edges, so checkerboard, function
       and powerup stopped at their 20-minute run limits.
     - critical
     - The clear interlock takes two rising CLK edges; powerup and offhigh run 6-edge clear bursts;
       each long bench's run limit comes from its measured CPU time, at most 60 minutes. The whole CI
       then took 95 minutes, so the long benches now run the control's registers as Verilog through
       d_cosim, with the drivers and the read path as transistors (control_cosim).
     - the CI run's times in the README; control_cosim (the control bench's 830 checks on the
       co-simulated view)
   * - G3
     - At ss and sf, -40 C the hold OTA's cascode kept 0.16 V (0.09 V in entry) below the slow
       header's gate, and the static error rose to 2.35 mV at sf.
     - major
     - The loop gain had not collapsed (118 dB at sf, -40 C): the mirror's diode side left the
       folding cascode in triode, and the branch imbalance read as a 2.35 mV offset. Wider folding
       sinks, a lower cascode bias and a wider mirror in the OTA (hold_ota_headroom); MPS unchanged.
     - hold_loop (own rows on the loop's DC gain, at least 60 dB, and on the static error, within
       0.25 mV, at every corner and both load ends), hold (error_mv)
   * - G4
     - hold_entry printed the undershoot as VREF minus the lowest VVDD, so a rail stalled above VREF
       would pass.
     - major
     - Own rows on the settled error (within 3 mV) and the settling time to 10 mV (at most 30 us);
       the hold now lasts 34 us, so that such a settling time can be seen.
     - hold_entry at both VREF ends and every corner
   * - G5
     - At sf, VREF 0.40 V, the hold operating point needed dynamic gmin stepping.
     - major
     - Nodesets refitted, with VVSS, the plate net and the rail switches' logic nodes added; a post
       command counts stepping and fallback notes in each run's log. Later every rail logic node
       starts at its rail and the analog nodes at fits in vdd, with none on nodes that mismatch
       moves by 50 mV or more (hold_op_corner_nodesets).
     - hold (own row hold_op_fallbacks, 30 samples at every corner and VREF; own row
       hold_load_split_pct on the array load's state)
   * - G6
     - Entering hold at ss lifts VVDD to 1.747 V on a 1.62 V supply for a fraction of a microsecond.
     - minor
     - No change: the 127 mV forward bias of MPH's drain junction is far below conduction, and no
       state is at risk.
     - none
   * - G7
     - SLOW was read at two different times, the plate in off-low and the rate at the on request, so
       a slow VSS ramp could run with the plate on true VSS.
     - critical
     - One ramp-mode register, loaded from SLOW on the edge that leaves off-low, sets both the plate
       and the rate; powerup sets SLOW before it leaves off-low.
     - control (mode and PLATE checks), powerup
   * - G8
     - Off devices on the footer's gate leak 6.6 to 8.2 pA at tt and 4 to 9 nA at ff and fs, more
       than a picoamp foot.
     - critical
     - Both feet from one chain of weak-inversion mirrors on NBIAS (about 1 pA), junction devices
       that carry the foot at 105 C, and longer or narrower switches and clamp on the footer's
       gate, so that every off device stays below a tenth of the foot at tt and ss
       (slow_foot_current). The far nodes are not held at the gate's voltage.
     - ramp (foot slopes at tt, their ratio at ss and sf, each foot's duration at every corner)
   * - G9
     - At ss a wordline edge leaves the nodes 7 to 33 mV below VSS, the rise into off-high leaves
       them 48 mV below the rails, and the park gates pull the wordlines down in tens of ps.
     - major
     - The park gates follow the drivers a delay cell later with the slow edge of a _1 gate. The
       64-cell study at ss tolerates starts up to 75 mV below the rails (slow_start_tolerance),
       which covers both measured starts, so the foot does not wait.
     - slow_start (own row, tolerance at least 48 mV at ss), powerup slow_disagree at ss
   * - G10
     - The plan's CPU table undercounted the measured runs, and runs side by side are 1.2 times
       slower.
     - major
     - The budget table restated from measured times; the whole CI within 90 minutes on 8 cores.
     - the CI run's times in the README

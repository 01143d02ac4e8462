# LABIS PUF256

LABIS PUF256 is a 256-bit SRAM PUF macro in SKY130 for an image-sensor chip that signs each frame with a
device key. Its 16x16 array of 6T cells sits in deep n-well with switched, ramped and regulated rails, so
that the power-up state of every cell can be read under four ramp modes (fast or slow, on VDD or on VSS)
and its strength binned by the lowest hold supply at which a written complement survives. A fast VDD ramp
sets each cell by its PMOS pair, a fast VSS ramp by its NMOS pair, and a slow ramp on either rail weighs
both pairs.

The design is transistor level: leaf cells in xschem, the levels above in hand-written SPICE, the control
in sky130_fd_sc_hd cells, all simulated in ngspice with the kit's models.

```
        VDD ──┬──────────────┬─────────────────────────────────┐
   IREF ─> labis_bias        │                                 │
   VREF ─> labis_hold_ota ──>│ HGATE                           │ precharge
        │                labis_rail: MPH, MPS+CM+RZ, foot       │
        │                    │ VVDD (n-well)   ┌──────────────┐ │
   PWR, SLOW ─> labis_control ──> rail enables │ labis_array  │ ├─> park to VVSS
   CLK, CE, WE, A ─> registers, decoder ──> WL │ 16x16 6T     │ ├─> labis_colmux x4
   D ─> labis_write_driver x4 ─────────────────│ deep n-well  │─┘        │
   Q <── labis_sense_amp x4 (StrongARM + SR) <─└──────────────┘ <───────┘
        │      ^ SAE <── labis_replica (replica column, READY)
        │                labis_rail: MNF, MNS, EQ, bleeds, break-before-make interlock, MIM plate switch (VS)
        VSS ─────────────── VVSS (p-well)
```

## 1. Results

Every figure below comes from the schematic (no layout is drawn yet) and from the CI run of commit
9461ee8: the whole `make test` in a clean clone on 2026-12-26, 52 minutes on 8 cores with seven
simulations side by side, verdict SIGNOFF OPEN. The control's standard cells are simulated from the
kit's netlists, which carry no junction or wire parasitics, so clock_to_data_ns and power_mw read low.
Each entry gives the least and greatest value of a row over its runs (samples, VREF and temperature
points) at that corner, and the 3-sigma bounds for hold_error_mv; an empty entry is a corner the row
does not run at. The two slow_hot rows run at ss with 105 C. The checkerboard, function, powerup and
offhigh benches run the control's registers as Verilog inside ngspice (cosim/), and every other bench
runs the transistor control. The model, the enrollment sequencer and its flow are not built, so their
rows are open. signoff/pending gives the cause of every open row.

The table holds the specification's rows and the project's own rows.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| checkerboard_words | >= 64 | 64 | 64 | 64 | 64 | 64 |
| checkerboard_errors | <= 0 | 0 | 0 | 0 | 0 | 0 |
| clock_to_data_ns | <= 5 ns |  | 2.74 |  |  |  |
| power_mw | <= 0.5 mW | 0.234 |  |  |  |  |
| sense_offset_sigma_mv | <= 15 mV | 10.8 |  |  |  |  |
| function_errors | <= 0 | 0 |  |  |  |  |
| function_bits | >= 512 | 512 |  |  |  |  |
| powerup_cells | >= 64 | 64 | 64 |  |  |  |
| slow_ramp_disagreement | <= 3 | 1 to 2 | 5 to 6 |  |  |  |
| fast_ramp_disagreement | >= 16 | 25 to 29 |  |  |  |  |
| fast_vdd_ramp_ns | <= 2 ns | 1.17 | 1.21 | 1.36 | 1 | 1.57 |
| fast_vss_ramp_ns | <= 2 ns | 1.39 | 1.45 | 1.41 | 1.31 | 1.62 |
| fast_vdd_ramp_slow_hot_ns | <= 2 ns |  | 1.96 to 1.97 (105 C) |  |  |  |
| fast_vss_ramp_slow_hot_ns | <= 2 ns |  | 1.78 to 1.79 (105 C) |  |  |  |
| slow_vdd_ramp_us | 20 to 80 us | 45 | 52.2 | 50.9 | 31 | 79.3 |
| slow_vss_ramp_us | 20 to 80 us | 40.6 | 37.2 | 41.3 | 36.6 | 46.4 |
| hold_error_mv | -10 to 10 mV | -5.63 to 6.66 | -5.6 to 6.64 | -5.32 to 6.63 | -5.65 to 6.73 | -5.37 to 6.64 |
| phase_margin_deg | >= 55 deg | 77.3 to 78 | 78.7 to 79.5 | 75.1 to 78.3 | 77.4 to 78 | 75.5 to 78.2 |
| model_cells | >= 32 |  |  |  |  |  |
| model_flip_error_mv | <= 10 mV |  |  |  |  |  |
| stable_cells | >= 16 |  |  |  |  |  |
| sequencer_checks | >= 64 |  |  |  |  |  |
| sequencer_failures | <= 0 |  |  |  |  |  |
| sequencer_reset_unknowns | <= 0 |  |  |  |  |  |
| flow_route_violations | <= 0 |  |  |  |  |  |
| flow_setup_slack_ns | >= 0 ns |  |  |  |  |  |
| flow_hold_slack_ns | >= 0 ns |  |  |  |  |  |
| sense_offset_corners_sigma_mv | <= 15 mV |  | 4.16 | 14.8 | 4.9 | 13.2 |
| function_flipped_cells | 1 to 255 | 0 |  |  |  |  |
| held_rail_mv | <= 50 mV | 39 | 34.8 | 29.9 | 32.4 | 37.7 |
| slow_gate_mv | <= 200 mV | 45.5 | 51.7 | 45.9 | 59.3 | 40.7 |
| foot_vdd_slope | <= 1 V/s | 0.581 |  |  |  |  |
| foot_vss_slope | <= 1 V/s | 0.629 |  |  |  |  |
| foot_ratio | <= 1.5 |  | 1.25 |  | 1.21 |  |
| foot_vdd_ms | <= 350 ms | 199 | 339 | 0.85 | 356 | 1.41 |
| foot_vss_ms | <= 350 ms | 178 | 197 | 1.98 | 306 | 1.29 |
| hold_entry_undershoot_mv | <= 5 mV | 0.0797 to 0.123 | 0.0548 to 0.0552 | -0.0359 to -0.0099 | 0.0195 to 0.0306 | -0.059 to -0.0259 |
| hold_exit_undershoot_mv | <= 5 mV | 0.27 to 0.288 | 0.0073 to 0.0091 | 0.335 to 0.365 | 0.215 to 0.222 | 0.126 to 0.15 |
| hold_op_fallbacks | <= 0 | 0 | 0 | 0 | 0 | 0 |
| hold_load_split_pct | >= 50 % | 90.1 to 100 | 0.0474 to 100 | 0.547 to 99.9 | 0.00912 to 100 | 0.00169 to 97.7 |
| hold_loop_dc_gain_db | >= 60 dB | 95.6 to 124 | 94.8 to 121 | 94 to 125 | 91 to 118 | 97.8 to 126 |
| hold_static_error_mv | -0.25 to 0.25 mV | 0.0125 to 0.148 | 0.0152 to 0.156 | 0.0128 to 0.168 | 0.0269 to 0.189 | 0.0111 to 0.147 |
| hold_entry_error_mv | -3 to 3 mV | 0.0109 to 0.0128 | 0.0117 to 0.0119 | 0.158 to 0.16 | 0.0245 to 0.0273 | 0.136 |
| hold_entry_settle_us | <= 30 us | 12.2 to 13.5 | 14.8 to 16 | 10.8 to 11.9 | 12.2 to 12.5 | 13.6 to 15 |
| well_excursion_mv | <= 50 mV | 28 | 29.3 | 23.7 | 17.4 | 45.7 |
| read_min_split_mv | >= 100 mV | 475 | 538 | 488 | 536 | 362 |
| checkerboard_min_split_mv | >= 100 mV | 393 | 395 | 435 | 395 | 369 |
| read_wrong_reads | <= 0 |  | 0 |  |  |  |
| powerup_imprint_changed | <= 0 | 0 | 0 |  |  |  |
| slow_fast_vdd_disagreement | >= 8 | 14 to 18 |  |  |  |  |
| offhigh_direct_changed | <= 0 | 0 | 0 |  |  |  |
| control_errors | <= 0 | 0 |  |  |  |  |
| control_cosim_errors | <= 0 | 0 |  |  |  |  |
| slow_start_tolerance_mv | >= 48 mV |  | 75 to 100 |  |  |  |

The memory function is met at every corner (64 words, 0 errors, smallest split 362 mV or more), and so
are the ramps, the held rail, the hold loop and its entry and exit. The fast VSS ramp takes 1.31 to 1.62
ns over the corners and 1.79 ns at ss with 105 C, where the main footer's gate is closed by a 28 uA
current from IREF beside a poly resistor (footer edge note). The function bench reads all 512 bits of
both samples against the cells' own nodes with no error, but no cell flips back after the hold at VREF =
0.20 V: at tt the cells keep a written state down to about 0.12 V (strength bin range note), so the
strength bins of 0.12 to 0.40 V sort almost none. Slow VDD and slow VSS disagree in 2 and 1 of 64 cells
at tt and in 6 and 5 at ss, because the VSS foot comparator ends the VSS foot early (powerup slow
agreement note). The VDD foot at sf ends 356 ms after its request against 350 ms, a figure that moves by
several percent with netlist changes that leave the feet alone (signoff/pending). In the hold operating
point the array's equivalent load sits at its metastable point at VREF 0.12 V at every corner but tt,
and at fs also at 0.26 V (hold_load_split_pct).

## 2. Use

The macro top is labis_puf256 (spice/labis_puf256.spice), and its ports are given below.

| Port | Function |
|---|---|
| VDD, VSS | 1.62 to 1.98 V, ground |
| CLK | access clock, 50 MHz at most; inputs are sampled on its rising edge |
| CE, WE | access enable; WE 1 writes D, 0 reads into Q. The first enabled cycle after a ramp is a dummy cycle with no wordline (park release, first precharge) |
| A[5:0], D[3:0] | word address (A[5:2] row, A[1:0] column group), write data |
| Q[3:0] | read data, valid 5 ns after CLK at most into 20 fF, held until the next read |
| PWR[1:0] | rail state: 00 off-low, 01 off-high, 10 on, 11 hold (entered from on) |
| SLOW | 0 fast, 1 slow ramp, taken on the edge that leaves off-low |
| VREF | hold target, 0.12 to 0.40 V |
| IREF | 1 uA bias current, sunk by the macro; the slow ramps, the feet and part of the fast VSS edge current are taken from it |

Two commands do all the work on a machine of the project's kind (tools and kit on the PATH and under
PDK_ROOT, as CI has them):

| Command | What it does |
|---|---|
| `make demo` | the main job: the function bench at tt, printing the 16x16 power-up map and the cells that flipped back in hold |
| `make test` | netlists every cell, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs the scripts' unit tests |

`.ci/run` installs what is missing and calls `make test`. One bench at one corner runs with
`make bench BENCH=ramp CORNER=tt`.

Besides xschem, ngspice and Icarus Verilog (`iverilog`), the project needs the sign-off command `signoff`
(installed on the machine, `signoff help`), which judges
every row of the specification from the project's benches. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the one list of
figures not yet met and parts not yet built.

## 3. Tree

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: bit cell, precharge, column mux, write driver, sense amplifier, replica column, core (rail switch, hold OTA, bias) and the core's gates; the rail switch is drawn as sub-symbols (main switches, their drivers, slow header, slow footer, feet, MIM plate switch) |
| spice/ | hand-written levels: array (generated by tools/gen_array.py from the kit's well diodes), control, macro top, and the control's co-simulated view (generated by tools/gen_control_cosim.py) |
| cosim/ | the control's registers and the logic between them as Verilog, generated from the control netlist and the kit's Liberty, run by Icarus inside ngspice in the checkerboard, function, powerup and offhigh benches |
| benches/ | ngspice decks, one a bench, and the macro fixture they share |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the array and co-simulation generators; tests/faults/ holds the planted faults |
| doc/ | design review table, the crossings table, and notes on design failures |

## 4. CPU time

The table gives the time of each bench's runs in the CI run of 9461ee8, from each run's deck to the end
of its log, with seven runs side by side (one a core, at most one for every 3 GB of memory). Each run is
one ngspice thread, so the time is close to its CPU time on a loaded machine.

| Bench | Runs | Time a run | Total |
|---|---|---|---|
| checkerboard | 5 | 15.6 min to 18.6 min | 84 min |
| control | 1 | 1.3 min | 1 min |
| control_cosim | 1 | 26 s | 0 min |
| function | 2 | 30.3 min to 30.7 min | 61 min |
| hold | 450 | 1 s to 3 s | 14 min |
| hold_entry | 10 | 2.2 min to 3.2 min | 26 min |
| hold_loop | 20 | 17 s to 44 s | 11 min |
| offhigh | 4 | 4.8 min to 4.9 min | 19 min |
| power | 1 | 5.0 min | 5 min |
| powerup | 4 | 12.1 min to 14.8 min | 53 min |
| ramp | 7 | 4.1 min to 14.5 min | 53 min |
| read_timing | 6 | 2.5 min to 3.6 min | 17 min |
| sense_offset | 200 | 1 s to 3 s | 6 min |
| slow_start | 2 | 1.5 min | 3 min |
| all | 713 | | 355 min |

The whole run took 52 minutes, within the 90-minute budget. The longest runs were function (30.7
minutes), checkerboard (18.6 minutes) and powerup (14.8 minutes, ss sample 2, which now converges). The
checkerboard, function, offhigh and read_timing runs, whose decks did not change, took 19 to 42% longer
than in the CI run of 90c000e with five more devices in the core; the cause was not analysed. The run
limits are 1.5 times the longest run of the CI run of fa4dab5, at most 60 minutes, except powerup's 30
minutes, about twice its runs here, since its deck runs at xtrtol 7. A whole-macro clock cycle costs
about 8.3 CPU-s run alone with the transistor control, against the plan's 3 CPU-s; with the control
co-simulated a time point costs about a fifth less (control_cosim note). On a machine with 2 cores the
CI would take about three hours and would not finish within its 120 minutes.

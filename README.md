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
        │                labis_rail: MNF, MNS, EQ, bleeds, break-before-make interlock
        VSS ─────────────── VVSS (p-well)
```

## 1. Results

Every figure below comes from the schematic (no layout is drawn yet). "CI run" is the whole `make
test` run of commit 747894a in a clean clone on 2026-12-24; "bench run" is `signoff sim` of the same
benches at the corner named, on the same day. The model and the sequencer are not built, so their
rows are open.

| Row | Limit | Figure at tt | Other corners | Status | Run |
|---|---|---|---|---|---|
| checkerboard_words, checkerboard_errors | 64, 0 | not completed in 20 min | ss, ff, sf the same; fs stops 103 ns in | pending | CI run |
| clock_to_data_ns | <= 5 ns at ss, 105 C | 2.73 ns (at ss, 105 C) | ss | met | CI run |
| power_mw | <= 0.5 mW | 0.227 mW | tt | met | CI run |
| sense_offset_sigma_mv | <= 15 mV, 40 samples | see signoff report | all five in CI | see pending | CI run |
| function_errors, function_bits | 0, >= 512 | not completed in 20 min | tt | pending | CI run |
| powerup_cells, slow_ramp_disagreement, fast_ramp_disagreement | 64, <= 3, >= 16 | not completed in 20 min | ss sample 1: transient completed, fast-VDD against fast-VSS states differ in 34 of 64 cells, counts void (VVDD at 0 V after the slow VDD request) | pending | CI run |
| fast_vdd_ramp_ns | <= 2 ns | 1.34 ns | ss 1.45, sf 1.16; ff and fs stop at 100 ns | pending | CI run |
| fast_vss_ramp_ns | <= 2 ns | 1.66 ns | ss 2.65, sf 2.55 (missed); ff and fs stop at 100 ns | pending | CI run |
| slow_vdd_ramp_us | 20 to 80 us | 90.4 us (44.9 us with a 0.5 us step limit, bench run) | ss 52.2, sf 996; ff and fs stop | pending | CI run |
| slow_vss_ramp_us | 20 to 80 us | 40.2 us | ss 611, sf 1051; ff and fs stop | pending | CI run |
| hold_error_mv | +-10 mV, 3 sigma, 30 samples | mean 0.40 mV, 3 sigma -4.5 to +5.3 mV (all three VREFs) | worst sf, 0.40 V: mean 2.45 mV, 3 sigma -3.3 to +8.2 mV; ss, ff, fs within +-6 mV | met | CI run |
| phase_margin_deg | >= 55 deg | 69.7 deg worst (105 C, 0.12 V) | worst 67.3 deg at ff, 105 C, 0.12 V | met | CI run |
| model_cells, model_flip_error_mv | 32, <= 10 mV | not built | none | pending | |
| stable_cells (stretch) | >= 16 | not built | none | printed | |
| sequencer and flow rows | | not built | none | pending | |

The project's own rows:

| Row | Limit | Figure at tt | Other corners | Status | Run |
|---|---|---|---|---|---|
| held_rail_mv | <= 50 mV | 24.9 mV | ss 15.2, sf 15.4; ff and fs stop | pending | CI run |
| slow_gate_mv | <= 200 mV | 45.8 mV | ss 52.4, sf 60.2; ff and fs stop | pending | CI run |
| well_excursion_mv | <= 50 mV | 33.7 mV | ss 30.1, sf 16.1; ff and fs stop | pending | CI run |
| hold_entry_undershoot_mv | <= 5 mV | 0.90 mV (0.12 V), 1.25 mV (0.40 V) | ff 3.89 and 4.99 mV; ss, sf negative (VVDD stays above VREF) | met with negative figures listed as printed | CI run |
| hold_exit_undershoot_mv | <= 5 mV | 0.31 mV (0.12 V), 0.34 mV (0.40 V) | ff 0.53 and 0.59 mV; ss, sf negative (VVDD stays above VREF) | met with negative figures listed as printed | CI run |
| read_wrong_reads | 0 | 0 at ss, 105 C | ss | met | CI run |
| read_min_split_mv | >= 100 mV | 432 mV (short deck) | ss 105 C 372, ff 441, sf 460 | met where run | CI run, bench runs |
| checkerboard_min_split_mv | >= 100 mV | not completed | | pending | CI run |
| powerup_imprint_changed | 0 | not completed | | pending | CI run |
| offhigh_direct_changed | 0 | 69 (sample 2: 59 of 64 ones written, every cell complemented after the direct request) | | pending | bench run |
| control_errors | 0 | 0 of 507 checks (bench run) | | met | bench run |

The whole-macro benches (checkerboard, function, powerup, off-high) do not yet finish within their
20-minute run limit, so the PUF function and the technique are not yet shown on the transistors; the
rail switch, hold regulator and read path they rest on are. signoff/pending gives the cause of each
open row.

## 2. Use

Two commands do all the work on a machine of the project's kind (tools and kit on the PATH and under
PDK_ROOT, as CI has them):

| Command | What it does |
|---|---|
| `make demo` | the main job: the function bench at tt, printing the 16x16 power-up map and the cells that flipped back in hold |
| `make test` | netlists every cell, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs the scripts' unit tests |

`.ci/run` installs what is missing and calls `make test`. One bench at one corner runs with
`make bench BENCH=ramp CORNER=tt`.

The project needs the sign-off command `signoff` (installed on the machine, `signoff help`), which judges
every row of the specification from the project's benches. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the one list of
figures not yet met and parts not yet built.

## 3. Tree

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: bit cell, precharge, column mux, write driver, sense amplifier, replica column, core (rail switch, hold OTA, bias) and the core's gates |
| spice/ | hand-written levels: array (generated by tools/gen_array.py from the kit's well diodes), control, macro top |
| benches/ | ngspice decks, one a bench, and the macro fixture they share |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the array generator; tests/faults/ holds the planted faults |
| doc/ | design review table and notes on design failures |

## 4. CPU time

Measured CPU time of one run on one thread (schematic):

| Bench | CPU time | Run |
|---|---|---|
| checkerboard | over 20 min (run limit) at tt, ss, ff, sf | CI run |
| function | over 20 min (run limit) | CI run |
| powerup | 17.5 min to the end of the transient at ss (sample 1); over 20 min at tt | CI run |
| ramp | 465 s at tt, 199 s at ss | bench runs |
| read_timing | about 245 s | bench run |
| power | about 415 s | bench run |
| control | 188 s of transient | bench run |
| hold | about 9.5 s a sample (450 samples a whole run) | bench run |
| hold_entry | about 245 s a run | bench run |
| hold_loop | about 25 s a run | bench run |
| sense_offset | about 3 s a sample | earlier runs |

A whole-macro clock cycle costs about 7 to 10 CPU-s (92 to 103 time points and 4.7 to 5.5 Newton
iterations a cycle, 13.5 to 20 ms an iteration, on a short deck of 8 writes and 8 reads at tt), against
the plan's 3 CPU-s. @CITIME@ That is over the plan's 200 CPU-minute budget; on a machine with 2 cores
the CI run would not finish within its 120 minutes. `make test` runs one simulation a core, at most one
for every 3 GB of memory (a macro run holds about 3 GB).

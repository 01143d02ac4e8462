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

Every figure below comes from the schematic (no layout is drawn yet). "CI run" is the whole `make test`
run of commit fbee774 in a clean clone on 2026-12-25 (66 minutes on 8 cores, 408 CPU minutes, SIGNOFF
OPEN); "CI run of 7535986" an earlier one, before the bit cell's static node capacitors; "bench run" is
`signoff sim` of the bench at the corner named. The model and the sequencer are not built, so their rows
are open.

| Row | Limit | Figure at tt | Other corners | Status | Run |
|---|---|---|---|---|---|
| checkerboard_words, checkerboard_errors | 64, 0 | over the 20-min run limit; 64 words, 0 errors alone (19.1 CPU-min) before the static node capacitors | every corner over the run limit; ff and fs 64 words, 0 errors in the CI run of 7535986 | pending | CI run, bench run |
| clock_to_data_ns | <= 5 ns at ss, 105 C | 1.89 ns | ss, 105 C: 2.74 ns; ss 2.72, sf 2.59, ff 1.46, fs 1.73 | met | CI run |
| power_mw | <= 0.5 mW | 0.231 mW | tt | met | CI run |
| sense_offset_sigma_mv | <= 15 mV, 40 samples | 10.76 mV | tt | met | CI run |
| function_errors, function_bits | 0, >= 512 | over the 20-min run limit (projected 30 CPU-min a sample) | tt | pending | CI run |
| powerup_cells | 64 | 64 (samples 1, 2) | ss over the run limit | pending | CI run |
| fast_ramp_disagreement | >= 16 | 29 and 26 | tt only | met | CI run |
| slow_ramp_disagreement | <= 3 | 32 and 35 | ss over the run limit | pending | CI run |
| fast_vdd_ramp_ns | <= 2 ns | 1.17 ns | ss 1.22, ff 1.36, sf 1.00, fs 1.57 | met | CI run |
| fast_vss_ramp_ns | <= 2 ns | 1.41 ns | ss 1.72, ff 1.28, sf 1.43, fs 1.56 | met | CI run |
| slow_vdd_ramp_us | 20 to 80 us | 44.9 us | ss 52.2, ff 47.3, sf 31.0, fs 72.2 | met | CI run |
| slow_vss_ramp_us | 20 to 80 us | 40.5 us | ss 37.1, ff 34.3, sf 36.6, fs 33.5 | met | CI run |
| hold_error_mv | +-10 mV, 3 sigma, 30 samples | within the limit at every VREF | worst sf, 0.40 V: 3 sigma 8.62 mV | met | CI run |
| phase_margin_deg | >= 55 deg | 71.7 deg worst | worst 69.1 deg at ff, -40 C, 0.12 V | met | CI run |
| model_cells, model_flip_error_mv | 32, <= 10 mV | not built | none | pending | |
| stable_cells (stretch) | >= 16 | not built | none | printed | |
| sequencer and flow rows | | not built | none | pending | |

The project's own rows:

| Row | Limit | Figure at tt | Other corners | Status | Run |
|---|---|---|---|---|---|
| held_rail_mv | <= 50 mV | 39.3 mV | ss 35.3, ff 30.4, sf 32.4, fs 38.4 | met | CI run |
| slow_gate_mv | <= 200 mV | within the limit | 40.8 to 59.5 mV over the five corners, worst sf | met | CI run |
| well_excursion_mv | <= 50 mV | 27.7 mV | ss 26.1, ff 25.9, sf 16.0, fs 45.7 | met | CI run |
| hold_entry_undershoot_mv | <= 5 mV | 0.46 mV (0.12 V), 1.01 mV (0.40 V) | ff 2.61 and 3.69, fs 0.84 and 1.63; ss and sf negative (VVDD stays above VREF) | met | CI run |
| hold_exit_undershoot_mv | <= 5 mV | 0.30 mV (0.12 V), 0.32 mV (0.40 V) | ff 0.53 and 0.49, fs 0.31 and 0.28; ss and sf negative | met | CI run |
| read_wrong_reads | 0 | 0 | every corner 0 | met | CI run |
| read_min_split_mv | >= 100 mV | 449 mV | ss 369, ss 105 C 335, sf 508, ff 444, fs 430 | met | CI run |
| checkerboard_min_split_mv | >= 100 mV | over the run limit | every corner over the run limit | pending | CI run |
| powerup_imprint_changed | 0 | 0 and 0 | ss over the run limit | pending | CI run |
| offhigh_direct_changed | 0 | 0 and 0 (node gap 0.1 and 1.0 mV) | ss 0 and 0 (node gap 204 mV) | met | CI run |
| control_errors | 0 | 0 of 507 checks | | met | CI run |

The checkerboard and function benches do not finish within their 20-minute run limit, and the slow ramps
decide like fast ones (signoff/pending, slow_ramp_disagreement), so the PUF function and the strength
binning are not yet shown on the transistors. The fast ramps now decide by different pairs (26 to 29
cells of 64 differ at tt). signoff/pending gives the cause of each open row.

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

Measured CPU time of one run on one thread (schematic, bench runs on 2026-12-24 unless named):

| Bench | CPU time | Budget |
|---|---|---|
| checkerboard | 1,148 s at tt | 7 min |
| function | about 30 min a sample, projected from a short copy | 12 min |
| powerup | about 1,060 s of wall time a sample at tt (bench run) | 7 min |
| offhigh | about 13 min of wall time a sample at tt | |
| ramp | 242 s at tt, 409 s at ss, 499 s at sf | 2 min |
| read_timing | 178 s at tt, 105 C | 3 min |
| power | 318 s | 3 min |
| control | 184 s | 3 min |
| hold | 1.5 to 1.8 s a run (450 runs a whole run) | 2 s |
| hold_entry | 157 s for one VREF at ff at its 50 ns step | 25 s |
| hold_loop | 150 s for four runs at tt | 25 s |
| sense_offset | 1.5 s a run at tt | 3 s |

A whole-macro clock cycle costs about 8.3 CPU-s run alone (106 time points and 509 Newton iterations
a cycle on a short deck of 8 writes and 8 reads at tt), against the plan's 3 CPU-s. The whole CI
therefore stays over the plan's 200 CPU-minute budget (408 CPU minutes in the CI run); on a machine with 2 cores it would not finish
within its 120 minutes. `make test` runs one simulation a core, at most one for every 3 GB of memory (a
macro run holds about 3 GB).

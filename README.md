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
        │                labis_rail: MNF, MNS, EQ, bleeds
        VSS ─────────────── VVSS (p-well)
```

## 1. Results

Every figure below comes from the schematic (no layout is drawn yet), from runs of this tree on
2026-12-23. "CI run" is the one whole `make test` run of commit 4287a38 in a clean clone; "bench run"
is `signoff sim` of the same bench and deck at the corners named. The model and the sequencer are not
built, so their rows are open.

| Row | Limit | Figure at tt | Corners run | Status | Run |
|---|---|---|---|---|---|
| checkerboard_words, checkerboard_errors | 64, 0 | not completed | tt, ss, ff, sf started; fs stops at 96 ns | pending | bench run |
| clock_to_data_ns | <= 5 ns at ss, 105 C | 2.39 ns (at ss, 105 C) | ss | met | CI run |
| power_mw | <= 0.5 mW | 0.213 mW | tt | met | CI run |
| sense_offset_sigma_mv | <= 15 mV, 40 samples | 10.8 mV | tt (ss 4.2, ff 14.8, sf 4.9, fs 13.2 mV in bench runs) | met | CI run |
| function_errors, function_bits | 0, >= 512 | not completed (killed by memory at 33 min) | tt | pending | CI run |
| powerup_cells, slow_ramp_disagreement, fast_ramp_disagreement | 64, <= 3, >= 16 | not measured (off-high stall) | tt | pending | CI run |
| fast_vdd_ramp_ns | <= 2 ns | 1.16 ns | all five; ss and sf void | pending | bench run |
| fast_vss_ramp_ns | <= 2 ns | not measured | none | pending | bench run |
| slow_vdd_ramp_us | 20 to 80 us | 44.9 us | all five; ss and sf not measured | pending | bench run |
| slow_vss_ramp_us | 20 to 80 us | not measured | none | pending | bench run |
| hold_error_mv | +-10 mV, 3 sigma, 30 samples | sigma 1.86 mV, samples -4.1 to +2.3 mV | all five at 0.12, 0.26, 0.40 V (worst 3 sigma 9.2 mV at sf, 0.40 V) | met | bench run |
| phase_margin_deg | >= 55 deg | 70.6 deg | all five (worst 68.1 deg at ff, 105 C) | met | bench run |
| model_cells, model_flip_error_mv | 32, <= 10 mV | not built | none | pending | |
| stable_cells (stretch) | >= 16 | not built | none | printed | |
| sequencer and flow rows | | not built | none | pending | |

The project's own rows:

| Row | Limit | Figure | Status | Run |
|---|---|---|---|---|
| held_rail_mv | <= 50 mV | 25.9 mV at tt, 94.4 mV at ff, 78.7 mV at fs | pending | bench run |
| slow_gate_mv | <= 200 mV | 0.34 mV at tt (VDD side only) | pending | bench run |
| hold_entry_undershoot_mv | <= 5 mV | 0.43 mV at VREF 0.12 V, 215 mV at 0.40 V | pending | bench run |
| read_wrong_reads | 0 | 0 at ss, 105 C | met | CI run |
| powerup_imprint_changed | 0 | not measured | pending | CI run |
| control_errors | 0 | 0 of 446 checks | met | CI run |

The function and powerup benches print the power-up map and the disagreement counts when they complete;
neither has completed yet, so the technique is not yet shown on the transistors. signoff/pending gives
the cause of each open row.

## 2. Use

Two commands do all the work on a machine of the project's kind (tools and kit on the PATH and under
PDK_ROOT, as CI has them):

| Command | What it does |
|---|---|
| `make demo` | the main job: the function bench at tt, printing the 16x16 power-up map and the cells that flipped back in hold |
| `make test` | netlists every cell, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |

`.ci/run` installs what is missing and calls `make test`. One bench at one corner runs with
`make bench BENCH=ramp CORNER=tt`.

The project needs the sign-off command `signoff` (installed on the machine, `signoff help`), which judges
every row of the specification from the project's benches. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the one list of
figures not yet met and parts not yet built.

## 3. Tree

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: bit cell, precharge, column mux, write driver, sense amplifier, core (rail switch, hold OTA, bias) and the core's gates |
| spice/ | hand-written levels: array (generated by tools/gen_array.py), control, macro top |
| benches/ | ngspice decks, one a bench, and the macro fixture they share |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/faults/ | planted faults, applied to a copy by the sign-off fault check |
| doc/ | design review table and notes on design failures |

## 4. CPU time

Measured CPU time of one run at tt (schematic, one ngspice thread), from the CI run unless noted:

| Bench | CPU time |
|---|---|
| function | over 33 min (killed before the end) |
| control | 13 min |
| power | 10 min |
| read_timing (ss, 105 C) | 5 min |
| powerup | 4 to 8 min until the off-high stall |
| checkerboard | over 14 min (bench run, stopped before the end) |
| ramp | 1 min (VDD side only) |
| hold | 15 s a sample, 450 samples a whole run |
| hold_loop | about 30 s a point |
| sense_offset | about 3 s a sample |

The CI run of commit 4287a38 took 33 min of wall time and 97 CPU minutes, but it left out every row
that runs beyond tt for want of the cells' schematic key, which is now set. The whole run is estimated at
about 420 CPU minutes, over the 240 CPU-minute budget. The function bench is over the 20-minute run
limit of the plan, which the configuration now sets on the function, powerup and checkerboard benches,
so it times out in CI until it is made cheaper. A macro run holds about 3 GB, so `make test` runs at
most six side by side.

.. ==============================================================================
.. slow_vss_comparator.rst        slow footer foot comparator at ss
.. ==============================================================================

Slow VSS foot at ss
===================

At ss (1.62 V, -40 C) the slow VSS ramp does not run as a ramp. In the ramp bench with gmin at
1e-15 S VVSS crossed 90% of the swing 91 ms after the request and had not reached 10% 300 ms
later (schematic). The core alone with lumped rail loads (1 pF, 0.5 pF, 2 pF between) shows the
same without any cell: the pre-slew leaves VVSS at 1.477 V, already below the foot threshold
VDD - V_F (vf_f at 1.492 V), and VVSS then creeps down at about 0.2 V/s until it falls to VSS
about 0.53 s after the request.

The foot comparator never fires. Its NMOS pair (0.42/4) takes both inputs near 1.49 V and sits
with its tail at 0.555 V, while the diode-connected PMOS loads (8/1) need 1.04 V of gate drive at
ss and -40 C and hold the drains at 0.577 V. The pair then runs with 22 mV across it, deep in
triode, and its outputs differ by 2 mV for a 16 mV input, so out_f stays low. The pre-slew sense
node (sense_f) also rests at 0.75 V, half way, because the pre-slew stops with fgate exactly at the
sense threshold and the foot moves it on only by leakage, so pre_done_f and the foot enable sit at
intermediate levels.

This is not mended yet. The comparator needs an input stage whose loads leave the pair in
saturation with its inputs at VDD - V_F at 1.62 V and -40 C (the kit's regular pfet alone cannot do
it with diode loads), and the pre-slew sense needs hysteresis or a latch so that its decision is a
logic level.

Change
------

The comparator's PMOS diode loads are gone. The VVSS input's drain goes to VDD, and the V_F input's
drain (cmp_f_b) is loaded by a PMOS source of about 0.12 uA, copied at half width from a 4/1 diode
fed by a 0.25 uA NBIAS mirror, against a 0.5 uA tail. In weak inversion the load stays saturated up
to about VDD - 0.1 V, so cmp_f_b stays high until the pair is close to balance. A 0.42/8 load
mirrored straight from pbias sat in triode (its Vdsat is about 0.6 V at tt) and let cmp_f_b fall
over the whole foot, so the foot ended with VVSS 80 mV above vf_f at tt.

The second stage (MCSF) sees only 0.12 V plus the pair's gate drive, about 0.95 V at sf and -40 C,
where an 8/0.5 pfet carries about 50 nA. Its sink is therefore 6 nA from the foot floor's nfet
diode instead of 0.2 uA from NBIAS, and MCSF is 8/0.5 instead of 8/1. MCSF leaks below 0.1 pA at
ff and 105 C with its gate at VDD.

The pre-slew sense now drives a NOR latch cleared with slowf, as on the VDD side, so pre_done_f is a
logic level once sense_f has crossed the inverter threshold. In the lumped deck at ss the pre-slew
now stops with VVSS at 1.59 to 1.61 V, above vf_f (1.492 V), and out_f fires. The trip point moves
with the corner. At tt the load (a quarter of the tail) lets the comparator fire with VVSS 40 mV
above vf_f, at ss 15 to 25 mV above, and at sf 16 to 28 mV below it, where the second stage needs
cmp_f_b within about 0.1 V of the tail node. The foot therefore ends between about 0.08 V (tt) and
0.15 V (sf) of cell supply instead of at 0.12 V, still above the 10% point at sf by about 14 mV.
Larger loads (three eighths of the tail) brought tt to within 1 mV but moved sf to 45 to 55 mV past
vf_f, below the 10% point.

The VDD side needs no such change. Its PMOS pair sits at 0.12 V with its tail at about 1.24 V and
its NMOS diode loads at 0.71 V at ss and -40 C, so the pair keeps about 0.5 V across it, and its
foot ends with VVDD within 2 mV of vf_h at ss and sf in the lumped deck.

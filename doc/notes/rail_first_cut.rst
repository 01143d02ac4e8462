.. ==============================================================================
.. rail_first_cut.rst        rail switch failures of the first cut
.. ==============================================================================

Rail switch, first cut
======================

The VSS side does not simulate with the array. In off-high ngspice accepts an operating point with
VVSS at 1.97 V, above VDD, and the rise from off-low into off-high stalls the time step (more than
15 minutes of CPU for a few ns). A copy of the array's deep n-well diodes with their series resistance
set to zero (the kit's value is about 0.36 Ohm) ran in 17 s. Gear integration, KLU, chgtol, trtol,
.nodeset and 0.5 pF on VVSS did not help. It is not fixed, so fast_vss_ns, slow_vss_us and the
off-high parts of slow_gate_mv are not measured on the array. With lumped rail loads (1 pF on VVDD,
0.5 pF on VVSS, 2 pF between) the VSS ramp gave 1.64 ns fast and 40.1 us slow; those are not bench
figures.

A foot bank drawn as one device of 512 fingers leaked 8 times less a finger than single devices, and
the foot never ended. It is now 256 single-finger devices in one instance, which share one mismatch
draw; the foot time has no limit of its own.

The MPS clamp at L 0.15 um leaked about 0.3 nA into HGATE and cancelled the foot current. It is now
W 8 um, L 0.35 um.

The VSS foot comparator never fired: with VVSS near VDD - 0.12 V its NMOS pair ran in triode under
2/2 PMOS loads. It is now a 0.42/4 pair with 8/1 loads.

The PMOS current stacks on the VSS side were twice too strong, so the slow VSS ramp took 20.7 us and the
pre-slew overshot. The I_S stack is now 12 devices and the threshold stack 6.

The first header driver (1/0.15 pull-down) gave a 0.34 ns VVDD edge. A 0.42/0.6 pull-down gives 1.16 ns.

At ss, 1.62 V, -40 C the foot current would need about 0.56 s to pull the MPS gate from its clamp to
conduction. A 0.2 uA pre-slew, ended by a comparator on a 1/10-size copy of the slow switch, now moves
the gate to the conduction point before the leakage foot starts (enable to 10% point 96.5 us at tt).

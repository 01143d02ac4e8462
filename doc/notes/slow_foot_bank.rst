.. ==============================================================================
.. slow_foot_bank.rst        slow header foot bank sizing at gmin 1e-15
.. ==============================================================================

Slow header foot bank
=====================

With gmin at 1e-15 S the slow header's foot at ss and -40 C does not end within the ramp bench's 400
ms window, so slow_vdd_us is not measured there (schematic). At ss VVSS crosses 90% of its swing
about 90 ms after the slow VSS request, but only by creeping past a foot comparator that never fires
(slow_vss_comparator.rst), and at sf neither foot ends within the window. A deck of the core alone
with lumped rail loads (1 pF, 0.5 pF, 2 pF between) gives the same foot and ramp as the ramp bench
at tt (108 us and 44.9 us against 109 us and 44.9 us). At ss it shows HGATE moving 78 mV in the
first second of the foot, with VVDD at 59 mV after 1 s, which puts the end of the foot near 1.5 s.

The leakage that the bank can use spreads far more across corners than the 1000 to 1 that the
plan assumed. The table gives the off current of single devices at a drain bias of 0.9 V and
gmin 1e-15 S.

========================================  =========  ==========  ==========
Device                                    tt 27 C    ss -40 C    ff 105 C
========================================  =========  ==========  ==========
pfet 0.42/0.15, gate and well on source   5.3 pA     0.17 fA     3.0 nA
nfet 0.42/0.15                            0.013 pA   0.00007 fA  12 pA
nfet 4.2/0.15                             1.5 pA     0.97 fA     290 pA
nfet_lvt 4.2/0.15                         7.9 pA     4.8 fA      1.4 nA
========================================  =========  ==========  ==========

The present bank (256 PMOS of cell size) carries 1.4 nA at tt but about 43 fA at ss. Most of the
gate's movement at tt is not leakage either. The bank's drain node floats near HGATE while the
foot is off and is pulled to VSS when it starts, and its drain junctions, in the bank's own well
on HGATE, kick HGATE down by about 0.13 V at that instant. With 2560 devices of the same kind
the kick alone ended the foot at ss after 6.3 us. A bank without that kick (nfet 4.2/0.15 with its
gate at VSS, drain on HGATE and the source switched to VSS, 512 devices) gives a foot of 811 us at
tt, 1.1 s at ss and 8.2 us at ff in the lumped deck. A foot of 75 ms at ss would need about 7,500
of those devices, 31 mm of width and several pF on HGATE, which the hold loop cannot take, and
the tt foot would then be about 50 us.

A leakage bank therefore cannot give about 75 us at tt and about 75 ms at ss. The bank is left as
it is until the plan sets how the foot is to scale across corners (for example a foot current
taken from IREF, or a bank isolated from HGATE outside the foot).

Change
------

The banks are kept, and a floor current of a few pA from IREF now runs beside each of them during
the foot (slow_foot_floor.rst). At tt the floor is below 0.1% of the bank's current, so the tt foot
follows the bank as before. At ss and sf, -40 C, the floor ends the foot in about 30 to 85 ms. The
kick of the header bank's drain junctions on HGATE is left as it is: it lifts VVDD to about 13 mV
at ss and 36 mV at tt at the start of the foot, below the cells' decision window.

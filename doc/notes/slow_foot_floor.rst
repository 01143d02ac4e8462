.. ==============================================================================
.. slow_foot_floor.rst        foot floor current beside the leakage banks
.. ==============================================================================

Slow ramp foot floor
====================

Each slow switch's foot now runs on the leakage bank in parallel with a floor current of a few pA
taken from IREF. The bank still sets the foot wherever the cells leak more than the floor (tt and the
hot corners), and the floor ends the foot at the cold slow corners, where the bank alone needed
about 1.5 s (slow_foot_bank.rst). The floor flows only while the foot is enabled, through a switch
on foot_h_en (HGATE sink) and on foot_f_en_b (fgate source), and its mirrors draw current only
while pbias is on, so it costs nothing outside a slow ramp.

The floor comes from pbias (1 uA) through three mirrors. A stack of four 0.42/8 pfets gives about
30 nA into an nfet diode (5 x 4/1), a stack of six 0.42/8 nfets takes about 50 pA into a pfet diode
(5 x 4/1), and stacks of 0.42/8 pfets take a few pA from that diode: six in series for the fgate
source and four in series into a 0.42/8 nfet diode and mirror for the HGATE sink. The ratios are
not the W/L ratios. A narrow pfet carries about twice its W/L share against the 2/2 diode, and a
stack of n devices passes much more than 1/n of one device, so the stacks were sized in a DC deck
at every corner. The table gives the floor currents with the output at 0.5 V (fgate) and 0.8 V
(HGATE), gmin 1e-15 S (schematic).

==========  =============  =============
Corner      fgate source   HGATE sink
==========  =============  =============
tt, 27 C    0.66 pA        1.05 pA
ss, -40 C   2.4 pA         3.8 pA
sf, -40 C   2.0 pA         3.1 pA
ff, 105 C   2.3 pA         4.4 pA
fs, 105 C   1.7 pA         2.8 pA
==========  =============  =============

A deck of the core alone with lumped rail loads (1 pF VVDD, 0.5 pF VVSS, 2 pF between) gives the
feet below, to 10% of the swing, with steps of at most 1 us (tt, ff, fs) or 20 us (ss, sf). The
tt feet differ from the ramp bench because the deck has no array.

==========  ===========  ===========
Corner      VDD foot     VSS foot
==========  ===========  ===========
tt          119 us       79 us
ss          45 ms        76 ms
sf          57 ms        72 ms
ff          3 us         0.8 us
fs          4 us         1.3 us
==========  ===========  ===========

The ramp bench (gmin 1e-15 S, schematic, bench runs before the bit cell's static node capacitors)
gives the figures below. Every other figure of the bench
at tt moves by 0.3 mV or 0.3 us at most (held rail 34.63 against 34.34 mV, slow VSS ramp 40.7
against 40.4 us), which is within the step sensitivity of those measures (fast_ramp_marks.rst).

==========  ========  ==========  ========  ==========
Corner      VDD foot  slow_vdd    VSS foot  slow_vss
==========  ========  ==========  ========  ==========
tt          130 us    44.9 us     75 us     40.7 us
ss          68.7 ms   52.2 us     32.0 ms   37.1 us
sf          44.4 ms   (1185 us)   80.9 ms   (1190 us)
ff          2.4 us    47.8 us     1.4 us    34.4 us
fs          4.2 us    72.7 us     1.5 us    33.5 us
==========  ========  ==========  ========  ==========

The VSS 10-90% at ff and fs grew from 32.0 and 30.0 us. At the hot corners the pre-slew
overshoots and MNS drops VVSS in one fast step before I_S takes over; the comparator now ends that
step about 0.1 us sooner (0.25 V of drop at fs instead of 0.4 V), so more of the swing is covered
by the I_S/CM slope, which is unchanged.

The two figures in parentheses at sf are not ramp times. The bench's time marks then started only at
0.3 V of cell supply and its step limit was 4 ms, so once a foot lasted tens of ms the simulator took
one step of about 1.3 ms from the end of the foot (VVDD at 0.10 V) to the top of the ramp (VVDD at
1.56 V), and the 10% and 90% points were interpolated inside that step. The core alone with steps of
at most 5 us gives 52.2 us (ss) and 31.1 us (sf) for the VDD ramp, and with steps of at most 20 us
37.1 us (ss) and 36.6 us (sf) for the VSS ramp. The foot lengths at the cold corners also depend on
the step: the end of the foot switches on I_S, which confirms the decision, so with steps of a ms
the solver can land on the ended state early (the core alone at ss ended the VSS foot after 1.2 ms
with steps of 1 ms and after 76 ms with steps of 20 us).

The ramp bench now forces a point every 20 us from 0.09 V of cell supply, near the end of the foot.
With it the bench gives 31.0 and 36.6 us at sf and 52.2 and 37.1 us at ss, the figures of the core
alone, and the CI run of fbee774 (with the static node capacitors) prints the same at both corners.

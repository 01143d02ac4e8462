.. ==============================================================================
.. macro_cycle_cost_trim.rst        macro cycle cost after the supply and bench fixes
.. ==============================================================================

Macro cycle cost after the trim
===============================

The short access deck (fast VDD ramp, 8 writes and 8 reads, tt, schematic, one thread, the core
with its hold OTA off-state fix) was run after each change. Figures are over its 18 clocked cycles
(ngspice ``rusage``). CPU time a cycle follows the machine's load, so the Newton iterations a cycle
are the figure to compare.

==============================  ==========  ==========  ============  ===========
Deck                            points/cyc  accepted    iter/point    iter/cyc
==============================  ==========  ==========  ============  ===========
as found                        127.8       97.9        4.38          560
decoupling ESR 4 Ohm            113.5       92.1        4.65          528
and control of 1,308 MOSFETs    112.9       92.3        4.67          527
and inputs on the clock edges   106.4       84.3        4.78          509
==============================  ==========  ==========  ============  ===========

Run alone on the shared machine, the deck as found took 8.5 CPU-s a cycle (15.2 ms an iteration)
and the final deck 8.3 CPU-s (16.3 ms an iteration), so the 9% fewer iterations are within the
spread of the time an iteration takes. Against runs of the same decks at trtol = 1, the final deck
is closer than the deck as found (sense enable within 103 ps against 145 ps), and the two trtol = 1
runs agree within 13 ps on sense enable and 26 mV on the data-line split.

Most of the remaining cost is in the 3 ns after each clock edge, about 35 points after the rising
edge and 30 after the falling one. These are chains of events that follow one another: decode,
the 0.55 ns clock delay, wordline, bitlines, replica, sense enable, latch and output after the
rising edge; the clock delay, precharge, replica reset and latch reset after the falling one. The
quiet parts take about 16 points a cycle at 0.7 ns steps, held by trapezoidal ringing of a few tens
of mV on the registers' internal clock nodes and in the clock delay cells. About a fifth of the
points are rejected. With the supply's 1 nH shorted as a probe, the deck takes 76 points and 426
iterations a cycle, so the critically damped inductor still costs about 16% of the iterations.

Two other changes were tried on the same deck and not kept. 60 pF more decoupling on VDD lowered
the iterations a point but the 1 nH then rang against it, and the cycle took 545 iterations. Sense
enable ended by the start of precharge, so that the latch resets with the bitlines, saved 2% of the
points but moved sense enable by 143 ps and read power by -10%.

On the function bench's own deck, cut to 8 read and write pairs and 9 reads (tt, schematic), the
slow VDD ramp took 53 CPU-s, a read and write pair cycle 524 iterations (8.2 CPU-s), the hold and
the slow raise 12 CPU-s each, and a read cycle of the second read-out 9.7 CPU-s. The whole bench
(130 and 65 cycles) therefore projects to about 30 CPU minutes a sample, against its 12 and over
the 20 minute run limit. The whole checkerboard at tt (schematic, on the shared machine) wrote and
read its 64 words with no error and a smallest split of 366 mV in 1,148 CPU-s (19.1 minutes),
against its 7 minutes and just inside the run limit.

Four more levers were tried on the same short deck (tt, schematic, two or three runs side by side,
figures over the whole run). None is kept.

==================================  ===========  ===========  =========================================
Deck                                iterations   analysis s   against a trtol = 1 run of the same deck
==================================  ===========  ===========  =========================================
as built                            11,805       204          sense enable 109 ps, split 68 mV
device bypass (bypass = 1)          11,813       178          sense enable 111 ps, split 115 mV
abstol 1e-10                        11,781       186          not compared
vntol 1e-5                          11,660       183          not compared
clock and inputs 600 ps edges       12,266       202          not compared
clock and inputs without breaks     9,109        156          12 wrong reads, write power x10
==================================  ===========  ===========  =========================================

Newton iterations do not follow the tolerances, so the 4.8 iterations a point are set by the
circuit's own transitions. Device bypass saves about 13% of the load time but moves the data-line
split at sense enable by up to 115 mV against the tight run, twice the default's own error, on a
row judged at 100 mV. Wider input edges leave the points where they are: the events after each
edge, not the edges, set the step. Inputs written as smooth functions of time (behavioural sources
with no breakpoints) let the step grow over whole input edges, so writes went wrong. The cost a
cycle therefore stays near 8 CPU-s unless the circuit holds fewer devices or fewer events a cycle.

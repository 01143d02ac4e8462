.. ==============================================================================
.. macro_run_accuracy.rst        macro run cost against integration accuracy
.. ==============================================================================

Macro run cost and accuracy
===========================

A short checkerboard deck (fast VDD ramp, 8 writes and 8 reads, tt, schematic, one thread) takes
103 accepted time points a clocked cycle (135 with the rejected ones) and 5.5 Newton iterations a
point. Between clock edges the trapezoidal rule leaves many standard-cell nodes (the clock net and
the flops' internal clock nodes among them) alternating in sign by a few mV from one time point to
the next, and the step stays near 0.4 ns.

The same ringing makes the default tolerances inaccurate. Against a run at reltol = 1e-4, sense
enable and clock to data come up to 150 ps late and read power 1.3% high. A run at trtol = 1 agrees
with the reltol = 1e-4 run within 5 ps and 0.1%, so the error is truncation, not Newton convergence.
Both errors are on the pessimistic side of their limits.

No cheaper setting was found that keeps the results. Gear integration is accurate to 40 ps and costs
7% more, trtol = 3 is accurate to 53 ps and costs 80% more, xmu = 0.2 is 28% cheaper but 190 ps
early with 4% more read power, abstol = 1e-10 costs more, and minbreak = 0.2 ns changes nothing.
vntol = 1e-5 saves about 12% of the CPU of the ramp part only and moves no result. A
critically damped supply (4 Ohm in place of 2 Ohm) cut the iterations a cycle by 30% on this deck,
but added 7 to 10% on the power and read_timing benches, so it is not kept either.

The control bench now uses KLU, which cut its transient from 387 to 188 CPU-s (6,936 and 6,966 time
points) with the same 507 checks passing and its delays within 7 ps.

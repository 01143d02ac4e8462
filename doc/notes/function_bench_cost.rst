.. ==============================================================================
.. function_bench_cost.rst        function bench too slow and too large
.. ==============================================================================

Function bench cost
===================

The function bench (slow VDD power-up, 64 reads with complement writes, hold at 0.20 V, slow raise,
64 reads) ran more than 33 CPU minutes a sample at tt and never completed. In the one whole CI run both
samples were killed by the memory limit at 33 minutes: a macro run holds about 3.1 GB, and eight ran
side by side on a 24 GB machine. The control alone holds 2,114 MOSFETs (68 delay cells and 30 flops),
more than the array, and the 1 nH supply model and the clock cost about 100 time points a cycle.

`make test` now runs at most six simulations side by side. The bench carries the plan's 20-minute run
limit, so it stands in signoff/pending until the macro or the bench is made cheaper (fewer delay cells,
fewer cycles between the read-outs, or a coarser step where the clock is stopped).

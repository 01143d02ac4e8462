.. ==============================================================================
.. powerup_state_reads.rst        powerup's last state read past the end
.. ==============================================================================

Powerup state reads past the end of the run
===========================================

In the CI run of 7535986 the powerup bench at tt ran to its end (about 1,100 s) and then printed
"failed measures: 128" and quit with status 3, with every slow VSS state read as 0. The slow VSS
state is read one clock period before the stop time, at about 0.96 s. The stop time reached the
``tran`` line through ``$&``, which prints six digits, so the run could stop up to about 0.5 us
early, before that read. No point then lay at or after the read time, the read fell back to its
sentinels (-1 for the rail and the node), and each of the 64 cells counted two failures. A copy of
the bench with 200 us dwells and 1 ms slow ramps (stop time 2.6 ms, rounding below 1.3 ns) read
every state at tt, samples 1 and 2 (schematic).

Powerup and offhigh now run a few parts a million past their stop time and void the run if the
last point falls short of it.

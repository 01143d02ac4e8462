.. ==============================================================================
.. hold_ota_off_state.rst        hold OTA stack midpoints while off
.. ==============================================================================

Hold OTA while off
==================

The ramp bench at ff and fs stopped 100 ns in, at the start of the fast VDD ramp, with "timestep too
small" at xcore.xhold.nfs1 (schematic). The OTA is off there. Its power-down devices pulled NFOLD and
NCAS to VSS and X, OUTI and PBIAS to VDD, which left the midpoints of the long-channel stacks
(NFS1, F1S1, F2S1, NCS1, NCS2 on the NMOS side, Y1, Y2 and PCS1 on the PMOS side) at the level of
both their neighbours. Every terminal of those L 16 to 20 um devices then sat at one rail, and NFS1
swung by microvolts around VSS while the solver cut the step to 5 fs. An NMOS switch holding NFS1 to
VSS did not help. A PMOS switch holding it at VDD did, so each device has a real Vds while off.

Each stack midpoint is now held at the far rail while the bias is off: NFS1, F1S1, F2S1, NCS1,
NCS2 and PCAS to VDD, Y1, Y2 and PCS1 to VSS, by L 1 um switches like the power-down devices. On a
private copy of the ramp deck cut to 2.5 us (both fast edges) the run then completes at ff and fs.
The whole ramp bench then runs to its end at ff and fs (schematic). With the bench of
ramp_time_points.rst, fast VDD and VSS take 1.19 and 1.20 ns at ff and 1.34 and 1.21 ns at fs,
and the slow ramps 47.7 and 32.0 us at ff and 72.6 and 30.0 us at fs. The held rail moves
41.6 mV at ff and 50.7 mV at fs (VVSS in the fast VDD ramp), and a well rung 56.2 mV at fs,
against 50 mV.

With the fix the earlier ramp bench never saw VVDD reach 90% of the slow VDD ramp at tt. That was
the bench's time step and not the OTA, whose bias is on while SLOWH_EN is high but whose output
switch to HGATE stays off: with time points forced through the ramps (ramp_time_points.rst) and gmin
1e-15 S the tt run gives slow_vdd_us 44.93 and slow_vss_us 40.4, fast_vdd_ns 1.027, fast_vss_ns
1.458 and held_rail_mv 34.3 (schematic). At tt hold_entry still gives 0.89 and 1.26 mV of entry
undershoot and 0.31 and 0.34 mV at exit, and hold_loop 69.7 degrees at worst.

The same state made hold_entry at fs slow. Run alone with `signoff sim signoff/labis.toml
hold_entry --corner fs` (schematic, both VREF runs side by side, about six other runs on the
machine), the bench took 1,783 s of wall time without the fix, within 20 s of signoff's 30-minute
run limit, and 251 s with it. Entry undershoot was 1.53 and 3.35 mV without the fix and 1.55 and
3.51 mV with it, exit undershoot 0.32 and 0.35 mV in both.

In the CI run of 7535986 (schematic) hold_entry's entry undershoot at ff and VREF 0.40 V went from
4.99 to 7.15 mV with the fix, over the 5 mV row. The midpoints are not the cause. They reach their
operating points 3 us after HOLD_EN rises, 8 us before the dip, and the two figures differ only in
the time steps the solver took through the end of the descent (hold_entry_slew_end.rst). The hold
OTA's input pair is now W 13 um, L 3 um, and a bench run gives 3.55 mV there (1.39 mV at 0.12 V) before the bit cell's static
node capacitors; the CI run of fbee774, with them and 50 ns steps, gives 3.69 and 2.61 mV.
The holds are unchanged.

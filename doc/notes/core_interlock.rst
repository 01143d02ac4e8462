.. ==============================================================================
.. core_interlock.rst        break-before-make inside the rail switch
.. ==============================================================================

Break before make in the core
=============================

The control separated the rail steps with chains of delay cells (544 MOSFETs). The control now
changes every rail enable on one clock edge, so the rail switch sequences its own switches.

Each main switch (MPH, MNF, EQ) closes only while another of them is requested off and read off at
its gate, and that reading must have lasted through a kit poly and MIM delay (30 kOhm, 98 fF). The
gates are read by skewed gates that report off only near the off rail (mph_g above about 1.2 V,
mnf_g and the EQ NMOS gate below about 0.6 V), and the header and footer count as live while
their slow switch is released. The slow switches are released only while EQ is read off. Since the
delay comes from passives, the gap holds across corners. A switch that is requested and read closed
at its gate stays closed whatever the others do, so that a transition which keeps one switch closed
(off-high to on keeps the header) never opens it while the permission passes from one reading to
another (held_rail_excursion.rst).

A private check of the rail switch with lumped rail loads (1 pF, 0.5 pF, 2 pF between), with every
enable changed on one edge, measured the gap from one gate reaching 0.3 V of its off rail to the
next gate leaving its off rail by 0.3 V. Over off-low to on, on to off-low, off-low to off-high,
off-high to on and off-high to off-low the smallest gap is 3.5 ns at tt, 5.4 ns at ss (1.62 V,
-40 C), 2.4 ns at ff (1.98 V, 105 C), 4.0 ns at sf and 3.8 ns at fs. Slow VDD and VSS ramps from
single-edge enables ran through pre-slew, foot and I_S (10-90% 47.0 us and 41.0 us at tt).

The same check shows fast rail edges of 2.8 ns (VDD) and 7.0 ns (VSS) at ss and 3.1 ns and 11.6 ns
at sf, above the 2 ns row. The shaped drivers are those of the first cut and are not fixed here. A
poly resistor in series with a strong driver narrowed the spread only a little (VSS 1.4 ns at tt,
3.9 ns at ss), since the switches themselves need more gate overdrive at ss.

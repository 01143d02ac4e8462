.. ==============================================================================
.. core_gates.rst        logic gates inside the core
.. ==============================================================================

Logic gates inside the core
===========================

The first rail switch used sky130_fd_sc_hd cells for its enable logic. The sign-off command supplies
standard cells only where a deck names them, and a listed cell's netlist is included as it is, so every
bench that instantiates labis_core stopped with "unknown subckt sky130_fd_sc_hd__inv_2". A listed cell's
netlist must therefore be complete in itself.

The core's gates are now project cells in kit devices (cells/labis_logic_*), netlisted inside
labis_core by xschem, with the same function and pins as the library gates they replace and devices
sized as the library's drive-1 gates. The rail's netlist was compared before and after the change and
has the same connections. The drawn core will need these gates in its Magic script in any case.

.. ==============================================================================
.. hold_entry_slew_end.rst        hold entry undershoot at ff, input pair
.. ==============================================================================

Hold entry at ff
================

The hold_entry bench at ff gave 7.15 mV of entry undershoot at VREF = 0.40 V (schematic), over
the 5 mV row, and 4.99 mV before the hold OTA's stack midpoints were held at the far rail while
off (hold_ota_off_state.rst). The midpoints are not the cause. On private copies of the ff run
deck (the signoff deck and its ngspice settings, with the OTA's nodes saved) every midpoint sits at
its operating point 3 us after HOLD_EN rises, and the minimum of VVDD comes 8 us later, at the end
of the 0.21 V/us descent. The two runs differ in their time steps there. Without the holds the
solver cut its steps to about 30 ns through the turn and VVDD bottomed out smoothly 5.0 mV below
VREF. With them it kept its 100 ns steps, and VVDD alternated by 3 to 27 mV from point to point
(the trapezoidal rule's ringing), with its lowest point 7.1 mV below VREF.

The dip comes from the end of the slew. While VVDD falls, part of the array's load is carried by the
rail capacitance, so when the descent stops MPS must take it over and HGATE has to fall by about
22 mV. The OTA can only sink that charge while VVDD is below VREF. An input pair of W/L 40 in weak
inversion goes from its whole tail current to none within about 90 mV at 105 C, so the loop turned
abruptly at 0.21 V/us and ran past VREF.

The pair is now W 13 um, L 3 um (39 um2, the same gate area for offset, W/L 4.3). Its wider linear
range lets the descent ease into VREF. With 10 ns steps the private ff deck gives 2.2 mV at
VREF = 0.40 V. The hold_entry bench (schematic) gives the entry undershoot below, in mV, with the
figures before the change in parentheses. At ss and sf VVDD stays above VREF.

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF 0.12 V
     - VREF 0.40 V
   * - ff
     - 1.39 (3.91)
     - 3.55 (7.15)
   * - tt
     - 0.26 (0.89)
     - 0.42 (1.26)
   * - fs
     - 0.19 (1.55)
     - 1.29 (3.51)
   * - ss
     - -0.09
     - -0.16
   * - sf
     - -1.50
     - -2.03

Exit undershoot stays between -2.06 and 0.57 mV at every corner. The hold_loop bench gives 71.9 to
73.5 degrees of phase margin at tt and 69.3 to 73.2 at ff (67.3 at worst before), and the ramp bench
still runs to its end at ff.

The pair's larger gate-source voltage costs headroom under the tail source at ss, -40 C and
VREF = 0.40 V, where TAIL rises from 1.36 to 1.48 V against VDD = 1.62 V and the descent slows from
0.122 to 0.118 V/us (private run). A pair of W 4 um, L 10 um gave 1.2 mV at ff, but put TAIL at
1.58 V at ss and halved the descent there, and W 2.5 um, L 16 um did not reach 0.6 V within the
bench's 24 us of hold.

With the bit cell's static node capacitors the same bench at ff, 0.40 V printed 5.74 mV at its
100 ns step limit. Private copies at 50 ns and 20 ns gave 3.69 and 3.62 mV (156 and 299 CPU-s for
the one VREF), and gear integration at 100 ns gave 4.03 mV, so the bench now steps at 50 ns at most.

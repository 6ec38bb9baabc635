Supply reference of the ring
============================

The ring's frequency is set by the conductance of the symmetric loads. With a single-ended swing of 0.15
to 0.25 V the diode device of the load never conducts, so each load is a triode conductance whose value
follows the source-gate voltage of its integral, proportional and band devices. Every voltage that sets
that conductance is therefore held at a fixed drop below vdd, and the drop is made from a current that
does not depend on the supply.

Design
------

The bias block's reference becomes a current-mode bandgap: two PNP branches (1 and 8 devices) fed by
equal PMOS mirrors, each branch shunted by a resistor, with the existing error amplifier holding the two
branch voltages equal. Its unit current is VBE/R1 + ΔVBE/R0, 10 µA at tt, with R0/R1 chosen so that the
product of the current and a resistor of the same kind is flat over temperature. Every bias output is a
mirror of this unit, so the ring's tail, the buffers and both pumps no longer scale with vdd.

The following references move to vdd.

.. list-table::
   :header-rows: 1

   * - reference
     - before
     - after
   * - integral window vlo, vmid, vhi
     - vdd/6, 0.264·vdd, 0.361·vdd from a ladder to vss
     - vdd − 1.500, vdd − 1.325, vdd − 1.150 V, a res_high_po string from vdd carrying a mirror of the
       unit current
   * - vref (proportional path)
     - follower on vmid
     - follower on vmid, unchanged
   * - Ci, Cp return
     - vss
     - vdd, so a supply step moves vint and vprop with vdd
   * - band segment gate, on
     - vss
     - vdd − 1.5 V, a res_high_po drop made in the ring from a mirror of its tail bias, held by a MIM
       capacitor to vdd

Each drop is the product of a mirrored unit current and a resistor of the same kind as R1, so it is a
resistor ratio times the bandgap voltage. It does not follow vdd, and it stays flat over temperature
because the ring's frequency at a fixed source-gate voltage already is.

Effect on the ring
------------------

At 1.8 V the window and the segment drive are the ones of the first ring within a few millivolts, so
the band edges, Kvi and Kvp at tt do not change. At 1.71 and 1.89 V the window keeps the source-gate
voltages of 1.8 V, so the band's window gives the same frequencies at both supply extremes, and the
pushing left is that of the ring's own nodes (junction and buffer loads). Measured before the change at
tt (ring supply 50 mV up, band 4 and band 12) the parts were: control gates 610 to 680 MHz/V, segment
gates 140 to 380 MHz/V, tail current 90 to 190 MHz/V, the remainder about 43 MHz/V. Only the remainder
stays.

Headroom
--------

At 1.71 V the window spans 0.21 to 0.56 V (before 0.285 to 0.617 V), and at 1.89 V 0.39 to 0.74 V. The
pumps must reach 0.21 V at the low supply. The string's current sink sits at vlo and needs less than
0.15 V. The segment drive node sits at 0.21 V at 1.71 V, where the band inverter's NMOS only has to pass
a static level. The PNP branches need VBE plus a mirror saturation voltage, about 1.0 V at −40 °C.

Integral device at ss, 1.71 V, −40 °C
-------------------------------------

The window top moves from a source-gate voltage of 1.09 V to 1.15 V at 1.71 V. The first ring left its
linear region near 1.26 V there, so the fixed drop alone does not mend this corner. The integral and
proportional devices must gain overdrive at the slow-cold corner without losing it at ff_cold, which
a drop that tracks the PMOS threshold or lower-threshold control devices could give. The vco bench
prints the margin at this corner (vco.linear_margin_cold_mv) so that the row holds whichever mends it.

Start-up and supply steps
-------------------------

The bandgap has a zero-current state. The existing kick pulls the mirror gate line down while the
PNP branch voltage is low and is cleared by that voltage. The window string and the segment drive
follow the bias within its settling, and the force switch takes vint to a tap only after the
sequencer's bias wait. A supply step moves vint and vprop with vdd through Ci and Cp, and the window
taps and the segment drive with it, so the ring sees only its own pushing, and the loop removes that
within its bandwidth.

Supply reference of the ring
============================

The ring's frequency is set by the conductance of the symmetric loads. With a single-ended swing of 0.2
to 0.3 V the diode device of the load stays below its threshold, so each load is a triode conductance set
by the source-gate voltages of its integral, proportional and band devices. Every voltage that sets that
conductance is therefore held at a fixed drop below vdd, and each drop is made from a current that does
not depend on the supply.

This note describes attempt 1 at the ring's supply reference. It was built on transistors and is not
part of the design, because of the results at the end of the note. The design review gives the
independent review of the note, and the design failures give the attempt.

Design
------

The bias block's reference is a current-mode bandgap. Two PNP branches (1 and 8 devices) are fed by equal
PMOS mirrors, each branch is shunted by a resistor, and the error amplifier holds the two branch voltages
equal. The unit current is VBE/R1 + ΔVBE/R0, 10 µA at tt, with R0/R1 chosen so that the product of the
current and a resistor of the same kind stays flat over temperature. The amplifier drives an NMOS that
feeds the PMOS diode of the gate line, so the gate line follows vdd through that diode and the amplifier
output does not have to. Every bias output is a mirror of the unit, so the ring's tail, the buffers and
both pumps no longer scale with vdd.

.. list-table::
   :header-rows: 1

   * - reference
     - first ring
     - now
   * - integral window vlo, vmid, vhi
     - vdd/6, 0.264·vdd, 0.361·vdd, a ladder to vss
     - vdd − 1.500, vdd − 1.327, vdd − 1.154 V, a string of 26 res_high_po units from vdd carrying
       105 µA, a mirror of the unit current
   * - vref
     - follower on vmid
     - follower on vmid, unchanged
   * - Ci, Cp return
     - vss
     - vdd, so a supply step moves vint and vprop with vdd
   * - band segment gate, on
     - vss (source-gate voltage vdd), pfet_01v8 0.48/0.15 µm units
     - about vdd − 1.02 V, a res_high_po drop in the ring fed by a stacked pair of tail-bias diode units,
       held by a MIM capacitor to vdd; pfet_01v8_lvt 1.37/0.35 µm units
   * - tail switch gates
     - the segment gate line
     - a separate rail-to-rail complement of each band bit, since the segment line no longer reaches vss

The drops are ratios of like resistors times the bandgap voltage, so they follow neither vdd nor the
resistor corner. They are flat over temperature because R0/R1 is chosen so, which keeps the source-gate
voltages of the window fixed from −40 to 125 °C as the ratio ladder did at a fixed supply.

Effect on the ring
------------------

At 1.8 V the window is that of the first ring within 4 mV. The segments see about 1.02 V instead of
1.8 V, so they are lvt units sized to the conductance of the first ring's full-rail units. The drive
sets how the ring moves with temperature. Svt units at 1.31 V lost 14% of their conductance from 27 to
−40 °C and band 8 at vmid ran 16% slower at −40 °C. Lvt units at 1.31 V lost 8.5% from 27 to 125 °C.
Lvt units at 0.86 V kept band 5 at vlo within 2% from −40 to 125 °C but let the window of a band
chosen at −40 °C run too fast at 125 °C (margin −8 MHz in make drift) and cut the supply margin to
14 MHz. The 1.02 V drive is kept (make drift below).

At 1.71 V and 1.89 V the window keeps the source-gate voltages of 1.8 V. Measured before the change at tt
(ring supply 50 mV up, bands 4 and 12) the parts of the pushing were: control gates 610 to 680 MHz/V,
segment gates 140 to 380 MHz/V, tail current and buffer supply 90 to 190 MHz/V, the rest about
43 MHz/V. The rest stays, and so does the part of the segment drop that follows vdd.

Residual supply tracking
------------------------

The window string's sink sits at vlo (0.21 to 0.39 V), where no cascode fits, so channel-length
modulation lets the taps follow part of a supply change. The segment drive's stacked sink sits near 0.9
to 1.0 V and follows less. The vco bench measures the remaining pushing of the 800 MHz band and the
drift margin at the supply extremes at every corner.

Integral device at ss, 1.71 V, −40 °C
-------------------------------------

A fixed drop does not mend this corner. The window top now sits at a source-gate voltage of 1.15 V at
every supply, while the integral device leaves its linear region below about 1.3 V at ss and −40 °C. A
window top at vdd − 1.3 V would put vlo at 0.06 V at 1.71 V, below the reach of the pumps, unless the
window narrows. The mend needs overdrive that follows the PMOS threshold over process, or lower-threshold
control devices. The vco bench prints the margin at this corner (vco.linear_margin_cold_mv); its row
stays open until the mend lands.

Start-up and supply steps
-------------------------

The bandgap has a zero-current state and, below the PNP turn-on, a region where both branch voltages
are equal. A kick pulls the gate line down while branch a is low, and the shunt of branch b is 10% below
that of branch a, so that below the turn-on the amplifier sees a above b and raises the current. The
current reaches its final value within 1 µs of the end of a 1 µs supply ramp at tt, ss_hot, ff_cold,
ss_cold and ff_hot. A supply step moves vint and vprop with vdd through Ci and Cp, the window taps and
the segment drive with it, and the gate line through its diode and its capacitor to vdd.

Results
-------

Schematic, vco bench (signoff sim signoff/nutclk.toml vco) on the repaired ring, and make drift at tt.
The repair is not adopted, because the integral device's linear margin at ff_cold falls to −3.1 mV:
the window top's source-gate voltage at 1.89 V drops from 1.207 to 1.154 V.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - band 0 at vhi, band 15 at vlo (MHz)
     - 410.2, 1393
     - 360.1, 1052
     - 440.3, 1828
   * - smallest band overlap (%)
     - 49.5
     - 38.0
     - 53.4
   * - smallest stage gain
     - 2.54
     - 1.87
     - 2.87
   * - linear margin at vhi (mV)
     - 153
     - 363
     - −3.1
   * - Kvi, Kvp in the 800 MHz band (MHz/V)
     - −350, −350
     - −210, −210
     - −590, −591
   * - supply pushing of the 800 MHz band at vmid (MHz/V)
     - 95.0
     - 103.5
     - 65.9
   * - drift margin at the supply extremes (MHz)
     - 41.7
     - 31.8
     - 31.7
   * - linear margin at ss, 1.71 V, −40 °C (mV)
     - −750
     - −750
     - −750

make drift (tt): calibrated at 1.71 V and moved to 1.89 V, margin 59 MHz; 1.89 to 1.71 V, 42 MHz;
−40 to 125 °C, −3 MHz (missed); 125 to −40 °C, 79 MHz. The first ring missed both supply cases by
about 110 MHz and gave 950 MHz/V of pushing in band 4 at tt (ring and bias supply 50 mV up).

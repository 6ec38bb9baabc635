Supply reference of the ring
============================

The ring's frequency is set by the conductance of the symmetric loads. With a single-ended swing of 0.2
to 0.3 V the diode device of the load stays below its threshold, so each load is a triode conductance set
by the source-gate voltages of its integral, proportional and band devices. Every voltage that sets that
conductance is therefore held at a fixed drop below vdd, and each drop is made from a current that does
not depend on the supply.

This note describes three attempts at the ring's supply reference, each built on transistors. Attempt 1
holds the drops. Attempt 2 keeps attempt 1 and adds a replica bias that sets the ring's swing from the
integral device's threshold. Attempt 3 is attempt 2 with the segment drive raised from 1.02 to 1.2 V;
it meets the ring's rows, the supply and temperature drift cases and the slow-cold margin, but its loop
misses the jitter estimate. None of the three is part of the design, which keeps the first ring. The
design review gives the independent reviews of attempts 1 and 2, and the design failures give all three
attempts.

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

Attempt 2: replica bias of the swing
------------------------------------

Attempt 1 fixed the source-gate voltage of every load device, but left the tail current fixed. The
integral device at the top of the window then leaves its linear region wherever its threshold is high
(ss, −40 °C) or its window top is low (ff_cold at 1.89 V). The device stays linear while the output's low
level satisfies

.. math::

   V_{out,low} > v_{hi} + |V_{tp}|

at the source-drain voltage that it has there. Attempt 2 sets the tail current so that this holds by a
fixed overdrive δ at every corner, supply and temperature, as the published symmetric-load ring sets its
tail from a replica of one half-cell. The swing then follows the PMOS threshold: small at slow and cold
corners, large at fast and hot ones.

Attempt 1's references stay: the bandgap bias, the window string hanging from vdd, Ci and Cp returned to
vdd, the segment drive at about vdd − 1.02 V with lvt segment units, and the rail-to-rail tail switch
complements. The window's source-gate voltages therefore still do not follow vdd.

Parts
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - part
     - circuit
     - guards
   * - replica cell
     - A copy of the delay cell (the same subcircuit) with one input at vdd and the other at vss, so that
       the whole tail current flows through one load. Its integral gates sit at a local vhi, its
       proportional gates at a local vmid, and its band segments and band tail units hang on the ring's
       own band lines, so that the replica follows the band code.
     - The replica's conducting output is the ring's static low level at the window top, in every band.
   * - swing reference
     - Two stacked PMOS followers of the integral unit's kind (0.7/0.15 µm, eight units each at 1 µA a
       unit), each in its own well with its body at its source. The upper gate is at the local vhi, the
       lower gate at the local vmid. The reference is the upper source, vhi + \|Vtp\| + δ.
     - The lower follower holds the upper one at a source-drain voltage of 0.23 to 0.30 V, near the
       ring's swing. At a 1.4 V drop, DIBL (0.07 to 0.13 V/V here) would lower \|Vtp\| by 80 to 150 mV
       and eat δ. Eight units cut the followers' flicker, which reaches the tail current as
       δI/I = v/swing.
   * - local window
     - A copy of the loop filter's window string (26 res_high_po_2p85 units, l = 3.8 µm, from vdd) at a
       105 µA mirror of ib_vco, with the same sink units at the same density. Taps at vdd − 1.154 V and
       vdd − 1.327 V, each held by a MIM capacitor to vdd.
     - The vco block has no vhi port. A mismatch ε between this tap and the filter's vhi lowers the
       ring's margin by ε, so the copy uses the same resistor and sink units.
   * - amplifier
     - NMOS input pair (reference on the mirror's diode side, replica output on the other), lvt PMOS
       mirror, and an lvt PMOS output device that feeds the 6 by 15 tail bias diode stack of the first
       ring. The amplifier's output node carries the compensation capacitor (to vdd), and the stack's
       node vbn a MIM capacitor (to vss) against the amplifier's noise and the tails' kick-back.
     - The stack keeps vbn a low-impedance diode voltage with its large gate area, so the amplifier
       only sets its current. The lvt mirror lifts the output node to about vdd − 0.6 V, which keeps
       the input pair in saturation at ss, 1.71 V, −40 °C, where the inputs sit at about 1.52 V.
   * - local bias
     - ib_vco (40 µA, a mirror of the bandgap unit) into 16 NMOS diode units (2/1 µm, 2.5 µA a unit),
       mirrored into the window copy, the amplifier tail, the followers' source and the segment drive.
     - Every current of the block except the tail is supply-independent; the tail is set by the loop.

The loop around the amplifier is: vbn, the replica's tail, the replica output (gain gm_tail/G_load,
about 3 from the expected swing), back to the amplifier. With the replica output on the inverting input,
a high replica output (too little tail current) raises the output device's current and vbn. The
dominant pole is the amplifier's output node, the second the stack at vbn (about 25 MHz with 2 pF), the
third the mirror node and the replica output (above 150 MHz). A unity-gain frequency of about 5 MHz is
the aim, fast enough to follow a band step within the sequencer's band wait of 0.2 µs.

A reference deck of the two followers alone (schematic, ideal window taps, outside CI) gives at 1 µA a
unit the overdrive δ of the integral device at the window top, with its threshold taken at the
source-drain voltage of the reference swing:

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss_hot
     - ff_cold
     - ss, 1.71 V, −40 °C
     - ff, 1.71 V, 125 °C
   * - reference swing vdd − Vref (mV)
     - 408
     - 555
     - 330
     - 190
     - 709
   * - δ (mV)
     - 65
     - 73
     - 54
     - 59
     - 101
   * - upper follower's source-drain voltage (mV)
     - 262
     - 231
     - 303
     - 254
     - 244

Start-up and supply
~~~~~~~~~~~~~~~~~~~

With no tail current the replica output sits at vdd, above the reference, so the amplifier turns its
output device on. The amplifier's own tail and the followers are mirrors of ib_vco, so the loop has no
zero-current state of its own once the bandgap has started. A supply step moves the local taps with vdd
through their capacitors, the reference with them, and the replica output with vdd through its loads.

Open risks
~~~~~~~~~~

Each is measured, not assumed:

- Stage gain. The swing at the window top becomes about 190 mV at ss, 1.71 V, −40 °C, and about half of
  that at vlo. In weak inversion the gain is near the swing over 2nU_T, about 1.8 at vlo there. The
  vco bench measures the gain at tt, ss_hot and ff_cold only.
- Tail noise. The amplifier's and the followers' input noise reaches all four tails at once, as
  δI/I = v/swing inside the loop's bandwidth. The vbn line's noise density is compared with the first
  ring's stack by .noise, and the model bench gives the jitter estimate (9.29 ps at tt before the change,
  against 10 ps).
- Power. The swing at tt grows from about 0.2 V to about 0.4 V, so the tail current about doubles,
  and the replica adds a fifth cell. The ring stood at 8.4 mW of the 20 mW at tt.
- Dynamic swing. The replica gives the static low level. The ring's nodes do not settle fully at
  800 MHz, which only raises the low level, but the tail node's movement may split the current
  differently. The vco bench measures the margin over the cycle.
- The integral gain and the band edges change with the swing, because the triode conductance of a load
  falls as its source-drain voltage grows. Range, overlap, Kvi and the trim code are measured again.
- Temperature drift. The swing grows with temperature, which slows a band at 125 °C; make drift measures
  both temperature cases.
- At ff, 1.71 V, 125 °C the swing of about 0.7 V exceeds the diode device's threshold (0.39 V), so the
  diode conducts, as in the published load; the replica contains it.
- Mismatch between the local window copy and the loop filter's string lowers δ one for one.

As built
~~~~~~~~

The block vco_swing in the ring's file holds the local bias, the window copy, the swing reference, the
replica and the amplifier. Five changes were made on transistors before the results below, each for a
measured fault:

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - change
     - fault it mends
     - run
   * - Replica integral gates on vint, not on the local vhi. The target still comes from the local
       vhi, so the swing is that of the window top at every vint, and the margin at vint is
       vhi − vint + δ.
     - With the tail set at vhi, the swing at vlo fell to about 150 mV at tt, −40 °C, and the buffers
       stopped toggling (make drift, band 6 at vlo: clk0 held at 1.8 V).
     - ring deck of make drift at tt, −40 °C, band 6, vlo: clk0 toggles, 920 MHz, 258 mV swing
   * - Target 112 mV under the reference (2.5 µA in 40 kΩ of res_high_po), a ratio of the bandgap.
     - The ring's low level at 800 MHz sits 60 to 110 mV above the replica's static one, so the first
       build ran a swing of 154 mV at tt, −40 °C, band 7, and the buffers stopped.
     - same ring deck, band 7 at vmid: 212 mV swing, buffers toggle
   * - 1 MΩ and 2 pF (to vdd) between each local tap and the gates it feeds, and between the target
       and the amplifier.
     - The taps carry the bias current's relative noise times their 1.15 V drop, which reaches the tail
       as that noise over the swing: vbn's noise at 100 kHz was 10 times the first ring's.
     - .noise of vbn at tt, band 5, vmid (table below)
   * - 5.4 pF on the amplifier output, 0.8 pF on vbn.
     - With 1.8 pF on each, a band step from 4 to 12 rang at 22 MHz.
     - band step at tt: no ringing; the error settles with the segment drive's own recovery
   * - Stage gain bench: the common mode of the balanced ring comes from a cell with its outputs tied
       to its own inputs, which reaches the same operating point, instead of a second ring.
     - The gain deck with a full ring and a second bias took 3.8 min at tt (bandgap op in gmin stepping).
     - same gains at all 48 points (2.36414 at the smallest), 1.5 min

The vbn line's noise density, .noise at tt, band 5, vint = vprop = vmid, schematic, outside CI, on the
circuit as committed with attempt 3 (its filters are those of the table above, less vhi's):

.. list-table::
   :header-rows: 1

   * - frequency
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - 3 MHz
     - 10 MHz
     - rms, 10 kHz to 25 MHz
   * - first ring, 6 by 15 diode stack (nV/√Hz, µV)
     - 85
     - 34
     - 20
     - 18
     - 18
     - 82
   * - replica bias (nV/√Hz, µV)
     - 803
     - 231
     - 85
     - 43
     - 18
     - 207

Below 1 MHz the bandgap's amplifier mirror, the local bias diode and the segment drive's sink dominate.
The segment drive's part is the loop's response to the drive's noise on the replica's segments, which
acts on the ring's segments as well; it was there in attempt 1 without the replica. The loop model's
jitter estimate is the judge of the sum.

Results of attempt 2
~~~~~~~~~~~~~~~~~~~~

Schematic. vco bench at tt through signoff sim, at ss_hot and ff_cold through the same command bench
with the kit header and cells that signoff writes, and make drift at tt. CPU time is the bench's own
(summary.json).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - band 0 at vhi, band 15 at vlo (MHz)
     - 409.7, 1456
     - 371.4, 1144
     - 463.5, 1871
   * - smallest band overlap (%)
     - 59.5
     - 58.2
     - 58.6
   * - smallest stage gain
     - 3.55
     - 3.47
     - 3.60
   * - load regions that oscillate (band 8)
     - 3
     - 3
     - 3
   * - linear margin at vhi (mV)
     - 122.9
     - 200.9
     - 79.7
   * - Kvi, Kvp in the 800 MHz band (MHz/V)
     - −454, −466
     - −313, −323
     - −624, −649
   * - band for 800 MHz, ring power there (mW)
     - 5, 5.00
     - 8, 5.99
     - 2, 4.01
   * - supply pushing of the 800 MHz band at vmid (MHz/V)
     - 99.8
     - 92.0
     - 74.0
   * - drift margin at the supply extremes (MHz)
     - 58.1
     - 36.6
     - 45.1
   * - linear margin at ss, 1.71 V, −40 °C, bands 0 and 15 (mV)
     - 50.5
     - 49.2
     - 51.8
   * - bench CPU time (min)
     - 20.2
     - 17.7
     - 22.6

make drift (tt): calibrated at 1.71 V and moved to 1.89 V, margin 58 MHz; 1.89 to 1.71 V, 74 MHz;
−40 to 125 °C, 26 MHz; 125 to −40 °C, −4 MHz (missed: band 4 chosen at 125 °C spans 615 to 796 MHz at
−40 °C). Band 0 at ss, 1.71 V, −40 °C and vhi runs at 248 MHz and keeps its linear margin.

Attempt 2 meets every vco row at the three corners, both supply drift cases and the slow-cold margin,
and misses the 125 to −40 °C drift case by 4 MHz. The swing now follows the PMOS threshold, so the ring
at fixed controls runs 9% faster at 125 °C than at −40 °C (band 4 at vmid, tt, without buffers: 795,
841 and 866 MHz at −40, 27 and 125 °C), where the first ring's fixed tail current kept it flatter. The
bench's CPU time grew from about 10 minutes to 18 to 23 minutes a corner: the replica and the swing
block add a fifth of the ring's devices, every operating point of the bandgap falls back on gmin
stepping, and the supply and slow-cold runs add about 2 minutes. It is not adopted.

Attempt 3: segment drive at 1.2 V
---------------------------------

The one change is the segment drive's drop, from 1.02 to 1.2 V (three res_high_po units of l = 82.8 µm
at 10 µA). Lvt segment units at 1.2 V are past their zero-temperature point, so they lose conductance as
they warm and offset the replica's swing, which grows with temperature. At tt without buffers, band 4 at
vmid ran 795, 841 and 866 MHz at −40, 27 and 125 °C with the 1.02 V drive, and 922, 944 and 944 MHz with
1.2 V; band 3, the 800 MHz band at 1.2 V, runs 820 and 862 MHz at −40 and 125 °C. The segments are
stronger, so the band step grows from about 63 to about 85 MHz at tt and the 800 MHz band moves down
by one or two codes. Band 0 has no segment on and keeps its frequency.

While attempt 3 was measured, two start-up faults of the swing reference were found and mended; neither
changes an operating point, so the bench figures below stand. The lower follower's gate sat on the
filtered vmid, which starts at vdd, so the reference stayed near vdd for several microseconds after the
bias came up; the lower follower now takes vmid unfiltered, and vhi's filter was dropped because the
target's filter covers that path. After a 1 µs supply ramp at tt the bias is within 1% at 1.53 µs and the
target then settles with the target filter's 2.7 µs time constant.

Results of attempt 3
~~~~~~~~~~~~~~~~~~~~

Schematic, runs as for attempt 2.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - band 0 at vhi, band 15 at vlo (MHz)
     - 409.7, 1756
     - 371.4, 1344
     - 463.6, 2292
   * - smallest band overlap (%)
     - 44.6
     - 44.5
     - 42.8
   * - smallest stage gain
     - 3.50
     - 3.46
     - 3.50
   * - load regions that oscillate (band 8)
     - 3
     - 3
     - 3
   * - linear margin at vhi (mV)
     - 112.7
     - 191.0
     - 70.1
   * - Kvi, Kvp in the 800 MHz band (MHz/V)
     - −461, −471
     - −317, −325
     - −624, −632
   * - band for 800 MHz, ring power there (mW)
     - 3, 4.70
     - 6, 6.12
     - 2, 4.42
   * - supply pushing of the 800 MHz band at vmid (MHz/V)
     - 88.7
     - 98.2
     - 97.6
   * - drift margin at the supply extremes (MHz)
     - 29.6
     - 35.6
     - 100.4
   * - linear margin at ss, 1.71 V, −40 °C, bands 0 and 15 (mV)
     - 40.8
     - 40.1
     - 41.3
   * - bench CPU time (min)
     - 17.7
     - 14.7
     - 21.8

make drift (tt):

.. list-table::
   :header-rows: 1

   * - case
     - band
     - window at the other end (MHz)
     - margin (MHz)
   * - calibrated at 1.71 V, moved to 1.89 V
     - 4
     - 775 to 934
     - 25
   * - calibrated at 1.89 V, moved to 1.71 V
     - 3
     - 672 to 830
     - 30
   * - calibrated at −40 °C, moved to 125 °C
     - 4
     - 788 to 920
     - 12
   * - calibrated at 125 °C, moved to −40 °C
     - 3
     - 637 to 820
     - 20

Attempt 3 meets every vco row at tt, ss_hot and ff_cold, the supply drift row and the slow-cold linear
row, and holds all four drift cases of make drift.

After a 1 µs supply ramp at tt (ring cells static, band 4), vbn is within 1% of its final value 9.5 µs
after the ramp, set by the target filter. A band step from 4 to 12 then settles vbn within 1% in 218 ns
and the replica within 4 mV of the target in 297 ns; both follow the segment drive, whose node jumps
166 mV when the 64 gates of bit 3 switch and recovers with its own 0.1 µs time constant.

The loop, on attempt 3 at tt (signoff sim, model bench, schematic; the circuit before the two start-up
mends, which leave every operating point as it was):

.. list-table::
   :header-rows: 1

   * - figure
     - attempt 3
     - the first ring
   * - trim code at N = 12 to 16
     - 15 to 21
     - inside 1 to 63
   * - closed-loop bandwidth (MHz)
     - 1.92 to 2.06
     - inside 1.5 to 2.5
   * - jitter peaking (dB)
     - 0.66
     - at most 1.5
   * - lock from reset (µs)
     - 26.7
     - at most 30
   * - jitter estimate, 10 kHz to 25 MHz (ps)
     - 82.5
     - 9.29
   * - of which ring, vprop (ps)
     - 53.3, 63.0
     -
   * - ring phase noise at 1 MHz (dBc/Hz), flicker corner (kHz)
     - −74.2, 534
     - −91.3, 130

The pump bench at tt gives an integral pump start-up of 2.07 µs against 2 µs (1.65 µs on the first ring),
because the bandgap bias of attempt 1 comes up about 0.5 µs after the supply ramp.

Attempt 3 is not adopted: its jitter estimate is eight times the limit. Both large parts come from
attempt 1's drops, which carry the bias current's relative noise times their size. The vref follower
follows vmid, 1.327 V below vdd, so that noise reaches vprop, where the first ring's ratio ladder had
only resistor noise. The segment drive puts 1.2 V times that noise on every segment gate, and at 1 MHz
the largest ring contributors are the drive's sink, the bandgap amplifier's mirror and branch devices,
and the swing block's bias diode. The mend is to filter every drop before it reaches a gate that sets
the frequency (the vref follower's input, and the segment drive through a buffer from a filtered
reference, since the drive must also absorb the band lines' charge) and to cut the bandgap's flicker.
A model bench run at tt outside CI (schematic) with 1.3 MΩ and 2 pF to vdd at the vref follower's input
cut vprop's part from 63.0 to 10.2 ps and left the ring's 53.3 ps, 54.3 ps in all; that filter is not
in the committed loop filter.

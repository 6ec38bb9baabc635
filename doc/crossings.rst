Corner crossings
================

Sign-off runs every bench at tt, ss_hot and ff_cold, where the slow process goes with heat, low supply
and high resistor and capacitor values, and the fast process with cold, high supply and low values.
The specification's ranges also allow the crossings below. Each block's shortest bench runs once at
them, outside CI, by `make crossings` (benches/crossings.py), which writes build/crossings.md. The
script also measures the ring's frequency settling after a band step at the three sign-off corners and
the two process and temperature crossings.

.. list-table:: Crossing corners
   :header-rows: 1

   * - name
     - transistors
     - resistors and capacitors
     - supply (V)
     - temperature (°C)
   * - ss_cold
     - ss
     - high
     - 1.71
     - −40
   * - ff_hot
     - ff
     - low
     - 1.71
     - 125
   * - ff_hot_1v89
     - ff
     - low
     - 1.89
     - 125
   * - ss_hot_rc_low
     - ss
     - low
     - 1.71
     - 125
   * - ff_cold_rc_high
     - ff
     - high
     - 1.89
     - −40

The two passive crossings keep the supply and temperature of ss_hot and ff_cold and swap only the
resistor and capacitor corner. Their headers are written by the script, so the kit's corner list is
unchanged.

Figures are from the schematic, run on 2026-12-22 outside CI with benches/crossings.py (stock ngspice 45
build). One run of `make crossings` gave the band steps at tt, ss_hot, ff_cold and ff_hot and the tt
block figures, and was stopped there; the ss_cold band steps (lengthened to 1 µs) and the other block
runs were made task by task with the same script functions. The tt PFD bench was not rerun, so its
column is empty; its figures are in the datasheet. The ss_cold band steps were run again on 2026-12-24
on branch bandwait (circuits of main at 1185032, with the AC-coupled converters that replaced the
first-cut buffers after the first run) by the script's band_case: 7 and 8 with steps of 1 µs (31.1 CPU
minutes), 0 and 15 with steps of 700 and 300 ns (19.0 CPU minutes). The band steps at the other corners
are from the first run, on the first-cut buffers. The band steps of ff_hot_1v89 (ff, low passives, 1.89
V, 125 °C) were run on 2026-12-25 on commit 75a4781 by the script's band_case (10.0 and 18.5 minutes of
wall time), and its window bench by `signoff sim` with the configuration of benches/crossing_loop.py.

Band settling
-------------

The band settling bench (vco_band) has the ring with its tail bias, the bias block, the buffer bank with
its phase loads and the prescaler, and the loop filter forced to vmid as during the band search. The
band bits come from kit buffers (buf_2) with 100 ps source edges. The band steps from a to b at 100 ns
and back later, and each step is judged by the time from the first band bit's edge (buffer output at
half the supply) until every ring period stays within 0.5% of its final value, the mean period over the
last 50 ns of the step. A step whose period still drifts by more than 0.1% across that window has no
figure. Band 7 to 8 switches every bit, and 0 to 15 is the largest change of tail current. Each step
lasts 250 ns, and 1 µs at ss_cold, at 50 or more time steps a ring cycle. The vprop column gives the
largest move of vprop from its final value after the edge.

.. list-table:: Ring settling after a band step (schematic, vco_band bench; margin to BAND_WAIT of 40 cycles, 800 ns)
   :header-rows: 1

   * - corner
     - step
     - final frequency (MHz)
     - settling (ns)
     - margin to BAND_WAIT (ns)
     - vprop excursion (mV)
   * - tt
     - 7 → 8
     - 1033.4
     - 12.6
     - 787.4
     - 1.0
   * - tt
     - 8 → 7
     - 968.1
     - 7.6
     - 792.4
     - 1.0
   * - tt
     - 0 → 15
     - 1477.5
     - 14.8
     - 785.2
     - 1.1
   * - tt
     - 15 → 0
     - 496.5
     - 2.8
     - 797.2
     - 0.8
   * - ss_hot
     - 7 → 8
     - 768.2
     - 31.4
     - 768.6
     - 0.9
   * - ss_hot
     - 8 → 7
     - 720.4
     - 15.1
     - 784.9
     - 0.8
   * - ss_hot
     - 0 → 15
     - 1095.3
     - 32.4
     - 767.6
     - 1.0
   * - ss_hot
     - 15 → 0
     - 377.4
     - 4.0
     - 796.0
     - 0.7
   * - ff_cold
     - 7 → 8
     - 1396.0
     - 6.4
     - 793.6
     - 1.1
   * - ff_cold
     - 8 → 7
     - 1308.2
     - 5.0
     - 795.0
     - 1.1
   * - ff_cold
     - 0 → 15
     - 1991.1
     - 9.1
     - 790.9
     - 1.3
   * - ff_cold
     - 15 → 0
     - 670.0
     - 1.7
     - 798.3
     - 0.8
   * - ss_cold
     - 7 → 8
     - 749.3
     - 121.8
     - 678.2
     - 0.7
   * - ss_cold
     - 8 → 7
     - 692.0
     - 391.1
     - 408.9
     - 0.7
   * - ss_cold
     - 0 → 15
     - 1107.4
     - 298.7
     - 501.3
     - 1.2
   * - ss_cold
     - 15 → 0
     - 208.4
     - 28.0
     - 772.0
     - 0.5
   * - ff_hot
     - 7 → 8
     - 1115.5
     - 12.6
     - 787.4
     - 1.0
   * - ff_hot
     - 8 → 7
     - 1046.2
     - 10.4
     - 789.6
     - 0.9
   * - ff_hot
     - 0 → 15
     - 1591.3
     - 19.3
     - 780.7
     - 1.1
   * - ff_hot
     - 15 → 0
     - 550.3
     - 3.0
     - 797.0
     - 0.7
   * - ff_hot_1v89
     - 7 → 8
     - 1318.1
     - 7.5
     - 792.5
     - 0.9
   * - ff_hot_1v89
     - 8 → 7
     - 1244.0
     - 7.6
     - 792.4
     - 0.8
   * - ff_hot_1v89
     - 0 → 15
     - 1824.6
     - 10.8
     - 789.2
     - 1.0
   * - ff_hot_1v89
     - 15 → 0
     - 703.0
     - 2.0
     - 798.0
     - 0.5

The sequencer writes the band and loads the settling timer on the same reference edge, so BAND_WAIT
(40 cycles, 800 ns) is counted from the band write. The divider reset (DIVIDER_RESET, 2 cycles) follows,
and the count gate opens on the next falling edge, 850 ns after the write; the gate then passes two
div_out flip-flops before the count starts. At tt, ss_hot, ff_cold and ff_hot the slowest step settles
in 32.4 ns (ss_hot, band 0 to 15). At ss_cold the slowest is 391.1 ns (8 to 7, AC-coupled converters;
668.7 ns from 7 to 8 on the first-cut buffers), which leaves 408.9 ns of BAND_WAIT; BAND_WAIT was 10
cycles (200 ns) before. The trim's first count follows the last band write by TRIM_WAIT (35 cycles,
700 ns).

The slow part is the tail DAC's gate lines. A band bit that turns on connects the gates of its tail
units (1, 2, 4 or 8 units) to the bias line vbn through one minimum NMOS pass device (w = 0.42 µm) whose
gate is at the supply. At ss, 1.71 V, −40 °C vbn is 0.883 V, so the pass device has almost no overdrive
near the end of the charge (its threshold is raised by the 0.88 V source) and finishes in subthreshold:
after the step from 7 to 8 the gate line of bit 3 (8 units) reaches 0.69 V in 5 ns, 0.819 V after 100 ns
and 0.876 V after 990 ns, and the tail node and the ring's output common mode (1.635 V falling to 1.511 V)
follow it, while vbn, pulled down 62 mV at the step by the charge it shares with the gate line, is
back within 1 mV of its level 50 ns later. A bit that turns off is grounded by its own NMOS at once,
so the step from 15 to 0 settles in 28.0 ns. Wider pass devices weighted with their bits, or
transmission gates, would end the tail, but they sit in the drawn ring, which is not redrawn here; the
sequencer waits instead.

Blocks
------

Each block runs its own bench as at the sign-off corners. For the ring, the vco bench also runs band 0
with vint at vhi and band 15 with vint at vlo, the ends of the range, with the taps measured by the
loop filter bench at the same corner. The divider bench runs at the band 15 frequency so measured,
instead of its built-in value for the supply. A block works when it meets the condition in its row.

.. list-table:: Block benches at the crossings (schematic)
   :header-rows: 1

   * - block
     - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - bias
     - ib_vco, ib_buf, ib_cpi (µA)
     - 39.9, 19.9, 9.99
     - 34.5, 17.2, 8.64
     - 41.4, 20.6, 10.4
     - 42.6, 21.2, 10.7
     - 37.4, 18.6, 9.35
   * - bias
     - largest output change, 0.4 to 1.0 V (%)
     - -1.51
     - -1.64
     - -1.74
     - -1.73
     - -1.4
   * - bias
     - start-up to 90% after a 1 µs ramp (µs)
     - 0.785
     - 0.868
     - 0.916
     - 0.916
     - 0.761
   * - bias
     - works (currents present, start-up under 2 µs, compliance change under 10%)
     - works
     - works
     - works
     - works
     - works
   * - cml2cmos
     - delay rise, fall (ps)
     - 227, 211
     - 262, 258
     - 212, 204
     - 246, 257
     - 210, 173
   * - cml2cmos
     - duty of clk0 (%)
     - 48.7
     - 49.7
     - 49.4
     - 50.9
     - 47.1
   * - cml2cmos
     - largest skew from the ideal phase (ps)
     - 0.21
     - 0.86
     - -0.37
     - 0.21
     - 0.18
   * - cml2cmos
     - bank power (mW)
     - 4.73
     - 3.97
     - 4.42
     - 4.37
     - 4.88
   * - cml2cmos
     - works (eight phases switch, duty 40 to 60%)
     - works
     - works
     - works
     - works
     - works
   * - pfd
     - reset overlap, reset delay (ps)
     - none, none
     - 812, 360
     - 549, 241
     - none, none
     - none, none
   * - pfd
     - charge gain prop, int (fC/ns)
     - none, none
     - 31.8, 4.21
     - 35.4, 5.67
     - none, none
     - none, none
   * - pfd
     - static offset (ps)
     - none
     - 116
     - 2.98
     - none
     - none
   * - pfd
     - works (both outputs pulse, charge gains measured, outputs low while disabled)
     - not rerun (datasheet)
     - works
     - works
     - not run (no kit passives, run at ss_hot in CI)
     - not run (no kit passives, run at ff_cold in CI)
   * - cp
     - cp_prop up, dn at code 33 (µA)
     - 40.84, 41.4
     - 34.05, 34.95
     - 42.98, 43.56
     - 43.82, 44.75
     - 38.19, 37.76
   * - cp
     - cp_int up, dn at code 33 (µA)
     - 5.491, 5.49
     - 3.996, 4.597
     - 5.82, 5.819
     - 5.997, 5.997
     - 5.004, 5.003
   * - cp
     - worst up against dn over the window, int, prop (%)
     - -0.105, 3
     - -16.1, -28.3
     - 0.547, 7.24
     - 0.432, -16.4
     - 0.251, 3.69
   * - cp
     - works (up against dn within 2% (int, vlo to vhi) and 10% (prop, 0.2 to 0.8 V) at codes 1, 33, 63)
     - works
     - fails
     - works
     - fails
     - works
   * - loop_filter
     - vlo, vmid, vhi (V)
     - 0.3, 0.475, 0.65
     - 0.285, 0.451, 0.618
     - 0.285, 0.451, 0.618
     - 0.285, 0.451, 0.618
     - 0.315, 0.499, 0.682
   * - loop_filter
     - Rp (kΩ), Ci (pF), Cp (pF)
     - 12, 11.2, 1.3
     - 13.1, 12.6, 1.46
     - 11, 9.97, 1.15
     - 10.7, 9.96, 1.15
     - 13.5, 12.6, 1.46
   * - loop_filter
     - vref output resistance at 10 MHz (Ω)
     - 158
     - 192
     - 195
     - 193
     - 136
   * - loop_filter
     - vref shift under 50 µA sunk, sourced (mV)
     - -1.14, -2.55
     - -0.478, -926
     - -1.91, -3.92
     - -2.03, -4
     - -0.698, -2.03
   * - loop_filter
     - force settling to 1 mV, down, up (ns)
     - 458, 752
     - 548, 925
     - 394, 637
     - 411, 674
     - 534, 876
   * - loop_filter
     - works (taps present, vref within 20 mV under 50 µA, force settles within FORCE_WAIT (1500 ns))
     - works
     - fails
     - works
     - works
     - works
   * - vco
     - band 4 at vmid (MHz)
     - 768.1
     - 448.7
     - 834.9
     - 658.5
     - 902.3
   * - vco
     - band 0 at vhi, band 15 at vlo (MHz)
     - 417.4, 1523
     - none in 45 ns (98.1 in the vco bench), 1133
     - 501.6, 1628
     - 366.6, 1292
     - 500.3, 1776
   * - vco
     - swing at p0, ring power, band 4 (mV, mW)
     - 240, 2.62
     - 444, 2.17
     - 162, 2.49
     - 327, 2.68
     - 173, 2.6
   * - vco
     - works (all three oscillate, band 0 at vhi ≤ 600 MHz, band 15 at vlo ≥ 800 MHz)
     - works
     - fails
     - works
     - works
     - works
   * - div
     - input, band 15 at vlo (MHz)
     - 1523
     - 1133
     - 1628
     - 1292
     - none
   * - div
     - ratios N = 12 to 16 at that input
     - 12, 13, 14, 15, 16
     - 12, 13, 14, 15, 16
     - 12, 13, 14, 15, 16
     - 12, 13, 14, 15, 16
     - none, none, none, none, none
   * - div
     - least mc edge to clock edge (ps)
     - 164
     - 180
     - 152
     - 120
     - none
   * - div
     - clock to output at 800 MHz, N = 16 (ps)
     - 452
     - 629
     - 419
     - 617
     - none
   * - div
     - works (every ratio right at the top band's frequency and at 800 MHz)
     - works
     - works
     - works
     - works
     - not run (no kit passives, and band 15 is slower than at ff_cold)

The PFD works at both crossings it ran. Its static offset of 116 ps at ss_cold is the integral pump's
up and dn mismatch (0.60 µA of 4.2 µA over the 812 ps reset overlap), not the PFD.

Loop at the crossings
---------------------

`make crossings` ends with benches/crossing_loop.py (also `make crossings-loop`), which runs the model
bench and the loop bench (settling, charge, step and spur runs) at ss_cold, ff_hot and ff_hot_1v89 under
a configuration that adds those corners to signoff/nutclk.toml: the extracted ring and the other blocks
from their schematics, as in CI. The ss_cold figures are from its run on commit d3fd166 (after the
slow-cold pump mends, before the loop bench's settling-run cut, on the converter before its fast-hot
mend); the runs before the pump mends are on commit 50178da. The ff_hot and ff_hot_1v89 figures are from
its runs of 2026-12-25 on the circuits of commit 75a4781, with the converter's first inverters on the
foot node, one bench and corner a run. All outside CI. The rows are the sign-off configuration's; at the
crossings they are reported, not judged.

.. list-table:: Model and loop benches at the crossings
   :header-rows: 1

   * - figure
     - limit at the sign-off corners
     - ss_cold (d3fd166)
     - ss_cold before the pump mends (50178da)
     - ff_hot (75a4781)
     - ff_hot_1v89 (75a4781)
   * - lock from reset (µs)
     - ≤ 30
     - 25.955
     - no figure (error not within 50 ps after 1000 cycles, offset −82.6 ps)
     - 23.215
     - 23.175
   * - lock with the reference 0.5% off (µs)
     - ≤ 30
     - 25.865
     - no figure
     - 23.311
     - 24.638
   * - smallest and largest bandwidth (MHz)
     - 1.5 to 2.5
     - 2.3046, 2.4162
     - 2.3094, 2.4211
     - 1.8050, 1.8893
     - 1.8744, 2.0223
   * - peaking (dB)
     - ≤ 1.5
     - 0.5474
     - 0.5241
     - 1.0035
     - 0.9817
   * - lock error, largest over the last 20 cycles (ps)
     - ≤ 50
     - 40.72
     - 82.59
     - 13.72
     - 9.36
   * - static offset from the charge run (ps)
     - (plan: within 25)
     - −29.35
     - −87.66
     - −11.42
     - −10.30
   * - residue about the offset (ps)
     -
     - 11.38
     - 5.11
     - 2.30
     - 0.95
   * - model against transistors, step run (%)
     - ≤ 20
     - 9.92
     - 19.52
     - 5.59
     - 7.42
   * - reference spur (dBc), power (mW)
     - ≤ −35, ≤ 10
     - not printed: the phase error moves 9.9 ps a cycle in the window (−56.47 dBc, 6.138 mW unsettled)
     - not printed (5.8 ps a cycle; −58.77 dBc, 6.110 mW unsettled)
     - −60.24, 6.498
     - −61.50, 8.091
   * - CPU of the model and loop runs (min)
     -
     - 15.8, 34.2
     - 11.2, 26.0
     - 8.4, 25.3
     - 11.5, 24.8

At ss_cold the lock error meets the 50 ps row after the integral pump's mend (82.59 ps before), but the
static offset of −29.35 ps is over the plan's 25 ps. The offset is where the integral pump's net charge
per reference cycle is zero in the charge run; the model's DC pump currents and the 0.80 ns overlap give
0.4 ps, so the rest comes from charge that only the transient decks carry (switching and charge sharing
of the pumps at the PFD's pulses; the proportional pump's pulse charge gives 28.23 against 26.13 µA up
and dn there, against 29.71 and 28.94 µA DC). Its cause is not run down and it is not mended. At ff_hot
and ff_hot_1v89 every run gives its figure: the divider counts 16 ring cycles in every reference cycle
of the step runs, and every row that holds at the sign-off corners holds there too. The model bench's
jitter row, measured at tt only, has no figure at the crossings, so each crossing's model run ends with
exit status 1; the jitter estimate is not run at the crossings. The ss_cold column is not rerun on the
mended converter.

Failures at the crossings
-------------------------

Ring at ss_cold
   Band 0 with vint at vhi gives no figure in the 45 ns of the block deck, which needs 16 cycles; the
   vco bench's own run at this crossing finds it at 98.1 MHz, far below its window, with the integral
   device 972 mV outside its linear region. Band 4 at vmid runs at 449 MHz with a 444 mV swing (240 mV
   at tt). This is the known failure of the ring at ss, 1.71 V, −40 °C; three attempts at its repair
   are recorded in the design note "Supply reference of the ring", none adopted, and it is not mended
   here. The slow band settling (391.1 ns on the AC-coupled converters, 668.7 ns on the first-cut
   buffers) comes from the tail DAC's pass devices, not from this case (section "Band settling"), and
   BAND_WAIT of 800 ns covers it; it must be run again on a repaired or redrawn ring.

Integral pump at ss_cold
   The up current is 13% under the dn current at code 33 (3.996 against 4.597 µA) and 16% at code 1,
   flat over the window. An operating-point probe at code 33 shows the servo at its end: the trim line
   sits at 0.7 mV (0.78 V at tt), the trim pair's tail node at 1.2 mV (72 mV at tt), and the replica
   190 mV below the dummy. The trim pair's gates are at tbias, a PMOS diode 1.09 V below the supply
   (0.62 V at 1.71 V and −40 °C), and the long NMOS trim devices need about that much gate voltage, so
   the 36-unit tail has no headroom and the trim current collapses. The proposed mend is to give the
   tail headroom, for example with nfet_01v8_lvt trim devices, and to rerun the pump bench at every
   corner.

   The trim pair has since been moved to nfet_01v8_lvt. That halves the miss without closing it: up is
   7.7% under dn at code 33 (4.252 against 4.597 µA; make tb-cp at ss_cold, run after the table
   above), the trim line still sits at 4 mV and the tail node at 10 mV, so the pair needs a gate
   reference above tbias. The figures in the table above are those of the first trim pair.

   Mended on branch slowcold: the trim pair's gate sits at tref, a replica of the pair over 70 kΩ,
   the replica resistor is 600 kΩ and the servo integrator 0.6 pF. At ss, 1.71 V, −40 °C up against
   dn is 1.06% at worst (code 1) and 0.04% at code 33 (pump bench, crossing deck of the ss_hot run,
   row pump_int_match_slow_cold; cp block bench at ss_cold: 1.05%), and the PFD block bench at ss_cold
   gives a static offset of 2.63 ps (schematic, runs on fc75da6 and 0afabec). The steps and every
   figure are in the design failures, section "Trim pair without a gate reference at ss_cold". The
   loop at this crossing settles 40.72 ps off (section "Loop at the crossings").

Proportional pump at code 63, 1.71 V with slow transistors
   At 0.8 V, the top of the block bench's sweep, the up current of code 63 falls to 49.8 µA at ss_cold
   (63.6 µA at 0.225 V) and to 72.8 µA at ss_hot_rc_low (82.1 µA), so up against dn reaches −28% and
   −16%. The up source runs out of headroom at the largest current. The trimmed codes at the slow
   corners are 33 to 44 and vprop stays near vref in lock, so the loop does not reach this case. The
   proposed mend is a cap on the proportional code at 1.71 V; the largest code that keeps 10% at 0.8 V
   has not been measured.

   Mended on branch slowcold instead by steering switches of w = 4 µm on both sides: over 0.2 to 0.8 V
   the worst up against dn is −4.69% at ss_cold and −5.20% at ss_hot_rc_low (cp block bench through
   the crossing runner, schematic, run on fc75da6), and the pump bench's figure stays at 2.71, 2.85 and
   1.83% at tt, ss_hot and ff_cold.

vref follower under a 50 µA source load
   vref falls by 926 mV at ss_cold and by 809 mV at ss_hot (a probe run of the loop filter bench at
   the sign-off corner). The class-A source is 22 units of the 2.5 µA mirror, 5.5 times ib_lf, which
   is 47.5 µA at ss_cold (ib_lf 8.64 µA) and about 44 µA at ss_hot, under the bench's 50 µA. The
   proposed mend is 28 units (56 µA at the lowest ib_lf of 8 µA, 15 µA and 27 µW more at tt), with
   the sink and the offset checked again at every corner.

   Mended on branch slowcold: source 28 units, sink 14. Under 50 µA sourced vref moves −1.42 mV at
   ss_cold, −3.62 mV at ss_hot and −2.08 mV at tt (sunk −0.53, −1.62 and −1.20 mV); output
   resistance at 10 MHz 165, 307 and 137 Ω; offset −0.78, −2.13 and −1.49 mV (loop filter block bench
   through the crossing runner, schematic, run on fc75da6).

Clock at fast process and 125 °C
   The converter's input stage settles where its PMOS carries the foot current, 0.27 V above a plain
   inverter's trip at ff, 1.89 V, 125 °C (0.19 V at 1.71 V). Each chain's first inverter takes its NMOS
   source from its input stage's foot node and trips at the stage's bias point (datasheet, section
   "Output phases"; design failures, "No clock at fast process and 125 °C"). Row hot_clock, run by the
   phases bench's ff_cold run at 125 °C with the ring, bias, bank, prescaler and static divider in
   place, holds at both supply ends (section "Loop at the crossings" for the loop). Hand runs of the
   same deck (80 ns, extracted ring) switch every phase in bands 0, 8 and 15 at ss and ff transistors at
   both supply and both temperature ends and at tt at 1.8 V and 27 °C, 1.89 V and 125 °C and 1.71 V and
   −40 °C (33 runs, with the prescaler chain at 0.6/1.8 µm); with the adopted 1.2/3 µm, 15 runs that
   include band 15 at eight of those cases switch clkdiv as well, but one: at ff, 1.89 V, 125 °C in band
   15 (1.62 GHz) the phases run at 78% duty and clkdiv stays high. Calibration starts at band 8 and
   steps down at the fast corners, so it does not reach band 15 there.

   The phases bench on the mended converter (clean-clone run of .ci/run on commit 75a4781, extracted
   ring, schematic converters; datasheet, section "Output phases"):

   .. list-table:: Phases bench rows on the mended converter (commit 75a4781)
      :header-rows: 1

      * - row
        - tt
        - ss_hot
        - ff_cold
      * - phase_spacing, worst of 20 samples (ps, at most 10)
        - 9.267
        - 10.32 (missed, sample 4)
        - 9.07
      * - phase_spacing_nominal (ps, at most 10)
        - 0.3821
        - 0.4453
        - 0.5084
      * - bank power without mismatch (mW; row bank_power at tt, at most 9.5)
        - 2.815
        - 2.448
        - 3.487
      * - duty of the outputs without mismatch (%)
        - 51.86 to 51.90
        - 53.02 to 53.05
        - 52.54 to 52.57
      * - hot_clock, ff at 125 °C, 1.89 V and 1.71 V (%, at least 95; in the ff_cold run)
        -
        -
        - 100 and 97.44 (duty 60.7 to 62.3 and 57.9 to 59.3)

   The converter block bench (benches/blocks/cml2cmos.sp, sine ring nodes of 0.235 V peak to peak through
   1 kΩ, schematic) ran at the crossings through the script's header on commit 75a4781, by hand:

   .. list-table:: Converter block bench at the crossings (commit 75a4781)
      :header-rows: 1

      * - figure
        - ss_cold
        - ff_hot
        - ff_hot_1v89
        - ss_hot_rc_low
        - ff_cold_rc_high
      * - delay from the input's rising crossing to the rising output, mean of clk0 to clk7 (ps)
        - 612
        - 276
        - 240
        - 386
        - 242
      * - duty of clk0, of clkdiv (%)
        - 52.4, 57.6
        - 57.2, 58.2
        - 58.8, 59.6
        - 54.4, 55.6
        - 55.5, 56.2
      * - bank power (mW)
        - 1.81
        - 3.15
        - 4.18
        - 2.78
        - 3.15
      * - input load of a ring node (fF)
        - 22.2
        - 26.7
        - 27.9
        - 19.1
        - 30.4
      * - delay mismatch, three seeds of nine converters (ps σ)
        - 9.99
        - 1.61
        - 1.50
        - 2.06
        - 1.67

   Every output switches at every crossing. At ss_cold the delay and its mismatch are largest, 612 ps
   and 9.99 ps σ (design failures, "No clock at fast process and 125 °C"). The phases bench is not run
   at ss_cold, where the ring swings more (0.31 to 0.33 V peak to peak at p0 in bands 8 and 15, hand
   runs) than the bench's sine. The cml2cmos rows of the block table above are from the first-cut
   buffers.

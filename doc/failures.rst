Design failures
===============

Each entry gives what failed, its cause and its fix, in the order met.

Loop bring-up
-------------

Behavioural loop slipped a cycle at start
   The first behavioural loop (ideal oscillator, divider and pumps in a deck that is not kept) started
   with a phase error of 19 ns instead of 1 ns and slipped a cycle before it locked. The reference's
   first edge had been placed without regard to the divider, whose first edge came 4.6 ns after reset.
   The loop bench therefore runs an open-loop probe with the PFD held off, takes the divider's first
   edge after the enable and the reference buffer's delay from it, and places the reference edge
   exactly one phase step ahead. The behavioural loop then locked with 14 ps of residual error after
   2.5 µs, which set the run length that the transistor loop uses.

Trim code from the planned pump current
   The first transistor loop at tt preset the trim code to 33, the plan's code for 500 MHz/V, and ended
   with a phase error of 60 ps after 2.5 µs. The ring's integral gain in the 800 MHz band is about
   −350 MHz/V, so the crossover sat well under its target and the slow tail of the integral path had not
   decayed. The bench now derives the code by the trim law from the counts at vlo and vhi with one
   constant for every corner, and the constant uses the pump's measured charge per nanosecond at code 33
   (23.1 fC/ns against the planned 25 µA). The tt error fell to 52 ps with the first constant and to
   36 ps with the PFD fix below.

Static phase offset from unequal PFD input edges
   With the loop settled at tt the divider led the reference by about 29 ps at the PFD pins. A probe run
   showed the flop clock-to-output 28 ps longer on the divider side: the reference came from a kit
   buffer with a 16 ps edge, div_out from a dfxtp_2 with a 108 ps edge. Each PFD input now passes
   through the same kit clock buffer, and the divider's output flop is a dfxtp_4 (60 ps edge); the
   remaining asymmetry in the same test is 12 ps.

Transistor loop too slow for CI
   The whole loop on transistors ran 2.5 µs in 13 to 19 minutes a corner with a faster ngspice build,
   but CI's stock build took over 60 minutes a corner with the other benches running: one CI run on a
   clean clone stopped the bench at its 30-minute limit, and a second, with a 90-minute limit, failed
   its spec check after 91 minutes. The specification's two-run substitute took its
   place in CI: a settling run with a behavioural ring and divider fitted at the corner, and ten
   reference cycles on transistors started in lock. The whole run stays as the main job.

Settling run kicked by the PFD enable
   The first settling run started 2.95 ns off instead of 1 ns, and then needed more than 2.5 µs: the
   behavioural divider put an edge 0.15 ns before the PFD enable rose at 60 ns, the PFD took it as a
   divider edge, and its DN output stayed high for the 19 ns to the first reference edge. The enable
   now rises half a reference period before the divider edge that the reference is aligned to, in
   every run of the loop bench.

Hold run started off frequency
   The first ten-cycle transistor run, started from an unsettled settling run, began with the ring
   about 0.1% slow, and the drift hid most of the correction: the error went from 102 to 81 ps. The
   hold run now measures the ring's frequency in an open-loop probe at the settled controls and moves
   vint by the frequency error over the fitted integral gain before its second probe aligns the phase.

Hand runs without the kit's start-up settings
   Loop bench runs started by hand at ss_hot put the ring 0.17% slower than the same decks inside
   signoff (842.89 against 844.21 MHz at band 9, vint = vlo), and chose vint 0.4868 V against 0.4928 V.
   The hand runs had no ngspice start-up file, while signoff gives every run one with the kit's
   settings (ngbehavior=hsa, ng_nomodcheck). The block benches and make drift now run with a copy of
   the kit's start-up file, and the loop figures in the documents are those of signoff run. The block
   figures in the datasheet and the drift figures in the design review predate this and have not
   been rerun.

Spur read while the loop still corrected
   The hold run took the spur over reference cycles 5 to 10, while the phase error was still falling
   through the offset, and at 50 steps a cycle the ring's timing jumped 0.8 to 1.3 ps at every reference
   and divider edge. The spur is now taken in a separate all-transistor run at 200 steps a cycle, started
   in lock at the static offset, over reference cycles 1 to 5 after the enable.

Locked start off frequency
   Started from the settling run's last-cycle controls, the spur run drifted 20 ps in six cycles. At the
   end of the settling run vprop still carried the proportional current of the unsettled residue (about
   0.3 mV, 0.1 MHz), and the ring's frequency rose 0.1 MHz at tt and about 1.4 MHz at ss_hot over the
   first 35 ns after its start from the operating point. vprop in lock is now taken from the settling
   run's line of vprop against phase error at the offset, and both open-loop probes run to 47 ns, past
   the start-up transient, with a secant for the second vint step.

Spur run started off frequency from one probe
   To save one of its two probes at 200 steps a cycle, the spur run took a single probe from the step
   run's vint and moved vint by the secant of the step run's probes. Those probes lie 0.6 mV apart, so
   their slope read −268 MHz/V against about −317 MHz/V, vint went 0.4 mV too far, and the error moved
   5.4 ps a cycle in the spur window at tt, over the 5 ps that the window allows. The one probe now moves
   vint by the fitted integral gain: at tt the window then moved at most 2.9 ps a cycle (spur −65.25 dBc,
   a spur run by hand from that loop bench run's controls).

Step run counted the divider's first cycle after its reset
   With the KLU solver the tt step run counted 12 ring cycles in its first divider cycle and failed in
   the clean-clone run. The divider's first cycle after its reset is short (7.9 to 22.9 ns), and the
   count began 2 ns after the ring's start, so it took that cycle in; the runs with the default solver
   had not. The count now begins at the first divider edge after the PFD enable, where the run is in
   lock (16 in each of the 13 cycles of the failed run's record).

Hold check passed with the PFD held off
   A count of 16 and a correction of a tenth of the step could be met by frequency drift alone. The hold
   run is replaced by an all-transistor 500 ps step run compared with the sampled model. With the PFD
   held off the same run gives 98.1% model error at tt, against 3.8% with the PFD on.

Static offset not set by the pumps
   The model's offset from pump mismatch and reset overlap is under 0.1 ps, while the charge run gives
   −11 ps at tt and −29 ps at ss_hot at the PFD pins. The asymmetry lies in the PFD input path, which
   the model leaves out, so the loop bench prints the offset from the charge run.

Charge-run offset does not hold at ss_hot (open)
   Started at the charge run's −28.5 ps, the all-transistor loop at ss_hot moves toward about −44 ps at
   3 ps a cycle, although the vint correction of the locked start was right (secant −226.6 MHz/V against
   a fitted −226.2). The spur window therefore cannot lie within 10 ps of the charge run's offset there,
   and the bench judges the window by how far the error moves in one reference cycle (at most 5 ps)
   instead. The cause of the extra offset is not found.

   Leakage into vint is not the cause: with the pumps idle and vint held from 0.3 to 0.7 V, the
   current into the node (bias, both pumps, loop filter and ring gates, operating point) is under
   3 pA at tt, ss_hot and ff_cold, worth 0.02 ps of offset against the integral pump's 2.7 µA.

Lock at ss_hot with the refitted trim
   With the pump units grown and K = 1195 the settling run gave 47.7 ps at ss_hot, inside 50 ps only
   because the pumps' path offset of the time (−32 ps) cancelled part of the integral tail. After the
   dummy follower fix and the refit to K = 1060, the clean-clone run of .ci/run gave 57.9 ps at ss_hot
   after 2.5 µs (offset −33.5 ps, residue 24.4 ps): the slowest time constant of the loop there is
   1.2 µs, so the tail had not decayed. The settling run now lasts 4 µs, and a loop bench run at ss_hot
   gave 36.2 ps (offset −33.5 ps, residue 2.6 ps).

Ring VCO
--------

Narrow fingers select the wrong model bin
   Band segments written as one device of 0.42 µm fingers (w=3.36 nf=8) stopped ngspice with "Vsat at
   current temperature is not positive", and w=4 nf=4 gave 10% less current than a single device. The
   kit's model picks its bin by the total width and evaluates it at the finger width. Every tail, diode
   and control device is now a repeated single-finger unit, and only the input pair keeps nf with
   12 µm fingers. The same fault turned a tail mirror ratio of 3.5 into 5.3.

Band code without matching tail
   The first ring ran band 0 at 2.26 GHz and did not oscillate in band 15, because the band segments
   added 0.16 of the base conductance a step while the tail units added 0.10 of the base current. The
   tail units are now sized to the load units, so the swing and the gain hold at the top code.

Ring too fast for the power budget
   Without load capacitors band 0 ran at 1.13 GHz at tt with 270 µA a stage. Two mirrored MIM capacitors
   between p and n of each stage set the delay, and a wider lvt pair raises the gain.

Band 0 too fast at ff_cold
   Band 0 at vhi ran at 623 MHz at ff_cold, because the PMOS load conductance rises 1.4 times from tt
   while the MIM falls 11%. Larger MIM sides and a 10% larger band step give 548 MHz there and still
   1120 MHz at the top of band 15 at ss_hot.

Stage gain at ss_hot against linear margin at ff_cold
   With wide control devices the stage gain at ss_hot was 1.35. The pair works near weak inversion, so
   its gm/Id falls with temperature. The control devices are now four 0.7 µm units each (narrow PMOS has
   a lower threshold, which lifts the ff_cold margin), the pair is 96/0.18 µm, and the tail current is
   15% higher: gain 1.97 at ss_hot, margin 110 mV at ff_cold.

Integral gain under the planned 500 MHz/V (unmet)
   The integral gain in the 800 MHz band is close to F0/(2 Vov), with F0 the frequency of band 0 at
   vmid, which the ff_cold range limit caps. Three attempts: wide control devices at l = 0.18 µm
   (−427 against −407 MHz/V, margin lost); four 0.7 µm units at l = 0.18 µm (−320 against −311 MHz/V,
   ff_cold margin −67 mV); four 0.84 µm units at l = 0.2 µm (ff_cold margin −123 mV). Kept: −352 MHz/V
   at tt, −220 at ss_hot, −534 at ff_cold. At ss_hot the trim code then clamps at 63, which is why the
   loop misses the lock row there.

Uneven band steps
   Band devices of different widths gave alternating steps of 79 and 59 MHz at ff_hot (overlap 11%),
   because the narrow-width effect differs between corners. Every band load is now a repeated 0.48 µm
   unit.

Integral device leaves the linear region at ss_cold (open)
   At ss, 1.71 V, −40 °C the integral device leaves its linear region near vint = 0.45 V, and at vhi band
   0 falls to 98 MHz (linear margin −973 mV). The window top lies above the load's threshold there. It
   needs a lower window or lower-threshold load devices, and is listed in signoff/pending.

Slow band settling at ss_cold (waited out)
   At ss, 1.71 V, −40 °C the ring took 669 ns to settle within 0.5% after a band step from 7 to 8 (band
   settling bench, make crossings, schematic, first-cut buffers), against BAND_WAIT of 200 ns; at tt,
   ss_hot, ff_cold and ff_hot the worst was 32.4 ns. On the AC-coupled converters the steps take
   121.8 ns (7 to 8), 391.1 ns (8 to 7), 298.7 ns (0 to 15) and 28.0 ns (15 to 0) there (branch
   bandwait runs, 50.1 CPU minutes). Cause:
   the tail DAC passes the bias line vbn (0.883 V there) to a bit's tail gates through one minimum NMOS
   with its gate at the supply, which runs out of overdrive near vbn and finishes the charge in
   subthreshold; the gate line of bit 3 is still 7.5 mV short of vbn 990 ns after the step, and the tail
   current and the ring's output common mode follow it (reference page "Corner crossings", section
   "Band settling"). The pass devices sit in the drawn ring, and the bias cannot lower vbn without
   lowering the tail current, so BAND_WAIT is now 40 cycles (800 ns). Lock from reset grows by 3.6 µs
   (180 cycles, six band writes): 23.135 µs at tt, N = 16, in the logic bench (19.535 µs before). The
   co-simulation's plant now lags a band step with the band bench's time constant at its corner, and
   two logic cases run the typical set with the slow-cold one (139 ns): the lag moves no count by more
   than 0.009 of an edge with BAND_WAIT 40, and by up to 0.44 with BAND_WAIT 10.

VCO bench
   The stand-in buffer copy of the first bench left its outputs floating (singular operating point), an
   echoed operating-point vector was replaced by the ac plot, a run whose period hint came from a faster
   run counted one edge too few, and ngspice's gmin-stepping notes landed inside an echoed result line.
   The bench now requires the real buffer and bias blocks, stores values before the ac run, gives each
   run its own period hint, and reads its results from a file by whole lines.

Vco bench CPU
   The bench took 501 s of CPU at tt on 1185032 (the clean-clone run on ed5a466: 505, 433 and 510 s
   at tt, ss_hot and ff_cold, about 24 minutes), 326 s of it in the tuning deck's 50 transients and
   103 s in the control sweep's 16. Each point started the ring from its held initial condition and
   counted 9 cycles after 5 of start-up, and the ring was still settling. The gates of the band's tail
   units, fed from the bias through the band decode's small switches, are moved by the start and
   return with a time constant of about 14 ns (ss_hot, band 9, about ten cycles), and the frequency
   follows them. The converters' coupling settles within 5 ns, so it does not set the start-up. At tt
   the table so read 0.05 to 0.13% low in bands 8 to 15 against one read after 40 cycles of start-up.
   A point whose control steps inside a running transient settles within two cycles.

   The points of a band now run as one chain: one transient, the controls stepped by pwl sources. The
   first point's stretch (6 cycles of start-up and 5 counted) sets the time step, the later points
   skip 2 cycles after their step and count 3, and the chain ends back at the first point's levels,
   where that point is read. The tuning table, the supply windows and the proportional pair run so.
   The control sweep, which gives the load regions alone, runs in three chains with 5 cycles of
   start-up and reads each chain's first point at its start. A chain that catches too few crossings at
   a point is run again at the periods it measured; none was in the runs below. The cold-corner deck
   is unchanged but for its period hints, which come from the table.

   Vco bench, extracted ring, schematic other blocks; before: tt on 1185032 (this branch, the same
   figures as ed5a466), ss_hot and ff_cold from the clean-clone run on ed5a466; after: branch modelv
   on eb9a755; settled: the tuning deck alone, chained, after 40 cycles of start-up (by hand on this
   branch, tt and ss_hot).
   CPU is the bench's own record on this machine under a load of 8 to 10, where the unchanged cold
   deck took 22.7 s against 22.5 and 24.2 s before:

   ================ ========= ======== ========== ============= ============ ============== ==============
   figure           tt before tt after tt settled ss_hot before ss_hot after ss_hot settled ff_cold before
   ================ ========= ======== ========== ============= ============ ============== ==============
   CPU (s)          501       288                 433           229                         510
   f_low_mhz        412.98    413.11   413.08     330.38        330.44       329.86         534.33
   f_high_mhz       1388.78   1390.81  1390.55    1031.42       1033.49      1032.46        1864.71
   overlap_pct      42.90     43.14    42.77      35.25         35.70        35.54          46.18
   linear_margin_mv 173.59    173.70   173.69     300.06        300.12       300.10         134.60
   kvi_mhz_per_v    -301.19   -299.97  -299.97    -192.18       -193.97      -192.76        -444.32
   kvp_mhz_per_v    -300.69   -300.01             -191.99       -194.33                     -445.16
   drift_margin_mhz -32.37    -31.85              -78.72        -79.28                      -70.88
   ================ ========= ======== ========== ============= ============ ============== ==============

   At ff_cold the run on eb9a755 took 253 s and read f_low 534.50, f_high 1866.26, overlap 46.25,
   linear margin 134.78 mV, Kvi −443.28, Kvp −442.83 and drift margin −71.28 MHz. Stage gain (2.529,
   2.015, 2.883), regions (3), band_800 (5, 10, 2) and the ring power within 0.24% are as before;
   pushing moved by 0.15% or less, and the slow-cold case read f_low_cold 98.60 (98.64) MHz and
   linear_margin_cold −873.68 (−873.49) mV. The three corners took 770 s (12.8 minutes) against
   1448 s. At tt every point of the table is within 0.042% of the settled table (0.131% before), and
   Kvi matches it. At ss_hot the settled table reads 0.15% below both runs in bands 0 to 7 as well,
   so something slower than 40 cycles still moves there, and the chain's later points, read 11 to 29
   cycles after the start, still rise with the tail gates. Kvi, the difference of the band's end
   points, reads 0.63% steeper than the settled table's (it read 0.30% shallower before), and Kvp
   1.2% steeper than before. Each 5 more cycles of start-up would cost about a sixth of the tuning
   deck. The rows' figures moved by at most 0.2% in frequency and 0.45 points of overlap, far inside their
   limits; no limit was eased.

Tail bias diode flicker
   The model bench's jitter estimate at tt was 14.95 ps against 10 ps. The ring was −86.5 dBc/Hz at
   1 MHz with a 2.8 MHz flicker corner, and 95% of its flicker came from the two-unit tail bias diode
   (0.78 µm²), whose noise the tail mirror copies into all four cells at once. A longer single diode
   moved the tail current by 37% or more, and by different amounts over the corners. The diode is now a
   stack of 6 in series by 15 in parallel of the same 1.3/0.3 unit, with 45 times the area, and the tail
   current stays within 2.3% at every corner. The estimate fell to 8.68 ps, with the ring at
   −91.3 dBc/Hz and a 130 kHz flicker corner (model bench, tt, schematic).

Tail bias settling bench operating point
   The first version of the tail bias settling bench took its 1% tolerance from an operating point at
   t = 0, where the supply ramp is at 0 V, so gm was zero and no figure was printed. The ramped sources
   now carry their DC value for the operating point.

Supply-referred ring references (attempt 1, not adopted)
   The load's gates were referred to vss, so the ring followed the supply at about 950 MHz/V. A bandgap
   bias, a window string hanging from vdd, a segment drive at a fixed drop below vdd and filter
   capacitors returned to vdd brought the pushing to 66 to 104 MHz/V, and make drift held both supply
   cases (42 and 59 MHz of margin). On the way, the segment line stopped above vss and left the tail
   switches partly on, so band 12 started with no tail current (each band bit then got a full-swing
   complement), and svt segments at a 1.31 V drive made the ring 16% slower at −40 °C. Lvt segments at
   1.31, 1.02 and 0.86 V left the −40 to 125 °C drift case at −46, −3 and −8 MHz, the fixed window top
   lowered the ff_cold linear margin from 110 to −3.1 mV, and the slow-cold collapse (−750 mV) was not
   mended. The attempt is kept out of the design, and the review of its design note is in the design
   review.

Replica swing bias (attempt 2, not adopted)
   A replica cell and an amplifier set the ring's tail so that the integral device stays linear at the
   window top at every corner. The slow-cold margin went from −750 to +49 mV and every vco row held at
   tt, ss_hot and ff_cold, but the 125 to −40 °C drift case of make drift missed by 4 MHz: the swing
   follows the PMOS threshold, so the ring at fixed controls ran 9% faster at 125 °C than at −40 °C. On
   the way, with the replica's integral gates at vhi the swing at vlo fell to 150 mV at tt, −40 °C and
   the buffers stopped (the gates moved to vint and the target 112 mV lower); a follower at a 1.4 V drop
   would have lost its overdrive to DIBL (a second follower holds it at 0.25 V); the taps multiplied
   the bias current's noise (RC filters added); the swing loop rang at 22 MHz on a band step
   (compensation moved to the amplifier's output); and a lower follower on a filtered vmid delayed
   start-up (now unfiltered).

Segment drive at 1.2 V (attempt 3, not adopted)
   Lvt segments past their zero-temperature point offset the swing's rise with temperature, and all
   four make drift cases held (25, 30, 12 and 20 MHz at tt), with the supply drift margin at 29.6, 35.6
   and 100.4 MHz and the slow-cold margin at 40.1 mV or more (vco bench at tt, ss_hot and ff_cold). The
   loop missed the jitter estimate, 82.5 ps at tt against 10 ps (ring 53.3 ps, vprop 63.0 ps; model
   bench, schematic), and the integral pump's start-up took 2.07 µs against 2 µs, because the bandgap
   comes up about 0.5 µs after the ramp. Attempt 1's drops carry the bias current's relative noise
   times 1.2 to 1.3 V: vmid into the vref follower, and the segment drive onto every segment gate. A
   1.3 MΩ and 2 pF filter at the vref follower's input cut vprop's part to 10.2 ps in a run outside CI;
   the ring's part needs the segment drive buffered from a filtered reference and a quieter bandgap.
   After three recorded attempts drift_supply and slow_cold_linear stay in the pending list with the
   best figures, those of attempt 3.

Drawn ring oscillator
---------------------

Kit PCells not usable from the layout script
   The kit's KLayout device generators import gdsfactory and kfactory, which the kit tools' Python does
   not have, so they cannot run from a plain klayout.db script. The script draws every device from the
   kit's rules, with the layer numbers read from the kit's layer properties by name.

Rows drawn mirrored
   db.DTrans(0, 5) was read as a rotation and a mirror, not as an offset, and rows came out mirrored.
   Every offset is now written DTrans(rotation, mirror, x, y).

Property error from a device comment
   netgen read the text after ";" on the input pair as parameters, and the comment held "l=0.18", so
   LVS reported property errors. The comment no longer holds a parameter.

Contacts of the tail and pair rows too close
   The tail and pair rows shared one contact line for the tail node, and their contacts came closer
   than the licon and li spacing rules allow. The pair sits 0.5 µm higher on its own contact line, and
   met1 joins the two.

Abutted guard rings too close, band well over a tap
   The side contacts of the rings of two abutted stages were 0.18 µm apart, under ct.2's 0.19 µm, and the
   band decode's nwell reached over the first stage's p-tap ring. The side contacts sit off centre, and
   the band's nwell and tap strips were pulled back by 1 µm.

Bias stack open
   With 15 units a row, the join of each level started one strip past the end of its source bus, and
   the ibias line sat one offset too high, so LVS found open stack nodes. Both were moved.

Heavy and unequal ring loads
   The first extraction put about 40 fF of wiring on each ring node, against the 4 fF estimate, and
   3.5 to 5 fF more on the wrap-around nodes p3 and n3. The pair's drains now sit on a bus across the
   middle of the diffusion instead of met1 straps (gate-to-tail coupling 14.4 to 5.7 fF), and the
   stages are placed in the folded order 0, 1, 3, 2 with p and n tracks of equal length: 31.9 to 33.0 fF
   a node (capacitance-only extraction by Magic, run by hand).

Bias ring joined to vss only through the substrate
   signoff's lvs refused a tail device of a stage because its vss reached the rest of the net only
   through the substrate: the bias stack's guard ring, which carries the vss label, stopped 0.23 µm
   short of the band decode's vss rail. A met1 strap now joins them.

Cover row counted as schematic
   With the buffer bank and the bias block listed as cells of the drawn ring's configuration, signoff
   judged drawn_cover on the schematic, because those two blocks have no layout. They are the ring's
   load and source, not part of the drawn block, so the ring bench now includes their schematics
   itself and the configuration lists the vco and the kit's inv_4 alone; the row is judged on the
   extracted ring.

LVS against the estimated wire loads
   signoff's lvs refused the schematic because its cw\_ capacitors are ideal elements that no layout
   draws. They estimate the wiring that the layout now draws, so the drawn block is compared with
   circuits/vco.spice without them (written by make layout). The loop's benches still simulate the
   schematic with them until the extracted ring replaces it there.

Bias
----

Start-up latched at four times the current
   The first start-up sensed the amplifier's diode side, which carries no current in the high-current
   state, so the kick stayed on and the reference latched at 162 µA instead of 40 µA at tt. The kick is
   now cleared by a device whose gate is the reference resistor's top, which is high only while current
   flows. A 1 µA trickle keeps the amplifier biased at zero current.

Amplifier offset at ss_cold
   With a 4 µm lvt pair the amplifier tail had 0.17 V at ss_cold and the current was 1.2% low. The pair
   is now 8 µm; the error is 7 mV at ss_cold.

CML-to-CMOS buffers
-------------------

Systematic skew from the ninth buffer
   With the ninth buffer on (p0, n0) and one dummy on the other stages, the phases showed 1.4 to 4 ps of
   systematic error, from the ripple of the shared tail gate line and from p and n nodes carrying
   different pair sides. A 1.8 pF MIM holds the tail gate line, and a reversed dummy on (n_k, p_k) gives
   every node the same load. The skew is now 0.36 ps or less at tt, ss_hot, ff_cold and ff_hot.

Delay mismatch over the 1.4 ps budget (unmet)
   The first sizes gave 6.6 ps σ. The stage output slews no faster than the ring input, so every later
   threshold converts into time almost one for one. Sizing and a 160 µA tail give 1.86 ps at tt with a
   pulse input and 2.85 ps with a sine. Reaching 1.4 ps would cost about 0.75 mW a buffer. Two fixes were
   tried and dropped: a feedback resistor around the first inverter stopped the output, and source
   degeneration of the mirror cost the headroom.

Bank power and input load over budget (unmet)
   The seven dummies cost about 0.7 mW, so the bank draws 4.73 mW against 4.05 mW, and each ring node
   carries four pair gates (27 to 29 fF) against a 10 fF aim.

Phase spacing under the kit's mismatch (first-cut buffers, replaced)
   The phases bench (drawn ring, bank, bias and loads tuned to 800 MHz, 20 fixed-seed samples of the
   kit's mismatch on every device a corner) misses row phase_spacing at every corner: the largest
   spacing error is 48.74, 52.98 and 50.32 ps at tt, ss_hot and ff_cold against 10 ps, and no sample
   is under it (11.77 to 52.98 ps). The worst is the same sample at each corner, sample 17, where
   clk0 to clk1 is 107 ps at tt. The spacings of the ring nodes themselves stay within 6.14 ps; the
   delays from a ring node's crossing to its output spread by 20 to 57 ps over the eight buffers of a
   sample, about 12 ps σ a buffer, and the duty cycles run from 45.1 to 59.5%. The rising and falling
   delays of a buffer move apart, the mark of an offset at a threshold. The 1.86 ps σ above is not
   borne out by these samples. The bank draws 4.98, 4.06 and 6.39 mW (mean of the samples).

   Cause, from a sensitivity run by hand (tt, one buffer with its loads, sine inputs of 0.23 V peak to
   peak a side at 1.67 V, a 10 mV gate offset on one device at a time, scaled by the kit's threshold
   mismatch of that device): the mirror output device xm4 gives 8.2 ps σ of rising and 11.0 ps of
   falling delay, the mirror diode xm3 3.9 and 4.3 ps, each pair device 3.6 to 4.7 ps, xn1 1.5 and
   4.8 ps, the rest under 1 ps; 11.1 and 14.0 ps in all. The pair gives about 1.2 ps for each mV of
   its own offset, against 0.87 ps from the ring's differential slope of 1.15 mV/ps alone.

   Attempts, by the same sensitivity run, none adopted:

   1. The mirror at four times its area with the same W/L (8/0.3 and 16/0.6), or longer alone (4/0.25,
      6/0.25): the output stops toggling; at 4/0.25 d1 falls from 0.78 to 0.52 V and the pair sits
      deep in triode (16/0.6 also in the phases bench, 6 samples at tt).
   2. xn1 at 2/0.3: 12.4 and 13.6 ps.
   3. The pair at 12/0.25: 10.7 and 13.0 ps, for four times its gate load on the ring.
   4. The mirror at 12/0.15: 9.3 and 10.6 ps.

   With the ring nodes' own error at up to 6.14 ps, each buffer would need about 1.5 to 2 ps σ. The
   pair alone is 5.8 ps at its present size, so it would need some 15 times its area, roughly 15 times
   the gate load on a ring node, which the ring cannot drive at 800 MHz. A mend needs a first stage
   whose offset is the pair's alone (resistor loads of kit poly, the mirror moved behind a gain
   stage) together with a larger pair and a ring that drives it, or a larger ring swing; not built.

AC-coupled converters
---------------------

The first-cut buffers were replaced by AC-coupled converters: each ring node drives a kit MIM capacitor
into a CMOS inverter held at its own trip point by a res_high_po feedback resistor, then three
inverters to the load. The entries below are in the order met.

Static current of the self-biased inverter
   A trial of the topology on the landed ring (inverters of 8/24 µm at 0.15 µm held at their trip
   point) drew 14.92 mW at ff_cold, 1.6 times its tt figure and 95% static, because the crowbar current
   of an inverter at its trip point follows process and temperature. The inverter's NMOS now returns
   through a foot device mirrored from the bank's bias diode (133 µA at tt) that is below the
   inverter's own current at every corner, and a 200 fF MIM on the foot node carries each edge's
   charge, so the foot sets only the mean current. The bank draws 3.41, 3.07 and 4.43 mW at tt, ss_hot
   and ff_cold (phases bench, runs without mismatch), 1.30 times the tt figure at ff_cold, where the
   bias block's own current is 1.25 times its tt value (24.8 against 19.9 µA).

Common-source first stage on a current source (not adopted)
   An nfet_01v8_lvt common-source stage (4/1 µm) with a pfet_01v8_lvt current source from the bias as
   the first stage gave 2.9 to 4.6 ps σ a converter (block runs with sine inputs at tt, three seeds of
   eight converters) at 2.9 to 4.4 mW. Its output rises at the source's current alone, so the next
   inverter's offset moved the edge by 0.3 to 0.5 ps/mV, and its trip point sits at the NMOS's gate
   voltage (0.64 V), far below the middle of its swing, so the outputs ran at 15 to 45% duty. The kit's
   pfet_01v8 is too weak (under 10 µA/µm at 1.5 V) to serve as the gain device instead.

Second inverter's offset
   With the first cut's inverter sizes behind the input stage (0.5/1 µm at 0.15 µm) the second inverter
   set the residue: a 5 mV offset on one device at a time (tt, one converter on a sine input) moved the
   edge by 0.32 ps/mV from its PMOS and 0.07 ps/mV from its NMOS, against about 14 and 34 mV σ of
   threshold for those sizes, while the input stage's own devices gave 0.15 to 0.21 ps/mV. The second
   inverter is now 3/10 µm. The prescaler's chain then doubled the load on clk0's input stage, so it
   branches from that stage with a small first inverter (0.6/1.5 µm), and each of the other seven input
   stages carries a dummy of it. The block bench's delay mismatch went from 2.67 to 1.85 ps σ a
   converter.

Coupling settling and the record's time step
   With a 190 kΩ feedback resistor the outputs of the phases bench at tt were still off by up to 92 ps
   at 21 ns and settled with a time constant of about 5.5 ns from the start's kick of the ring nodes.
   48 kΩ settles them within 15 ns, with the coupling corner near 200 MHz. At 50 time points a cycle
   the outputs' spacings wandered by up to 0.9 ps from one four-cycle window to the next, because the
   fixed 25 ps steps slide along the 1234 ps cycle and repeat about every 10 ns; the ring's own
   crossings stayed within 0.05 ps. At 100 points a cycle they stay within 0.15 ps. A source with a
   corner every 12.5 ps in the windows alone cost more than the finer step everywhere, because the
   simulator restarts its step at each corner. The bench now runs 12 cycles to settle and up to three
   windows at 100 points a cycle, 36.7 and 45.7 s a run at tt and ff_cold with two windows and 41.9 s at
   ss_hot with three, about 45 CPU minutes for the three corners against the first cut's 18 to 21. At
   ss_hot sample 16 still moved by 0.8 ps between its first two windows, so a third window was added;
   it still moves by 0.5 to 0.8 ps in the third, in a slow swing of about 10 ns, not a decay.

Jitter estimate over the stretch row with the lighter load
   The converters load a ring node a little less than the first cut (27.9 against 32.5 fF in the block
   bench), so the ring reaches 800 MHz one band lower (band 5 at tt, N = 16), on less tail current.
   The model bench at tt on commit 9dcc0b1 puts the ring's share of the jitter estimate at 8.11 ps
   (7.43 ps before) and the estimate at 8.50 ps, over the 8 ps stretch row and within the 10 ps row;
   bandwidth 1.84 to 2.08 MHz, peaking 0.74 dB and lock 27.3 µs stay within their rows. Not mended.

Phase spacing under mismatch with the AC-coupled converters (unmet, attempt 1)
   The phases bench on commit 477887a (20 samples a corner, extracted ring, schematic converters)
   misses row phase_spacing at 12.72 ps at tt and 15.80 ps at ff_cold (sample 4, clk1 to clk2, at both;
   1 and 3 samples outside 10 ps), and 12.37 ps over 19 samples at ss_hot,
   where sample 16 gives no figure because its outputs still move by 0.5 to 0.8 ps between windows
   (its spacing errors stay within 5.3 ps). The outputs follow the ring nodes' single-ended
   crossings, whose own spacings stay within 2.64 and 3.26 ps (the differential crossings within 6.79
   and 6.21 ps), so the converters set the error: their delays from the single-ended crossing spread by
   2.74 and 3.25 ps σ within a sample (rms over the samples), against 1.89 and 2.03 ps σ in the block
   bench.
   The ring's nodes swing 0.206 V peak to peak in band 5 with the new load and cross at 0.46 mV/ps,
   against 0.235 V and 0.59 mV/ps of the block bench's sine, which accounts for most of the difference.
   Meeting the row needs about 1.5 ps σ a converter on the ring, which at the coefficients above asks
   for about three times the gate area of the input stage and the second inverter. The input stage
   already loads a ring node nearly as much as the first cut did (27.9 against 32.5 fF, block bench), so
   the larger area needs a ring that drives it, or a ring with a larger swing.

Ring's own spacing by device group (recorded, ring not redrawn)
   The ring's own phases spread by up to 6.1 to 6.8 ps at their differential crossings. make
   ring-groups (benches/ring_groups.py, outside CI) runs the phases bench's deck at tt with the kit's
   mismatch on one device group of the extracted ring at a time, every other device taken out of the
   draw by mult=1e12 (the kit scales each threshold draw by 1/sqrt(w l mult) and uses mult for nothing
   else), converters and bias without mismatch. Three seeds a group, 24 spacings each. The first run
   (branch conv, commit 4c605b7) wrote mult=1e12 after the devices' comments, where ngspice does not
   read it, so the converters and the bias block kept their mismatch; the script now writes it before
   the comment (tests/test_ring_groups.py), and its rerun on the merged design (make ring-groups
   SEEDS=3, extracted ring) gave the same figures to the last digit, since those devices move every
   ring node alike:

   .. list-table::
      :header-rows: 1

      * - group
        - differential σ (ps)
        - largest (ps)
        - single-ended σ (ps)
        - largest (ps)
      * - every ring device
        - 3.08
        - 6.89
        - 1.24
        - 2.47
      * - pair
        - 2.62
        - 5.22
        - 0.55
        - 1.56
      * - tail units
        - 0.45
        - 0.98
        - 0.37
        - 0.62
      * - load units (controls and diodes)
        - 0.98
        - 1.92
        - 0.99
        - 1.88
      * - band segments
        - 0.58
        - 1.56
        - 0.67
        - 1.15

   The pair sets the differential crossings: a pair offset moves p against n of its stage. The
   converters now follow the single-ended crossings, where the pair's share is small and the load units
   (0.7/0.15 µm controls) set most of the 1.24 ps σ. A redraw that halves the ring's share at the
   outputs needs about four times the area of the control and band load devices, which moves the
   tuning windows and needs the vco rows again; halving the differential spread needs about four times
   the pair's area, with its gate load on the previous stage.

Converter delay spread by device group (recorded)
   The block bench (make tb-cml2cmos, sine drive, seeds 11 to 13, 24 delays) was run at tt with the
   kit's mismatch on one device group at a time, every other kit device, the loads' and the bias
   block's too, taken out of the draw by mult=1e12 (benches/cml2cmos_groups.py, outside CI), branch
   conv2 on commit a43560d, schematic:

   .. list-table::
      :header-rows: 1

      * - group
        - delay σ a converter (ps)
      * - every device (block bench as it stands)
        - 1.89
      * - second inverter (xn2, xp2)
        - 1.33
      * - input inverter's nmos (xn1)
        - 1.12
      * - later stages (xn3, xp3, xn4, xp4)
        - 0.70
      * - everything else (loads, bias block, prescaler chain, dummies, bank diode)
        - 0.60
      * - input inverter's pmos (xp1)
        - 0.54
      * - foot device and its capacitor
        - 0.27

   The coupling capacitor and the feedback resistor were not run (stopped for time); they carry no
   direct current and set no trip point. The groups add up in squares to 2.06 ps against 1.89 ps
   for all at once, within the sampling error of 24 delays. Without mismatch at tt the input stage
   takes 89.7 ps, the second inverter 111.4 ps, the third 33.8 ps and the output stage 43.3 ps from the
   node's crossing (a one-off deck on the block bench's drive, 30 to 40 ns). g swings 0.18 V and a1
   0.99 V peak to peak (0.49 to 1.48 V): the input stage is a linear amplifier with a gain of about
   5.5 and a1 a sine-like wave that crosses at about 2.5 mV/ps. The feedback resistor holds a1's mean at
   the input inverter's own trip point, so an offset of xn1 or xp1 (which moves that trip point) and an
   offset of xn2 or xp2 (which moves the level at which a2 switches) both shift a2's edge by the offset
   over a1's slope, about 0.4 ps/mV. The spread is set by a1's slow slope at the second inverter, not
   by the input capacitor, the foot or the input node.

   On the ring the input is slower: the loaded ring's nodes swing 0.21 V and cross at 0.46 to 0.48
   mV/ps (phases bench on main, attempt 1, tt samples 1 and 2, single-ended rising crossings), against
   0.235 V and 0.59 mV/ps for the block bench's sine. g and a1 swing less by that ratio, which scales
   1.89 ps to about 2.4 ps of the 2.74 ps measured on the ring at tt; the rest was not separated (the
   block figure from 24 delays is uncertain by about 15%).

   The bank's power ratio binds before its budget: the bias block's current is 1.25 times its tt value
   at ff_cold, so the foot's current costs 1.31 times at ff_cold, and the second inverter, which sees
   a1's slow wave, draws crowbar current that grows faster still. On the same one-off deck (attempt 1:
   3.49 and 4.57 mW at tt and ff_cold, 1.31): foot w = 25 µm 4.41 and 6.12 mW (1.39); the second
   inverter 1.5 times wider with the input stage folded 4.11 and 5.83 mW with foot w = 15 µm (1.42),
   3.73 and 5.26 mW with the foot as it was (1.41); the input stage folded alone 3.47 and 4.55 mW (1.31).
   Longer channels are slower here: l = 0.3 µm in the input inverter takes 247 ps in that stage,
   l = 0.25 µm in the second inverter 248 ps in that one. The unused two thirds of the power budget
   at tt cannot be spent on static current while the ff_cold figure stays within 1.3 times tt's.

Phase spacing under mismatch, attempt 2 of the AC-coupled converters (unmet, not adopted)
   Against the cause above, attempt 2 steepened a1: the input inverter folded (xp1 as four fingers
   and xn1 as two, on shared drains, which halves a1's junction area) and the foot widened to 15 µm
   (10 times the bank diode, about 200 µA); everything else as attempt 1. Block bench at tt: 1.66 ps σ
   a converter (1.89 before), 30.0 fF a ring node (27.9 before, first cut 32.5), 3.88 mW, duty 47.0%.
   Phases bench on branch conv2, commit 2546f74, extracted ring, schematic converters
   (`signoff sim signoff/nutclk.toml phases --corner CORNER -j 2`):

   .. list-table::
      :header-rows: 1

      * - figure
        - tt
        - ss_hot
        - ff_cold
      * - largest spacing error (ps), attempt 2
        - 10.72 (sample 4, clk1 to clk2)
        - 9.36 over 12 samples (sample 4, clk1 to clk2)
        - 13.62 over 19 samples (sample 4, clk1 to clk2)
      * - the same, attempt 1
        - 12.72
        - 12.37 over 19 samples
        - 15.80
      * - samples outside 10 ps; samples with no figure
        - 1; 0
        - 0; 8
        - 2; 1
      * - converter delay σ within a sample, rms over the samples (ps), attempt 2 (attempt 1)
        - 2.37 (2.74)
        - 2.35
        - 2.69 (3.25)
      * - without mismatch: spacing error (ps), bank power (mW), duty (%)
        - 0.35, 3.80, 43.3
        - 0.28, 3.39, 43.2
        - 0.35, 5.09, 42.3
      * - duty over the samples (%)
        - 42.2 to 44.5
        - 42.0 to 44.5
        - 40.8 to 43.8
      * - ngspice CPU of the corner's 21 runs (s)
        - 795
        - 759
        - 899

   A sample's largest error is lower than attempt 1's in 19 of 20 samples at tt, 18 of 19 at ff_cold
   and 11 of the 12 at ss_hot that give a figure on both (attempt 1: phases bench on commit a43560d,
   the same circuit as 477887a). It is not adopted: the bank draws 5.09 mW at ff_cold,
   1.34 times its tt figure against the plan's 1.3 (the foot's extra current follows the bias block,
   1.25 times at ff_cold, and the second inverter's crowbar more), and at ss_hot 8 of the 20 samples
   give no figure. Five (samples 1, 2, 12, 13 and 19) move by 0.56 to 0.89 ps between successive
   windows with no decay over three windows (errors within 2.7 to 8.1 ps), and three (9, 16 and 20)
   settle in band 10 at 816.1 to 816.5 MHz, just over the bench's 2% from 800 MHz. At ff_cold sample 15
   moves by 0.53 and 0.55 ps between windows (errors within 8.9 ps). The circuit stays at attempt 1.
   Meeting 10 ps at every corner takes about twice a1's slope at the same power ratio, which resizing
   does not give; the next attempt is a topology in which the second inverter's threshold does not
   meet a slow wave (for example a second coupled stage held at its own trip point).

Phase spacing under mismatch, attempt 3 of the AC-coupled converters (unmet, not adopted)
   Attempt 3 changes the topology: a1 drives a second kit MIM capacitor into a second inverter held
   at its own trip point by its own res_high_po feedback resistor, its foot mirrored from the bank's
   bias diode with a MIM on the foot node, as in the input stage. The second inverter's offset then
   moves a2's duty more than its crossing, and the input stage's offset moves only a1's mean, which
   the capacitor takes away. The prescaler's chain and the seven dummies hang on a2 instead of a1.
   Branch conv3, commit 2b14f95, schematic converters.

   Block bench at tt (make tb-cml2cmos circuit, seeds 11 to 13), delay σ over the eight phase
   converters alone and, in brackets, over the nine delays as the bench prints it:

   .. list-table::
      :header-rows: 1

      * - circuit
        - σ (ps)
        - bank (mW)
        - input load (fF)
      * - attempt 1 (as adopted)
        - 1.92 (1.89)
        - 3.49
        - 27.9
      * - second stage 3/10 µm, 200 fF, 48 kΩ, foot 100 µA, divider on a1
        - 1.64 (2.80)
        - 3.53
        - 30.0
      * - second stage 6/20 µm, 290 fF, 48 kΩ, foot 200 µA, divider on a2
        - 1.28 (2.03); ff_cold 1.25 (1.91)
        - 4.15; ff_cold 5.60 (1.35)
        - 28.2

   The nine-delay figure carries the prescaler chain, whose shift follows the bias block's mismatch
   (it does not enter the phase spacings). By device group on the first sizes (cml2cmos_groups.py,
   phase converters alone): second inverter 1.01, later inverters 0.80, input nmos 0.58, input pmos
   0.27, bias and loads 0.19, second resistor 0.18, second foot 0.02, second capacitor 0.01 ps.

   With 290 fF and 48 kΩ no sample of the phases bench at tt settled: the converters of p0 and n0,
   which the start's initial condition kicks, still moved by 1 to 2 ps a window at 30 ns (time
   constant about 6 ns). The stage now has 150 fF and 24 kΩ (l = 25 µm), and every sample settles.
   Phases bench (`signoff sim signoff/nutclk.toml phases --corner CORNER`, 20 samples, extracted ring):

   .. list-table::
      :header-rows: 1

      * - figure
        - tt
        - ss_hot
        - ff_cold
      * - largest spacing error (ps), attempt 3
        - 8.86 (sample 18), 20 settled
        - no figure: the nominal run and all 20 samples fail to settle
        - 10.93 (sample 18), 20 settled, 1 outside 10 ps
      * - the same, attempt 1
        - 12.72
        - 12.37 over 19 samples
        - 15.80
      * - converter delay σ within a sample, rms over the samples (ps)
        - 1.69
        - not measured
        - 1.97
      * - without mismatch: spacing error (ps), bank power (mW), duty (%)
        - 0.43, 4.15, 49.5
        - not measured
        - 0.61, 5.77, 48.6
      * - window start (ns)
        - 26.0 (third window)
        - none (p0 and n0 converters still move by up to 2.2 ps between the second and third windows)
        - 21.1 (second window)

   Not adopted: at ss_hot no run settles within the bench's three windows, and the bank draws
   5.77 mW at ff_cold, 1.39 times its tt figure against the plan's 1.3.
   The two feet follow the bias block (1.25 times at ff_cold); the unstarved later inverters, the
   prescaler chain and the dummies, which now switch on a2's faster edges, grow more. At tt the first
   two windows still disagree and the record is read from the third, so a shorter settle is not
   possible with this coupling. Not run: the block bench on the final coupling (150 fF, 24 kΩ), the
   vco rows with its load. The circuit stays at attempt 1. A mend for the power ratio would foot
   the later inverters too, or lower the second foot, with the cost in a2's slope.

Phases bench CPU
   The clean-clone run on ed5a466 took 1365, 976 and 1251 s of CPU at tt, ss_hot and ff_cold (21 runs
   each, about 60 minutes against the 25 planned). Cause: every mismatch sample repeated the band walk
   and slope search that the run without mismatch had done (a fifth of a run), and every record
   started from the search's kick, stage 0 held apart and the others latched, so each converter's
   coupling capacitor started about one ring swing off its charge and the record waited 12 cycles,
   then read up to three windows of four cycles (three quarters of a run, at 100 time points a cycle).

   Fix (branch phasecpu, commit edf28b4): a sample no longer searches. It runs in the band and at the
   integral voltage that put the run without mismatch at 800.00, 801.12 and 800.21 MHz (tt band 5 at
   0.4225 V, ss_hot band 10 at 0.4557 V, ff_cold band 2 at 0.5105 V), and starts by .ic from that run's
   state at a rising clk0 edge: the eight ring nodes and the eight coupling nodes. Mismatch moves a
   sample's ring by up to 2% at the preset (785 to 806 MHz at tt), so the record stops after 2.2 cycles
   and moves vint once by the ring's frequency error over its first cycle divided by the band's slope,
   then goes on; the samples end at 799.3 to 800.7 MHz. The run without mismatch still searches, in a
   deck of its own, and records at the band and voltage it found from the same state. From the state a
   record waits 6 cycles, holds two windows and is run again with three where they disagree (1 run of
   63). The record takes 100.5 time points a cycle: at 800 MHz successive cycles then take their points
   half a step apart, and a window of four cycles averages the step's error, which at 100 points a
   cycle locks to the cycle (tt sample 4: 12.44 ps at 100.5, 12.73 at 100 and 12.48 at 200 points a
   cycle). The acceptance rule is unchanged: two successive windows within 0.5 ps. Against records at
   200 points a cycle (tt and ff_cold sample 4, ss_hot sample 10, by hand) every pair lies within 0.22,
   0.10 and 0.22 ps, the largest 12.43, 11.63 and 15.77 ps against 12.48, 11.70 and 15.69. At 50.5
   points a cycle the ff_cold sample read 18.65 ps, so the step stays.

   Phases bench, branch phasecpu, commit edf28b4, extracted ring, schematic converters
   (`signoff sim signoff/nutclk.toml phases --corner CORNER -j 2`, this machine under the other
   helpers' load); before, the clean-clone run on ed5a466:

   .. list-table::
      :header-rows: 1

      * - figure
        - tt before, after
        - ss_hot before, after
        - ff_cold before, after
      * - largest spacing error over the samples (ps)
        - 12.72, 12.43 (sample 4)
        - 12.37 over 19, 11.63 over 20 (sample 10)
        - 15.80, 15.77 (sample 4)
      * - spacing error without mismatch (ps)
        - 0.33, 0.27
        - 0.29, 0.23
        - 0.32, 0.29
      * - bank power without mismatch (mW)
        - 3.411, 3.411
        - 3.071, 3.071
        - 4.431, 4.431
      * - duty without mismatch (%)
        - 41.28 to 41.30, 41.29 to 41.30
        - 40.05 to 40.07, 40.17 to 40.19
        - 40.18 to 40.21, 40.18 to 40.20
      * - duty over the samples (%)
        - 39.86 to 42.75, 39.38 to 42.87
        - 38.42 to 41.81, 37.86 to 42.25
        - 38.31 to 41.98, 38.38 to 42.00
      * - samples' frequency before scaling (MHz)
        - 805.8 to 808.1, 799.3 to 800.2
        - 811.1 to 815.0, 799.9 to 800.7
        - 801.1 to 802.6, 798.3 to 800.3
      * - samples read from the third window
        - 0, 0
        - 0 (sample 16 unsettled), 1 (sample 9)
        - 0, 0
      * - CPU of the corner's 21 runs (s)
        - 1365, 596
        - 976, 617
        - 1251, 678

   The three corners take 31.5 CPU minutes against 59.9, still over the 25 planned; side by side on this
   machine, the ed5a466 deck of tt sample 4 took 55.3 s and this branch's 29.6 s (user and system CPU,
   ngspice alone). The samples' errors move by -0.74 to +0.11 ps, most of it the frequency: at 800 MHz
   in place of the search's 806 to 815 MHz, the part of a spacing that does not scale with the period
   (the converters' delays) is scaled by up to 1.9% less; the time points move it by about 0.3 ps.
   Samples 8 and 14 at tt and ss_hot rise by 0.39 to 1.82 ps, and sample 8's duty falls by up to 0.9
   points: the search had put them in the next band (tt band 6 at 0.55 V), the preset keeps them in the
   nominal band (tt 0.37 V), where their ring runs at another operating point. ss_hot sample 16,
   unsettled within three windows on ed5a466, settles in two at 4.53 ps. Without mismatch the spacing
   errors move by up to 0.06 ps; at ss_hot the ring runs at 814.2 MHz in place of 813.5: from the kick
   it still sped up through the old record (813.1 to 813.8 MHz from 15 to 31 ns), from the state it
   holds 814.2 MHz throughout. What is left of a sample: about 4 s to read the deck and find the
   operating point, and the record's 14.5 cycles. A 5-cycle wait sent 8 of the 20 ss_hot samples to the
   third window and cost more than it saved (876 s at ss_hot, same branch).

PFD
---

Reset delay too short at ff_cold
   One dlygate4sd1_1 gave 118 ps at ff_cold, under the 150 ps minimum. clkdlybuf4s25_1 followed by
   clkbuf_1 gives 195 ps at ff_cold and 347 ps at ss_hot. The kit's dlygate4sd3_1 stopped the ss_hot run
   with a BSIM4 parameter error and is not used.

Complement outputs crossed low at the cold corners
   The up and upb crossing sat at 0.75 V at ss_cold, because the NMOS pull-down is stronger when cold.
   With the pump loads connected, the output PMOS was resized; the crossing is now 0.88 to 0.95 V.

Charge pumps
------------

Finger count gave the wrong current ratio
   A DAC device written as w=4 nf=4 carried 3.06 µA where four w=1 devices carried 4.46 µA. Each DAC bit
   is now one unit device repeated with m on the kit transistor.

Code switches leaked at 125 °C
   With l = 0.15 µm code switches the unselected bits leaked about 0.07 µA, so code 1 was 11% mismatched
   at ss_hot. The code switches are now l = 0.5 µm.

PMOS steering switches ran at their threshold
   With the gate at 0 V and out near 0.475 V the PMOS up switch ran as a source follower, and cp_int gave
   −0.128 fC a cycle at zero phase offset (−39 ps). Both pumps now steer UP and DN with NMOS switches, on
   lvt devices where 0.8 V of output must be reached.

Charge sharing with vref
   Without cascodes the DAC drains followed vref while the dummy took the current, and gave the charge
   back on each pulse: −15.9 fC at −1 ns against −24 fC. Cascodes on both DACs give −23.8 fC.

Proportional charge gain under the DC current (open)
   The path test gives 23.1 fC/ns at tt and 21.3 at ss_hot against 24.3 to 25.2 µA of DC current, because
   the switch-side nodes still swing with vref and vprop around each edge. The loop bench takes the
   measured charge gain into the trim constant.

Replica servo offset and follower
   A 100 kΩ replica resistor let the servo's 0.38 mV offset mismatch code 1 by 3.7%; 300 kΩ and a 4:1
   mirror give 0.3%. A five-transistor dummy follower sat 75 mV from out while carrying the DN current;
   a two-stage follower holds it within 0.04 mV. Switch charge after the cascodes gave −33 ps at zero
   offset; 0.17 pF on each switch node and 2 pF on the dummy bring it to 4.2 ps. The follower then peaked
   2.1 dB at 10 MHz at ff_cold, and a larger Miller capacitor cut that to 0.11 dB.

Block bench with a reversed reference
   The first path deck pushed its reference current into the mirror diode, so the first charge figures
   were switch charge alone. The block benches now take their currents from the bias block itself.

Trim code clamped at ss_hot
   The ring's integral gain at ss_hot (−220 MHz/V) made the trim law ask for code 87, the DAC clamped at
   63, and the loop missed the lock row. Both pump units are now 1.67 times larger (cp_prop diode 23
   units, cp_int diode 172 units), and the codes lie between 14 and 52 at every corner and N.

Integral pump dead after power-up
   After a supply ramp the replica servo slewed the up gate line with about 50 nA, and at ss_hot the up
   current was 0.85 of 2.71 µA 50 µs after the ramp. A diode at the up units' density now holds the up
   gate from power-up. The servo trims the diode current through a bounded pair, on an integrator
   referred to tbias, and its tail is taken from the up gate. The start-up is now 1.4 to 1.9 µs (pump
   bench).

Servo wound up during start-up
   The first preset version settled in 13 µs. The tbias line slewed 1 V on 1.4 µA and held the dn path
   off, and the servo, with a 1.8 pF integrator and 4:1 mirrors, wound against the late up gate and
   recovered slowly. The tail mirror now carries 5.6 µA, the integrator is 0.4 pF with 1:1 mirrors, and
   a 2 pF capacitor to vss keeps the up gate near its level through the ramp.

Follower offset after the resize
   With a 13 µA source of short devices and the sink at 10 units, the dummy follower's offset gave a
   −32 ps path offset at tt. The source is now 180 long units and the sink 12 units at the mirror's
   density, and the offset is 3.3 ps (PFD block bench).

Trapezoidal ringing on probe currents
   In the supply-ramp runs the currents through the probe sources flipped sign at every time step, and
   the model bench found no settling time. Both ramp decks (pump bench, model bench) now use xmu = 0.49.

Trim servo at its end at ss_cold (mended)
   At ss, 1.71 V, −40 °C the integral pump's up current was 13% under dn at code 33 (3.996 against
   4.597 µA, make crossings) and the PFD bench showed 116 ps of static offset. The trim pair's gates sit
   at tbias, 0.62 V there, so the trim tail had 10 mV across it and the servo railed with its trim line
   at 4 mV. The trim pair is now nfet_01v8_lvt: up is 7.7% under dn at code 33 (4.252 against
   4.597 µA), 9.9% at code 1 and 6.8% at code 63 (make tb-cp, ss_cold), unchanged at ff_hot, and the
   pump bench's rows still hold at tt, ss_hot and ff_cold with the supply-ramp start-up at 1.34, 1.81
   and 1.10 µs. The trim tail is still starved at ss_cold; the pair needs a gate reference above
   tbias. The proportional pump's up source runs out of headroom at code 63 near 0.8 V at 1.71 V with
   slow transistors (−28.3% at ss_cold, −16.4% at ss, 125 °C, low res and cap); the loop does not reach
   that case in lock (codes 33 to 44 at the slow corners, vprop near vref).

Trim pair without a gate reference at ss_cold (mended)
   At ss, 1.71 V, −40 °C (ss transistors, res and cap high) the loop settled 86.4 ps off against the
   50 ps row, because up stayed 7.7 to 9.9% under dn with the lvt trim pair (the attempt above). Five
   further attempts, the first three judged by an operating-point probe of the integral pump with its
   bias block at codes 1, 33 and 63 and vlo, vmid and vhi, the last two by the pump bench (schematic,
   branch slowcold):

   1. The trim pair's gate moved from tbias to tref, a diode stack of a replica of the trim pair
      (two lvt units at the pair's balanced density, 2.1 µA from 30 tbias units) over 120 kΩ of
      res_high_po, so that the tail sits about 0.25 V up whatever the transistor corner; the
      integrator is referred to tref. Codes 33 and 63 came within 0.12%, but code 1 reached +3.0% at
      ss_cold, +1.36% at tt and +1.52% at ff_cold (0.35% and 0.23% before): the servo's offset, 0.7 to
      1.8 mV between the replica and the dummy, grows with the trim line's level (0.88 to 0.93 V, about
      0.78 V before), and at code 1 the replica's 300 kΩ turns it into a few percent.
   2. 70 kΩ under the replica diode (tail 0.12 to 0.16 V up, trim line back near 0.76 V at tt): code 1
      at 0.13% at tt but 1.91% at ss_cold.
   3. With that, the replica resistor doubled to 600 kΩ: 1.06% at ss_cold, 0.07% at tt, 0.39% at
      ss_hot, 0.28% at ff_cold (code 1, the worst code). The servo's loop gain doubled with it and the
      up current rang after the supply ramp: start-up 2.28 µs at ss_hot and 2.41 µs at ss_cold (pump
      bench by hand), code step to 44 1.49 µs at ss_hot (0.96 before).
   4. With that, the servo integrator doubled to 0.8 pF, which gives the loop gain of the first
      design: start-up 1.48, 1.99 and 1.27 µs at tt, ss_hot and ff_cold (pump bench, branch slowcold
      run on fc75da6) and 1.88 µs at ss_cold (ramp deck by hand). The start-up at ss_hot was 1.994 µs
      against the 2 µs row (1.81 µs before the mend): the up current leaves the preset 6.6% high at
      1 µs after the ramp and the servo pulls it in with a time constant near 0.7 µs.
   5. The servo integrator at 0.6 pF, between attempt 3's ringing and attempt 4's slow pull-in: the
      design kept. DC figures do not depend on it; the transients move as in the table.

   .. list-table:: Integral pump transients against the servo integrator (pump bench, schematic,
      branch slowcold runs on fc75da6 and 0afabec; ss_cold: the ramp deck by hand)
      :header-rows: 1

      * - figure (µs)
        - 0.8 pF: tt, ss_hot, ff_cold
        - 0.6 pF: tt, ss_hot, ff_cold
      * - start-up after the supply ramp (row ≤ 2)
        - 1.48, 1.99, 1.27; ss_cold 1.88
        - 1.43, 1.90, 1.30; ss_cold 1.83
      * - code step 32 to 12 (row ≤ 2.4)
        - 1.52, 2.20, 0.97
        - 1.32, 1.96, 0.84
      * - code step 32 to 44 (row ≤ 2.4)
        - 0.77, 1.15, 0.74
        - 1.03, 1.09, 0.95

   Every pump row with the design kept (pump bench, schematic, branch slowcold run on 0afabec; the
   slow-cold column is the crossing deck of the ss_hot run, the ramp deck by hand and, for the
   proportional pump, the cp block bench over 0.2 to 0.8 V at ss_cold; clean-clone run on ed5a466
   in brackets):

   .. list-table::
      :header-rows: 1

      * - row
        - limit
        - tt
        - ss_hot
        - ff_cold
        - ss, 1.71 V, −40 °C
      * - pump_startup (µs)
        - ≤ 2
        - 1.43 (1.34)
        - 1.90 (1.81)
        - 1.30 (1.10)
        - 1.83
      * - pump_int_match (%)
        - ≤ 2
        - 0.14 (0.35)
        - 0.40 (0.76)
        - 0.28 (0.23)
        - 1.06 (row pump_int_match_slow_cold)
      * - pump_prop_match (%)
        - ≤ 10
        - 2.71 (2.71)
        - 2.85 (2.84)
        - 1.83 (1.83)
        - 4.69 (0.2 to 0.8 V)
      * - pump_code_step_low (µs)
        - ≤ 2.4
        - 1.32 (1.59)
        - 1.96 (2.28)
        - 0.84 (1.01)
        - not run
      * - pump_code_step_high (µs)
        - ≤ 2.4
        - 1.03 (0.64)
        - 1.09 (0.96)
        - 0.95 (0.62)
        - not run
      * - prop_int_ratio
        - 7.03 to 7.77 (row pump_ratio)
        - 7.54 (7.54)
        - 7.51 (7.51)
        - 7.54 (7.54)
        - not run
      * - prop_int_ratio with the fault patch prop_bias_width on a copy
        - 7.03 to 7.77
        - 3.67
        - 3.68
        - 3.66
        - not run

   The PFD block bench at ss_cold (both pumps at code 33 into the loop filter, schematic, branch
   slowcold on fc75da6) gives a static offset of 2.63 ps with 0.81 ns of reset overlap (116 ps before
   the lvt trim pair). The loop's settling run at the crossing has not been rerun.

Proportional up switch out of headroom at 1.71 V (mended)
   At code 63 and 0.8 V, 1.71 V with ss transistors, the up current fell to 49.8 µA at ss_cold
   (63.6 µA at 0.2 V): the lvt up switch (w = 2 µm) had 0.91 V of gate drive with its source at
   0.8 V, so its drain rose to 1.47 V and the gate-at-vss cascode and the DAC left saturation. An
   operating-point probe with an ideal vref (schematic, branch slowcold) gave, for code 63 from 0.2 to
   0.8 V: up switches at w = 4 µm, −4.7% at ss_cold and +12.9% to −5.2% at ss, 125 °C, low res and
   cap, where the dn side was 12.9% short at 0.2 V before; all four steering switches at w = 4 µm
   (kept, equal injection on both sides), −1.3 to −4.7% at ss_cold, +7.1 to −5.2% at the passive
   crossing and +3.6 to −1.7% at tt; a cascode of twice the width alone, −22% at ss_cold. The pump
   bench gives 2.71, 2.85 and 1.83% at tt, ss_hot and ff_cold over the integral window (2.71, 2.84
   and 1.83% before), and the cp block bench over 0.2 to 0.8 V −4.69% at ss_cold and −5.20% at ss,
   125 °C, low res and cap (−28.3% and −16.4% before; crossing runs of the block bench, schematic,
   branch slowcold on fc75da6).

Fault patch left behind by a circuit change
   After the trim pair moved to lvt devices, the fault patch pump_servo_reference no longer applied,
   because its context held the old device lines, and the clean-clone run of .ci/run ended SIGNOFF FAIL
   on the faults. The patch now carries the new lines; applied to a copy it makes the pump bench's
   start-up row miss at tt (2.43 µs) and ss_hot (3.56 µs).
   With the trim pair's gate on tref the integrator is referred to tref, and the patch was remade
   from the new lines (integrator referred to vss instead of tref), and again for the 0.6 pF
   integrator. Applied to a copy it makes the start-up row miss at tt: 2.98 µs (3.63 µs with the
   0.8 pF integrator; pump bench, branch slowcold runs on 0afabec and fc75da6).

Pump bench CPU with the crossing deck
   The currents of all codes in one deck on the KLU solver took 110, 58 and 180 s of CPU at tt, ss_hot
   and ff_cold, against 95, 96 and 109 s on the default solver (the same deck, run in pairs side by
   side). Every sweep point of the held pump copies starts dynamic gmin stepping, since Newton does not
   converge from the previous point even 9 mV away; a bias block alone does the same, and without its
   kick devices or its trickle device its sweep converges directly. The deck now runs on the default
   solver. One deck of three codes costs what three decks cost (65.2 against 68.4 s at ss_hot, side by
   side). The slow-cold crossing deck (integral pump alone) adds 11 to 18 s at ss_hot, and the shorter
   ramp and step-44 records save about as much. CPU figures move by up to a half with the machine's
   load, so the comparison below was run at the same time (pump bench, schematic):

   .. list-table::
      :header-rows: 1

      * - run
        - tt (s)
        - ss_hot (s)
        - ff_cold (s)
      * - main on e781cc5, this machine
        - 174
        - 144
        - 162
      * - branch slowcold on 0afabec, this machine
        - 118
        - 170
        - 136
      * - clean-clone run on ed5a466
        - 225
        - 226
        - 239

Loop filter
-----------

vref follower output resistance
   The first follower gave 790 Ω at 10 MHz at tt and 1174 Ω at ss_hot, over the 600 Ω limit. With the
   output devices in weak inversion and a wider pair it gives 279 Ω at tt and 433 Ω at ss_hot.

Force settling slower than the sequencer step
   The ladder and force switch put 7 to 12 kΩ in front of Ci, so settling to 1 mV takes 458 to 752 ns at
   tt and up to 1056 ns at ss_hot, against the plan's 0.5 µs step. A lower-resistance ladder would break
   the block's 0.2 mW, so the sequencer waits 1.5 µs (FORCE_WAIT, 75 reference cycles) after each force.

vref follower noise
   The follower's first-stage mirror (4/0.5 at 5 µA) gave 4.4 ps of the jitter estimate through vprop,
   mostly flicker. The mirror is now 4/4, and the first stage's tail is 20 µA against the mirror's white
   noise. That gives 2.0 ps, with 158 Ω at 10 MHz at tt and 360 Ω at ss_hot.

vref source current at the slow corners (mended)
   The class-A source of the vref follower was 5.5 times ib_lf, 44 to 48 µA at ss_cold and ss_hot, so
   vref fell by 0.8 to 0.9 V under the crossing bench's 50 µA source load (make crossings). The source
   is now 28 units and the output sink 14 (the same density as before, so the offset is unchanged):
   under 50 µA sourced vref moves −1.42 mV at ss_cold, −3.62 mV at ss_hot and −2.08 mV at tt, sunk
   −0.53, −1.62 and −1.20 mV; output resistance at 10 MHz 165, 307 and 137 Ω; offset −0.78, −2.13 and
   −1.49 mV (−1.49 mV at tt before); block power 244 µW at tt against 217 µW (loop filter block
   bench, schematic, branch slowcold).

Dividers
--------

Divide-by-5 failed at low frequency
   The first prescaler divided by 4 with mc high at 400 MHz at tt and ff_cold. In two flops the clocked
   PMOS sat at vdd with the input devices between it and the stage output, and the charge kept between
   them was shared onto the output while clk was high, which flipped the flop during a long high phase.
   The clocked PMOS now sits next to the stage output. Every corner divides correctly from 300 MHz to
   3 GHz.

Control logic
-------------

Lock budget over 30 µs in the first sequence
   With the bias wait in series and 1.5 µs force waits, the sequence came to about 32.5 µs. The bias wait
   guards only the integral pump's start-up, so it now runs from reset beside the calibration and holds
   back only the PFD enable. The sequence is 26.7 µs.

Disable waited for the force
   A CTRL write with enable = 0 left the sequencer busy for the 1.5 µs force wait before it went idle,
   and the write cases failed. The sequencer now goes idle when it copies the configuration.

Bench dropped divider edges
   A divider edge within a picosecond of a reference edge was lost when the edge times were rounded, so a
   locked window counted 63 and lock fell at tt, N = 16. The harness now tracks the last phase boundary
   it delivered.

Loop model and model bench
--------------------------

Model bench over its CPU budget
   The first tt run took 973 s of CPU. The band table at the vco bench's 5 and 13 cycles a point, 20 gain
   points and a separate preset search made up most of it. The table now takes 3 and 9 cycles a point,
   only N = 16 has measured gains, and the band search runs on the table, which brought the block
   measurements to 522 to 639 s.

Model bench CPU, second cut
   The clean-clone run on ed5a466 took 1509, 1198 and 1143 s of CPU at tt, ss_hot and ff_cold, and
   the bench's fault reruns it at all three. Eight charge runs of about a minute gave the lock runs'
   static offsets. The charge run holds no ring, divider or band, so its offset depends on the code
   and vint alone. It is a plane in both within 0.17, 0.46 and 0.60 ps at the three corners, so three
   charge runs now give every offset. The pumps run at the lowest and highest code, with the other
   codes linear in the code (within 0.21%). The gains take 6 counted cycles (within 0.10%), the
   divider decks 70 ns, and the kick runs save the ring nodes alone. A charge grid of -60 to 0 ps moved
   an offset by 1.2 ps and was not taken. Branch cpu-model runs on 615452c (model bench, extracted
   ring, schematic other blocks; this machine, less loaded than CI):

   ======= ======== ========== =============== =============== =============== =============== ===============
   corner  CPU (s)  before (s) bw_min MHz      bw_max MHz      peaking dB      lock_us         lock_offset_us
   ======= ======== ========== =============== =============== =============== =============== ===============
   tt      966      1509       1.8213 (1.8206) 2.0625 (2.0642) 0.7684 (0.7692) 20.975 (20.975) 21.100 (21.100)
   ss_hot  791      1198       1.6383 (1.6401) 1.8431 (1.8537) 0.7588 (0.7597) 21.055 (21.055) 20.999 (20.999)
   ff_cold 737      1143       1.8885 (1.8901) 2.2204 (2.2212) 0.8798 (0.8802) 20.875 (20.875) 19.572 (19.572)
   ======= ======== ========== =============== =============== =============== =============== ===============

   Figures in brackets are from ed5a466. jitter_ps at tt read 8.748 (8.749) and supply_step_ps 1074.07
   (1074.36). The ss_hot row is from branch modelv's run on 1185032 (the same figures as the branch
   cpu-model run), in which kvi_mhz_per_v read −191.47 (−191.64), kvp_mhz_per_v −191.99 (−192.15),
   supply_step_ps 1094.86 (1094.10), and code_n16, overlap_ps, r_vref_ohm, lock_us and lock_offset_us
   the same. The bench is still over 10 CPU minutes a corner. What is left: tuning 196 s, the ring's
   kick and noise runs 233 s (tt), pulse runs 123 s, gains 75 s and charge runs 165 s at tt.

   bw_max at ss_hot is N = 15 (band 9, code 57). Its code and band are the same in both runs, and its
   pump currents, now linear in the code between codes 44 and 61, moved by 0.04% (integral 7.680 to
   7.678 µA, proportional pulse charge 49.91 to 49.89 µA up). The gains moved: Kvi −199.3 to
   −198.4 and Kvp −197.5 to −196.5 MHz/V, 0.45 and 0.51%, which is the whole 0.57% (N = 13, 14 and
   16 moved by 0.05 to 0.33%). A gain is the difference of two ring records 0.1 V apart, about 2.6% of
   the frequency, so a settling error that differs by 0.01% between the two records moves it by
   0.4%. The ring is not settled in either record: from its start the frequency still rises by 0.27%
   over 40 cycles (band 9, vint 0.4435 V, ss_hot), because the gates of the band's tail units, fed
   from the bias through the band decode's small switches, take a time constant of about 14 ns to
   return to the bias after the start (the converters' coupling settles within 5 ns). Against long
   records (3 cycles of start-up and 40 counted, slopes over cycles 33 to 42), the gains are
   −199.3 and −197.4 MHz/V at N = 15 and −192.4 and −192.9 at N = 16: 9 counted cycles read N = 15
   within 0.05% and N = 16 0.4% low, 6 counted cycles read both 0.4 to 0.5% low. The cut therefore
   made bw_max at ss_hot 0.5% less accurate (1.8431 against 1.8519 MHz from the settled gains with
   the same pumps), and the 9-cycle figure was close by chance. It was not mended: 12 cycles of
   start-up would read the gains within 0.05% for about twice the gain deck's CPU, against a 0.5%
   error on rows that allow ±25%.

CI over its CPU budget
   A clean-clone run took about 208 minutes of CPU against the 200 that a 2-core machine can spend in
   CI's 120 minutes. The loop bench's settling run, whose oscillator is a phase state, ran at the 25 ps
   step of a ring cycle; the spur run's two open-loop probes ran at 200 steps a ring cycle; 14 of the
   model table's 63 runs were repeated because their period estimate was short; and the vco bench built
   the slow-cold crossing, the same case, at every corner. The settling run takes a 50 ps step, the
   spur run one probe from the step run's vint, the table's estimates follow the earlier bands (no
   repeat left), the crossing runs at tt alone, and the ring and loop transients use the KLU solver.
   Two clean-clone runs with these changes and the drawn ring's configuration added took 175 and 193
   minutes, with the same figures.

Pump sweep stuck in gmin stepping
   A DC sweep of the held pump copies in 5 mV steps needed gmin stepping at every point and ran for over
   three minutes. Sweeps in 25 mV steps converge directly.

Sampled loop gain lost precision near z = 1
   Evaluated from the expanded polynomials of a discrete-time transfer function, \|L_d\| was wrong by a
   factor of three at 1 kHz and the bandwidth read as 1 kHz. L_d is now evaluated term by term.

Bandwidth over the limit after trim
   With the plan's constant (K = 2000 on the first pumps) the bandwidth reached 2.503 MHz at tt and
   2.784 MHz at ff_cold, both at N = 12, because the local integral gain at the lock point is up to 11%
   above the chord that the trim measures. The sampled model put the centre at K = 1775 on the first
   pumps, which is 1060 on the pumps grown 1.67 times.

Drawn ring's stage halves unequal
   The extraction gave the two cross couplings of stages 1 to 3 27 to 37% apart (n0–p1 3.08 fF against
   p0–n1 2.16 fF, n1–p2 3.87 against p1–n2 2.43 fF) and the two outputs of a stage up to 0.79 fF apart
   in their capacitance to the supplies. Each stage's n track ran 1.2 µm from the next stage's p track
   where their extents overlapped; the p stubs ended 1.6 µm lower than the n stubs, so a stage's input
   and output stubs ran side by side over unequal lengths; and tracks lengthened to one length ended
   beside some leads of a stage but not beside their mirror images. A vdd shield now runs between the
   stages' track pairs and outside the outer ones, each pair's tracks span three whole stages, the
   stubs and cap leads run over both tracks of their pair, and the stack sits 1 µm higher, where the
   lowest track no longer sees the stages below it more than its partner does. The worst difference
   between a stage's halves fell from 1.44 to 0.035 fF, at 2.9 to 3.3 fF more wiring a node
   (capacitance-only extraction by Magic; ring bench, row coupling_mismatch).

Control logic after the drawn-ring review
-----------------------------------------

Divider edges lost on reference edges after a divider reset
   With a band exactly on the target at vmid (tt scaled so that band 4 runs at 800 MHz, N = 16), every
   div_out edge fell within a picosecond of a reference edge. An edge whose time rounded onto the
   reference edge was not delivered, and after a divider reset no boundary was known yet, so the next
   search aimed past it: div_out stayed low and the count timed out in cal_error. The harness now
   delivers an edge that rounds onto the reference edge first, and the plant's edge search no longer
   gives up when one step overshoots the limit with the edge before it (logic bench case
   divider_on_reference_edges).

Trim override lost on a restart in CLOSE
   PTRIM written with the override (code 20), then CTRL written while the sequencer waited in CLOSE:
   after relock ip_code was 27 with the override bit set. The flag that marks a finished trim was never
   cleared on a restart, so the next CLOSE wrote the earlier quotient over the copied override. The
   sequencer clears it when it copies the configuration (logic bench case trim_override_restart_in_close).

Reference gap in calibration ended in cal_error
   A 2 µs gap of ref_clk during the trim ended in cal_error with no relock even with auto_relock set. The
   reference watchdog ran only while the PFD was enabled, so the count that spanned the gap was taken as
   a trim count and Δcount fell outside its bounds. The watchdog now runs in calibration too, from a flop
   on the falling edge; a reference lost in calibration sets lost and restarts calibration with
   auto_relock, or parks in lost without it (logic bench cases reference_gap_in_trim and
   reference_gap_in_trim_relock).

Logic bench took its limits from the package it tests
   The bench read LOCK_WINDOW, DONE_TIMEOUT, WATCHDOG_PERIODS, ACQUIRE_WINDOWS and the code limits from
   package nutclk_pkg, so a slip there moved the limit with it: LOCK_WINDOW 63, CODE_MAX 64 (which makes
   the clamp write code 0), ACQUIRE_WINDOWS 4, DONE_TIMEOUT 160 and WATCHDOG_PERIODS 8 each passed with no
   failure, and no case reached the code clamp or KCOUNT's saturation. The divider-reset rule was checked
   only where div_rst rose, so a PFD enabled inside the release's two-cycle reset passed. The bench now
   holds the specified counts itself, times every count window, settling wait, divider reset, done
   timeout, watchdog and acquisition against them, checks the divider-reset rule at every sample, and
   has cases at the code clamp and at both KCOUNT saturations; each of these slips now fails cases.

Watchdog latency stated as four divider edges
   The datasheet gave four divider edges from the last reference edge to the PFD disable. The reference
   count crosses into the div_out domain through two synchroniser stages and a compare stage before the
   four idle edges are counted, so the PFD goes off on the seventh divider edge after the last reference
   edge, six divider periods (114 ns after ref_clk stops low in lock at tt). The logic bench now checks
   that figure.

Extracted ring in the benches
-----------------------------

Probes and stage gain tied to the schematic's cells
   The vco bench probed the integral device by its schematic path (xvco.xc0.xia1) and measured the stage
   gain on a separate vco_cell, and the ring noise took each device's stage from its vco_cell instance.
   The extraction is flat (devices X0 to X481, inner nets such as xc0_tail), so none of the three could
   run on the drawn ring, and the ring bench skipped the probes. The bench now finds the integral devices
   of stage 0 by their connections (gate vint, drain p0 or n0, source vdd; half of them are extracted
   with drain and source the other way round), measures each stage's gain in the ring itself from an ac
   current into the outputs of stages 0 and 2, and the noise takes each device's stage from its drain
   and source nets (the stage's outputs, or its tail), in the flat and the hierarchical netlist alike.

Lock time to phase lock
-----------------------

Lock flag up before phase lock
   The lock flag is two 64-cycle windows without a missing or extra divider edge. It rose 26.66 µs after
   reset release at tt with the phase error still −391 ps (N = 16) and +549 ps (N = 12), because the
   loop is released at vmid, up to half a band step (about ±32 MHz at tt) from the target, and the
   integral path needs 4 to 5 µs to pull that in. Row lock_time now counts to the reference edge from
   which the phase error stays within 50 ps: the co-simulation gives the state at the PFD enable, and
   the sampled loop model at each N's parameters carries it on about the offset that the charge run
   (PFD, pumps, filter and bias on transistors) finds at that N's code and lock voltage. On the 1.5 µs
   force waits with the code step below mended this gave 28.82 µs at tt and 30.54 µs at ss_hot
   (N = 12), over the limit. The force wait is now 1.1 µs (the force settles to 1 mV in 0.39 to
   1.06 µs) and the force wait before each trim count 0.7 µs, since the count averages the force's
   residue over 256 cycles (0.6 mV left at 0.7 µs in the model bench's force run from vhi to vlo at
   ss_hot, under 0.01 counts); ss_hot came to
   29.74 µs.

Acquisition tail read against zero
   The 1.5 µs (tt) and 2.2 µs (ss_hot) tails of the earlier settling runs were fitted to errors that
   settle onto their static offset (−24 ps at tt, N = 12, and −26 ps at ss_hot), not onto zero, and the
   plant then took them as the loop's own pole. Settling runs by hand from loop closure (the loop
   bench's settling deck, vint at vmid, the first error as the divider's release gives it;
   benches/acquire_check.py) came within 50 ps 4.24 and 3.58 µs after the enable at tt
   (N = 12 and 16) and 4.90 and 4.12 µs at ss_hot, where the sampled model alone needs 4.62, 4.52,
   5.46 and 4.54 µs and the model bench, with the charge run's offset, 4.97, 4.31, 6.71 and 5.77 µs.
   The transistor loop's main decay is faster than the model's slowest pole (about 0.8 against
   0.95 µs at tt), as its lower proportional gain would make it; the model bench's figure is the
   slower of the two.

PFD enabled during the pump's code step
   The trim code and the vint release came in one cycle and the PFD 40 ns later. After a step from the
   reset code 32 the integral pump's net current takes 1.01 µs (ff_cold) to 2.28 µs (ss_hot) to come
   within 1% of the dn current for the step to 12, and 0.62 to 0.96 µs for the step to 44 (pump bench),
   26 to 34% high 20 to 100 ns after the step to 12. The code is now written as soon as the quotient is
   ready, and the PFD stays off for PUMP_WAIT (2.4 µs) after it, in which the vint force also settles.

Code step run rang
   With plain trapezoidal integration the held pump currents of the code step run alternated from
   sample to sample by 0.3% of the current at ff_cold, so no current settled within 1%. The step run
   uses xmu = 0.49, as the supply ramp run does.

Model agreement that could not fail
   The model comparison took the all-transistor loop 14 cycles after a 500 ps phase step, against a
   slowest closed-loop pole of 0.94 µs at tt. Over those cycles the integral path moves the error by a
   few percent, so models with the integral path removed (5.4%), Kvi halved (3.4%) or doubled (10.3%)
   and Kvp from 0.52 to 1.41 times its value all met the 20% row on the landed tt sequence. The step
   run now starts with vint raised so that the ring runs 4 MHz low and the reference 400 ps ahead of
   the static offset, for 22 cycles, and the difference is taken as a share of the largest transistor
   error. On the recorded tt run (loop bench, schematic) the nominal model misses by 4.22%, and models
   with the integral path removed, Kvi halved or doubled and Kvp 0.75 or 1.25 times by 27.4, 45.7,
   72.0, 20.8 and 21.0%. Kvp 25% off stays close to the row: no phase and frequency step from lock
   over 14 to 80 cycles moves a model with Kvp 25% high more than 18% from the nominal one on this
   loop, because the difference it makes, 0.25 times the proportional share of the closed-loop
   response, sums to 0.18 to 0.21 of the largest error over 14 to 28 cycles. A first run with a 2 MHz
   step took the lock voltage from the slope between its two probes (371 MHz/V over 4.7 mV against
   317.5 MHz/V fitted), so the ring ran 2.33 MHz low instead of 2, and the model missed by 18.44%; the
   lock voltage now comes from the last probe, 0.8 mV from the run's vint, over the fitted integral
   gain, and the step is twice as large.

Proportional gain below the model's
   The landed tt step run fitted a model with Kvp 0.88 times the measured one (bandwidth 1.58 MHz at
   N = 16 against 1.78). The ring's gains at the loop's lock point (the settling run's oscillator fit,
   −317.5 and −334.4 MHz/V) agree with the gains deck (−316.3 and −334.0 MHz/V); the PFD's pulses
   widen by 0.93 to 0.97 ps per ps of error and their difference follows the error; vref's excursion
   during a pulse integrates to under 0.5 V·ps. The proportional pump, driven by the PFD, delivers
   less charge than its DC current times the pulse: at code 27, tt, 31.9 µA (up) and 29.0 µA (dn) a
   second of pulse against 33.9 and 33.5 µA DC. After a dn pulse of 450 ps a current of −1.1 to −2 µA
   flows out of vprop for nanoseconds, the net current in the following reset overlap is −4 µA instead
   of −0.4 µA, and the dn DAC's drain node sags by 9 mV. The model now takes the proportional pump's
   charge per second of pulse from a pulse run (two pulses a side through the PFD at each N's code)
   instead of its DC current; on the landed sequence its error falls from 5.3% to 2.8%, and the best
   fit is Kvp 0.94 times the measured one. On the new tt step run (4 MHz and 400 ps step) the model
   misses by 4.22% with the pulse charge and 8.98% with the DC currents, and the best fit is Kvi 1.006
   and Kvp 0.963 times the measured −316.3 and −334.0 MHz/V (0.73% misfit). The bandwidth at N = 16,
   tt, falls from 1.78 to 1.62 MHz.

Loop on the drawn ring
----------------------

Bandwidth below its limit at ss_hot after the pulse charge
   With the proportional pump taken at its charge per second of PFD pulse and the gains measured at
   each N's operating point on the extracted ring, the model bench gave 1.640 to 1.840 MHz at tt, 1.459
   to 1.554 MHz at ss_hot and 1.686 to 1.858 MHz at ff_cold with K = 1060 (model bench runs by hand at
   each corner, extracted ring): row bandwidth_low missed at ss_hot, N = 15. The trim constant was
   refitted once on those runs' parameters, the model rerun with the pump currents scaled to each new
   code: K = 1220 gives 1.70 to 2.24 MHz over the corners and N, with codes 16 to 59.

Override code closed the loop inside the pump wait
   With the band and trim overrides set, calibration skips the trim, so the close came about 2.25 µs
   after the override code was copied, inside the 2.4 µs that the integral pump needs after a code
   step. The logic bench now checks at every PFD enable that PUMP_WAIT has passed since the last code
   change (case band_and_trim_override failed), and the close waits PUMP_WAIT when the trim is
   overridden.

Harness counted a divider rise twice
   When a case stopped div_out while it was high and restarted it, the plant's next edge was a high
   level again, and the harness counted a divider rise that the counter never saw (case
   one_window_off: count 60 for 61 edges). The harness counts a rise only on a change from low to
   high.

Logic cases tied to the schematic band table
   Plant sets generated from the extracted ring's model runs failed five cases (code_clamp_tt_n16,
   end_band_15_below_vmid, end_band_0_above_vmid, divider_on_reference_edges, pumps_dead), whose
   scenarios scale the set to reach a clamp, an end band or an exact band, and were written against the
   schematic's band table. The bench keeps the schematic sets until those cases are rebuilt (pending
   logic_plant_sets).

CI over its CPU budget on the drawn ring
   The clean-clone run of .ci/run on commit 6c153a2 passed in 51.8 minutes of wall time on 8 cores, but
   took 223.3 minutes of user CPU time, over the 200 minutes within which a 2-core machine lands inside
   CI's 120 minutes. The model bench grew from 31 to 56.7 minutes over three corners (gains, divider
   delay and pulse charge at every N, five charge runs for the lock time, the supply pushing), and the
   fault model_prop_bias_width reruns it at every corner. Not mended yet: the charge runs and the
   co-simulation for the codes repeat work that the lock runs and the loop bench already do, and are the
   first places to cut.

Logic flow
----------

Lock status bit timed as a synchronous crossing
   The first run of the stock flow on nutclk_ctrl closed with -8.78 ns of setup slack (its final report) at
   the slow corner, from the watchdog flag counter.ref_missing (div_out) to reg_rdata[0] (ref_clk
   output): lock is lock_request gated by ref_missing without a synchroniser, and the host reads it in
   STATUS. The constraints named that crossing for pfd_en and lock but not for the read data, so it
   was timed on the nearest edges of 5.5 and 20 ns. The crossing now has the same one-period bound
   (set_max_delay -ignore_clock_latency, no hold) to reg_rdata[0]; the flow bench then met setup and
   hold at both corners.

The CPU budget after the model bench cuts
   The model bench measured the proportional pump's pulse charge and the divider delay at every N, ran
   the pump deck at the trim law's codes and their neighbours, and probed the flop's delay before each
   of five nine-point charge runs. The pulse charge's ratio to the DC current is linear in the code to
   0.16% and the divider delay follows the parity of N to 0.12 ps (run on 6c153a2, every N measured),
   so the bench now measures both at two points; the pump deck takes the trim law's codes (a code that
   the co-simulation sets beyond them gets a second deck), the charge runs share one probe and take the
   five points of the old grid about the offsets, and the band table counts 6 cycles a point. At tt the
   bench fell from 1171 to 950 s of CPU in runs beside one another (model bench, tt, by hand); the lock
   time of the clean-clone run moved by 0, +0.06 and −0.02 µs at tt, ss_hot and ff_cold, with the charge
   runs' offsets up to 1.5 ps more negative at ss_hot. The clean-clone
   run on commit d3016e5 still took 248 minutes of CPU for benches and faults, because the machine ran
   the unchanged loop bench 1.40 times slower than in the run on 6c153a2; scaled by it, 177 minutes. A
   start-up current kick in place of the ring's held initial condition did not shorten the ring decks
   (92 against 88 s on one deck, side by side), and a 100 ps settling step moved the model error at
   ss_hot from 5.62 to 7.68% through the fit of vprop in lock; neither was kept. Closed by the
   next note: the clean-clone run on commit 61ae959 took 183.8 minutes.

Extracted fingers simulated one by one
   The extraction writes each finger of a drawn device as its own instance: 482 transistors in the
   ring against 107 in its schematic, and the kit's cells repeat their parallel fingers too, so every
   deck with the ring evaluated about twice the devices that the circuit needs. The vco, ring, model
   and loop benches now simulate a copy of the netlist in which devices of one cell definition that
   share every node, model and parameter are one device with m the count (nutclk/netlist.py,
   merge_parallel); the runs have no mismatch, so the circuit is the same. A ring deck gave the same
   waveform to 1 nV and the PFD deck the same pulses (tt, by hand), and the model bench at tt printed
   every figure to the last digit as before, in 769 against 906 s of user CPU time. The loop bench's figures
   moved within their numerical scatter (lock error 24.60 to 24.71 ps, residue 7.91 to 8.03 ps, model
   error 3.68 to 6.22%, spur −65.72 to −65.35 dBc at tt): the step run's two probes read the ring
   0.3 MHz apart for the same vint, which moves its start. The noise runs that name devices keep the
   netlist as extracted. A first version merged across the two definitions that the cell netlist gives
   of some kit cells, doubling their devices (PFD overlap 525.7 against 588.2 ps); each definition is now
   merged apart. The spur run now takes 100 steps a ring cycle (−64.99 dBc against −65.72 at 200 at tt,
   the same controls). The loop bench at tt fell from 1398 to 957 s of CPU by its own record, the vco bench from 535 to 310 s
   with the same figures but the slow-cold case's last digit (−964.4 to −964.5 mV, 87.96 to 87.95 MHz),
   and the ring bench from 175 to 118 s with the same figures (user CPU time, tt). The clean-clone run
   of .ci/run on commit 61ae959, with the phases bench added (21.0 minutes), took 180.9 minutes of user
   and 2.9 of system time and 35.3 minutes of wall time.

Lock flag with the pumps dead
   On the plant sets from the extracted ring the case pumps_dead (typical set, pumps dead, no lock
   expected) failed: calibration leaves band 6 running 6.7 MHz above 800 MHz at vmid, 0.54 of a count a
   window, and the frequency-only lock detector saw two windows of exactly 64 edges, so the flag rose for
   1.4 µs before a window slipped. Its cause is the detector, which has no phase or pump condition. The
   case was first rebuilt with the ring held between two bands, which passes and keeps the 32-window
   timeout tested; the typical-set case is back beside it as pumps_dead_tt_set, a listed miss of the logic
   bench counted apart from its failures (signoff/pending, logic_listed_misses). Mended by the phase window flag (entry "Frequency-only lock flag").

Frequency-only lock flag
   The flag was set by two lock windows that each counted exactly 64 divider edges, so it said nothing
   of the phase: with the pumps dead a ring within one count of the target set it (logic bench case
   pumps_dead_tt_set, a listed miss), and in the model bench at tt it rose with the phase error still
   −265 to +243 ps. Its cause is a lock condition on counts alone. A phase window detector of kit cells
   now sits beside the PFD (circuits/phase_window.spice, window bench), and lock needs both the counts and
   every divider edge of the two windows inside the window. Loss of lock follows a window off by a count
   or misses in four successive windows, and a miss alone sets the sticky STATUS bit missed, so a supply
   step's 1 µs excursion leaves the flag up. pumps_dead_tt_set passes as an ordinary case. The flag now
   rises later: 28.54 µs after reset release at tt, N = 16, against 25.78 µs, and 29.92 µs at tt, N = 12,
   0.08 µs inside the 30 µs that the logic bench's lock cases hold (logic bench, branch lockflag run).
   The trim counted on the prescaler (entry "Lock time held by the trim counts") took that back: with
   both merged the lock case at tt, N = 16, locks at 20.93 µs (logic bench, plant sets of branch calib)
   and at 19.54 µs on the plant sets of the clean-clone run on commit a43560d.

Phase window off centre
   The detector's first cut (pulse of two delay cells and the gate, the divider path of one delay cell
   and a matching gate) gave a window of −117.6 to +223.8 ps at tt (window bench, branch lockflag run),
   because the flop's setup and hold and the gate's two input paths differ. A clock buffer in the
   divider path alone moved it to −209.0 to +123.3 ps, one buffer delay rather than half. The same buffer
   in the pulse path as well widens the pulse by what it moves the divider edge, which gives −209.0 to
   +208.8 ps at tt, −251.9 to +212.8 at ss_hot and −169.2 to +147.6 at ff_cold.

Window bench trials ran into each other
   The window bench's first version drove the divider with a 10 ns high pulse, so the trials at +5 ns and
   then −9 ns, 6 ns apart, merged two divider edges into one and the bench stopped on the edge count. The
   divider pulse is now 4 ns high, since the detector takes rising edges only. With the whole PFD beside
   the detector a deck took 52 s of CPU at tt; the PFD's two input cells load ref_clk and div_out as the
   PFD does, and a corner takes 25 to 35 s.

Nearest-band tie, listed misses and the acquire count
   Three rules of the logic were not what the datasheet said or not checked. The nearest-band step keeps
   the search's band when both bands lie equally far from the target count, which no case held: keeping
   the neighbour passed every case while the pumps_dead ring moved from −30.7 to +30.7 MHz off. The rule
   is now stated (section "Control logic") and case nearest_band_tie counts 62 and 66 and must keep the
   search's band. A listed miss was excused whatever it failed on, so a slip that stopped the PFD enable
   still counted as the listed miss; a listed miss now names the failure that it expects and fails the
   bench on any other. The acquire counter counted only windows that missed and never cleared, where the
   datasheet said "after 32 lock windows"; it now counts every window from the PFD enable, and cases
   pumps_dead_near_target and counts_without_phase, whose windows mostly count exactly 64, end in lost
   after exactly 32.

Calibration on the prescaler
----------------------------

Lock time held by the trim counts
   Lock from reset reached 29.375 µs at ss_hot and 30.065 µs with the reference at 49.7512 MHz (model
   bench, extracted ring), against the 30 µs row. The two trim counts of 256 divider cycles took
   11.96 µs, and vint was released at vmid, about half a band from its lock voltage, so that the phase
   took 3.6 µs more to come within 50 ps. The trim now counts the prescaler's output with the prescaler
   held at ÷4 (nsel 0 has no swallow cycle) over 64 reference cycles, N/4 times the edges of a divider
   count in a quarter of the time, so the law carries N itself: code = round(K·N/(16·Δcount)), with
   the floor and ceiling tests on 16·Δcount/N and the end-band tests against 16·N edges. At N = 16 the
   count and its resolution are those of the 256-cycle divider count, so K stays at 1220; at N = 12 a
   count is 4/3 of the old count's frequency step. vint is released from the ladder tap nearest the
   lock voltage that the two counts give (datasheet, "Control logic").

Lock voltage from a straight line between the trim counts
   With the lock voltage taken on the straight line between the counts at vlo and vhi, the co-simulation
   at ff_cold, N = 12 released vint at 0.446 V for a lock voltage of 0.494 V, 22 MHz off, further than
   vmid: band 0 there bows 0.087 of its span above the chord at vmid. The sequencer now compares the
   count ratio with the tap midpoints moved by a bow of 0.045 of the span, the middle of 0.020 to 0.087
   over the bands and corners (plant sets of the model bench); the same run then released at vmid,
   2.3 MHz off.

Plant phase integrated from the new start voltage
   The logic bench's case counts_every_band_ss_hot_n16 stopped in an edge search that did not converge:
   the plant's divider phase at a segment restart was 0.008 cycles (120 ps) past the rising boundary
   that the previous search had placed after the restart time. advance() set vint0 to the voltage at the
   restart before it integrated the phase up to it, so the old segment's frequency was taken from the
   new start voltage. With the trim counts of the prescaler the divider's segments run longer between
   restarts, which made the error large enough to skip an edge. Both integrals (divider phase and ring
   cycles) are now taken before vint0 moves.

Trim windows as long as the other windows
   With 64-cycle trim counts, the logic bench's window check could no longer tell a nearest-band count, a
   trim count and a lock window apart by length, and matched a sequence with one nearest-band step and
   one with two. The harness records for each window whether the prescaler's counter took it (the
   sequencer's prescale flag), and the check names the trim windows by that.

Dead pumps after a release near the lock voltage
   The case pumps_dead held the ring halfway between two bands' vmid frequencies with the pumps dead, so
   that it stayed more than a count off and the frequency-only lock flag could not rise. Released from
   the tap nearest its lock voltage, the ring now starts 0.0 MHz off there, the case's precondition
   failed, and with it held within a count the flag rises as in pumps_dead_tt_set. That scenario stays
   in as pumps_dead_between_bands, a listed miss on the calibration branch alone; pumps_dead now steepens the bands
   2.5 times and places the lock voltage halfway between two release taps, one ladder step (18.5 MHz at
   tt) from either, and passes. With the phase-window lock condition merged, pumps_dead_tt_set and
   pumps_dead_between_bands pass as ordinary cases (logic bench, 56 cases, no failure).

Release tap comparators in the flow
   The first flow run of the prescaler trim missed setup by 0.382 ns at the slow corner on the
   prescaler counter at 4.0 ns and grew the logic from 1,347 to 2,443 cells (106 full and 220 half
   adders) and its power at tt from 1.86 to 5.75 mW. The release tap was chosen by six comparators of
   multiples of Δcount against 112 times the count excess, the bounds tests ran in 32-bit signed
   arithmetic, and K·N was a multiplier. The tap is now a second pass of the serial trim divider
   (112·(count at vlo − 16·N)/Δcount, clamped to 0 to 112) compared with six 7-bit constants, early in
   the close's PUMP_WAIT; the bounds tests use sized operands, K·N comes from a table of the five N,
   and the prescaler counter no longer saturates (64 reference cycles of a 2.1 GHz ring over 4 stay
   under 700). The second run met 0.214 ns at the slow corner with 1,805 cells and 2.55 mW.

The logic's clock on the prescaler's output
   With pre wired straight from the prescaler to the logic (a 15 fF wire and a clock buffer's input on
   the net that clocks the static divider), the model bench's divider delay grew by 49.7, 63.6 and
   41.3 ps at tt, ss_hot and ff_cold (514.4, 692.9 and 398.0 ps at even N, runs on commit 8a0addb). The
   same load delays the mc flop's clock, which eats the margin from an mc edge to the next prescaler
   clock edge (93 ps at ff_cold at the top band's frequency, divider block bench). A
   sky130_fd_sc_hd__clkbuf_1 in the top level now takes the prescaler's output to the pre port, so
   the divider sees only the buffer's input: the divider delay is 5.9, 9.8 and 5.1 ps above its figure
   before the trim counted the prescaler at tt, ss_hot and ff_cold (470.6, 639.1 and 361.8 ps at even
   N, runs on commit d9326ed), and lock from reset did not move. The divider block bench at ff_cold
   with the buffer on pre (make tb-div, schematic, run once) gives every ratio at the top band's
   frequency and 86.4 ps from an mc edge to the next prescaler clock edge, against 93 ps without it.

Spur run aligned across a vint step
   With the AC-coupled converters the loop bench at tt stopped in its spur run: the first phase error
   after the enable was 1234.6 ps where 16.4 ps was intended (clean-clone run of .ci/run on commit
   a43560d). The run's reference was aligned on a probe at the step run's coarse vint and moved by the
   frequency change of the last 3.2 mV step, but the divider counts ring cycles from its reset through
   the ring's start-up, and at the run's vint its first edges came a whole ring cycle (1.25 ns) later
   than in the probe. The alignment now comes from a second probe at the run's own vint, which is the
   run's deck up to the enable; the step run already aligned on a probe at its own vint.

Operating point of the loop decks at ss_cold
   Every all-transistor deck of the loop bench at ss, 1.71 V, −40 °C failed its operating point (both
   gmin steppings and source stepping), and ngspice's transient start dropped the .ic presets (vint
   0.3163 V against 0.475 V in the recorded deck, tests/cases/ic_dropped_ss_cold). Adding 1 TΩ from
   every node to ground (the option rshunt) let it converge, and every node has a DC path (a netlist
   count of terminals found no node held by gates or capacitors alone). Bisection with 1 TΩ on groups
   of nodes: on the prescaler's 21 internal nodes alone the operating point converges in dynamic gmin
   stepping; on every other node but those it fails as before. Cause: the TSPC prescaler's counter is a
   loop of dynamic stages (a1, b1, q1b, a2, b2, q2, q2b). At DC the ring does not run, the converters
   hold clkdiv at the supply there, and with the clock high each stage's first dynamic node has its
   clocked pull-up off and, for the state's inputs, its pull-down off as well, so only off devices set
   a1 and a2 (−0.23 and 0.91 V in the transient start). At −40 °C, where that leakage is least, the
   loop has no well-defined operating point and none of the three methods converges. At tt, ss_hot and ff_cold
   clkdiv sits low and the operating point converges with a1 at the supply and a2 at 0 V. Mend: the
   loop deck presets a1 to the supply and a2 to 0 V (benches/loop.py), the levels that the operating
   point has at those corners, which breaks the loop; either preset alone converges, presets of a1 at
   0 V with a2 and a3 at the supply did as well, and 1 TΩ on seven of the three flops' dynamic nodes
   (a1, b1, a2, o2, a3, n3, o3) did not. The recorded deck with the preset line (tests/cases/ic_kept_ss_cold) converges in
   dynamic gmin stepping and starts its transient at vint 0.475 V and vprop 0.45144 V, in 13 s against
   58 s; the same deck at tt finds the same operating point as without the preset to within 0.5 µV,
   and a 120 ns loop deck at tt (schematic blocks, band 5, code 36) gives the same six div_out edges
   with and without it (to 10⁻⁸ ps).
   A loop deck as benches/loop.py now writes it (schematic blocks, band 8, code 33, ring preset, short
   transient at ss, 1.71 V, −40 °C) stops without the preset line (vint 0.1998 V against 0.475 V) and
   starts from its presets with it. At ff_cold the same deck needs true gmin stepping with the preset
   and without it, as six of the loop bench's ff_cold decks did on commit ed5a466; that cause is not
   looked into. The circuit is not changed: the prescaler's clock never stops in operation.

Loop bench CPU (not cut)
   The loop bench took 2295, 2012 and 2593 s of CPU at tt, ss_hot and ff_cold (clean-clone run of
   .ci/run on commit ed5a466), the largest share of CI's 372 CPU minutes. Each cheaper setting was
   tried on one deck of that run at tt by hand; each moved a figure by more than a cheaper setting
   may, or saved too little (branch cpu-loop, not merged):

   .. list-table::
      :header-rows: 1

      * - change
        - figure before
        - after
      * - settling run at a 100 ps step (50 ps)
        - lock_err 20.03 ps
        - 26.54 ps
      * - settling run at a 70 ps step
        - lock_err 20.03 ps
        - 23.75 ps
      * - settling run preset nearer its fit (vprop 0.4735 V, vint 0.4217 V)
        - −18 ps reached at 2.88 µs
        - at 2.68 µs, too little to shorten the run
      * - charge run at a 50 ps step (25 ps)
        - offset −16.44 ps, 85 s
        - −14.84 ps, 34 s
      * - step and spur runs at 24 steps a ring cycle
        - model_err 11.23%
        - 3.97%, and the spur run's drift test failed (12.05 ps a cycle)
      * - spur run at the step run's 36 steps, sharing its first probe (whole bench at tt)
        - spur −66.91 dBc, power 7.094 mW, 2295 s
        - neither printed (drift 11.0 ps a cycle), 1640 s

   Cause: the settling run alone costs about 640 s of CPU at tt, the integral tail after the 1 ns
   step decays with a time constant of about 1 µs (longer at ss_hot, still decaying at 4 µs), and the
   all-transistor decks cost about 36 ms a time step. Not fixed: the charge and pulse decks step at
   the ring's 25 ps though they hold no ring, which is the next place to look; CI's CPU stays in
   signoff/pending as ci_cpu_budget.
   A second attempt (branch loopcpu, commits d67ebb5 and 7eaeb88) started the settling run near its
   end state and ended it by a count once two 20-cycle windows agreed within 1 ps and 25 µV (60
   cycles against 200), took the phase window detector out of the settling, charge and pulse decks,
   and aligned the step run on a probe at its own vint: 1987, 1126 and 1698 s of CPU at tt, ss_hot and
   ff_cold on the branch, every loop row met there. In the clean-clone run of .ci/run on its merge
   (commit 405db39: 40.1 minutes of wall time, 234.4 minutes of CPU with the vco configuration not
   reached) the spur run at tt started from its probe's vint 0.42589 V and its phase error moved
   7.9 ps a reference cycle in the spur window, so spur and power were not printed and the rows
   spur and power failed; the merge was reverted. The spur run's start from a probe whose frequency
   scatters by about ±0.5 MHz against the settled controls is the weak point, and the next attempt
   starts there.

   Not cut, but within the budget on a quiet machine: the clean-clone run of .ci/run on commit 499d082
   took 160.3 minutes of CPU (157.5 user, 2.8 system; 26.9 minutes of wall time on 8 cores, no other
   run on the machine), with the loop bench at 1214, 1135 and 1339 s of CPU at tt, ss_hot and ff_cold.
   The run on commit 75a4781 gave the same figures to the last digit in 200.9 minutes of CPU (loop bench
   1691, 1528 and 1819 s) while other runs kept the machine at a load of 12 to 16 on its 8 cores, so the
   CPU time follows the machine's load by about a quarter, and a loaded 2-core machine can still pass
   200 minutes.

Corner crossings
----------------

No prescaler clock at ff_hot
   make crossings-loop ran the loop bench at ff_hot (ff, low res and cap, 1.71 V, 125 °C; commit
   0c07f79, extracted ring): the settling and charge runs gave 9.93 ps of lock error and −7.40 ps of
   offset, but the step run's probe stopped with no divider edge, div_out held at 1.71 V for 47 ns. A
   20 ns cut of that deck with the divider's nodes saved showed clkdiv held low, so the prescaler and
   the static divider never left their start state, and a0, the output of the input stage under clk0
   and the prescaler chain, swinging 0.87 to 1.34 V about 1.12 V on a ring node swing of 0.13 V. The
   input inverter's NMOS returns through a foot that carries less than the inverter's own current, so
   a0 settles where the PMOS carries the foot current, a PMOS threshold and a little more below vdd. A DC
   run of the bank puts it at 1.115 V at ff_hot, where that threshold is lowest, against 0.97, 1.00,
   0.99 and 0.78 V at tt, ss_hot, ff_cold and ss_cold, while a plain inverter of the chains trips near
   mid-supply (0.906 V for the prescaler chain's first stage at ff_hot, 0.925 V for a phase chain's).
   a0's mean sat 0.21 V above the prescaler chain's trip and its dips passed the trip by 0.03 V, too
   briefly for the small chain to switch; the phase chain gave clk0 pulses of about 0.2 ns in a
   1.25 ns cycle.

   Trial mends, none adopted (the converter stays as before; the loop bench still gives no divider
   edge at ff_hot):

   .. list-table::
      :header-rows: 1

      * - trial
        - result
      * - the prescaler chain's first NMOS and the same device of the seven dummies take their source
          from their input stage's foot node, so their trip follows a0's bias point (branch ffhot,
          commit a7a3526)
        - block drive (sine ring nodes through 1 kΩ, prescaler as load, one-off 30 ns decks,
          schematic): clkdiv toggles with 54 to 61% duty at tt, ss_hot, ff_cold and ff_hot at ring
          swings of 0.13 and 0.235 V, at ss_cold only at 0.235 V; loop bench at ff_hot (make
          crossings-loop): lock error 10.60 ps, offset −8.24 ps, residue 2.36 ps, model against
          transistors 6.85%, spur −66.07 dBc, power 8.43 mW; phases bench: tt 0.2849 ps nominal,
          3.292 mW, 12.52 ps worst of 20 samples; ff_cold 0.3571 ps, 4.252 mW, 14.50 ps; ss_hot no
          figure, the ring at 816.30 MHz (813.49 before) is past the bench's 2% pull and 14 of 20
          samples do not settle
      * - the prescaler chain alone on its stage's foot, dummies on vss
        - phases bench at ss_hot: 13.0 ps nominal spacing (clk7 to clk0) against the 10 ps row
      * - a foot of its own under the prescaler chain's first inverter, at the input stage's current
          density (8.3 µA, 50 fF MIM)
        - block drive: 73 to 81% duty on the chain's first node at ss_hot and ss_cold, no clkdiv edge
          at ss_hot on a 0.13 V swing

   The phase chains' first inverters have the same offset at ff_hot (clk0 at about 17% duty in the
   loop deck, no edge on the block drive at a 0.13 V swing).

No clock at fast process and 125 °C (mended)
   At ff, 1.89 V, 125 °C (low passives) no output switched at all: the input stage's bias point sat at
   1.277 V against 1.006 V for a phase chain's first inverter and 0.987 V for the prescaler chain's
   (DC operating point of the bias block and the bank), and the ring's 0.13 V swing moved it 1.017 to
   1.511 V. The phases bench's ff_cold run now also runs the ring, bias, bank, prescaler and static
   divider at 125 °C at 1.89 and 1.71 V (row hot_clock); on the converter above it gave 0% at both: no
   switching output at 1.89 V, and at 1.71 V clkdiv at 10.5% duty without a full swing while the
   prescaler still counted it.

   Two directions were tried by hand (operating points and 80 ns decks of the extracted ring with the
   bias, bank and prescaler at eleven supply and temperature crossings of tt, ss and ff):

   .. list-table::
      :header-rows: 1

      * - trial
        - result
      * - input stage's PMOS narrowed from 24 to 4 to 12 µm, or the foot widened two and four times, so
          that the bias point falls toward a plain inverter's trip
        - bias point less the phase chain's trip over seven or eight of the crossings (operating points
          only): 0.003 to 0.272 V as built, −0.017 to 0.181 V at 12 µm, −0.037 to 0.070 V at 6 µm, −0.050 to
          −0.003 V at 4 µm, −0.007 to 0.105 V with the foot four times as wide (and four times the
          bank's current); the narrow PMOS has a sixth of the area that sets the bias point's mismatch,
          and the offset still moves with temperature, so it was not carried into the phases bench
      * - every chain's first NMOS (phase chains, prescaler chain, dummies) on its input stage's foot
          node, PMOS at the stage's 3:1 ratio, so the first inverter is a scaled copy of the input stage
          and trips at its bias point
        - every phase switches at all eleven crossings in bands 0, 8 and 15 (33 runs), and
          clkdiv too but in band 15 at ss, 1.71 V, −40 °C (1.0 GHz) and at fast-hot crossings,
          where it stuck high with the prescaler chain's 0.6/1.8 µm; 1.2/3 µm (2.5:1) holds it
          there up to 77% duty, at 0.6/1.5 µm it stuck again

   Adopted: the second, with the prescaler chain and dummies at 1.2/3 µm. The pull-down of the first
   inverter now ends at the foot node (0.03 to 0.08 V at ss, −40 °C, up to 0.59 V at ff, 1.89 V, 125
   °C), and the phase outputs run above 50% duty, most where that node is high: 51.9, 53.0 and 52.5% at
   tt, ss_hot and ff_cold at 800 MHz (phases bench), 61 to 62% at ff, 1.89 V, 125 °C in band 3, 78%
   there in band 15. One case still fails: at ff, 1.89 V, 125 °C in band 15 (1.62 GHz, twice the top of
   the range) clkdiv stays high; calibration starts at band 8 and moves down at fast corners, so it does
   not reach band 15 there. The mend also lowers the input load of a ring node from 27.9 to 24.9 fF
   (block bench, tt), which raises the ring about 1.5% at the phases bench's presets, now moved; the
   phases bench's spacing row comes to 9.267, 10.32 and 9.07 ps at tt, ss_hot and ff_cold (12.43, 11.63
   and 15.77 before), the bank to 2.81, 2.45 and 3.49 mW (1.24 times the tt figure at ff_cold), and row
   hot_clock to 100% at 1.89 V and 97.4% at 1.71 V, where the ring's and the outputs' cycle counts over
   the window differ by the one cycle at its edge. The converter block bench at ss, 1.71 V, −40 °C gives
   612 ps of delay and 9.99 ps σ of delay mismatch against 497 ps and 6.77 ps σ before (reference page
   "Corner crossings"); that crossing is not run in the phases bench, and the cause is not run down. The
   phases bench's run without mismatch now moves vint once from its start state before its record: on
   the new load the search's vint lay 0.1 V off at ss_hot (821.5 MHz), and after that move the record
   did not settle in three windows.

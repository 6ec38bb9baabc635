Design review
=============

The plan was reviewed before design work by reading and calculation, with no circuit simulation. Each
finding below gives the failing case, its severity, the fix carried into the design and the run that
covers it. Where the covering part is not built yet, the entry names the row of signoff/pending that
holds it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - serious
     - Band set by the tail current alone at tt with vint = vprop = vmid. The load conductance of
       equation 5 does not depend on the tail, so a 3.3 times tail step changes only the swing and lowers
       the frequency by 25 to 31%. The integral window alone spans about 175 MHz, and the band search
       steps the wrong way.
     - Each band bit switches a binary-weighted load segment together with a matching tail segment, so
       the swing holds while the load conductance steps and the frequency rises with band. The pair is
       sized for the top band.
     - vco bench at tt, ss_hot and ff_cold: the bench exits with an error unless the frequency rises with
       band at every point of the window; rows range_low, range_high, band_overlap, stage_gain.
   * - 2
     - serious
     - Loop sized on the ideal second-order response at tt, N = 16. The 10 MHz ripple pole and sampling
       lift the closed-loop bandwidth to 2.5 to 2.8 MHz before any error.
     - Crossover of 2π × 1.45 MHz (Ip·Rp = 0.30 V, Ii about 3.4 µA), trim constant taken from the
       sampled model's −3 dB point.
     - model bench at every corner, rows bandwidth_low and bandwidth_high; loop row model_agreement. At
       tt, N = 16, code 51 on the first pumps the ideal second-order response gives 1.66 MHz, the ripple
       pole lifts it to 1.97 MHz and the sampled model gives 2.02 MHz. With the plan's constant the
       bandwidth reached 2.50 MHz at tt and 2.78 MHz at ff_cold (N = 12), so K was taken from the
       sampled model (1060 on the grown pumps).
   * - 3
     - serious
     - Trim law Ip = K·N/Δcount. The count of divider edges already carries 1/N, so Ip grows as N². At
       N = 12, ff_cold, with Kvi 30% high, ζ falls to 0.73 and peaking reaches 2.1 dB.
     - Ip code = round(K/Δcount) with one K for every N.
     - model bench at every corner over N = 12 to 16 with one K (row peaking); logic bench lock cases at
       N = 12, 14 and 16, which check ip_code = round(K/Δcount) with the package's one constant.
   * - 4
     - serious
     - Integral pump not trimmed. At ff_cold Ii/Ci rises 1.36 times, so at N = 12 with Kvi 30% high
       peaking reaches 1.55 dB.
     - cp_int takes the trim code at Ip/7.4, which holds ωz/ωc over N and Kvi.
     - cp_int is built on the same 6-bit code as cp_prop (block bench benches/blocks/cp.sp, currents
       against code at each corner) and the pump bench (codes 1, 33 and 63 at every corner); peaking
       over N at every corner in the model bench.
   * - 5
     - serious
     - Trim windows of 128 cycles with a free-running divider give Δcount ±2 of 20 to 28, and the
       bandwidth error budget sums to 27%.
     - 256-cycle windows with the divider reset at the opening of each calibration window, so Δcount is
       at least 39 and exact to ±1.
     - logic bench trim cases (Δcount below the floor, above the ceiling, negative); the model bench
       quantises Δcount as the logic counts it. Δcount is 39 to 55 at tt, 63 to 88 at ff_cold and only
       23 to 32 at ss_hot, where one count is up to 4.3%.
   * - 6
     - serious
     - div_out counted in the ref_clk domain aliases during band search, so every step reads slow and
       lock is never declared.
     - A counter clocked by div_out, gated by a level set on a falling ref_clk edge, with two-flop
       synchronisers and a done toggle.
     - logic bench cases counts_every_band_ff_cold_n12 and counts_every_band_ss_hot_n16: div_out edges at
       real-valued times, asynchronous to ref_clk, over all 16 bands by band override; every count must
       equal the divider edges placed inside the gate.
   * - 7
     - serious
     - ref_clk stops low while locked: DN stays set, vint runs to the rail and lock stays asserted.
     - Reference watchdog in the div_out domain clears lock, sets lost and disables the PFD after four
       divider periods with no reference edge.
     - logic bench cases reference_stopped_locked (PFD off and lock cleared 114 ns after the last
       reference edge, lost set) and reference_stopped_relock (auto_relock set, locks again).
   * - 8
     - serious
     - nsel written while locked, or between the two trim counts, leaves lock asserted at the wrong
       frequency, or wraps Δcount and sets an 11 dB peaking.
     - Configuration copied at calibration start, restart on a write, signed Δcount between bounds, code
       clamped to 1 to 63, nsel above 4 refused.
     - logic bench cases write_nsel and write_enable in the calibrating, trimming, locked, lost and error
       states, dcount_below_floor, dcount_above_ceiling, dcount_negative and nsel_above_4_refused.
   * - 9
     - serious
     - vref taken straight from the ladder's vmid tap adds about 5.8 kΩ in series with Rp and raises ωc by
       48%.
     - vref from a unity-gain follower on vmid with at most 600 Ω output resistance to 10 MHz.
     - loop_filter block bench (benches/blocks/loop_filter.sp, output resistance by .ac); the loop run
       carries the follower. The model bench measures the resistance by .ac at every corner and the
       model puts it in series with Rp.
   * - 10
     - serious
     - Phase spacing budgeted at 2.9σ of one spacing, while the row takes the worst of 8 spacings over
       20 samples.
     - 2.4 ps σ a spacing, systematic skew at most 1 ps.
     - phases bench, 20 samples a corner (extracted ring, schematic buffers): row phase_spacing missed
       at 48.74, 52.98 and 50.32 ps at tt, ss_hot and ff_cold against 10 ps, a spacing's error up to
       22.72 ps σ from the buffers' offsets (datasheet, Output phases); pending:
       nutclk:spec:phase_spacing
   * - 11
     - serious
     - Static phase offset is the reset overlap times the integral pump mismatch: 86 ps at ss_hot with
       10% mismatch.
     - Integral pump matched within 2% over the window by a replica servo, overlap at most 1 ns at
       ss_hot.
     - cp block bench (UP and DN over the window at each corner), pfd block bench (overlap at each
       corner), loop row lock_typical at tt; row lock at ss_hot and ff_cold.
   * - 12
     - serious
     - A four-step band search leaves up to 61 mV of vint outside the window, where the slope reverses.
     - A final step counts the chosen band and its neighbour for 64 cycles and keeps the nearer.
     - logic bench lock cases at three corners (band within two 64-cycle counts of the nearest, vint
       inside the window at lock), end_band cases at both end bands, and the logic fault
       logic_nearest_band; row lock_time in the model bench.
   * - 13
     - minor
     - The transistor loop at 50 steps a cycle costs 10 to 20 minutes a corner with no plan for the
       two-run substitute.
     - 1 ns phase step for 2.5 µs, the loop bench measures only what the comparison needs, and above
       25 minutes a corner the two-run substitute takes its place.
     - loop bench run time per corner, recorded in README. The whole transistor loop ran 13.6 to 19.1
       minutes a corner with a faster ngspice build and 58 minutes at tt with the stock build of CI
       (make main), so CI's loop bench runs the two-run substitute: a settling run with a behavioural
       ring and divider fitted at the corner, and ten reference cycles on transistors started in lock
       (20.7 to 26.4 minutes a corner with the stock build in clean-clone runs of .ci/run, six bench
       runs in parallel on eight cores). The loop bench now also runs a charge run, an all-transistor step
       run and a spur run at 200 steps a cycle, about 28 minutes of CPU a corner (README).
   * - 14
     - minor
     - −98 dBc/Hz at 1 MHz from a 3 mW ring is beyond equation 16.
     - VCO target restated as −95 dBc/Hz at 1 MHz including flicker.
     - model bench at tt, row jitter: the ring's impulse sensitivity by charge kicks and .noise at 16
       points of the cycle. The ring was −86.5 dBc/Hz at 1 MHz (flicker corner 2.8 MHz), 14.95 ps in
       all. After the tail bias diode and follower repairs it is −91.3 dBc/Hz with a 130 kHz corner, and
       the estimate is 9.29 ps in the clean-clone run of .ci/run; the −95 dBc/Hz target is still missed
       by the cells' white noise.
   * - 15
     - minor
     - Lock window of ±1 count, PFD enabled on the divider release edge, lock budget without re-forcing
       vint, 1 µA pump step, eight buffers counted instead of nine, nsel 5 to 7 unmapped.
     - Exact count, PFD enabled one edge later, 26.9 µs budget, 0.75 µA steps, nine buffers in the power
       budget, nsel above 4 refused.
     - loop row power (nine buffers in the run); logic bench (every lock case needs two windows of
       exactly 64, one_window_off, pumps_dead, nsel_above_4_refused, PFD enabled on the falling edge
       after the divider release); row lock_time.
   * - 16
     - minor
     - The PMOS threshold moves about 0.25 V from −40 to 125 °C against a 0.35 V window, so a
       temperature sweep after calibration can carry vint out of the linear region.
     - A vint window monitor outside the specification; auto_relock recalibrates on loss of lock.
     - make drift (schematic, tt process, 1.8 V): calibrated at −40 °C the window at 125 °C spans
       765 to 846 MHz, and calibrated at 125 °C the window at −40 °C spans 713 to 901 MHz. The vint
       window monitor lies outside the specification and is not built.
   * - 17
     - minor
     - With the real 0.86 ns overlap at ss_hot the spur is about −42 to −48 dBc, not −60.
     - Budget restated, still 7 dB inside −35 dBc.
     - loop row spur at each corner

Second review of the plan
-------------------------

A second reading of the plan and the specification, again without simulation, raised six cases.
Each was checked against the blocks built so far. The first was simulated; the other five concern the
logic and the model. Each now has a case in the logic bench or a row of the model bench.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - serious
     - One calibration does not hold lock over supply. Calibrated at 1.71 V (tt, 27 °C) the loop picks
       band 6. At 1.89 V the integral window of that band spans 912 to 1028 MHz, so 800 MHz is out of
       reach and lock is lost. Calibrated at 1.89 V (band 3), the window at 1.71 V spans 560 to
       691 MHz. The gates of the band segments and control devices are referred to vss while
       their sources sit at vdd, so their drive grows with the supply; no run here has separated the
       parts of the shift. Temperature holds: calibrated at −40 °C the window at 125 °C still spans 765 to 846 MHz,
       and calibrated at 125 °C the window at −40 °C spans 713 to 901 MHz.
     - Not fixed yet. The segment gates and the control references must track the supply (a
       replica bias that holds the load conductance), and the remaining drift must fit inside the
       window with margin.
     - make drift (schematic, tt process); pending: drift_supply. Attempt 1 (references held at fixed
       drops below vdd, reviewed below) held both supply cases but was not adopted.
   * - 2
     - serious
     - At ff_cold with N = 12 the band search ends at band 0 with the count still fast at vmid, and
       stops in a calibration error although the loop could lock there with vint above vmid.
     - At an end band, an error is reported only if the count at vlo or vhi shows the target outside
       that band. Lock time runs at N = 12 and 16 at every corner.
     - logic bench cases end_band_0_above_vmid, end_band_15_below_vmid, lock_ff_cold_n12 (band 0, vint
       0.611 V, above vmid), target_above_every_band and target_below_every_band (cal_error); row
       lock_time at N = 12 and 16 at every corner.
   * - 3
     - serious
     - A trim constant refitted at each corner hides the bandwidth error that the trim leaves, because
       the chip has one constant.
     - One trim constant for every corner and N. The loop bench already derives its preset code from
       one constant (code = round(K/Δcount), K = 2000); the model and the logic must read that same value.
     - TRIM_CONSTANT in package nutclk_pkg is the one K; the model bench and the loop bench read it from
       the RTL source, and every logic bench lock case checks ip_code = round(K/Δcount) with it.
   * - 4
     - serious
     - If div_out stops while locked, every lock window and the watchdog stop with it, so lock stays
       high with no output clock, and a calibration step waits for ever.
     - A timeout in the ref_clk domain on the done toggle after each window, taken as loss of lock, or as
       a calibration error during calibration. Tested with div_out stopped in both states.
     - logic bench cases divider_stopped_in_search and divider_stopped_in_trim (cal_error) and
       divider_stopped_locked (lock cleared 1.60 µs after div_out stops, lost set, PFD disabled).
   * - 5
     - serious
     - A write of nsel or enable while not locked is ignored, and after a reference pause without
       auto_relock only rst_n restarts the loop.
     - A write to nsel or enable restarts the sequence from the configuration copy in every state.
       Tested with a write in each state.
     - the ten write_nsel and write_enable cases of the logic bench, one in each state.
   * - 6
     - serious
     - Resetting the divider at every count window also hits the lock-detection windows, which puts
       a 10 ns phase error on the PFD every 1.28 µs.
     - The divider is reset only for calibration counts and once before the PFD is enabled, never while
       it is enabled. The loop bench resets the divider only before the enable. The logic bench must
       assert the rule.
     - every logic bench case fails if div_rst rises while pfd_en is high; div_rst is asserted only for
       calibration counts and once before the enable.

Review of the first loop
------------------------

The first transistor loop was read as a designer reads it: every netlist, the block benches, the loop
bench and the waveforms of a loop run at tt, with some block runs repeated at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - serious
     - Supply ramp to 1.71 V in 1 µs at ss_hot, code 33: cp_int's replica servo slews the 2.7 pF up
       gate line with about 50 nA, so the up current stays at zero for about 40 µs and vint can only
       fall.
     - A diode at the up units' density presets the up gate from power-up; the servo trims the diode
       current through a bounded pair (81 to 106% of the preset) on an integrator referred to tbias,
       and its tail comes from the up gate.
     - pump bench, row pump_startup at every corner: 1.65, 1.86 and 1.44 µs at tt, ss_hot and ff_cold
       (pump bench runs outside CI); fault pump_servo_reference; the model bench measures the settling
       after a ramp for the lock time.
   * - 2
     - serious
     - Ring swing 0.15 to 0.25 V, so the load's diode device never conducts and the load is a triode
       conductance referred to vss: the ring follows VDD at about 950 MHz/V in the 800 MHz band.
     - Three attempts (supply reference design note). Attempt 1: bandgap bias, window string from vdd,
       segment drive at a fixed drop below vdd, filter capacitors to vdd; pushing 66 to 104 MHz/V and
       both supply cases held, but the ff_cold linear margin fell to −3.1 mV and one temperature case
       missed by 3 MHz. Attempt 2 added a replica swing bias and missed one temperature case by 4 MHz.
       Attempt 3 (segment drive at 1.2 V) held all four drift cases, but its loop's jitter estimate
       rose to 82.5 ps through the noise of the bias-current drops. None is adopted.
     - vco bench (pushing, drift margin) and make drift on each attempt; model bench at tt on attempt 3.
       Pending: drift_supply, with attempt 3's figures.
   * - 3
     - serious
     - ss, 1.71 V, −40 °C: the integral device leaves its linear region above vint of about 0.45 V and
       band 0 collapses below its window.
     - Not mended in the design. A fixed drop below vdd left the margin at −750 mV (attempt 1); the
       replica swing bias of attempts 2 and 3 holds it at 49 and 40 mV, but attempt 3 is not adopted
       for its jitter estimate.
     - vco bench at that corner on each attempt. Pending: slow_cold_linear, with attempt 3's figure.
   * - 4
     - serious
     - ss_hot: the trim code clamps at 63 where the law asks for 87, so the bandwidth falls to about
       1.45 MHz.
     - Both pump units 1.67 times larger; K refitted once from the sampled model (1060).
     - codes 14 to 52 over every corner and N (pump part, from vco bench band edges); model bench rows
       bandwidth_low and bandwidth_high; loop row lock at ss_hot.
   * - 5
     - minor
     - The divider bench runs only N = 12 and 16, where mc never rises.
     - The divider block bench runs N = 12 to 16 at the top band's frequency at every corner and
       measures the mc margin.
     - make tb-div: ratios correct at 1525, 1120 and 2064 MHz; mc margin 163, 239 and 93 ps (25, 27 and
       19% of the period) at tt, ss_hot and ff_cold. mc toggles only at N = 13 and 14.
   * - 6
     - minor
     - Stale pump figures, wrong comments in vco.spice and pfd.spice, 48.7% buffer duty.
     - Pump and PFD block benches rerun with the kit's start-up settings; vco.spice comments corrected
       (band inverters drive 8, 16, 32 and 64 load gates by bit; the diode device carries no current at
       this swing); the PFD reset delay at ff_cold is 194.5 ps by a run, and pfd.spice says so.
     - make tb-cp and make tb-pfd at three corners (datasheet, Blocks). The buffer duty belongs to the
       phases section: duty cycles of 45.07 to 59.46% over the mismatch samples (datasheet, Output
       phases).
   * - 7
     - serious
     - lock_err 34.4 ps at tt mixes a static offset (about 16 ps) with a tail still settling at 2.5 µs.
     - The loop bench prints offset_ps from a charge run (the error at which the integral charge per
       cycle is zero, vint held at the settled value) and residue_ps from the settling run apart from
       lock_err_ps.
     - loop bench at every corner. In the clean-clone run of .ci/run: offset −13.2, −33.5 and −11.2 ps and
       residue 10.8, 2.6 and 9.0 ps at tt, ss_hot and ff_cold, with a 4 µs settling run.
   * - 8
     - serious
     - The spur was read in cycles 5 to 10 of the hold run while the loop still corrected, at 50 steps
       a cycle.
     - A separate all-transistor spur run at 200 (now 100) steps a cycle, started in lock at the offset phase;
       window of reference edges 1 to 5 after the enable, in which the error must move by at most 5 ps
       a cycle.
     - loop row spur at every corner; −64.5 dBc at tt in the clean-clone run of .ci/run.
   * - 9
     - serious
     - The hold check passed with the PFD held off when the start was 50 kHz off.
     - An all-transistor step run of 500 ps compared cycle by cycle with the sampled model's phase_step
       with the measured parameters.
     - loop row model_agreement: 6.96, 5.02 and 2.67% at tt, ss_hot and ff_cold in the clean-clone run
       of .ci/run; the same run with the PFD held off gave 98.1% at tt (loop bench run outside CI).
   * - 10
     - minor
     - measure.worst tested on one list in one order; the min and max picks of the vco bench untested.
     - Worst-picks of the new measurement code are tested with unequal values in both orders.
     - tests/test_measure.py, tests/test_model.py, tests/test_pump.py. The min and max picks inside
       benches/vco.py still have no tests of their own.
   * - 11
     - minor
     - At 50 steps a cycle the ring runs 0.12% slow against 200 steps.
     - Recorded once at the model bench's step size.
     - model bench step check at tt outside CI: band edges 0.07 to 0.18% low, Kvi and Kvp 0.73% and
       0.53% low in magnitude; bands and trim codes unchanged at N = 12 and 16, lock vint within 3 mV.

Review of the supply reference
------------------------------

The design note "Supply reference of the ring" (attempt 1 at review item 2 of the first loop) was given,
with the specification alone, to a reviewer who had no part in it, and who checked its cases with small
circuits of kit devices. The attempt is not adopted (design failures, "Supply-referred ring
references").

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - serious
     - Segment drive at vdd − 1.5 V instead of vss: segment current falls 27 to 38% (tt to ff, −40 °C,
       1.89 V), so the band edges fall 42 to 148 MHz and the note's claim that tt is unchanged fails.
     - Segment units moved to pfet_01v8_lvt at a 1.02 V drive; bands rerun at every corner (range and
       overlap met on the attempt).
     - vco bench on attempt 1
   * - 2
     - serious
     - The window string's sink has no room for a cascode, so the drops move 23 to 36 mV of 180 mV over
       1.71 to 1.89 V and the taps follow only 80 to 87% of a supply change.
     - Not fixed: an amplifier holding vdd − tap at a bandgap ratio is needed.
     - pending drift_supply
   * - 3
     - serious
     - A window fixed in source-gate voltage leaves 31% of it outside the integral device's linear
       region at ss, −40 °C at every supply.
     - Not fixed; confirmed on the attempt (−750 mV at ss, 1.71 V, −40 °C and −3.1 mV at ff_cold).
     - pending slow_cold_linear
   * - 4
     - serious
     - A start-up kick cleared by the branch voltage cannot serve both temperature ends: below about
       0.65 V at −40 °C the bandgap core has almost no restoring drive.
     - Unequal shunt resistors (10%) give the amplifier a restoring push; checked only with 1 µs ramps
       at five corners, not with slow ramps or amplifier offset.
     - attempt 1 bias block runs
   * - 5
     - serious
     - A 10 mV supply step with the mirror gate line held against vss moves every mirrored current by 5
       to 10.5%, 8 to 36 MHz of ring step.
     - The gate line follows vdd through its own diode and a capacitor to vdd; not checked with a 10 mV
       step.
     - none yet
   * - 6
     - minor
     - The note said the drops stay flat over temperature because the ring's frequency at a fixed
       source-gate voltage does; the load current changes 1.5 to 4.3 times from −40 to 125 °C.
     - Text corrected; make drift's temperature cases are the check.
     - make drift on attempt 1

Review of attempt 2 of the supply reference
-------------------------------------------

The design note "Supply reference of the ring", with attempt 2 proposed and not yet built, was given
with the specification alone to a reviewer who had no part in it, while attempt 2 was being built. The
reviewer checked cases with small decks of kit devices and a stand-in load of its own (one integral, one
proportional and one diode unit with 0 to 8 lvt segments), so its figures are those of that stand-in,
not of the ring. The builder did not see the findings; the last column says which run of attempts 2
and 3 bears on each. Attempts 2 and 3 are not adopted (design failures, "Replica swing bias" and
"Segment drive at 1.2 V").

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - serious
     - The linear test uses the threshold, but a 0.15 µm unit saturates at its model's vdsat, below
       Vsg − \|Vt\| (tt 399 against 499 mV); the swing the replica sets is past vdsat at tt (−17 mV),
       ff, 1.89 V, −40 °C (−66 mV) and ff, 1.71 V, 125 °C (−167 mV).
     - Judge the margin against vdsat as well. The vco bench now prints vdsat_margin_mv beside the
       threshold margin (91.35 mV on the first ring at tt, vco bench run outside CI).
     - vco bench figure vdsat_margin_mv (printed, no row); not run on the attempts
   * - 2
     - serious
     - Mismatch eats δ: the local window copy against the filter's string, σ of at least 25 mV, and
       the followers against the integral units, 11.2 mV σ (60 samples, tt_mm), against δ of 53 mV at
       ff, 1.89 V, −40 °C.
     - Drive the followers from the filter's own vhi through a port, and size δ to 3σ of the rest.
     - not run: no mismatch run of the attempts
   * - 3
     - serious
     - At ss, 1.71 V, −40 °C a tail set at vhi leaves 77 mV of swing in band 0 at vlo, where the stage
       gain cannot reach √2.
     - Drive the replica's integral gates from vint, or clamp the least swing.
     - attempt 2 as built: the replica's integral gates moved to vint after the buffers stopped at
       tt, −40 °C, vlo; stage gain 3.46 or more at the three corners (not run at that corner)
   * - 4
     - moderate
     - A swing of 77 to 764 mV over corners changes the slope at the buffers' inputs (0.64 to 0.77 mV/ps
       at ss cold), so buffer offset costs more phase spacing.
     - Run the buffer-offset case at ss, 1.71 V, −40 °C in the phases bench.
     - not run at ss, 1.71 V, −40 °C: the phases bench runs tt, ss_hot and ff_cold and misses the row
       there already (48.74 to 52.98 ps, pending phase_spacing)
   * - 5
     - moderate
     - Tail noise reaches frequency 3.4 to 3.8 times more strongly at the new swings, and the followers
       and taps alone use the 3.7 ps left in the jitter budget.
     - Judge the tail as frequency noise; filter the taps; keep the amplifier under 10 nV/√Hz.
     - borne out in part: attempt 3's jitter estimate is 82.5 ps at tt (ring 53.3 ps, vprop 63.0 ps;
       model bench, schematic), mostly from the drops below vdd that feed the vref follower and the
       segments; vbn 207 against 82 µV rms (.noise at tt)
   * - 6
     - moderate
     - The gains bend near vhi (Kvp at vhi 1.21 to 2.12 times that at vmid in the stand-in), which a
       two-point trim cannot see.
     - Check bandwidth with the lock point at both window ends.
     - model bench at tt on attempt 3: bandwidth 1.92 to 2.06 MHz at the locked points; window ends not
       run
   * - 7
     - moderate
     - The replica loop's gain spreads seven times over corners, so at ss cold it settles in 72 to
       122 ns and the 0.2 µs band wait leaves 6 to 20% of a band step.
     - Longer band wait or a corner-independent loop gain; phase margin at ff, 1.71 V, 125 °C.
     - attempt 2 as built: a band step from 4 to 12 rang at 22 MHz until the compensation moved; the
       replica settles within 4 mV in 297 ns at tt, longer than BAND_WAIT
   * - 8
     - moderate
     - The replica holds vprop at vmid, while a 30 mV proportional pulse costs 9 to 40 mV of δ.
     - Measure the cycle's lowest level in band 0 at vhi at the fast corners with proportional pulses.
     - not run
   * - 9
     - minor
     - The followers' current source has 154 mV at ss cold and delivers 91 to 94% of its current.
     - A wide source with a small saturation voltage.
     - not run
   * - 10
     - minor
     - Tap capacitors large enough for the noise give 2 to 5.6 µs of settling after start-up.
     - Gate the band search on settled taps; count it in the lock time.
     - attempt 3 as built: vbn within 1% 9.5 µs after a 1 µs ramp at tt, set by the target filter

Slips against the logic bench
-----------------------------

Each slip below is a patch applied by hand to a copy of the tree, never to the product, and the logic
bench (49 cases) was run on the copy. None is a signoff fault and no gate rests on them. A slip is
caught when at least one case fails.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 28

   * - #
     - part
     - slip
     - result
     - failing cases
   * - 1
     - package
     - LOCK_WINDOW 63
     - caught, 31 failures: lock windows of 63 cycles
     - every lock case, the write cases, the clamp and relock cases
   * - 2
     - package
     - CODE_MAX 64, so the clamp writes 6'(64) = 0
     - caught, 2 failures: ip_code 0 for a clamp at 63
     - code_clamp_tt_n16, code_clamp_ss_hot_n16
   * - 3
     - package
     - ACQUIRE_WINDOWS 4
     - caught, 1 failure: PFD disabled after 4 windows
     - pumps_dead
   * - 4
     - package
     - DONE_TIMEOUT 160
     - caught, 3 failures: cal_error 160 cycles after the window closed
     - divider_stopped_in_search, divider_stopped_in_trim, divider_stopped_locked
   * - 5
     - package
     - WATCHDOG_PERIODS 8
     - caught, 2 failures: PFD still enabled 180 ns after ref_clk stopped
     - reference_stopped_locked, reference_stopped_relock
   * - 6
     - package
     - TRIM_WINDOW 255
     - caught, 9 failures: trim windows of 255 cycles
     - the nine lock cases
   * - 7
     - package
     - FORCE_WAIT 20
     - caught, 10 failures: trim count 22.5 cycles after the force tap changed
     - the nine lock cases, counts_every_band_ff_cold_n12
   * - 8
     - package
     - BAND_WAIT 5
     - caught, 9 failures: search count 7.5 cycles after the band step
     - the nine lock cases
   * - 9
     - package
     - DCOUNT_FLOOR 16
     - caught, 2 failures: cal_error at Δcount 14 and 15
     - code_clamp_tt_n16, code_clamp_ss_hot_n16
   * - 10
     - package
     - DCOUNT_CEILING 100
     - caught, 1 failure: cal_error at Δcount 114 (run on the earlier near-ceiling case; the case now
       runs at Δcount 118, two below the ceiling, and the slip was not rerun)
     - dcount_near_ceiling
   * - 11
     - sequencer
     - PFD enabled on entry to the release's two-cycle divider reset
     - caught, 41 failures: div_rst high with the PFD enabled
     - every case that closes the loop
   * - 12
     - sequencer
     - PFD enabled on the rising edge that releases the divider, not the falling edge after it
     - caught, 41 failures: PFD enabled 0 ps after the release
     - every case that closes the loop
   * - 13
     - sequencer
     - lock after one good window instead of two
     - caught, 31 failures: lock after a single 64-edge window
     - every case that locks
   * - 14
     - sequencer
     - trim division without rounding, floor(K/Δcount)
     - caught, 4 failures: ip_code one low
     - lock_ff_cold_n14, lock_ff_cold_n16, end_band_15_below_vmid, one_window_off
   * - 15
     - sequencer
     - finished-trim flag kept over a restart (the fault before this review)
     - caught, 1 failure: ip_code 27 with 20 overridden
     - trim_override_restart_in_close
   * - 16
     - sequencer
     - reference watchdog in lock only (the fault before this review)
     - caught, 2 failures: cal_error after a 2 µs reference gap in the trim
     - reference_gap_in_trim, reference_gap_in_trim_relock
   * - 17
     - sequencer
     - nearest band: a tie keeps the neighbour instead of the chosen band
     - missed; caught since the tie is specified, 1 failure of 55 (logic bench, branch lockflag run):
       band 8 on a tie of 62 and 66, band 7 expected
     - nearest_band_tie
   * - 18
     - registers
     - KCOUNT not saturated (dcount[7:0])
     - caught, 2 failures: KCOUNT 8 for Δcount 263, −8 for −263
     - dcount_above_ceiling, kcount_saturated_negative
   * - 19
     - crossing
     - reference count crossed in binary instead of Gray code
     - missed
     - the cycle-based bench has no metastability or skew in a crossing; a crossing check belongs to a
       CDC review of the RTL

The slips were run on the bench before the calibration waits changed (force wait 1.1 µs, trim wait
0.7 µs, pump wait 2.4 µs); the bench has since had its typed-in waits updated and a check of the pump
wait added, and the slips have not been run again.

Review of the loop on the drawn ring
------------------------------------

The landed loop (before the drawn ring entered the loop benches) was read against its own runs: the
decks, the model bench's parameters, the model comparison with perturbed models on the recorded tt
sequence, the logic bench with slips in the package, and the extracted ring's netlist. The findings and
what covers each are below. Figures name their runs; "CI" is the clean-clone run of .ci/run recorded in
the README.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - serious
     - The vco, model and loop benches simulated the schematic ring with 4 fF wire estimates, while the
       extracted ring carries 32 to 36 fF a node and runs at 0.90 of the schematic.
     - The vco cell gets its layout key in signoff/nutclk.toml; the cw\_ estimates leave the schematic.
       The vco bench finds the integral devices by their connections and measures the stage gain in the
       ring itself; the noise assigns devices to stages by their drain and source nets.
     - vco, model and loop benches on the extracted ring at every corner (CI); tests/test_vco_probes.py,
       tests/test_noise.py on flat netlists in tests/cases
   * - 2
     - minor
     - The two cross couplings of stages 1 to 3 were 27 to 37% apart in the extraction (n0–p1 3.08 fF
       against p0–n1 2.16 fF).
     - vdd shields between the stages' track pairs, tracks over three whole stages, leads over both
       tracks of their pair.
     - ring bench, project row coupling_mismatch (0.035 fF against 0.1 fF); tests/test_ring_coupling.py
   * - 3
     - serious
     - Kvp at N = 12 to 15 was scaled from N = 16 by the ratio Kvp/Kvi, 9% high at tt and 11% high at
       ff_cold for N = 12.
     - Kvi and Kvp are measured at each N's operating point, the divider delay at each N, and the
       proportional pump's pulse charge at each N's code.
     - model bench, rows bandwidth_low, bandwidth_high, peaking (CI)
   * - 4
     - moderate
     - The model rounded its own chord to a trim code, which differed from the RTL's at tt, N = 12 and
       at four of five N at ss_hot.
     - Each N's band and code come from the co-simulation of the RTL at the corner (cosim.lock_run).
     - model bench, the band and code line of its log (CI)
   * - 5
     - serious
     - Row lock_time was the sequencer's fixed count: the flag rose at 26.66 µs at tt with the phase
       error still −391 ps (N = 16) and +549 ps (N = 12).
     - Row lock_time counts to the reference edge after which the error stays within 50 ps, worst of
       five N. The sampled loop model carries the co-simulation's state at the PFD enable, about the
       offset that the charge run (transistors) finds at each N's code. Force wait 1.1 µs and trim wait
       0.7 µs, from the force run's settling.
     - model bench, row lock_time at every corner (CI); settling runs by hand from loop closure at tt
       and ss_hot (design failures, "Acquisition tail read against zero")
   * - 6
     - serious
     - The model comparison passed with the integral path removed (5.4%), Kvi halved (3.4%) or doubled
       (10.3%) and Kvp 0.52 to 1.41 times.
     - The step run starts with the ring 4 MHz low and the reference 400 ps ahead of the offset, for
       22 cycles; the error is a share of the largest transistor error.
     - loop bench, row model_agreement (CI); tests/test_model.py on the recorded tt sequence in
       tests/cases, which fails the five perturbed models (Kvp 0.75 and 1.25 times by 20.8 and 21.0%,
       close to the row)
   * - 7
     - moderate
     - The landed tt sequence fitted Kvp 0.88 times the model's.
     - The proportional pump delivers less charge than its DC current times the pulse (31.9 and
       29.0 µA against 33.9 and 33.5 µA at code 27, tt); the model takes the pulse charge.
     - loop bench pulse run inside the model bench; fitted Kvi 1.006 and Kvp 0.963 times the measured
       gains on the tt step run (design failures, "Proportional gain below the model's")
   * - 8
     - serious
     - PTRIM written with its override, then CTRL written in CLOSE: after relock ip_code was 27 with the
       override bit set.
     - trimmed is cleared at the configuration copy.
     - logic bench case trim_override_restart_in_close
   * - 9
     - serious
     - The logic bench read its limits from the package it tests; five package slips passed.
     - The specified counts are typed into the bench with their sources.
     - logic bench; slips by hand (section above)
   * - 10
     - serious
     - The divider-reset rule was checked only where div_rst rose; no case reached the code clamp or
       KCOUNT's saturation; a 2 µs reference gap in the trim ended in cal_error without relock; a
       non-converging edge search crashed the bench.
     - The rule is checked at every sample and the plant pumps while the divider is held; cases at the
       clamp and both saturations; the watchdog runs in calibration; the search failure fails its case.
     - logic bench cases code_clamp_*, kcount_saturated_negative, reference_gap_in_trim,
       reference_gap_in_trim_relock, edge_search_fails
   * - 11
     - moderate
     - The plant sets were typed in from old runs (ff_cold acquire tau 2.2 µs against 0.66 to 0.70 µs).
     - benches/plant_cases.py writes them from the model bench's plant.json, with the run recorded
       (make plant-cases).
     - tests/cases/logic, from the extracted ring's model runs (clean-clone run on commit 6c153a2, trim
       constant 1220); the clamp, end band, exact band, near-ceiling and dead pump cases placed on each
       set's own band table; logic bench 49 of 49
   * - 12
     - serious
     - The trim code and the vint release came in one cycle and the PFD 40 ns later, while the integral
       pump needs 1 to 2.3 µs after a code step.
     - The code is written when the quotient is ready, and the PFD stays off for PUMP_WAIT (2.4 µs)
       after it, also after an override code.
     - pump bench code steps 32 to 12 and 32 to 44 at every corner (project rows); logic bench check of
       PUMP_WAIT at every PFD enable
   * - 13
     - minor
     - The closed-loop supply sensitivity was not computed; a 10 mV step moved the free-running ring by
       8.5 MHz at tt.
     - The model bench measures the pushing on the extracted ring and runs the loop model on the step.
     - model bench figure supply_step_ps, stretch row supply_step_stretch (missed, gates nothing)
   * - 14
     - minor
     - The datasheet said that the ISF kicks were linear to 2.1%, where the runs print 0.098 against a
       0.10 tolerance; the slow-cold pending row's 0.45 V held for bands 9 to 15 only.
     - The datasheet gives the printed figure and a run with kicks of 0.02 and 0.04 of the node charge:
       1.002 and 1.003 times the CI kick's timing shift per unit charge, scatter common to both sizes,
       jitter estimate 7.81 to 7.90 ps; the kick size is unchanged. The pending row gives the limit by band.
     - model bench at tt, noise.json half_kick_difference; make isf-check (outside CI, extracted ring,
       tt); signoff/pending slow_cold_linear

Review of the phases, the lock flag and the lock time
-----------------------------------------------------

The landed design was run as a designer would: a clean-clone CI run, the phases bench with other seeds
and a trial converter, lock from reset with the reference 0.5% off, and the logic bench under slips
applied to a copy of the RTL. The findings on the output phases, the lock flag and the lock time are
below, with the fix and what covers it. "CI" is the clean-clone run of .ci/run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - serious
     - The eight phases spread by 48.74, 52.98 and 50.32 ps under mismatch against ±10 ps; each first-cut
       converter (pair with a mirror load) turned its offsets into about 12 ps σ on the ring's 1.2 mV/ps
       differential edge.
     - AC-coupled converters: a MIM capacitor into an inverter held at its trip point by a res_high_po
       resistor, its mean current from the bias block, then inverters to the load.
     - phases bench, 20 samples at every corner (CI); the row stays in signoff/pending while missed
       (12.72, 12.37 and 15.80 ps at tt, ss_hot and ff_cold in CI, ss_hot sample 16 unsettled; attempt
       2 gave 10.72, 9.36 and 13.62 ps and was not adopted, its bank at ff_cold 1.34 times its tt
       power)
   * - 2
     - serious
     - The coupling network settles over tens of nanoseconds; a trial record read 30.3 ps in its first
       window against 11.0 ps settled.
     - The record starts after 12 ring cycles, and a sample counts only where two successive four-cycle
       windows agree within 0.5 ps; a sample that does not settle gives no figure and fails the row.
     - phases bench; nutclk.measure.settled_spacings with its tests
   * - 3
     - moderate
     - The ring's own nodes spread by 6.1 to 6.8 ps, most of the budget, with no account of which devices
       set it.
     - The ring was run with mismatch on one device group at a time (make ring-groups, outside CI): the
       pair sets the differential spread (2.62 of 3.08 ps σ), the load units the single-ended one (0.99
       of 1.24 ps σ), which the outputs now follow. A redraw would need about four times the load and
       band device area. The ring is not redrawn.
     - make ring-groups at tt, extracted ring (design failures)
   * - 4
     - moderate
     - The cml2cmos block bench drove the converter with a pulse (1.86 ps σ) where a sine of the ring's
       swing gave 9.97 ps for the same converter.
     - The block bench drives 0.235 V peak to peak a side at the ring's common mode and 800 MHz through
       1 kΩ, reads two windows that must agree, and runs three fixed mismatch seeds.
     - make tb-cml2cmos (outside CI)
   * - 5
     - serious
     - The lock flag counted frequency only: with the pumps dead a ring within a count of the target set
       it (listed miss pumps_dead_tt_set), and at tt it rose with the phase still −265 to +243 ps off.
     - A phase window detector of kit cells beside the PFD (circuits/phase_window.spice); lock needs two
       exact-count windows with every divider edge inside the window. Loss of lock is a count off or
       misses in four successive windows; a miss alone sets the sticky STATUS bit missed.
     - window bench rows window_early, window_late, window_trials and window_settle at every corner;
       logic bench cases pumps_dead_tt_set, pumps_dead_between_bands, pumps_dead_near_target,
       counts_without_phase, supply_step_in_lock and phase_held_off_in_lock
   * - 6
     - minor
     - The nearest-band tie was neither specified nor checked: the other way passed every case while the
       pumps_dead ring moved from −30.7 to +30.7 MHz off.
     - On equal distance the band that the search chose is kept (datasheet, "Control logic").
     - logic bench case nearest_band_tie; slip 17 of "Slips against the logic bench" now caught
   * - 7
     - minor
     - A listed miss was excused whatever it failed on, so a slip that stopped the PFD enable still
       counted as the listed miss.
     - A listed miss names the failure it expects, and any other failure fails the bench. The bench has no
       listed miss now.
     - logic bench (tests/test_logic_bench.py)
   * - 8
     - minor
     - The acquire counter counted windows that missed and never cleared, where the datasheet said "after
       32 lock windows".
     - Every window from the PFD enable counts; lost is set after 32 windows without lock.
     - logic bench cases pumps_dead_near_target and counts_without_phase
   * - 9
     - serious
     - Lock from reset took 29.375 µs at ss_hot and 30.065 µs with the reference at 49.7512 MHz: the trim's
       two 256-cycle counts of div_out took 12 µs and vint was released at vmid, half a band from its
       lock voltage.
     - The trim counts the prescaler's output at ÷4 (nsel forced to 0) over 64 reference cycles, with
       code = round(K·N/(16·Δcount)), and vint is released from the ladder tap nearest the lock voltage
       that the two counts give.
     - model bench rows lock_time and lock_offset (project row, reference 0.5% off either way, N = 12
       and 16) at every corner (20.98, 21.06 and 20.88 µs, and 21.10, 21.00 and 19.57 µs with the reference off, in CI)

Review of the converters, the lock flag and the trim on the prescaler
---------------------------------------------------------------------

The changed plan (AC-coupled converters, a phase window lock detector, the trim counted on the
prescaler, the slow-cold mends) was reviewed by working cases through it by hand. The slow-cold mends
are later work and stay in signoff/pending (corner_crossings, band_wait, slow_cold_linear).

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - serious
     - A spacing is two converter delays and the ring's own error: at 2.5 ps σ a converter and 2.4 ps at
       the ring, 4.2 ps σ a spacing gives about 12 ps for the worst of 160. The converter's input settles
       at the mean of its own output, so about 0.3 ps/mV of trip-point mismatch remains.
     - Converters budgeted at 1.5 ps σ each on a sine of the ring's swing and 3.0 ps σ a spacing; the
       phases bench prints the ring nodes' single-ended crossings beside the differential ones.
     - cml2cmos block bench mismatch run and phases bench: 1.89 ps σ a converter on the block bench at
       tt and 2.7 to 3.3 ps on the ring, over the 1.5 ps budget, set by the second inverter and the
       input inverter's nmos (design failures); row phase_spacing stays in signoff/pending
   * - 2
     - serious
     - Counting the prescaler removes the 1/N that Δcount of div_out carries: at tt, N = 12, the code
       would go from 25 to 34 and the bandwidth past 2.5 MHz.
     - code = round(K·N/(16·Δcount)) with K·N from a table of the five N; the floor and ceiling tests on
       16·Δcount/N and the end-band tests against 16·N edges. K stays 1220, since a 64-cycle count of
       the prescaler at N = 16 has the edges of the old 256-cycle count.
     - model bench rows bandwidth_low, bandwidth_high and peaking over N = 12 to 16 at every corner;
       logic bench trim cases at N = 12 and 16
   * - 3
     - serious
     - A reset overlap of 0.5 ns at ss, 1.71 V, −40 °C leaves 48 ps of reset delay, 26 ps at ff_cold
       under the 150 ps minimum.
     - The overlap is budgeted at 0.85 ns and the PFD is unchanged; the integral pump's match at that
       crossing carries the static error.
     - model bench overlap at every corner; the crossing's pump match is open (signoff/pending,
       corner_crossings)
   * - 4
     - serious
     - A 10 mV supply step holds the divider edge about 1.1 ns off for about 1 µs; a loss of lock on window
       misses would restart calibration and drop the clock for 20 µs.
     - Lock on counts and window; loss of lock on a count error or misses in four successive lock
       windows; a miss alone sets the sticky bit missed.
     - logic bench case supply_step_in_lock (1.1 ns for 1 µs in lock, the flag stays up, missed set)
   * - 5
     - minor
     - The lock-time table summed to 26.9 µs from waits and counts that the RTL no longer has.
     - The datasheet's calibration sequence table is taken from the RTL's constants and the logic
       bench's lock case at tt, N = 16, with the flag's windows and the band wait.
     - datasheet, "Control logic"; logic bench case lock_tt_n16

Review of the loop over its whole range
---------------------------------------

The landed design was run at the crossings ss_cold (ss, high resistor and capacitor values, 1.71 V,
−40 °C) and ff_hot (ff, low values, 1.71 V, 125 °C) with the model and loop benches in a copied
configuration, and the project was tried from a fresh clone as a new user would. The findings, the fix
and what covers each are below. "CI" is the clean-clone run of .ci/run recorded in the README; the
crossing runs are those of the page "Corner crossings".

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - serious
     - At ss_cold the loop settled 86.4 ps off with the flag up: the integral pump's up and dn differed
       by 8.1 to 8.4% at 1.71 V (trim tail starved of headroom) and the PFD's reset overlap was 0.80 ns.
     - The integral pump's trim pair takes its gate from a replica reference, the replica resistor is
       600 kΩ and the servo integrator 0.6 pF; the proportional pump's switches are wider and the vref
       follower larger (design failures, "Trim servo at its end at ss_cold" and "Trim pair without a
       gate reference at ss_cold"). The reset overlap stays at its 0.85 ns budget.
     - pump bench row pump_int_match_slow_cold (a deck at −40 °C in the ss_hot run: 1.06% at code 1,
       branch run) and the pump rows at every corner (CI); pfd block bench at ss_cold, static offset
       2.63 ps (116 ps before); the loop bench at ss_cold (crossing run, page "Corner crossings")
   * - 2
     - serious
     - Every all-transistor deck at ss_cold failed its operating point, and ngspice's transient start
       dropped the .ic presets (vint 0.316 V for 0.475 V); the step run aborted on a first error of
       4880 ps.
     - Each deck that presets vint or vprop is checked at its first time point and stops with the deck,
       node, preset and value when they differ by over 1 mV (nutclk/ngspice.py). The cause was the
       prescaler's counter loop, whose dynamic nodes only off devices hold while its clock stands still
       at −40 °C; the loop decks preset two of them to the levels the operating point has at the
       sign-off corners (design failures, "Operating point of the loop decks at ss_cold").
     - tests/test_ngspice.py with the recorded cases tests/cases/ic_dropped_ss_cold and
       ic_kept_ss_cold; tests/test_loop_deck.py; loop bench at ss_cold (crossing run)
   * - 3
     - moderate
     - The model bench gave no figure at ss_cold: band 0 at vmid runs at 128.7 MHz and the probe's
       22.5 ns record held 2 crossings.
     - A probe that sees too few crossings lengthens its record from the period it saw, within a bounded
       number of reruns; a ring that does not oscillate is not rerun.
     - tests/test_vco_lengthen.py; model bench at ss_cold (crossing run)
   * - 4
     - serious
     - The ring took 668.7 ns to settle after a band step at ss_cold (band 7 to 8) against BAND_WAIT's
       200 ns; the co-simulation's plant stepped bands at once, so the lock time did not see it.
     - The slow part is the tail DAC's pass devices near the bias line, inside the drawn ring; BAND_WAIT
       is 40 reference cycles (800 ns) over the 391.1 ns measured on the AC-coupled converters, and the
       plant lags a band step by the band bench's time constant at its corner.
     - logic bench cases slow_band_settling_tt_n12 and slow_band_settling_tt_n16 (fail with BAND_WAIT
       10); model bench rows lock_time and lock_offset (CI); signoff/pending band_wait while the other
       corners' band steps are not rerun
   * - 5
     - minor
     - make main on a fresh clone stopped on a missing build/layout/vco.gds; the whole-loop deck
       printed nothing for 13 min 51 s and its error named the model bench; the loop bench's 60 minutes
       were under the 50 to 58 minutes of the deck.
     - main and plots depend on the layout; the whole run prints the simulated time and phase error each
       reference cycle and names the loop bench; make main runs under a configuration of its own with
       tripled time-outs.
     - tests/test_loop_progress.py; the main job on commit 7f2fb44 (datasheet, "Closed loop": 52
       minutes of wall time)
   * - 6
     - minor
     - make tb-vco CORNER=nokit ended in a KeyError and left an empty kit file; LoopParameters accepted
       N = 40 and N = 1.
     - An unknown corner stops with one line that names the known corners and writes nothing; the model
       refuses N outside 12 to 16 and other values outside their physical ranges.
     - tests/test_kit.py; tests/test_model.py (test_parameter_outside_its_range_fails,
       test_range_ends_pass)
   * - 7
     - minor
     - Documents mixed runs: K = 1060 against the RTL's 1220, five figure pairs that differed, a tuning
       plot of the schematic ring and plot titles hard-coded to "schematic".
     - Every table of the datasheet is generated from one named clean-clone run, and plot titles are
       taken from the view and corner of the run plotted.
     - benches/spec_table.py; tests/test_plots.py
   * - 8
     - minor
     - The datasheet gave no block diagram, input loads, block areas or supply drift held after
       calibration.
     - Datasheet section "Integration": block diagram, floorplan sketch, input capacitance from Liberty
       and an .ac bench, area estimates of the undrawn blocks, the supply move one calibration holds,
       with the advice to recalibrate once the supply has settled, and the ripple allowed as an estimate.
     - tests/test_integration.py; make diagrams and make integration
   * - 9
     - serious
     - Fast process, 125 °C: converter input stage 0.27 V above its chains' trip; no clock at 1.89 V,
       no prescaler clock at 1.71 V.
     - Chains' first NMOS return to the stage's foot, so their trip follows its bias point.
     - row hot_clock

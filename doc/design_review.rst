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
     - pending: nutclk:spec:bandwidth_low, nutclk:spec:bandwidth_high, nutclk:spec:model_agreement
   * - 3
     - serious
     - Trim law Ip = K·N/Δcount. The count of divider edges already carries 1/N, so Ip grows as N². At
       N = 12, ff_cold, with Kvi 30% high, ζ falls to 0.73 and peaking reaches 2.1 dB.
     - Ip code = round(K/Δcount) with one K for every N.
     - pending: nutclk:spec:peaking, nutclk_ctrl
   * - 4
     - serious
     - Integral pump not trimmed. At ff_cold Ii/Ci rises 1.36 times, so at N = 12 with Kvi 30% high
       peaking reaches 1.55 dB.
     - cp_int takes the trim code at Ip/7.4, which holds ωz/ωc over N and Kvi.
     - cp_int is built on the same 6-bit code as cp_prop (block bench benches/blocks/cp.sp, currents
       against code at each corner); the loop run uses it. Peaking itself: pending nutclk:spec:peaking.
   * - 5
     - serious
     - Trim windows of 128 cycles with a free-running divider give Δcount ±2 of 20 to 28, and the
       bandwidth error budget sums to 27%.
     - 256-cycle windows with the divider reset at the opening of each calibration window, so Δcount is
       at least 39 and exact to ±1.
     - pending: nutclk_ctrl, nutclk:spec:bandwidth_low
   * - 6
     - serious
     - div_out counted in the ref_clk domain aliases during band search, so every step reads slow and
       lock is never declared.
     - A counter clocked by div_out, gated by a level set on a falling ref_clk edge, with two-flop
       synchronisers and a done toggle.
     - pending: nutclk_ctrl, nutclk:spec:logic_bench
   * - 7
     - serious
     - ref_clk stops low while locked: DN stays set, vint runs to the rail and lock stays asserted.
     - Reference watchdog in the div_out domain clears lock, sets lost and disables the PFD after four
       divider periods with no reference edge.
     - pending: nutclk_ctrl, nutclk:spec:logic_bench
   * - 8
     - serious
     - nsel written while locked, or between the two trim counts, leaves lock asserted at the wrong
       frequency, or wraps Δcount and sets an 11 dB peaking.
     - Configuration copied at calibration start, restart on a write, signed Δcount between bounds, code
       clamped to 1 to 63, nsel above 4 refused.
     - pending: nutclk_ctrl, nutclk:spec:logic_bench
   * - 9
     - serious
     - vref taken straight from the ladder's vmid tap adds about 5.8 kΩ in series with Rp and raises ωc by
       48%.
     - vref from a unity-gain follower on vmid with at most 600 Ω output resistance to 10 MHz.
     - loop_filter block bench (benches/blocks/loop_filter.sp, output resistance by .ac); the loop run
       carries the follower. Model use of the measured resistance: pending nutclk:spec:model_agreement.
   * - 10
     - serious
     - Phase spacing budgeted at 2.9σ of one spacing, while the row takes the worst of 8 spacings over
       20 samples.
     - 2.4 ps σ a spacing, systematic skew at most 1 ps.
     - pending: nutclk:spec:phase_spacing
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
     - pending: nutclk_ctrl, nutclk:spec:lock_time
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
       runs in parallel on eight cores).
   * - 14
     - minor
     - −98 dBc/Hz at 1 MHz from a 3 mW ring is beyond equation 16.
     - VCO target restated as −95 dBc/Hz at 1 MHz including flicker.
     - pending: nutclk:spec:jitter
   * - 15
     - minor
     - Lock window of ±1 count, PFD enabled on the divider release edge, lock budget without re-forcing
       vint, 1 µA pump step, eight buffers counted instead of nine, nsel 5 to 7 unmapped.
     - Exact count, PFD enabled one edge later, 26.9 µs budget, 0.75 µA steps, nine buffers in the power
       budget, nsel above 4 refused.
     - loop row power (nine buffers in the run); pending nutclk_ctrl, nutclk:spec:lock_time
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
logic and the model, which are not built yet, so their rules stand in the pending list.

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
     - make drift (schematic, tt process); pending: drift_supply
   * - 2
     - serious
     - At ff_cold with N = 12 the band search ends at band 0 with the count still fast at vmid, and
       stops in a calibration error although the loop could lock there with vint above vmid.
     - At an end band, an error is reported only if the count at vlo or vhi shows the target outside
       that band. Lock time runs at N = 12 and 16 at every corner.
     - pending: nutclk_ctrl, nutclk:spec:lock_time
   * - 3
     - serious
     - A trim constant refitted at each corner hides the bandwidth error that the trim leaves, because
       the chip has one constant.
     - One trim constant for every corner and N. The loop bench already derives its preset code from
       one constant (code = round(K/Δcount), K = 2000); the model and the logic must read that same value.
     - loop bench at every corner; pending: model, nutclk_ctrl
   * - 4
     - serious
     - If div_out stops while locked, every lock window and the watchdog stop with it, so lock stays
       high with no output clock, and a calibration step waits for ever.
     - A timeout in the ref_clk domain on the done toggle after each window, taken as loss of lock, or as
       a calibration error during calibration. Tested with div_out stopped in both states.
     - pending: nutclk_ctrl
   * - 5
     - serious
     - A write of nsel or enable while not locked is ignored, and after a reference pause without
       auto_relock only rst_n restarts the loop.
     - A write to nsel or enable restarts the sequence from the configuration copy in every state.
       Tested with a write in each state.
     - pending: nutclk_ctrl
   * - 6
     - serious
     - Resetting the divider at every count window also hits the lock-detection windows, which puts
       a 10 ns phase error on the PFD every 1.28 µs.
     - The divider is reset only for calibration counts and once before the PFD is enabled, never while
       it is enabled. The loop bench resets the divider only before the enable. The logic bench must
       assert the rule.
     - pending: nutclk_ctrl

nutclk datasheet
================

nutclk is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 12 to 16 and delivers
eight phases of a 600 to 800 MHz clock, 45° apart, on SKY130 at 1.8 V ±5% from −40 to 125 °C. Every
figure below names the run that made it and says whether it comes from the schematic, the model or an
extracted layout. The ring oscillator and its tail bias are drawn, and the vco, model and loop benches
simulate the extracted ring (capacitance only) with every other block from its schematic.

Changes from the published design
---------------------------------

The ring is the four-stage differential ring with a PMOS symmetric load of *Design, Analysis and Total
Ionization Dose Test of a 3GHz Voltage-Controlled-Oscillator* (section III.A).

.. list-table::
   :header-rows: 1

   * - published
     - nutclk
     - reason
   * - 0.25 µm silicon-on-sapphire, 2.5 V
     - SKY130 bulk, 1.8 V ±5%
     - target process; the pair sits on a grounded body and pays body effect
   * - NMOS pair
     - nfet_01v8_lvt pair
     - headroom and gain at 1.71 V
   * - one load control Vbp
     - an integral and a proportional control device in parallel with the diode device
     - the dual-path loop drives the two controls separately
   * - tail bias Vbn sets the rate
     - a 4-bit band code switches binary-weighted load segments and tail segments together
     - equation 5 has no tail term, so the tail alone cannot move a band
   * - 3 GHz
     - 600 to 800 MHz, with MIM load capacitors on every stage
     - serial-link rate and eight phases of 156.25 ps
   * - dose-induced threshold shifts
     - process, supply and temperature corners
     - the same sensitivities of equations 5, 9, 12 and 13

Ports
-----

The top level circuits/nutclk.spice closes the loop. Until the control logic is built, its codes are
ports of the top level, set by the benches.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - ref_clk
     - in
     - 50 MHz CMOS reference
   * - en
     - in
     - PFD enable, high active
   * - force, sel1, sel0
     - in
     - force vint to a ladder tap (00 vmid, 01 vlo, 10 vhi, 11 vmid)
   * - b3 to b0
     - in
     - band code, b3 the most significant bit
   * - c5 to c0
     - in
     - trim code of both pumps, c5 the most significant bit
   * - nsel2 to nsel0
     - in
     - N − 12, 0 to 4
   * - div_rst
     - in
     - synchronous divider reset, high active
   * - clk0 to clk7
     - out
     - phase k lags phase 0 by k × 45°; each drives two sky130_fd_sc_hd__inv_4 inputs and 5 fF
   * - div_out
     - out
     - divided clock at the PFD

Operation
---------

The ring's integral and proportional control devices sit in parallel with the diode device of each
symmetric load, so the frequency falls as either control rises. The PFD's up output (reference ahead)
therefore drives the pumps' dn inputs. The band code is chosen with vint forced to vmid, and the trim
code is set by the trim law code = round(K/Δcount) with K = 1220 (TRIM_CONSTANT), where Δcount is the difference of
divider counts over 256 reference cycles with vint forced to vlo and to vhi. The integral window is vlo
to vhi, vdd/6 to 0.361·vdd.

Control logic
-------------

nutclk_ctrl (rtl/, SystemVerilog) runs in the ref_clk domain and counts div_out with a counter clocked by
div_out. The count gate is a level set on a falling ref_clk edge and passes into the div_out domain
through two flip-flops, and a done toggle returns the same way. A reference watchdog in the div_out
domain runs during calibration and lock. The reference's 3-bit Gray count crosses into the div_out
domain through two synchroniser stages and a compare stage, and four more divider edges with no change
flag the reference as missing, so the PFD goes off and lock clears on the seventh divider edge after the
last reference edge (114 ns after ref_clk stops low in lock at tt, logic bench). In lock this sets lost
and disables the PFD. In calibration it sets lost, and when the reference returns calibration restarts
if auto_relock is set, or the sequencer stays in lost with vint parked at vmid. The watchdog needs fewer
than five divider edges a reference period, which div_out meets below about 150 MHz (116 MHz at most in
a search, ff_cold, band 8, N = 12).
Its force output is named vint_force, because force is a reserved word of SystemVerilog, and drives the
loop filter's force input.

.. list-table:: Registers (port reg_addr, reg_wdata, reg_wr, reg_rdata in the ref_clk domain)
   :header-rows: 1

   * - address
     - register
     - fields
     - reset
   * - 0
     - CTRL
     - [0] enable, [1] auto_relock, [4:2] nsel (N − 12). Every accepted write restarts calibration from
       a new copy of the configuration. A write with nsel above 4 is dropped whole.
     - 0x11 (enabled, N = 16)
   * - 1
     - BAND
     - [3:0] band, [4] band_override. A read returns the band in use.
     - band 8
   * - 2
     - PTRIM
     - [5:0] ip_code, [6] trim_override. A read returns the code in use.
     - code 32
   * - 3
     - STATUS
     - [0] locked, [1] lost (sticky, cleared by writing 1), [2] cal_done, [3] cal_error, [4] busy
     - 0
   * - 4
     - KCOUNT
     - signed Δcount of the last trim, saturated to 8 bits
     - 0

Writes to BAND and PTRIM take effect at the next restart. The counts below are localparams of package
nutclk_pkg. The total is that of the logic bench's lock case at tt, N = 16 (plant parameter set of the
typical corner, RTL in Icarus, 25.78 µs); the close is the rest of that total after the other steps.
The logic bench's plant parameter sets (tt, ss_hot, ff_cold) are the model bench's plant.json from the
clean-clone run of .ci/run on commit 6c153a2 (trim constant 1220, the ring from its extracted layout,
the other blocks from their schematics); each set records that run (benches/plant_cases.py). The lock
detector counts frequency only: with the pumps dead, a ring held within one count (12.5 MHz at
800 MHz) of the target can set the flag until a window slips (a probe of the logic bench at tt: flag
up 9.71 µs after the PFD enable, lost 1.4 µs later); the logic bench keeps that case, pumps_dead_tt_set,
as a listed miss counted apart from its failures.

.. list-table:: Calibration sequence (reference cycles of 20 ns)
   :header-rows: 1

   * - step
     - cycles
     - µs
   * - reset synchroniser, configuration copy, vint forced to vmid (FORCE_WAIT 55)
     - 58
     - 1.16
   * - band search, four steps of 10 settling, 2 divider reset, 32 counting and the done toggle
     - 197
     - 3.94
   * - nearest band, two steps of 10 + 2 + 64 and the done toggle
     - 163
     - 3.26
   * - trim at vlo and at vhi, two steps of TRIM_WAIT 35 + 2 + 256 and the done toggle
     - 598
     - 11.96
   * - close: vint forced to vmid, the code written when the quotient is ready, the PFD held off for
       PUMP_WAIT 120 after it for the pumps' code step, divider reset, PFD enabled on the next falling edge
     - 133
     - 2.66
   * - lock, two windows of exactly 64 divider edges
     - 140
     - 2.80
   * - total
     - 1289
     - 25.78

The bias wait (BIAS_WAIT, 100 cycles) runs from reset beside the calibration and only holds back the PFD
enable. The trim code is round(K/Δcount) with K = TRIM_CONSTANT, clamped to 1 to 63, and Δcount must lie
between 12 and 120 or calibration stops in cal_error. A search that ends at band 15 is an error only when
the count at vlo is still below the target, and at band 0 only when the count at vhi is still above it.
The done toggle times out after 16 reference cycles, which is loss of lock when locked and cal_error while
calibrating. After 32 lock windows without lock, lost is set. The divider is reset only while the PFD is
disabled. An override code is copied at the restart, so the close then waits PUMP_WAIT as well.

The lock flag (STATUS bit 0) means that two successive windows of 64 reference cycles each held exactly
64 divider edges. It says that the frequency is locked, not that the phase has settled: in the model
bench at tt (extracted ring, K = 1060, run by hand) the flag rose 25.78 to 25.90 µs after reset release
with the phase error at the PFD between −265 and +243 ps over N = 12 to 16, and the error stayed within
50 ps from 24.94 to 27.50 µs. Row lock_time counts to the later of the two.

Logic flow
----------

The control logic nutclk_ctrl goes through the stock OpenROAD flow on sky130hd from the RTL by one
script (flow/run.py, the flow bench, make flow), repaired at the slow and the fast corner, and is then
timed on the routed netlist by OpenSTA at each corner loaded alone, with 5% early and late derates
on cells and nets. The flow's extraction rules have a nominal corner only: the script scales its
extraction by 1.11 at the slow corner and 0.89 at the fast one, a choice that follows sign-off's
RC corners, not a separate extraction. The kit has no slow Liberty at 125 °C; the slow corner is
100 °C at 1.60 V. The flow's make lvs fails as installed and is left out. Clocks: ref_clk at 20 ns;
div_out at 5.5 ns, twelve periods of 2.18 GHz, above the top band's highest frequency at ff_cold
(1841 MHz on the extracted ring, about 2.1 GHz on the schematic). The crossings are bounded at the
synchronisers' first stages (gate, gray and watch into div_out; done and missing into ref_clk) by
set_max_delay with no hold check; the count bus, held while it is read, and the watchdog flag into
pfd_en, lock and the status bit by one reference period. Figures from the flow bench (routed layout):
the slacks and violations as the clean-clone run of .ci/run on commit d3016e5 printed them, the die,
cells, per-corner slacks and power from its comment lines in a signoff sim run of the same flow.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die, core (µm²)
     - 175.0 × 175.0 µm (30,628), core 29,090
   * - cells
     - 1,347 standard cells (214 registers) and 384 taps, 47.9% of the core
   * - setup slack, slow (ss, 100 °C, 1.60 V, RC × 1.11) / fast (ff, −40 °C, 1.95 V, RC × 0.89) (ns)
     - 0.364 / 2.993
   * - hold slack, slow / fast (ns)
     - 0.290 / 0.095
   * - detailed-route violations
     - 0
   * - power at tt, ref_clk 50 MHz, div_out 66.7 MHz, inputs toggling 0.1 a clock (mW)
     - 1.86 (clock tree 0.44, sequential 0.63, combinational 0.79)

The worst setup path at the slow corner is the divider-domain counter's increment (counter.count[1]
to count[5]); the worst hold path at both corners is the removal check of the reference-domain reset
synchroniser. The logic's 1.86 mW replaces the plan's 0.5 mW estimate in the power budget: with the
spur run's 8.86 mW of the analog blocks at tt (section "Closed loop"), the PLL takes about 10.7 mW,
against the 20 mW row. The combinational share follows the assumed input activity; the clock and
sequential share (about 1.07 mW) hardly does.

Ring oscillator
---------------

Vco bench with the buffer bank and the bias block. The extracted figures are from the clean-clone run
of .ci/run on commit 6c153a2 (the drawn ring, capacitance only); the schematic figures from the
clean-clone run before the ring was drawn into the loop benches (commit 55fc188, schematic ring with
4 fF wire estimates). The swing rows are from earlier vco bench runs and were not rerun.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, schematic / extracted
     - ss_hot, schematic / extracted
     - ff_cold, schematic / extracted
   * - band 0 at vhi (MHz)
     - 417.3 / 373.0
     - 332.7 / 298.6
     - 549.0 / 489.5
   * - band 15 at vlo (MHz)
     - 1525 / 1367
     - 1126 / 1011
     - 2059 / 1841
   * - smallest band overlap (% of span)
     - 42.8 / 43.15
     - 35.8 / 35.85
     - 45.7 / 45.91
   * - smallest stage gain
     - 2.53 / 2.529
     - 2.02 / 2.015
     - 2.88 / 2.883
   * - load regions that oscillate (band 8)
     - 3 / 3
     - 3 / 3
     - 3 / 3
   * - linear margin of the integral device at vhi (mV)
     - 147 / 148.5
     - 274 / 274.7
     - 114 / 115.5
   * - margin of the integral device to its model's vdsat at vhi (mV)
     - 91.5 / 92.77
     - 206 / 207.1
     - 49.7 / 51.09
   * - Kvi, Kvp in the 800 MHz band (MHz/V)
     - −352, −352 / −306.8, −306.7
     - −223, −222 / −197.6, −197.9
     - −530, −531 / −459.6, −460.1
   * - band for 800 MHz
     - 4 / 6
     - 9 / 11
     - 1 / 2
   * - ring power at 800 MHz (mW)
     - 2.62 / 3.09
     - 2.94 / 3.30
     - 2.47 / 2.78
   * - single-ended swing, common mode at p0 (mV, V), schematic
     - 239, 1.67
     - 206, 1.59
     - 250, 1.76

The extracted ring runs at 0.89 to 0.90 of the schematic, so 800 MHz falls two bands higher at tt and
ss_hot and one at ff_cold, where the tail current and the power are higher. The stage gain is measured
in the ring itself, every stage, from an ac current into the outputs of stages 0 and 2.

The tuning curves at tt are in tuning.png. The integral gain stays under the planned −500 MHz/V, and the
band span (103 to 137 MHz at tt) under the planned 150 MHz, because both follow the frequency of band 0,
which the ff_cold range limit caps. The linear margin is (Vsg − \|Vt\|) − Vsd of the integral device at
the lowest point of the cycle; the vdsat margin is the model's saturation voltage less Vsd, which for a
0.15 µm device lies below the overdrive.

The ring follows the supply, because its load gates are referred to vss (design review, first loop,
item 2). The vco bench measures it at each corner with the controls at the ladder's taps of each
supply, in the clean-clone run of .ci/run (schematic); no row holds these figures, and the repair is
open (pending drift_supply and slow_cold_linear; design note "Supply reference of the ring").

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - supply pushing of the 800 MHz band at vmid, 1.71 to 1.89 V (MHz/V)
     - 774.7
     - 676.1
     - 928.4
   * - margin by which the band's window, chosen at the corner's supply, holds 800 MHz at 1.71 and
       1.89 V (MHz)
     - −16.97
     - −100.9
     - −115.3
   * - at ss, 1.71 V, −40 °C: band 0 at vhi (MHz), linear margin of bands 0 and 15 at vhi (mV)
     - 87.92, −964.5
     -
     -

The slow-cold row is one crossing whichever corner runs the bench, so the bench builds it in its tt
run alone (earlier runs built it at every corner and agreed within 0.1 MHz). These figures are from the
extracted ring in the clean-clone run on commit 6c153a2.

The model bench measures the pushing of the free-running ring with vint and vprop held, as Ci and Cp
hold them, at the corner's supply and 10 mV above it (938.9, 829.6 and 1001.1 MHz/V at tt, ss_hot and
ff_cold, extracted ring), and runs the loop model at N = 16 on that step. The largest phase error at
the PFD is 1103, 1179 and 1136 ps, about 110 to 118 ps per mV of supply step (stretch row
supply_step_stretch, 50 ps, missed). The ring's supply reference, whose three recorded attempts are
in the design note "Supply reference of the ring", is the repair.

Drawn ring oscillator
---------------------

The vco cell (four delay cells, the tail DAC, the band decode, the tail bias stack and the eight MIM
capacitors) is drawn by layout/vco.py, a klayout.db script that writes build/layout/vco.gds (make
layout); doc/layout.png is drawn from the same layout by the script (make layout-png). The four stage cells are alike and face the same way, placed in the folded
order 0, 1, 3, 2 so that no link spans more than two stages, and each half of a stage is the mirror of
the other. The tail DAC's 22 units stand in a mirror-symmetric order about the centre, a p-tap ring
surrounds the pair and the tail and an n-tap ring the loads, and each stage has one MIM capacitor with
p on its top plate and one with n. Every ring node runs on its own met2 track. Each stage's pair of
tracks spans three whole stages, a vdd met2 shield runs between the pairs and outside the outer two, and
every lead of a stage crosses both tracks of its pair, so that the two halves of a stage see the same
wiring. The cell measures 104.2 by 50.85 µm (5299 µm²).

signoff/vco.toml judges the drawn cell: zero errors in Magic's full rules and in the kit's KLayout
deck, an LVS match with circuits/vco.spice, capacitance-only extraction (645.1 fF of wiring in all),
row drawn_cover on the extracted netlist with the schematic buffer bank, bias block and inv_4 loads as
the ring's load, and the project row coupling_mismatch (ring bench). The extracted ring carries 35.4 to
36.1 fF of wiring on each ring node, 2.9 to 3.3 fF of it to the shields, and each stage's two halves
match within 0.035 fF in their cross and straight couplings, their capacitance to the supplies and in
total (1.44 fF apart before the shields). The ring runs at 0.90 of the schematic's frequency at every
corner. The schematic carries no wire estimates on the ring; the vco, model and loop benches of
signoff/nutclk.toml simulate the extracted netlist.

.. list-table::
   :header-rows: 1

   * - figure (MHz)
     - view
     - tt
     - ss_hot
     - ff_cold
   * - band 0 at vhi
     - schematic (vco bench)
     - 417.3
     - 332.7
     - 549.0
   * - band 0 at vhi
     - extracted (ring bench)
     - 377.1
     - 301.4
     - 495.3
   * - band 15 at vlo
     - schematic (vco bench)
     - 1525
     - 1126
     - 2059
   * - band 15 at vlo
     - extracted (ring bench)
     - 1379
     - 1020
     - 1859
   * - cover margin over 600 to 800 MHz (drawn_cover, at least 0)
     - extracted (ring bench)
     - 42.08
     - 23.58
     - 63.60

The cover margins are from the clean-clone run of .ci/run on commit 6c153a2 (`signoff run
signoff/vco.toml`); the band rows above them from the vco bench of the run before the shields were
drawn (schematic, and extracted by the ring bench). The smallest cover term is the overlap of bands 14
and 15 at tt and ff_cold and of bands 10 and 11 at ss_hot.

Output phases
-------------

Phases bench (benches/phases.py, row phase_spacing), transistor-level simulation of the extracted drawn
ring (capacitance only) with the buffer bank (cml2cmos: the eight phase buffers, the prescaler's buffer
and the dummies), the bias block and the loads from their schematics; each output drives two
sky130_fd_sc_hd__inv_4 inputs and 5 fF. Each run is one sample of the kit's mismatch models on every
device, with a fixed seed: samples 1 to 20, sample k with seed k at every corner. The run finds the band
and the integral voltage for 800 MHz as calibration and the loop do (a walk over the bands with vint
and vprop at vmid, then vint interpolated from a second point at the end of the window), settles for
eight cycles and records four whole cycles of clk0 at 50 steps a cycle. Outputs cross at vdd/2, ring
nodes where p equals n of their stage (clk k follows stage k mod 4, inverted for clk4 to clk7). A
spacing is the mean over the four cycles of clk(k+1) − clk(k), the last one the next clk0 − clk7; its
error is its distance from 156.25 ps after the eight spacings are scaled to add up to 1.25 ns.

The loop holds the period at 1.25 ns; the bench's run is left within 2% of it and its spacings are
scaled. That assumes every spacing moves in proportion to the period. It holds for the ring's stage
delays, while a difference of two buffer delays does not scale, so that part of an error is off by the
relative frequency error of the run, 0.23 to 0.51% here (801.87 to 804.05 MHz before scaling), under
0.3 ps on the largest errors.

The figures are from the phases bench run `signoff sim signoff/nutclk.toml phases --corner CORNER -j 2`
at tt, ss_hot and ff_cold, one corner after the other, on commit 7794d09 (2026-12-23). The tables were
made by benches/phases_table.py from each sample's spacings.csv and summary.json of that run (one
argument a corner, the folder of its sample folders). It reads the spacing errors at the three decimals
of spacings.csv, so a figure can differ in the last digit from the bench's own print (the least worst
sample at ss_hot is 13.53 ps here, 13.52 ps in the print). σ is the standard deviation over the samples
(n − 1).

Row phase_spacing, the largest spacing error over the 20 samples at most 10 ps, is missed at every
corner: 48.74, 52.98 and 50.32 ps at tt, ss_hot and ff_cold, and no sample meets it (11.77 ps at
least). The error comes from the buffers, not the ring: the ring nodes' own spacings stay within
6.14 ps of 156.25 ps, while each buffer's delay from its ring node's crossing spreads by 9.7 to 18.8 ps
σ over the samples. The offsets of a buffer's mirror load and input pair, met by the ring's slow
differential edge, cause that spread; the 1.86 ps σ of the pulse-input run in section "Blocks" is not
borne out on the ring (design failures, "Phase spacing under the kit's mismatch", with the buffer's
sensitivity by device and four attempts, none adopted). The worst sample is sample 17 at each corner,
where clk0's buffer is late: at tt its delay is 298.76 ps against 253.00 to 271.14 ps for the other
seven (its spacings.csv), so clk7 to clk0 stretches by 40.08 ps and clk0 to clk1 shrinks by 48.74 ps.
The largest σ of a single spacing error is 18.92 to 22.72 ps, against the 2.4 ps σ a spacing of the
plan's budget (design review, plan review, item 10).

.. list-table:: Spacing of the output phases
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - samples
     - 20
     - 20
     - 20
   * - band; run frequency before scaling (MHz)
     - 6; 801.87 to 803.47
     - 11; 803.08 to 804.05
     - 2, 3; 803.12 to 803.91
   * - largest spacing error (ps), row phase_spacing
     - 48.74
     - 52.98
     - 50.32
   * - its sample and pair
     - sample 17, clk0 to clk1
     - sample 17, clk0 to clk1
     - sample 17, clk0 to clk1
   * - largest spacing error of a sample, least and median over the samples (ps)
     - 11.77, 29.66
     - 13.53, 31.10
     - 13.12, 29.03
   * - largest spacing error at the ring nodes (ps)
     - 6.11
     - 6.14
     - 5.84
   * - largest systematic skew, mean of a pair's error over the samples (ps)
     - 5.21
     - 5.18
     - 5.56
   * - largest σ of a pair's error over the samples (ps)
     - 20.49
     - 22.72
     - 18.92
   * - bank power, mean (least to largest) (mW)
     - 4.97 (4.81 to 5.21)
     - 4.06 (3.94 to 4.23)
     - 6.38 (6.09 to 6.74)

.. list-table:: Delay from the ring node's crossing to the rising output (ps)
   :header-rows: 1

   * - output
     - tt, mean, σ
     - ss_hot, mean, σ
     - ff_cold, mean, σ
   * - clk0
     - 265.2, 14.5
     - 337.1, 15.2
     - 206.5, 14.1
   * - clk1
     - 264.6, 13.7
     - 336.8, 16.5
     - 206.3, 13.5
   * - clk2
     - 261.8, 11.7
     - 333.3, 10.5
     - 203.9, 9.7
   * - clk3
     - 259.9, 11.9
     - 331.5, 14.0
     - 201.1, 11.8
   * - clk4
     - 260.4, 12.6
     - 332.2, 13.3
     - 201.5, 12.2
   * - clk5
     - 262.0, 11.7
     - 333.9, 12.9
     - 202.1, 12.0
   * - clk6
     - 264.9, 17.6
     - 336.2, 18.8
     - 206.0, 16.6
   * - clk7
     - 260.9, 12.4
     - 333.0, 13.0
     - 201.9, 12.6

.. list-table:: Duty cycle of the output (%)
   :header-rows: 1

   * - output
     - tt, mean, σ
     - ss_hot, mean, σ
     - ff_cold, mean, σ
   * - clk0
     - 51.85, 2.35
     - 51.03, 2.33
     - 50.56, 2.26
   * - clk1
     - 52.00, 2.07
     - 51.03, 2.27
     - 50.60, 2.22
   * - clk2
     - 52.50, 2.26
     - 51.62, 2.15
     - 50.92, 1.65
   * - clk3
     - 52.80, 1.91
     - 52.03, 2.12
     - 51.39, 2.00
   * - clk4
     - 52.93, 2.22
     - 52.20, 2.35
     - 51.56, 2.10
   * - clk5
     - 52.61, 1.70
     - 51.82, 1.72
     - 51.38, 1.95
   * - clk6
     - 51.94, 3.09
     - 51.18, 3.26
     - 50.64, 2.78
   * - clk7
     - 52.72, 2.19
     - 51.89, 2.27
     - 51.40, 2.15

The duty cycles average 50.56 to 52.93% with 1.65 to 3.26% σ a buffer; over all samples and outputs
they run from 45.07 to 59.46% (the bench's duty_min_pct and duty_max_pct). A duty-cycle corrector is
not built (pending duty_cycle_corrector). The bank power is that of the cml2cmos cell's own supply
(nine buffers, the dummies and the bias diode), without the loads.

The mean of each spacing error over the samples is the part common to all of them: at most 5.21, 5.18
and 5.56 ps in magnitude. With a standard error of the mean of 4.2 to 5.1 ps, 20 samples do not tell
it from zero, and since each sample runs with the same seed at the three corners, the three columns
follow one pattern and are not three independent estimates. The plan's 1 ps of systematic skew is
neither shown nor ruled out by this run; a run without mismatch would measure it and was not made.
The eight errors of a sample add up to zero, so the 160 errors of a corner in the histogram come in
sets of eight that balance.

.. list-table:: Systematic skew: each spacing error's mean over the samples (ps)
   :header-rows: 1

   * - pair
     - tt
     - ss_hot
     - ff_cold
   * - clk0 to clk1
     - −1.66
     - −0.65
     - −1.28
   * - clk1 to clk2
     - −2.64
     - −3.59
     - −1.81
   * - clk2 to clk3
     - −1.85
     - −2.16
     - −2.93
   * - clk3 to clk4
     - 0.13
     - 0.09
     - −0.09
   * - clk4 to clk5
     - 1.73
     - 1.84
     - 0.79
   * - clk5 to clk6
     - 2.77
     - 2.15
     - 3.91
   * - clk6 to clk7
     - −3.71
     - −2.86
     - −4.16
   * - clk7 to clk0
     - 5.21
     - 5.18
     - 5.56
   * - largest magnitude
     - 5.21
     - 5.18
     - 5.56
   * - standard error of a mean, σ/√n, largest of the pairs
     - 4.58
     - 5.08
     - 4.23

.. list-table:: Spacing errors of all pairs and samples, bins of 5 ps (lower edge included)
   :header-rows: 1

   * - error (ps)
     - tt
     - ss_hot
     - ff_cold
   * - −55 to −50
     - 0
     - 1
     - 1
   * - −50 to −45
     - 2
     - 2
     - 0
   * - −45 to −40
     - 2
     - 2
     - 1
   * - −40 to −35
     - 2
     - 1
     - 1
   * - −35 to −30
     - 0
     - 4
     - 2
   * - −30 to −25
     - 8
     - 5
     - 7
   * - −25 to −20
     - 9
     - 12
     - 8
   * - −20 to −15
     - 10
     - 9
     - 12
   * - −15 to −10
     - 11
     - 10
     - 11
   * - −10 to −5
     - 15
     - 13
     - 16
   * - −5 to 0
     - 19
     - 20
     - 24
   * - 0 to 5
     - 23
     - 18
     - 15
   * - 5 to 10
     - 13
     - 20
     - 17
   * - 10 to 15
     - 13
     - 11
     - 10
   * - 15 to 20
     - 7
     - 4
     - 14
   * - 20 to 25
     - 15
     - 11
     - 11
   * - 25 to 30
     - 2
     - 8
     - 3
   * - 30 to 35
     - 4
     - 4
     - 3
   * - 35 to 40
     - 2
     - 2
     - 4
   * - 40 to 45
     - 3
     - 2
     - 0
   * - 45 to 50
     - 0
     - 1
     - 0
   * - all
     - 160
     - 160
     - 160

Closed loop
-----------

Loop bench in `signoff run signoff/nutclk.toml` (the clean-clone run of .ci/run on commit 6c153a2),
extracted ring with every other block from its schematic, N = 16,
the specification's two-run substitute. The bench first measures the model's parameters at the corner
(as the model bench does, for N = 16 alone) and finds the preset band, integral voltage and trim code.

- The settling run has the PFD, both pumps, the loop filter and the bias on transistors and a behavioural
  ring and divider. The ring's frequency is a cubic in vint through the preset's ring runs (vprop at
  vmid) plus a parabola in vprop through three ring runs 40 mV apart, in the preset band at the same
  corner, and the gate load of the 32 integral and 32 proportional load devices stays on vint and
  vprop. It starts from the preset with the reference 1 ns ahead and runs 4 µs at a 50 ps step. Its
  oscillator is a phase state, so no ring cycle sets the step. The same decks at 25 and 50 ps gave
  23.93 and 24.00 ps of lock error at tt and 15.91 and 15.50 ps at ff_cold (settling decks of loop
  bench runs, run by hand at both steps without the kit's ngspice start-up file, so their figures
  differ from the bench's by some picoseconds).
- The charge run has the PFD, the pumps, the filter and the bias on transistors with vint held at the
  settled value, and steps the phase error at the PFD pins from −120 to +120 ps over nine cycles. The
  static offset is the error at which the integral pump's charge per cycle is zero. The residue is the
  largest distance of the settling run's error from that offset over its last 20 cycles.
- The step run has every block on transistors and steps both the phase and the frequency, so that both
  loop paths act. Two open-loop probes at the settled controls find the lock voltage (the last probe
  over the fitted integral gain), vint starts above it so that the ring runs 4 MHz low, the reference is
  placed 400 ps ahead of the offset phase, and the run covers 22 reference cycles at 36 steps a ring
  cycle. It must count 16 ring cycles in every divider cycle after the enable, and its phase errors are
  compared cycle by cycle with the sampled model's response to the same step. The figure is the largest
  difference as a share of the largest transistor error. On the recorded tt run (tests/cases,
  schematic ring) the nominal model differs by 4.22%, and models with the integral path removed, Kvi
  halved or doubled and Kvp 0.75 or 1.25 times by 27.4, 45.7, 72.0, 20.8 and 21.0% (tests/test_model.py),
  so a Kvp error of 25% sits just past the row.
- The spur run has every block on transistors at 100 steps a ring cycle and starts in lock at the offset
  phase (at tt, from one loop bench run's controls, the same run gave −64.99 dBc and 8.865 mW at 100
  steps, −65.72 dBc and 8.864 mW at 200 and −67.23 dBc and 8.868 mW at 70, by hand; 100 halves the
  run's steps). One open-loop probe at 100 steps from the step run's corrected vint measures the ring, and vint
  moves by its frequency error over the fitted integral gain. Spur and power are read over reference
  edges 1 to 5 after the enable, where the error may move at most 5 ps a cycle.

.. list-table::
   :header-rows: 1

   * - figure
     - run
     - tt
     - ss_hot
     - ff_cold
   * - largest phase error, last 20 reference cycles (ps)
     - settling
     - 24.60
     - 43.76
     - 10.28
   * - static offset at the PFD pins (ps)
     - charge
     - −16.69
     - −39.24
     - −10.72
   * - residue, largest distance from the offset over the last 20 cycles (ps)
     - settling
     - 7.91
     - 4.52
     - 0.57
   * - largest model error on the phase and frequency step (% of the largest error)
     - step
     - 3.71
     - 5.68
     - 2.45
   * - reference spur (dBc)
     - spur
     - −65.72
     - −64.01
     - −64.85
   * - supply power (mW)
     - spur
     - 8.86
     - 8.07
     - 10.14

The following sequences are from the earlier 500 ps phase step on the schematic ring. The phase errors of the step run at tt, from the offset, were 499 447 377 316 259 210 170 135 103 78 58 39 23 11 ps on transistors against
499 439 365 296 236 186 144 109 80 57 37 22 9 −2 ps in the model. With the PFD held off the same run at tt gave 98.1% model error (loop bench
run outside CI on the first pumps), so only a working loop meets the 20% row. The static offset comes
from the PFD input path, not from the pumps: the model's offset from the pump mismatch and the reset
overlap is under 0.2 ps at every corner. At ss_hot the all-transistor loop moves on toward about −44 ps
in the spur run, some 10 ps beyond the charge run's offset, for a reason not found yet. The spur figure
is taken from the edge times of clk0 in a noiseless run; it is a deterministic spur, not a random
jitter figure.

The whole loop on transistors, every block at once, is the main job (make main, tt): from the preset
with the reference 1 ns ahead for 2.5 µs. Its last run, before the pump units were grown, gave 35.8 ps
of largest phase error over the last 20 reference cycles, −62.0 dBc and 8.35 mW, and 3.94% model error
over all 125 cycles, in 50 minutes of wall time with the stock ngspice build. lock.png shows that run
with the model's sequence. It has not been run since the pump and noise repairs.

Loop model
----------

The model (nutclk/model.py) follows the phase error e, the divider's lag behind the reference in
seconds, from one reference edge to the next. Between edges

   Ci·dvint/dt = i_int,   Cp·dvprop/dt = i_prop − vprop/(Rp + r_vref),   de/dt = −(Kvi·vint + Kvp·vprop)/(N·f_ref).

At each reference edge the PFD samples e, taken the divider delay before the edge. The leading pump
conducts for \|e\|, and both pumps then conduct for the reset overlap, which adds the difference of the up
and dn currents. Each interval is integrated in closed form. For small signals the open-loop gain is
L(s) = (a/s² + b/(s(1 + sτ)))/T with a = −Kvi·Ii/(N·f_ref·Ci), b = −Kvp·Ip·(Rp + r_vref)/(N·f_ref),
τ = (Rp + r_vref)·Cp and T = 1/f_ref, and its sampled form L_d(z) gives the closed loop
H = L/(1 + L_d). The bandwidth is the first frequency above the peak where \|H\| is 1/√2, and the peaking
is the largest value of 20·log\|H\|.

The model bench (signoff bench model) measures every parameter at the corner before it runs the model:
the 16 bands at vlo, vmid and vhi; the band search and lock voltage for each N on that table; Kvi and Kvp
by ±50 mV differences at each N's operating point; both pumps over the window at each code; the
proportional pump's charge per second of PFD pulse at the lowest and the highest code of the five N
(between them its ratio to the DC current is interpolated in the code); the PFD reset overlap; the
divider delay at an odd and an even N; Rp, Ci, Cp and the vref output resistance by .ac; the force time
constant; and the pumps' settling after a supply ramp. Each N's band and code are those that the RTL
sets in its co-simulation around the behavioural plant at the corner. The lock time runs to phase
lock, worst of N = 12 to 16 (section "Control logic"). The figures below are from the model bench in the
clean-clone run of .ci/run on commit 6c153a2 (extracted ring, K = 1220); that run still measured the
pulse charge at every N (the interpolation is within 0.16% of it) and the divider delay at every N
(within 0.12 ps at each parity).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - Kvi, Kvp at N = 16 (MHz/V)
     - −313.6, −310.8
     - −204.8, −202.1
     - −401.8, −429.0
   * - Kvi over N = 12 to 16 (MHz/V)
     - −295.3 to −350.8
     - −188.1 to −206.1
     - −401.8 to −520.7
   * - band, Δcount and trim code, N = 12 to 16
     - bands 3 to 6, 48 to 34, codes 25 to 36
     - bands 6 to 11, 29 to 21, codes 42 to 58
     - bands 0 to 2, 78 to 54, codes 16 to 23
   * - integral pump up, dn at the N = 16 code (µA)
     - 5.984, 5.985
     - 7.813, 7.815
     - 4.715, 4.716
   * - proportional pump up, dn at the N = 16 code, pulse charge (DC) (µA)
     - 42.28, 37.76 (45.12, 44.52)
     - 50.82, 39.83 (58.63, 57.95)
     - 34.39, 32.99 (35.53, 35.34)
   * - Ci, Cp (pF), Rp (kΩ)
     - 11.06, 1.345, 12.00
     - 12.40, 1.505, 14.24
     - 9.78, 1.193, 10.11
   * - vref output resistance at 2 MHz, largest to 10 MHz (Ω)
     - 33, 160
     - 72, 369
     - 16, 76
   * - PFD reset overlap (ps); divider delay, even and odd N (ps)
     - 588; 464.7, 467.4
     - 826; 629.3, 633.3
     - 432; 356.7, 358.9
   * - force time constant (ns), pump settling after the supply ramp (µs)
     - 82, 2.06
     - 117, 1.60
     - 58, 2.46
   * - closed-loop bandwidth over N = 12 to 16 (MHz)
     - 1.919 to 2.101
     - 1.692 to 1.807
     - 1.938 to 2.236
   * - largest jitter peaking (dB)
     - 0.74
     - 0.75
     - 0.85
   * - slowest settling time constant (µs)
     - 0.78 to 0.83
     - 0.90 to 0.96
     - 0.59 to 0.65
   * - lock from reset to phase lock, worst of N = 12 to 16 (µs)
     - 27.46
     - 29.32
     - 26.26

The spread of the bandwidth over N comes from the curvature of the band curves: the trim divides by the
chord slope between vlo and vhi, while the loop sees the local slope at its lock voltage, which runs
from 0.90 to 1.11 of the chord at tt. The pump settling after a supply ramp (every pump current within
1% of its final value, model bench) exceeds the sequencer's 2 µs BIAS_WAIT at tt and ff_cold, which is
harmless because the PFD is enabled about 24 µs after reset. At 50 steps a VCO cycle the band edges
read 0.07 to 0.18% low and Kvi and Kvp 0.73% and 0.53% low in magnitude against 200 steps (model bench
step check at tt, run once outside CI), which leaves bands and trim codes unchanged.

Jitter estimate
---------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an
estimate from simulated sensitivities and device noise (nutclk/noise.py, run by the model bench at tt).
The ring's impulse sensitivity comes from 21 charge kicks of 0.005 of the node charge (0.261 fC on the
extracted ring at tt, moving the timing by 0.29 ps rms and 0.53 ps at most) into p0 and n0 in one
transient at 200 steps a cycle; a half-size kick at the first kick's phase differs from the fitted
sensitivity by 0.034 of the ISF's rms on the extracted ring at tt (0.098 on the schematic ring), against
a tolerance of 0.10. Kicks of 0.02 and 0.04 of the node charge (1.05 and 2.09 fC, moving the timing by
up to 4.4 ps) give 1.002 and 1.003 times the timing shift per unit charge of the 0.005 kicks; kick by
kick they depart from them by 0.031 and 0.036 of the ISF's rms (0.072 and 0.105 at most, at the ISF's
steepest zero crossing), and those departures are common to both sizes (correlation 0.96), so they
are the numerical scatter of the small kicks rather than nonlinearity. With the ISF of the larger kicks
the ISF's rms rises by 0.25% and 0.64%, the ring's jitter contribution from 7.35 to 7.40 and 7.44 ps
and the total estimate from 7.81 to 7.86 and 7.90 ps (make isf-check, run once outside CI at the N = 16
operating point of the clean-clone run on commit 6c153a2, extracted ring, tt). Its device noise comes from .noise at 16
points of a settled cycle with the ring nodes held at their transient voltages. The loop filter and the
pumps come from .noise at the locked operating point (pump noise scaled by the on fraction of the
cycle), the reference path from the edge noise of a kit inverter counted over 31 stages. Each source
reaches the output through its own transfer of the loop model, integrated from 10 kHz to 25 MHz. The
phase noise by source is in phase_noise.png (model bench at tt, schematic blocks).

.. list-table:: Integrated jitter at tt, 10 kHz to 25 MHz, estimate (model bench in the clean-clone run of .ci/run on commit 6c153a2, extracted ring)
   :header-rows: 1

   * - source
     - ps rms
   * - ring
     - 7.35
   * - Rp and vref follower (vprop)
     - 1.89
   * - proportional pump
     - 1.57
   * - integral pump
     - 0.99
   * - reference, PFD and divider
     - 0.03
   * - total
     - 7.81

The free-running ring is −91.3 dBc/Hz at 1 MHz from 800 MHz, with a flicker corner of 130 kHz, against
the plan's −95 dBc/Hz (schematic ring, commit 55fc188). What is left is the white noise of the delay
cells (input pair and tail units) and the bias block, at the 0.2 V single-ended swing. On the extracted
ring, with the loop at K = 1220, the estimate is 7.81 ps (table above, clean-clone run on commit 6c153a2),
inside the stretch row of 8 ps. The clean-clone run on commit d3016e5, whose band table counts 6 cycles
a point and whose gains count 9, puts the ring's operating point 0.5 mV away and gives 7.89 ps (ring
7.43 ps, the other sources unchanged to 0.01 ps; half-kick difference 0.004). The PLL figure of merit
10·log((σt/1 s)²·P/1 mW), from 7.89 ps at tt, is −212.6 dB with the analog blocks' 8.86 mW and
−211.8 dB with the routed logic's 1.86 mW added, an estimate; published ring PLLs reach about −225 to
−235 dB.

Blocks
------

Schematic, block benches (make tb-BLOCK CORNER=...).

.. list-table::
   :header-rows: 1

   * - block
     - figure
     - tt
     - ss_hot
     - ff_cold
   * - bias
     - ib_vco, ib_buf, each 10 µA output (µA)
     - 39.9, 19.9, 10.0
     - 32.0, 15.9, 8.0
     - 49.8, 24.8, 12.5
   * - bias
     - power (µW)
     - 220
     - 167
     - 288
   * - cml2cmos
     - delay rise, fall (ps)
     - 227, 211
     - 267, 261
     - 189, 171
   * - cml2cmos
     - duty of clk0 (%)
     - 48.7
     - 49.6
     - 48.6
   * - cml2cmos
     - bank power (mW)
     - 4.73
     - 3.79
     - 5.90
   * - pfd
     - reset overlap (ps)
     - 594
     - 827
     - 440
   * - pfd
     - reset delay (ps)
     - 257
     - 347
     - 194.5
   * - cp_prop
     - UP, DN at code 33 (µA)
     - 40.84, 41.40
     - 33.16, 33.61
     - 50.62, 50.80
   * - cp_int
     - UP, DN at code 33 (µA)
     - 5.491, 5.490
     - 4.478, 4.477
     - 6.739, 6.739
   * - cp_int
     - UP/DN mismatch over the window, every code (%)
     - −0.10 to 0.03
     - 0.004 to 0.71
     - −0.69 to 0.02
   * - cp_int
     - start-up after a 1 µs supply ramp, code 33 (µs, pump bench, lvt trim pair)
     - 1.34
     - 1.81
     - 1.10
   * - loop_filter
     - vlo, vmid, vhi (V)
     - 0.300, 0.475, 0.650
     - 0.285, 0.451, 0.618
     - 0.315, 0.499, 0.683
   * - loop_filter
     - vref output resistance at 10 MHz (Ω)
     - 158
     - 360
     - 75
   * - loop_filter
     - Rp (kΩ), Ci (pF), Cp (pF)
     - 12.0, 11.2, 1.30
     - 14.2, 12.5, 1.46
     - 10.1, 10.0, 1.15
   * - div_tspc, div_static
     - highest input frequency that divides correctly (GHz)
     - 3.5
     - 2.8
     - 4.5
   * - div_tspc, div_static
     - power at 800 MHz (µW)
     - 118
     - 109
     - 130

The pump, PFD and loop filter figures are from runs with the kit's ngspice start-up settings after the
pump units were grown 1.67 times and the followers resized; the PFD overlap at tt is from the run before
the dummy follower was resized, which does not touch the PFD. The divider bench runs N = 12 to 16 at the
top band's frequency (1525, 1120 and 2064 MHz at tt, ss_hot and ff_cold): every ratio is right, and the
least time from an mc edge to the next prescaler clock edge is 163, 239 and 93 ps (25, 27 and 19% of
the period). mc toggles only at N = 13 and 14. The bias, cml2cmos and divider power rows predate the
kit start-up settings and have not been rerun. The buffer bank's delay mismatch is 1.86 ps σ at tt with
a pulse input, over the 1.4 ps budget, from a 10-seed mismatch run outside sign-off. Of these blocks
none is drawn, so every figure here is from the schematic.

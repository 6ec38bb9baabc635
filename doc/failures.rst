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

VCO bench
   The stand-in buffer copy of the first bench left its outputs floating (singular operating point), an
   echoed operating-point vector was replaced by the ac plot, a run whose period hint came from a faster
   run counted one edge too few, and ngspice's gmin-stepping notes landed inside an echoed result line.
   The bench now requires the real buffer and bias blocks, stores values before the ac run, gives each
   run its own period hint, and reads its results from a file by whole lines.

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

Loop filter
-----------

vref follower output resistance
   The first follower gave 790 Ω at 10 MHz at tt and 1174 Ω at ss_hot, over the 600 Ω limit. With the
   output devices in weak inversion and a wider pair it gives 279 Ω at tt and 433 Ω at ss_hot.

Force settling slower than the sequencer step (open)
   The ladder and force switch put 7 to 12 kΩ in front of Ci, so settling to 1 mV takes 458 to 752 ns at
   tt and up to 1056 ns at ss_hot, against a 0.5 µs step. A lower-resistance ladder would break the
   block's 0.2 mW. The logic must allow about 1 µs.

Dividers
--------

Divide-by-5 failed at low frequency
   The first prescaler divided by 4 with mc high at 400 MHz at tt and ff_cold. In two flops the clocked
   PMOS sat at vdd with the input devices between it and the stage output, and the charge kept between
   them was shared onto the output while clk was high, which flipped the flop during a long high phase.
   The clocked PMOS now sits next to the stage output. Every corner divides correctly from 300 MHz to
   3 GHz.

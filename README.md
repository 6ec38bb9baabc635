# nutclk

nutclk is a clock PLL for a serial-link transmitter, delivered as transistor-level IP on SKY130. It
multiplies a 50 MHz reference by N = 12 to 16 and drives eight phases of a 600 to 800 MHz clock, 45°
apart, from 1.8 V ±5% over −40 to 125 °C. The oscillator is the four-stage differential ring with a PMOS
symmetric load of *Design, Analysis and Total Ionization Dose Test of a 3GHz Voltage-Controlled-Oscillator*
(Zhu et al., section III.A), ported from 0.25 µm silicon-on-sapphire at 2.5 V. The loop is dual-path: a
proportional and an integral charge pump drive separate control devices of the symmetric load, and a band
code switches load segments together with the tail current.

```
ref_clk ─► PFD ─┬─► cp_int ─► vint (Ci) ───────────────┐
   │            └─► cp_prop ─► vprop (Rp to vref, Cp) ─┤ load controls
   └─► phase window ◄─ div_out  ─► phase_ok            ▼
        ▲        band[3:0] ─► tail DAC and load segments ─► 4-stage ring ─► 8 × AC-coupled converter ─► clk_out[7:0]
        │                                                        │ (ninth converter, dummies)
        └──── div_out ◄── static P/S counters ◄── TSPC 4/5 ◄─────┘ (pre: the trim counts the prescaler)
```

## Results

Every figure below comes from the clean-clone run of .ci/run on commit ed5a466 (`signoff run
signoff/nutclk.toml` and `signoff run signoff/vco.toml`, stock ngspice 45 build). The ring oscillator
and its tail bias are drawn (layout/vco.py): the vco, phases, model and loop benches simulate the
extracted ring (capacitance only, Magic) with every other block from its schematic, and
signoff/vco.toml judges the drawn cell alone (zero DRC errors, an LVS match, rows drawn_cover and
coupling_mismatch). Model figures use parameters that the model bench measured on that netlist at the
same corner. The verdict of signoff/nutclk.toml is SIGNOFF OPEN: every row is met but phase_spacing,
which is listed in signoff/pending with every other open item.

| row | limit | tt | ss_hot | ff_cold | bench, view |
|---|---|---|---|---|---|
| lowest frequency of band 0 (MHz) | ≤ 600 | 413.0 | 330.4 | 534.3 | vco, extracted ring |
| highest frequency of band 15 (MHz) | ≥ 800 | 1389 | 1031 | 1865 | vco, extracted ring |
| smallest band overlap (% of span) | ≥ 10 | 42.90 | 35.25 | 46.18 | vco, extracted ring |
| smallest stage gain | ≥ 1.414 | 2.529 | 2.015 | 2.883 | vco, extracted ring |
| load regions that oscillate | 3 | 3 | 3 | 3 | vco, extracted ring |
| integral device linear margin at vhi (mV) | ≥ 0 | 173.6 | 300.1 | 134.6 | vco, extracted ring |
| smallest closed-loop bandwidth over N = 12 to 16 (MHz) | ≥ 1.5 | 1.821 | 1.640 | 1.890 | model, extracted ring |
| largest closed-loop bandwidth over N = 12 to 16 (MHz) | ≤ 2.5 | 2.064 | 1.854 | 2.221 | model, extracted ring |
| jitter peaking (dB) | ≤ 1.5 | 0.77 | 0.76 | 0.88 | model, extracted ring |
| integrated jitter, 10 kHz to 25 MHz, estimate (ps) | ≤ 10 at tt | 8.75 |  |  | model, extracted ring |
| lock from reset to phase lock with the flag up, worst of N = 12 to 16 (µs) | ≤ 30 | 20.98 | 21.05 | 20.88 | model with the RTL in Icarus |
| the same with the reference 0.5% off, N = 12 and 16 (µs) | ≤ 30 | 21.10 | 21.00 | 19.57 | model with the RTL in Icarus |
| phase error at the PFD, last 20 cycles (ps) | ≤ 50 | 20.03 | 36.56 | 11.50 | loop, settling run (behavioural ring and divider) |
| model against transistors on a phase and frequency step (% of the largest error) | ≤ 20 | 11.23 | 1.45 | 2.94 | loop, step run, extracted ring |
| reference spur (dBc) | ≤ −35 | −66.91 | −68.92 | −62.97 | loop, spur run, extracted ring |
| supply power of the analog blocks, locked at 800 MHz (mW) | ≤ 20 at tt | 7.09 |  |  | loop, spur run, extracted ring |
| largest adjacent-phase spacing error under mismatch, 20 samples (ps), missed | ≤ 10 | 12.72 | 12.37 (19 of 20) | 15.80 | phases, extracted ring, schematic converters |
| the same without mismatch (ps) | ≤ 10 | 0.33 | 0.29 | 0.32 | phases, extracted ring, schematic converters |
| converter bank power (mW) | ≤ 9.5 at tt | 3.41 |  |  | phases, extracted ring, schematic converters |
| phase error after a 10 mV supply step (ps), stretch | ≤ 50 | 1074 | 1094 | 1130 | model, pushing on the extracted ring |
| phase window, largest divider lead inside (ps) | 100 to 400 | 209.0 | 251.9 | 169.2 | window, schematic |
| phase window, largest divider lag inside (ps) | 100 to 400 | 208.8 | 212.8 | 147.6 | window, schematic |
| phase window trials judged wrongly | 0 | 0 | 0 | 0 | window, schematic |
| phase window output settled after the reference edge (ns) | ≤ 5 | 0.83 | 1.34 | 0.63 | window, schematic |
| failed cases of the logic bench | 0 | 0 |  |  | logic, RTL |
| unknown output bits after reset | 0 | 0 |  |  | logic, RTL |
| setup slack of the routed logic, worst of the slow and fast corner (ns) | ≥ 0 | 0.309 |  |  | flow, routed layout |
| hold slack of the routed logic, worst of the slow and fast corner (ns) | ≥ 0 | 0.097 |  |  | flow, routed layout |
| violations left by the detailed router | 0 | 0 |  |  | flow, routed layout |
| integral pump start-up after a supply ramp (µs) | ≤ 2 | 1.34 | 1.81 | 1.10 | pump, schematic |
| integral pump up against dn over the window (%) | ≤ 2 | 0.35 | 0.76 | 0.23 | pump, schematic |
| proportional pump up against dn over the window (%) | ≤ 10 | 2.71 | 2.83 | 1.83 | pump, schematic |
| integral pump settling after a code step 32 to 12 (µs) | ≤ 2.4 | 1.59 | 2.28 | 1.01 | pump, schematic |
| integral pump settling after a code step 32 to 44 (µs) | ≤ 2.4 | 0.64 | 0.96 | 0.62 | pump, schematic |
| drawn ring: cover margin of the bands over 600 to 800 MHz (MHz) | ≥ 0 | 41.01 | 22.55 | 62.16 | ring (signoff/vco.toml), extracted |
| drawn ring: worst difference between a stage's halves (fF) | ≤ 0.1 | 0.035 | 0.035 | 0.035 | ring (signoff/vco.toml), extracted |

The pump, window, bank and coupling rows and lock_offset are the project's own. Row phase_spacing is
missed at every corner, and at ss_hot sample 16 gives no figure because its record does not settle
within 0.5 ps between windows. The AC-coupled converters took it from 48.74, 52.98 and 50.32 ps (the
first-cut converters) to 12.72, 12.37 and 15.80 ps. Each converter spreads by 2.7 to 3.3 ps σ on the
ring against the 1.5 ps of the plan. A second attempt gave 10.72, 9.36 and 13.62 ps but drew 1.34 times
its tt power at ff_cold and was not adopted (signoff/pending; design failures). The stretch rows miss
at the smallest bandwidth of ss_hot (1.64 against 1.7 MHz), the jitter estimate (8.75 against 8 ps)
and the supply step. The routed logic takes 1.62 mW more at tt (flow bench, routed netlist, OpenSTA at
the typical corner with the activity that the datasheet states), about 8.7 mW in all. The lock flag
rises after two windows of exactly 64 divider edges in which the phase window detector beside the PFD
found every divider edge inside its window, and in every model run the phase error is within 50 ps
before the flag rises (datasheet, "Control logic").

The loop bench runs the specification's two-run substitute for the whole transistor loop. Its settling
run has the PFD, the phase window detector, both pumps, the loop filter and the bias on transistors and
a behavioural ring and divider fitted to extracted-ring runs at the same corner, and runs 4 µs from the
preset with the reference 1 ns ahead, at a 50 ps step. A charge run finds the static offset, the error
at which the integral pump's charge per cycle is zero (−16.4, −26.0 and −9.2 ps). The step run puts
every block on transistors, starts with the ring 4 MHz low and the reference 400 ps ahead of the offset
phase, runs 22 reference cycles, must count 16 ring cycles in every divider cycle after the enable, and
is compared cycle by cycle with the sampled model. The spur run puts every block on transistors at 100
steps a ring cycle, starts in lock at the offset phase, and reads spur and power over reference edges
1 to 5 after the enable. Details are in the datasheet, section "Closed loop".

Run time of that clean-clone run of .ci/run on this 8-core machine, stock ngspice 45 build: 71.3
minutes of wall time (signoff/nutclk.toml: benches 45.1, faults 24.1; signoff/vco.toml about 2). The
CPU time of the whole run, as `time` reported it, was 369.7 minutes of user and 2.6 of system time,
372.3 in all. That is far over the 200 minutes within which a 2-core machine lands inside CI's 120
minutes, so on a 2-core machine this CI would not land; signoff/pending holds it as ci_cpu_budget. The
earlier run on commit 61ae959 took 183.8 minutes. Against it the phases bench grew from about 21 to
about 45 CPU minutes (settled records at 100 steps a cycle), the model bench and its fault grew with
the lock runs at the reference 0.5% off, and the window bench was added; the split of the rest was not
measured in this run. The benches run independent ngspice decks side by side, at most two at a time,
each in its own folder with one ngspice thread.

## Use

Two commands set up a fresh machine. The first installs the Python environment and passes the tests,
which is what CI runs. The second runs the main job, the whole closed loop on transistors at the
typical corner for 2.5 µs (the loop bench with NUTCLK_LOOP_RUN=whole, which also prints the model's
agreement over all 125 cycles), and redraws the tuning, lock and phase-noise plots in doc/.

    bash .ci/run
    make main plots

The test command is `make test`. It draws the ring's layout (`make layout`), runs the pytest suite of
the measurement code, the model and the plant, then `signoff run signoff/nutclk.toml` and
`signoff run signoff/vco.toml`, and prints signoff/pending. .ci/run installs Icarus
Verilog (package iverilog) where it is missing, and the Python packages, cocotb among them, into .venv.

The project needs these tools on PATH: ngspice 45, `signoff` (the sign-off command, installed apart from
the project), Magic, netgen, KLayout, GNU make, and Python 3.11 with venv. The layout script runs on
`$PYTHON_EXE` (`/opt/eda/bin/python` by default), a Python with the klayout module. The SKY130 PDK is read from `$PDK_ROOT`
(`/opt/pdk` by default). `signoff` ends with one verdict line, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means every failure is listed in signoff/pending, which is printed after every run.

Single blocks have short benches in benches/blocks, run at a corner by `make tb-BLOCK CORNER=tt`
(vco, vco_startup, vco_band, cml2cmos, bias, pfd, phase_window, cp, loop_filter, div). `make logic` and `make reset` run the
logic bench and the reset test alone. One sign-off bench runs alone by
`signoff sim signoff/nutclk.toml BENCH --corner tt`. `make drift` calibrates the ring at one end of
the supply or temperature range and reports whether the integral window of the chosen band still holds
800 MHz at the other end; its last results are in the design review. `make crossings` runs each block's
bench once at the crossings that the specification's ranges allow (ss at 1.71 V and −40 °C, ff at
1.71 V and 125 °C, and the passives against the transistors) and the ring's settling after a band step
at five corners; its results, from a run outside CI, are in the reference page "Corner crossings". The
design note "Supply reference of the ring" records three attempts at the ring's supply reference, none
adopted.

## Layout of the project

| folder | content |
|---|---|
| circuits | one subcircuit a block, and the top level nutclk.spice that closes the loop |
| layout | vco.py, the klayout.db script that draws the vco cell |
| benches | sign-off benches (vco.py, model.py with loop.py, pump.py, window.py, logic.py, ring.py, phases.py), block benches, plots, spec_table.py (the datasheet's specification table from a run's values.csv files) |
| rtl | nutclk_ctrl, the control logic, in SystemVerilog |
| nutclk | measurement code, the ngspice runner, the loop model, the jitter estimate, the plant and the logic co-simulation |
| signoff | the sign-off configurations (nutclk.toml for the loop, vco.toml for the drawn ring), the locked limits, the faults and the pending list |
| doc | datasheet, design review, design failures, plots |
| tests | pytest suite; tests/cases holds inputs written here |

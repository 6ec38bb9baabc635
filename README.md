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
                └─► cp_prop ─► vprop (Rp to vref, Cp) ─┤ load controls
        ▲                                              ▼
        │        band[3:0] ─► tail DAC and load segments ─► 4-stage ring ─► 8 × CML-to-CMOS ─► clk_out[7:0]
        │                                                        │ (ninth buffer, dummies)
        └──── div_out ◄── static P/S counters ◄── TSPC 4/5 ◄─────┘
```

## Results

Every figure below comes from the clean-clone run of .ci/run on commit 61ae959 (`signoff run
signoff/nutclk.toml` and `signoff run signoff/vco.toml`, stock ngspice 45 build). The ring oscillator
and its tail bias are drawn (layout/vco.py): the vco, model and loop benches simulate the extracted ring
(capacitance only, Magic), with every other block from its schematic, and signoff/vco.toml judges the
drawn cell alone (zero DRC errors, an LVS match, rows drawn_cover and coupling_mismatch). Model figures
use parameters that the model bench measured on that netlist at the same corner. Rows not yet met or
not yet built are listed in signoff/pending.

| row | limit | tt | ss_hot | ff_cold | bench, view |
|---|---|---|---|---|---|
| lowest frequency of band 0 (MHz) | ≤ 600 | 373.0 | 298.5 | 489.6 | vco, extracted ring |
| highest frequency of band 15 (MHz) | ≥ 800 | 1366 | 1011 | 1841 | vco, extracted ring |
| smallest band overlap (% of span) | ≥ 10 | 43.11 | 35.74 | 45.70 | vco, extracted ring |
| smallest stage gain | ≥ 1.414 | 2.529 | 2.015 | 2.883 | vco, extracted ring |
| load regions that oscillate | 3 | 3 | 3 | 3 | vco, extracted ring |
| integral device linear margin at vhi (mV) | ≥ 0 | 148.5 | 274.7 | 115.5 | vco, extracted ring |
| closed-loop bandwidth over N = 12 to 16 (MHz) | 1.5 to 2.5 | 1.92 to 2.10 | 1.69 to 1.81 | 1.94 to 2.24 | model, extracted ring |
| jitter peaking (dB) | ≤ 1.5 | 0.74 | 0.75 | 0.85 | model, extracted ring |
| integrated jitter, 10 kHz to 25 MHz, estimate (ps) | ≤ 10 at tt | 7.89 | | | model, extracted ring |
| lock from reset to phase lock within 50 ps, worst of N = 12 to 16 (µs) | ≤ 30 | 27.46 | 29.38 | 26.24 | model with the RTL in Icarus |
| phase error at the PFD, last 20 cycles (ps) | ≤ 50 | 24.71 | 43.76 | 10.75 | loop, settling run (behavioural ring and divider) |
| model against transistors on a phase and frequency step (% of the largest error) | ≤ 20 | 6.22 | 5.62 | 2.48 | loop, step run, extracted ring |
| reference spur (dBc) | ≤ −35 | −65.35 | −63.87 | −64.63 | loop, spur run, extracted ring |
| supply power of the analog blocks, locked at 800 MHz (mW) | ≤ 20 at tt | 8.87 | 8.07 | 10.14 | loop, spur run, extracted ring |
| largest adjacent-phase spacing error under mismatch, 20 samples (ps), missed | ≤ 10 | 48.74 | 52.98 | 50.32 | phases, extracted ring, schematic buffers |
| phase error after a 10 mV supply step (ps), stretch | ≤ 50 | 1105 | 1179 | 1136 | model, pushing on the extracted ring |
| failed cases of the logic bench | 0 | 0 of 49 | | | logic, RTL |
| unknown output bits after reset | 0 | 0 | | | logic, RTL |
| setup slack of the routed logic, worst of the slow and fast corner (ns) | ≥ 0 | 0.364 | | | flow, routed layout |
| hold slack of the routed logic, worst of the slow and fast corner (ns) | ≥ 0 | 0.095 | | | flow, routed layout |
| violations left by the detailed router | 0 | 0 | | | flow, routed layout |
| integral pump start-up after a supply ramp (µs) | ≤ 2 | 1.34 | 1.81 | 1.10 | pump, schematic |
| integral pump up against dn over the window (%) | ≤ 2 | 0.35 | 0.76 | 0.23 | pump, schematic |
| proportional pump up against dn over the window (%) | ≤ 10 | 2.71 | 2.84 | 1.83 | pump, schematic |
| integral pump settling after a code step 32 to 12, 32 to 44 (µs) | ≤ 2.4 | 1.59, 0.64 | 2.28, 0.96 | 1.01, 0.62 | pump, schematic |
| drawn ring: cover margin of the bands over 600 to 800 MHz (MHz) | ≥ 0 | 42.01 | 23.53 | 63.05 | ring (signoff/vco.toml), extracted |
| drawn ring: worst difference between a stage's halves (fF) | ≤ 0.1 | 0.035 | 0.035 | 0.035 | ring (signoff/vco.toml), extracted |

The pump and coupling rows are the project's own. Row phase_spacing is missed at every corner from the buffers' offsets, with four
recorded attempts (signoff/pending; datasheet, "Output phases"). The stretch rows miss at the smallest bandwidth of
ss_hot (1.69 against 1.7 MHz) and at the supply step; the jitter estimate meets its stretch row (7.89
against 8 ps). The routed logic takes 1.86 mW more at tt (flow bench, routed netlist, OpenSTA at the
typical corner with the activity that the datasheet states), about 10.7 mW in all. The PLL figure of
merit, 10·log((σt/1 s)²·P/1 mW) from the jitter estimate and the power at tt, is −212.6 dB with the
analog blocks' 8.87 mW and −211.8 dB with the logic's power added, an estimate; published ring PLLs
reach about −225 to −235 dB. The lock
flag needs the counts and a phase window detector beside the PFD (window bench: −209.0 to +208.8,
−251.9 to +212.8 and −169.2 to +147.6 ps at tt, ss_hot and ff_cold, schematic, branch lockflag run); the
logic bench there ran 55 cases with no failure and no listed miss, and the flag rose 28.54 µs after
reset release at tt, N = 16 (datasheet, "Control logic").

The loop bench runs the specification's two-run substitute for the whole transistor loop. Its settling
run has the PFD, both pumps, the loop filter and the bias on transistors and a behavioural ring and
divider fitted to extracted-ring runs at the same corner, and runs 4 µs from the preset with the
reference 1 ns ahead, at a 50 ps step. A charge run finds the static offset, the error at which the
integral pump's charge per cycle is zero (−16.7, −39.2 and −10.7 ps). The step run puts every block on
transistors, starts with the ring 4 MHz low and the reference 400 ps ahead of the offset phase, runs 22
reference cycles, must count 16 ring cycles in every divider cycle after the enable, and is compared
cycle by cycle with the sampled model. The spur run puts every block on transistors at 100 steps a ring
cycle, starts in lock at the offset phase, and reads spur and power over reference edges 1 to 5 after
the enable. Details are in the datasheet, section "Closed loop".

Run time of .ci/run on a clean clone on this 8-core machine, stock ngspice 45 build, in the run
whose figures this README gives (commit 61ae959): 35.3 minutes of wall time (signoff/nutclk.toml: benches 22.0, faults 11.5;
signoff/vco.toml 1.4). The CPU time of the whole run, as `time` reported it, was 180.9 minutes of user
and 2.9 of system time, 183.8 in all, under the 200 minutes within which a 2-core machine lands inside
CI's 120 minutes. From the benches' own records (minutes): loop 53.7 (1054, 979 and 1189 s at tt,
ss_hot and ff_cold), model 35.0 (819, 604 and 674 s), phases 21.0 (60 mismatch runs), vco 16.4, flow
8.8 (the stock flow 460 s of wall time and 524 s of CPU, the whole bench 464 s of wall time and 527 s of CPU), ring 5.9, pump 5.3,
logic 0.8; faults: model 30.0, pump 4.6, logic 0.8; 182.3 in all. The runs before it took 246 to 261
minutes: the vco, ring, model and loop benches now simulate the extracted ring with its parallel fingers
merged into devices with m (the same circuit; design failures, "Extracted fingers simulated one by
one"), and the spur run takes 100 steps a ring cycle instead of 200. The machine's speed has varied by
up to 1.4 times between runs of unchanged benches (design failures, "The CPU budget after the model
bench cuts"), so the margin of 16 minutes is not a bound. A second clean-clone run, on commit 6b4f7ae (documents only), printed every
figure as the first in 33.6 minutes of wall time and 175.3 minutes of user and 2.7 of system time
(benches and faults 176.8 by their records: loop 54.9, model 33.6, phases 18.7, vco 15.8, flow 9.1,
pump 5.2, ring 4.9, logic 0.8; faults: model 28.5, pump 4.5, logic 0.8). A third, on commit 6c97f7f
(the phases bench's delay and duty measures moved into shared code, same outputs), printed every figure
the same in 29.6 minutes of wall time and 150.8 minutes of user and 2.7 of system time. The benches run independent ngspice decks side
by side, at most two at a time, each in its own folder with one ngspice thread, and take their results
in the order of a run one after another.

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

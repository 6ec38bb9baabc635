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

Every loop figure comes from the schematic or from the loop model with parameters that its bench
measured on the schematic, and names the sign-off bench that made it, in
`signoff run signoff/nutclk.toml` as CI runs it on a clean clone (stock ngspice 45 build). The ring and
its tail bias are drawn (layout/vco.py) and judged apart by `signoff run signoff/vco.toml` on their
extracted netlist: zero DRC errors, an LVS match and row drawn_cover; the loop's benches do not simulate
the extracted ring yet. Rows not yet met or not yet built are listed in signoff/pending.

| row | limit | tt | ss_hot | ff_cold | bench, view |
|---|---|---|---|---|---|
| lowest frequency of band 0 (MHz) | ≤ 600 | 417.3 | 332.7 | 549.0 | vco, schematic |
| highest frequency of band 15 (MHz) | ≥ 800 | 1525 | 1126 | 2059 | vco, schematic |
| smallest band overlap (% of span) | ≥ 10 | 42.8 | 35.8 | 45.7 | vco, schematic |
| smallest stage gain | ≥ 1.414 | 2.53 | 2.02 | 2.88 | vco, schematic |
| load regions that oscillate | 3 | 3 | 3 | 3 | vco, schematic |
| integral device linear margin at vhi (mV) | ≥ 0 | 147 | 274 | 114 | vco, schematic |
| closed-loop bandwidth over N = 12 to 16 (MHz) | 1.5 to 2.5 | 1.78 to 2.18 | 1.96 to 2.09 | 1.71 to 2.38 | model |
| jitter peaking (dB) | ≤ 1.5 | 0.68 | 0.55 | 0.88 | model |
| integrated jitter, 10 kHz to 25 MHz, estimate (ps) | ≤ 10 at tt | 9.05 | | | model |
| lock from reset, band search and trim included (µs) | ≤ 30 | 26.7 | 26.6 | 26.6 | model with the RTL in Icarus |
| phase error at the PFD, last 20 cycles (ps) | ≤ 50 | 24.2 | 38.8 | 10.6 | loop, settling run (behavioural ring and divider) |
| model against transistors on a 500 ps step (% of the step) | ≤ 20 | 5.21 | 5.18 | 1.99 | loop, step run |
| reference spur (dBc) | ≤ −35 | −64.72 | −65.06 | −63.41 | loop, spur run |
| supply power, locked at 800 MHz (mW) | ≤ 20 at tt | 8.39 | 7.67 | 9.81 | loop, spur run |
| failed cases of the logic bench | 0 | 0 of 40 | | | logic, RTL |
| unknown output bits after reset | 0 | 0 | | | logic, RTL |
| integral pump start-up after a supply ramp (µs) | ≤ 2 | 1.34 | 1.81 | 1.10 | pump, schematic |
| integral pump up against dn over the window (%) | ≤ 2 | 0.35 | 0.76 | 0.23 | pump, schematic |
| proportional pump up against dn over the window (%) | ≤ 10 | 2.71 | 2.84 | 1.83 | pump, schematic |
| drawn ring: cover margin of the bands over 600 to 800 MHz (MHz) | ≥ 0 | 42.37 | 23.64 | 63.98 | ring (signoff/vco.toml), extracted |

The pump rows are the project's own. The stretch rows miss at the jitter (9.05 against 8 ps) and
at the bandwidth of ff_cold (2.38 against 2.3 MHz). The loop bench runs the specification's two-run
substitute for the whole transistor loop. Its settling run has the PFD, both pumps, the loop filter and
the bias on transistors and a behavioural ring and divider fitted to ring runs at the same corner, and
runs 4 µs from the preset with the reference 1 ns ahead, at a 50 ps step. A charge run finds the static offset, the error
at which the integral pump's charge per cycle is zero (−13.1, −33.5 and −11.1 ps). The step run
puts every block on transistors, starts in lock from the settled controls with the reference 500 ps
ahead, and is compared cycle by cycle with the sampled model; it must count 16 ring cycles in every
divider cycle after the enable. The spur run puts every block on transistors at 200 steps a ring cycle,
starts in lock at the offset phase from the step run's vint after one probe at that step, and reads spur
and power over reference edges 1 to 5 after the enable, in which the
error may move at most 5 ps a cycle. Details are in the datasheet, section "Closed loop".

Run time of .ci/run on a clean clone on this 8-core machine, stock ngspice 45 build, in the last run:
38 minutes of wall time (signoff/nutclk.toml: benches 27.5, faults 7.4; signoff/vco.toml 2.8). The
model, loop and ring benches run independent ngspice decks side by side, at most two at a time, each in
its own folder with one ngspice thread, and take their results in the order of a run one after another,
so their decks, figures and failures are those of that run. The CPU time of all benches and faults
together was 193 minutes, from the benches' own CPU records: benches 165 (loop 82, vco 35, model 31,
ring 14, pump 3.4, logic 0.7) and faults 27 (the model bench again at three corners 24, pump 2.8, logic
0.7). The reset test and signoff's DRC, LVS and extraction keep no CPU record and are not counted (the
three layout checks took 9 s of wall time). A 2-core machine therefore needs about 97 minutes, inside
CI's 120, with little room. The run before it, on the same decks with the same figures, took 175
minutes of CPU and 34 minutes of wall time: the CPU time of one deck varies on this machine (a
two-point band deck took 12.3 to 30.1 s in runs by hand over one day), so the figure moves from run to
run. Per corner the loop bench takes 26 to 29 minutes of CPU, the vco bench 10 to 13, the model bench
8.5 to 12.5 (12.5 at tt with the jitter estimate), the ring bench 4 to 5, and the pump bench about 1.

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
(vco, vco_startup, vco_band, cml2cmos, bias, pfd, cp, loop_filter, div). `make logic` and `make reset` run the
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
| benches | sign-off benches (vco.py, model.py with loop.py, pump.py, logic.py, ring.py), block benches, plots |
| rtl | nutclk_ctrl, the control logic, in SystemVerilog |
| nutclk | measurement code, the ngspice runner, the loop model, the jitter estimate, the plant and the logic co-simulation |
| signoff | the sign-off configurations (nutclk.toml for the loop, vco.toml for the drawn ring), the locked limits, the faults and the pending list |
| doc | datasheet, design review, design failures, plots |
| tests | pytest suite; tests/cases holds inputs written here |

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

The clean-clone run of .ci/run on commit 75a4781 (`signoff run signoff/nutclk.toml` and
`signoff run signoff/vco.toml`, stock ngspice 45 build) ends in SIGNOFF OPEN for signoff/nutclk.toml:
every binding row is met but phase_spacing, the spacing of the eight phases under mismatch, which holds
at tt and ff_cold (9.267 and 9.07 ps) and misses 10 ps at ss_hot by one sample of 20 (10.32 ps);
signoff/pending lists it with every other open item. Row hot_clock shows a clock on every output and
the prescaler at ff, 125 °C, 1.89 and 1.71 V. The stretch rows miss the smallest bandwidth at ss_hot
and the supply step, and meet the jitter estimate (7.80 against 8 ps). signoff/vco.toml, which judges the
drawn ring alone (zero DRC errors, an LVS match, rows drawn_cover and coupling_mismatch), ends in
SIGNOFF PASS. Every figure, with its bench, corner and view, is in the datasheet, whose section
"Specification summary" is generated from that run.

The ring oscillator and its tail bias are drawn (layout/vco.py). The vco, phases, model and loop benches
simulate the extracted ring (capacitance only, Magic) with every other block from its schematic, and
the model figures use parameters that the model bench measured on that netlist at the same corner. The
loop bench runs the specification's two-run substitute for the whole transistor loop (datasheet,
"Closed loop").

The clean-clone run on commit 499d082, with the same figures, took 26.9 minutes of wall time on this
8-core machine, alone on it, and 160.3 minutes of CPU time (157.5 user, 2.8 system), within the 200
minutes in which a 2-core machine lands inside CI's 120; the run on 75a4781 took 200.9 minutes of CPU
while other runs loaded the machine. The benches run independent ngspice decks side by side, at most two
at a time, each in its own folder with one ngspice thread.

## Use

Two commands set up a fresh machine. The first installs the Python environment and passes the tests,
which is what CI runs. The second runs the main job, the whole closed loop on transistors at the
typical corner for 2.5 µs (the loop bench with NUTCLK_LOOP_RUN=whole, which also prints the model's
agreement over all 125 cycles), and redraws the tuning, lock and phase-noise plots in doc/, whose titles
name the view and corner of the run plotted. Both draw the ring's layout first.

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
(vco, vco_startup, vco_band, cml2cmos, bias, pfd, phase_window, cp, loop_filter, div, and inputs, the
input capacitance of the top level). `make logic` and `make reset` run the
logic bench and the reset test alone. One sign-off bench runs alone by
`signoff sim signoff/nutclk.toml BENCH --corner tt`. `make drift` calibrates the ring at one end of
the supply or temperature range and reports whether the integral window of the chosen band still holds
800 MHz at the other end; its last results are in the design review. `make crossings` runs each block's
bench once at the crossings that the specification's ranges allow (ss at 1.71 V and −40 °C, ff at
1.71 V and 125 °C, and the passives against the transistors), the ring's settling after a band step
at five corners, and the model and loop benches at ss_cold, ff_hot and ff at 1.89 V and 125 °C
(ff_hot_1v89); its results, from runs outside CI, are in the reference page "Corner crossings". The
design note "Supply reference of the ring" records three attempts at the ring's supply reference, none
adopted.
`make diagrams` redraws the block diagram and the floorplan sketch of the datasheet's section
"Integration", and `make integration` prints that section's tables of input loads and area estimates
and, from model bench runs in build/ (with JITTER_PS set to the jitter estimate at tt), the supply move
that one calibration holds and the allowed supply ripple. An unknown CORNER stops a block bench with one
line that names the known corners.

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

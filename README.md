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

RESULTS_TABLE

## Use

Two commands set up a fresh machine. The first installs the Python environment and passes the tests,
which is what CI runs. The second runs the main job, the closed loop on transistors at the typical
corner, and redraws the tuning and lock plots in doc/.

    bash .ci/run
    make main plots

The test command is `make test`. It runs the pytest suite of the measurement code, then
`signoff run signoff/nutclk.toml`, and prints signoff/pending.

The project needs these tools on PATH: ngspice 45, `signoff` (the sign-off command, installed apart from
the project), GNU make, and Python 3.11 with venv. The SKY130 PDK is read from `$PDK_ROOT`
(`/opt/pdk` by default). `signoff` ends with one verdict line, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means every failure is listed in signoff/pending, which is printed after every run.

Single blocks have short benches in benches/blocks, run at a corner by `make tb-BLOCK CORNER=tt`
(vco, cml2cmos, bias, pfd, cp, loop_filter, div). One sign-off bench runs alone by
`signoff sim signoff/nutclk.toml BENCH --corner tt`.

## Layout of the project

| folder | content |
|---|---|
| circuits | one subcircuit a block, and the top level nutclk.spice that closes the loop |
| benches | sign-off benches (vco.py, loop.py), block benches, plots |
| nutclk | measurement code and the ngspice runner |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | datasheet, design review, design failures, plots |
| tests | pytest suite; tests/cases holds inputs written here |

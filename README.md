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

Every figure comes from the schematic (no layout is drawn yet) and names the sign-off bench that
made it, in `signoff run signoff/nutclk.toml` as CI runs it on a clean clone (stock ngspice 45 build).
Rows not yet met or not yet built are listed in signoff/pending.

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| lowest frequency of band 0 (MHz) | ≤ 600 | 417.3 | 331.7 | 548.4 | vco |
| highest frequency of band 15 (MHz) | ≥ 800 | 1525 | 1120 | 2064 | vco |
| smallest band overlap (% of span) | ≥ 10 | 42.9 | 35.4 | 46.0 | vco |
| smallest stage gain | ≥ 1.414 | 2.53 | 1.97 | 2.90 | vco |
| load regions that oscillate | 3 | 3 | 3 | 3 | vco |
| integral device linear margin at vhi (mV) | ≥ 0 | 148 | 282 | 110 | vco |
| phase error at the PFD, last 20 cycles (ps) | ≤ 50 | 34.4 | 53.8 (missed) | 25.1 | loop, settling run |
| reference spur (dBc) | ≤ −35 | −59.8 | −63.5 | −58.9 | loop, hold run |
| supply power, locked at 800 MHz (mW) | ≤ 20 at tt | 8.35 | 7.56 | 9.76 | loop, hold run |

The loop bench runs the specification's two-run substitute for the whole transistor loop. The settling
run has the PFD, both pumps, the loop filter and the bias on transistors, and a behavioural ring and
divider fitted to ring runs at the same corner (frequency against vint and vprop in the preset band); it
starts from the preset band, integral voltage and trim code with the reference 1 ns ahead and runs
2.5 µs. The hold run puts every block on transistors, starts in lock from the settled controls with the
reference 100 ps ahead, and runs ten reference cycles. It must count 16 ring cycles in every divider
cycle and correct the phase error by more than a tenth of the step, or the bench fails. At every corner
so far it counted 16 in all ten cycles and took the error from 100 ps to between −13 and −32 ps
(ten-cycle records in doc/datasheet.rst).

Other figures of the same runs: integral and proportional gain −352 MHz/V at tt (−220 at ss_hot, −534
at ff_cold), band 4 at tt, band 9 at ss_hot and band 1 at ff_cold for 800 MHz, trim codes 51, 63
(clamped) and 32.

Run time of the loop bench with the stock ngspice 45 build, in runs of .ci/run on a clean clone on an
8-core machine with the three loop corners and the three vco corners in parallel: tt 21.6 and 23.6,
ss_hot 20.7 and 23.1, ff_cold 24.5 and 26.4 minutes of wall time in two runs (preset search, oscillator
fit, settling run, two probes and the hold run); the whole of .ci/run took 22.5 to 26.8 minutes in three
runs. The whole loop on transistors for 2.5 µs, the main job, took 58 minutes at tt with the
stock build and other runs in parallel (35.8 ps, −62.0 dBc, 8.35 mW; lock transient in doc/lock.png),
over the 25 minutes at which the plan puts the substitute in its place. Both benches have a 60-minute
limit.

## Use

Two commands set up a fresh machine. The first installs the Python environment and passes the tests,
which is what CI runs. The second runs the main job, the whole closed loop on transistors at the
typical corner for 2.5 µs (the loop bench with NUTCLK_LOOP_RUN=whole), and redraws the tuning and lock
plots in doc/. `make main` ends with an error while row model_agreement is pending, because the loop
bench prints no model comparison yet; it draws the lock plot first.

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
`signoff sim signoff/nutclk.toml BENCH --corner tt`. `make drift` calibrates the ring at one end of
the supply or temperature range and reports whether the integral window of the chosen band still holds
800 MHz at the other end; its last results are in the design review.

## Layout of the project

| folder | content |
|---|---|
| circuits | one subcircuit a block, and the top level nutclk.spice that closes the loop |
| benches | sign-off benches (vco.py, loop.py), block benches, plots |
| nutclk | measurement code and the ngspice runner |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | datasheet, design review, design failures, plots |
| tests | pytest suite; tests/cases holds inputs written here |

import os
import resource
import sys
import threading
import time
from types import SimpleNamespace

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from nutclk import measure, model, ngspice, rtl  # noqa: E402
from nutclk.bench import environment, window  # noqa: E402

REF_PERIOD = 20e-9
N = 16
F_TARGET = N / REF_PERIOD
PHASE_STEP = 1e-9
RUN = 2.5e-6
# the settling run goes on until the integral tail has decayed at ss_hot, where the crossover is lowest
SETTLING_RUN = 4e-6
# its oscillator is a phase state, so no ring cycle sets the step: 50 ps against 25 ps moved the
# lock error from 23.93 to 24.00 ps at tt and from 15.91 to 15.50 ps at ff_cold (settling decks by hand)
SETTLING_STEP = 50e-12
ENABLE = 60e-9
LAST = 20
STEPS_PER_CYCLE = 50
VPROP_DELTA = 0.04

# two-run substitute of the specification (the transistor loop takes over 25 minutes a corner
# with the stock ngspice build): the settling run has a behavioural oscillator and divider fitted
# at this corner; the step and spur runs have every block on transistors and start in lock
CHARGE_WARMUP = 2
# pulse run: two pulses a side at the pfd pins, less the flop's delay (about 150 ps at tt)
PULSE_ERRORS = [250e-12, 500e-12]
PULSE_DELAY = 150e-12
CHARGE_ERRORS = [e * 1e-12 for e in (-120, -90, -60, -30, 0, 30, 60, 90, 120)]
# step run: a phase and frequency step from lock, the reference STEP ahead of its offset and vint raised
# so that the ring runs FREQUENCY_STEP low; over STEP_CYCLES both paths act, so that a model with Kvi
# halved or doubled, Kvp 25% low or the integral path removed misses by 24 to 80% (model at the three
# corners), where a 500 ps phase step over 14 cycles told none of them. The probe's frequency is good
# to about 0.3 MHz, so the step is 4 MHz
STEP = 400e-12
FREQUENCY_STEP = 4e6
STEP_CYCLES = 22
# 36 steps a ring cycle hold its cpu time to that of the 14-cycle run at 50
STEP_STEPS_PER_CYCLE = 36
# the same spur run at tt from one loop bench run's controls gave -65.72 dBc and 8.864 mW at 200 steps
# a ring cycle, -64.99 dBc and 8.865 mW at 100, -67.23 dBc and 8.868 mW at 70 (by hand, 2026-12-23); at
# the step run's 36 steps from that run's first probe and one probe of its own the spur run's phase error
# moved 11.0 ps a reference cycle at tt (probe at 798.914 MHz), so spur and power went unprinted
SPUR_STEPS_PER_CYCLE = 100
SPUR_SETTLE = 1
SPUR_WINDOW = 4
SPUR_DRIFT = 5e-12
PRESCALE = 4
PROBE_WINDOW = 12e-9
ALIGN_TOLERANCE = 20e-12

# the ring leaves its start-up transient about 35 ns after the start from its operating point, and
# the divider, released at 5 ns, gives its second edge about 38 ns later
LOCKED_ENABLE = 30e-9
ALIGN_STOP = 47e-9

# the whole run notes its simulated time and phase error every reference cycle (about 35 s of cpu at tt)
PROGRESS_CYCLES = 1
PROGRESS_POLL = 10

# trim law of the calibration: code = round(K N / (16 dcount)), where dcount is the difference of
# prescaler counts at divide by 4 over 64 reference cycles with vint forced to vlo and to vhi; K is
# the logic's one constant
TRIM_WINDOW = rtl.parameter("TRIM_WINDOW")
TRIM_PRESCALE = rtl.parameter("TRIM_PRESCALE")
TRIM_DIVIDE = rtl.parameter("TRIM_DIVIDE")
TRIM_CONSTANT = rtl.parameter("TRIM_CONSTANT")


def note(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Stopwatch:
    def __init__(self):
        self.wall, self.cpu = time.time(), cpu_seconds()

    def lap(self, part):
        wall, cpu = time.time(), cpu_seconds()
        note(f"{part}: wall {wall - self.wall:.0f} s, cpu {cpu - self.cpu:.0f} s of the runs that ended in it")
        self.wall, self.cpu = wall, cpu


def ring_deck(header, netlist, vdd, band, vint, vprop, stop):
    bits = "\n".join(f"vb{k} b{k} 0 {vdd if band >> k & 1 else 0}" for k in range(4))
    loads = "\n".join(f"xl{k}a clk{k} 0 0 vdd vdd o{k}a sky130_fd_sc_hd__inv_4\n"
                      f"xl{k}b clk{k} 0 0 vdd vdd o{k}b sky130_fd_sc_hd__inv_4\n"
                      f"cl{k} clk{k} 0 5f" for k in range(8))
    step = 1 / F_TARGET / STEPS_PER_CYCLE
    return f"""* ring, buffers and bias at one control point
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vint vint 0 {vint}
vprop vprop 0 {vprop}
{bits}
xbias ib_vco ib_buf ib_cpp ib_cpi ib_lf vdd 0 bias
xvco vint vprop b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 ib_vco vdd 0 vco
xbuf p0 p1 p2 p3 n0 n1 n2 n3 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clkdiv ib_buf vdd 0 cml2cmos
{loads}
cdiv clkdiv 0 10f
* the lower pump and filter bias outputs are loaded by nmos diodes as in the loop
xdcpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xdcpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xdlf ib_lf ib_lf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.ic v(p0)={vdd} v(n0)={vdd - 0.6}
.options method=trap klu
.control
set num_threads=1
tran {step:.4g} {stop:.4g}
wrdata ring.txt v(clk0)
.endc
.end
"""


def ring_frequency(header, netlist, folder, vdd, band, vint, vprop):
    stop = 28e-9
    ngspice.run(ring_deck(header, netlist, vdd, band, vint, vprop, stop), folder, "ring")
    data = ngspice.read_columns(os.path.join(folder, "ring.txt"), ["clk0"])
    edges = measure.edge_times(data["scale"], data["clk0"], vdd / 2)
    return measure.frequency(edges[edges > 8e-9])


def preset(header, netlist, folder, vdd):
    """Band nearest the target at vmid, found by bisection as the band search does, the
    integral voltage that gives the target in it with vprop at vmid, the trim code, and the
    ring's frequency at every control point that was run, as {(band, vint, vprop): hz}."""
    low, middle, high = window(vdd)
    found = {}

    def frequency(band, vint, vprop=middle):
        if (band, vint, vprop) not in found:
            run = os.path.join(folder, f"run{len(found)}")
            found[band, vint, vprop] = ring_frequency(header, netlist, run, vdd, band, vint, vprop)
        return found[band, vint, vprop]

    first, last = 0, 15
    while first < last:
        band = (first + last) // 2
        if frequency(band, middle) < F_TARGET:
            first = band + 1
        else:
            last = band
    bands = [band for band in (first - 1, first) if 0 <= band <= 15]
    band = min(bands, key=lambda b: abs(frequency(b, middle) - F_TARGET))

    points = [low, middle, high]
    curve = [frequency(band, v) for v in points]
    if not curve[0] > curve[1] > curve[2]:
        raise ngspice.SimulationError(f"band {band}: frequency does not fall with vint: {curve}")
    if not curve[2] <= F_TARGET <= curve[0]:
        raise ngspice.SimulationError(f"band {band}: {F_TARGET / 1e6:.0f} MHz is outside the window")
    for _ in range(2):
        order = np.argsort(curve)
        vint = float(np.interp(F_TARGET, np.array(curve)[order], np.array(points)[order]))
        points.append(vint)
        curve.append(frequency(band, vint))
    dcount = round(TRIM_WINDOW * (curve[0] - curve[2]) * N / (TRIM_PRESCALE * F_TARGET))
    code = min(63, max(1, round(TRIM_CONSTANT * N / (TRIM_DIVIDE * dcount))))
    return band, vint, curve[-1], code, found


def ring_points(header, netlist, folder, vdd, band, vint):
    """Ring frequency at the window's three taps and at vint in one band, vprop at vmid, as
    {(band, vint, vprop): hz}: the integral points of the oscillator fit when no preset ran here."""
    middle = window(vdd)[1]
    found = {}
    for k, v in enumerate(sorted(set(window(vdd)) | {vint})):
        found[band, v, middle] = ring_frequency(header, netlist, os.path.join(folder, f"run{k}"),
                                                vdd, band, v, middle)
    return found


def fit_oscillator(header, netlist, folder, vdd, band, vint, found):
    """Behavioural oscillator of the settling run, fitted to the ring at this corner:
    f = a(vint) + b(vprop) - b(vmid), a a cubic through the integral points of the preset
    (vprop at vmid), b a parabola through three proportional points at the preset's vint.
    Returns the two polynomials' coefficients in Hz, highest power first."""
    middle = window(vdd)[1]
    rows = [(v, f) for (b, v, p), f in found.items() if b == band and p == middle]
    if len(rows) < 3 or (band, vint, middle) not in found:
        raise ngspice.SimulationError(f"band {band}: {len(rows)} integral points, the preset's among at least 3 needed")
    integral = np.polyfit([v for v, _ in rows], [f for _, f in rows], min(3, len(rows) - 1))
    proportional = [middle - VPROP_DELTA, middle, middle + VPROP_DELTA]
    values = [ring_frequency(header, netlist, os.path.join(folder, f"prop{k}"), vdd, band, vint, v)
              if v != middle else found[band, vint, middle] for k, v in enumerate(proportional)]
    if not values[0] > values[1] > values[2]:
        raise ngspice.SimulationError(f"band {band}: frequency does not fall with vprop: {values}")
    return integral, np.polyfit(proportional, values, 2)


def polynomial(coefficients, node):
    return " + ".join(f"({c:.9g})*pow(v({node}),{len(coefficients) - 1 - k})"
                      for k, c in enumerate(coefficients))


def sources(vdd, band, code, reference_delay, enable):
    """Supplies, the reference, codes and selects; the pfd enable rises at `enable` seconds,
    or never when it is None."""
    bits = "\n".join([f"rb{k} bs{k} b{k} 1k\nvb{k} bs{k} 0 {vdd if band >> k & 1 else 0}" for k in range(4)]
                     + [f"rc{k} cs{k} c{k} 1k\nvc{k} cs{k} 0 {vdd if code >> k & 1 else 0}" for k in range(6)]
                     + [f"rn{k} ns{k} nsel{k} 1k\nvn{k} ns{k} 0 {vdd if (N - 12) >> k & 1 else 0}" for k in range(3)]
                     + [f"rf fs force 1k\nvf fs 0 0", "rs0 ss0 sel0 1k\nvs0 ss0 0 0", "rs1 ss1 sel1 1k\nvs1 ss1 0 0"])
    return f"""vsupply vdd 0 {{vdd}}
vauxiliary vaux 0 {{vdd}}
* reference with 100 ps edges through a kit buffer
vrefsource refs 0 pulse(0 {vdd} {reference_delay:.6g} 100p 100p {REF_PERIOD / 2 - 100e-12:.6g} {REF_PERIOD:.6g})
rrefsource refs refin 50
xrefbuffer refin 0 0 vaux vaux ref_clk sky130_fd_sc_hd__buf_4
* pfd enable and divider reset through kit buffers
venable ens 0 pulse(0 {0 if enable is None else vdd} {ENABLE if enable is None else enable:.6g} 100p 100p 1 2)
renable ens enin 50
xenable enin 0 0 vaux vaux en sky130_fd_sc_hd__buf_2
vreset rsts 0 pulse({vdd} 0 5n 100p 100p 1 2)
rreset rsts rstin 50
xreset rstin 0 0 vaux vaux div_rst sky130_fd_sc_hd__buf_2
{bits}"""


# klu: the same spur and power as the default solver to six digits and the lock error within 0.01 ps at
# tt, for 12 to 19% less cpu (spur and settling decks of one loop bench run, by hand); never in .noise
def transient(saves, step, stop, progress=None):
    """Options, saves and the transient. With `progress` = (first, every, threshold) the run pauses at
    `first` and every `every` seconds of simulated time after it, and appends to progress.txt the
    simulated time and the last rising edges of ref_clk and div_out at `threshold` volts."""
    run = f"tran {step:.4g} {stop:.6g}"
    if progress is not None:
        first, every, threshold = progress
        edges = "\n".join(f"meas tran progress_{name} when v({name})={threshold:.4g} rise=last"
                          for name in ("ref_clk", "div_out"))
        run = f"""let next = {first:.6g}
stop when time > {first:.6g}
{run}
let now = time[length(time) - 1]
while now < {stop - step:.6g}
{edges}
echo "$&now $&progress_ref_clk $&progress_div_out" >> progress.txt
let next = next + {every:.6g}
delete all
stop when time > $&next
resume
let now = time[length(time) - 1]
end"""
    return f""".options method=trap klu
.save {saves}
.control
set num_threads=1
set numdgt=12
{run}
wrdata loop.txt {saves}
.endc
.end
"""


class Progress:
    """Notes each line that a run with progress (transient) appends to `path`: simulated time and the
    phase error at the last reference edge, while the run goes on; polled every PROGRESS_POLL seconds."""

    def __init__(self, path, stop, label):
        self.path, self.stop, self.label, self.done = path, stop, label, threading.Event()
        if os.path.exists(path):
            os.remove(path)
        self.thread = threading.Thread(target=self.follow, daemon=True)

    def follow(self):
        seen, ended = 0, False
        while not ended:
            ended = self.done.wait(PROGRESS_POLL)
            if not os.path.exists(self.path):
                continue
            # a line still being written is read at the next poll
            lines = open(self.path).read().split("\n")[:-1]
            for line in lines[seen:]:
                self.show(line)
            seen = len(lines)

    def show(self, line):
        try:
            now, reference, divided = (float(value) for value in line.split())
        except ValueError:
            note(f"{self.label}: progress line '{line}' not read")
            return
        note(f"{self.label}: {now * 1e9:.0f} of {self.stop * 1e9:.0f} ns simulated, phase error "
             f"{(divided - reference) * 1e12:.1f} ps at the reference edge at {reference * 1e9:.1f} ns")

    def __enter__(self):
        self.thread.start()
        return self

    def __exit__(self, *exc):
        self.done.set()
        self.thread.join()


LOOP_NAMES = ["ref_clk", "div_out", "supply", "vint", "vprop", "clk0"]
# the prescaler's counter loop (a1, b1, q1b, a2, b2, q2, q2b) holds dynamic nodes that only off devices
# set while the clock stands still; at ss, 1.71 v, -40 c their leakage leaves the operating point
# unsolved, so the first dynamic node of each flop in the loop starts at the level the operating point
# has at tt, ss_hot and ff_cold (clock low)
PRESCALER_PRESETS = "v(xdut.xpre.a1)={vdd} v(xdut.xpre.a2)=0"


def loop_deck(header, netlist, vdd, band, code, vint, vprop, reference_delay, stop, enable,
              steps=STEPS_PER_CYCLE, progress=None):
    loads = "\n".join(f"xl{k}a clk{k} 0 0 vaux vaux o{k}a sky130_fd_sc_hd__inv_4\n"
                      f"xl{k}b clk{k} 0 0 vaux vaux o{k}b sky130_fd_sc_hd__inv_4\n"
                      f"cl{k} clk{k} 0 5f" for k in range(8))
    step = 1 / F_TARGET / steps
    saves = "v(ref_clk) v(div_out) i(vsupply) v(xdut.vint) v(xdut.vprop) v(clk0)"
    return f"""* nutclk loop on transistors
.include {header}
.include {netlist}
.include {ROOT}/circuits/nutclk.spice
{sources(vdd, band, code, reference_delay, enable)}
xdut ref_clk en force sel0 sel1 0 b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 nsel0 nsel1 nsel2 div_rst
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 div_out phase_ok pre vdd 0 nutclk
{loads}
.ic v(xdut.vint)={vint:.6g} v(xdut.vprop)={vprop:.6g} v(xdut.p0)={vdd} v(xdut.n0)={vdd - 0.6}
.ic {PRESCALER_PRESETS.format(vdd=vdd)}
{transient(saves, step, stop, progress)}"""


PUMPS = """xbias ib_vco ib_buf ib_cpp ib_cpi ib_lf vdd 0 bias
xpfd ref_clk div_out en up upb dn dnb vdd 0 pfd
xwin ref_clk div_out phase_ok vdd 0 phase_window
xcpp dn dnb up upb c0 c1 c2 c3 c4 c5 vprop vref ib_cpp vdd 0 cp_prop
xcpi dn dnb up upb c0 c1 c2 c3 c4 c5 vint ib_cpi vdd 0 cp_int
xlf vint vprop vref force sel0 sel1 0 ib_lf vdd 0 loop_filter
* loads the ring and buffers put on the bias and control nets
xdvco1 ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.3 m=2
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1
xgint vdd vint vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 m=32
xgprop vdd vprop vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 m=32
* wiring as in the top cell
cw_vint vint 0 10f
cw_vprop vprop 0 10f
cw_vref vref 0 10f
cw_div_out div_out 0 15f
cw_phase_ok phase_ok 0 10f
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
"""


def settling_deck(header, netlist, vdd, band, code, vint, oscillator, reference_delay, stop, enable):
    """Pumps, filter, pfd and bias on transistors as wired in the top cell; the ring, its
    buffers and the dividers replaced by the fitted oscillator. Its phase state xph is the
    ring's time lead over a clock at the target frequency, in ns; the divider output is the
    sign of the sine of the divided phase, through the same kit buffer as the reference."""
    middle = window(vdd)[1]
    integral, proportional = oscillator
    offset = float(np.polyval(proportional, middle))
    f = f"({polynomial(integral, 'vint')} + {polynomial(proportional, 'vprop')} - ({offset:.9g}))"
    saves = "v(ref_clk) v(div_out) v(vint) v(vprop)"
    return f"""* nutclk loop, settling run: behavioural oscillator and divider
.include {header}
.include {netlist}
{sources(vdd, band, code, reference_delay, enable)}
{PUMPS}* behavioural oscillator and divider; cphase holds the phase state of the model, it is no circuit element
bphase 0 xph i = 1e9 * ({f} / {F_TARGET:.9g} - 1)
cphase xph 0 1
bdivide dsrc 0 v = {vdd / 2} * (1 + tanh(20 * sin(2 * pi * ({F_TARGET:.9g} * time + {F_TARGET * 1e-9:.9g} * v(xph)) / {N})))
rdivide dsrc divin 50
xdivbuffer divin 0 0 vaux vaux div_out sky130_fd_sc_hd__buf_4
.ic v(vint)={vint:.6g} v(vprop)={middle:.6g} v(xph)=0
{transient(saves, SETTLING_STEP, stop)}"""


def charge_deck(header, netlist, vdd, code, vint, reference_delay, errors, stop, proportional=False):
    """The pfd, pumps, filter and bias of the settling run with vint held at `vint` by a source.
    The divider input comes from a kit dfxtp_4 flop, as the divider's output stage drives it in the
    loop, clocked through the reference's resistor and kit buffer so that its rising output follows
    each reference edge by about the next of `errors` seconds plus the flop's delay. With
    `proportional`, a zero-volt source between the proportional pump and vprop gives its current."""
    clock, data = [(0.0, 0.0)], [(0.0, 0.0)]
    for k, error in enumerate(errors):
        rise = reference_delay + k * REF_PERIOD + error
        for edge, level in ((rise, vdd), (rise + REF_PERIOD / 2, 0.0)):
            clock += [(edge - 100e-12, 0.0), (edge, vdd), (edge + REF_PERIOD / 4 - 100e-12, vdd),
                      (edge + REF_PERIOD / 4, 0.0)]
            data += [(edge - REF_PERIOD / 4, vdd - level), (edge - REF_PERIOD / 4 + 100e-12, level)]
    text = {name: " ".join(f"{t:.6g} {v:.4g}" for t, v in points) for name, points in (("clock", clock), ("data", data))}
    saves = "v(ref_clk) v(div_out) i(vhold)" + (" i(vpump)" if proportional else "")
    pumps = PUMPS.replace(" vprop vref ib_cpp ", " pump vref ib_cpp ") + "vpump pump vprop 0\n" if proportional else PUMPS
    return f"""* nutclk pfd and pumps at fixed phase errors
.include {header}
.include {netlist}
{sources(vdd, 0, code, reference_delay, REF_PERIOD / 2)}
{pumps}vhold vint 0 {vint:.6g}
vclock csrc 0 pwl({text["clock"]})
rclock csrc clkin 50
xclock clkin 0 0 vaux vaux clk sky130_fd_sc_hd__buf_4
vdata dsrc 0 pwl({text["data"]})
rdata dsrc din 50
xdata din 0 0 vaux vaux d sky130_fd_sc_hd__buf_2
xout clk d 0 0 vdd vdd div_out sky130_fd_sc_hd__dfxtp_4
cw_out div_out 0 2f
.ic v(vprop)={window(vdd)[1]:.6g}
{transient(saves, 1 / F_TARGET / STEPS_PER_CYCLE, stop)}"""


def flop_delay(header, netlist, folder, vdd, code, vint):
    """The charge deck's phase error at the pfd pins with no error applied: the flop's delay."""
    ngspice.run(charge_deck(header, netlist, vdd, code, vint, REF_PERIOD, [0.0] * CHARGE_WARMUP,
                            (CHARGE_WARMUP + 1) * REF_PERIOD), folder, "probe")
    data = ngspice.read_columns(os.path.join(folder, "loop.txt"), ["ref_clk", "div_out", "hold"])
    reference, divided, _ = edges(data, vdd)
    return measure.phase_errors(reference, divided)[1][-1]


def charge_run(header, netlist, folder, vdd, code, vint, grid=CHARGE_ERRORS, delay=None):
    """Static phase offset: the phase error at the pfd pins at which the integral pump's net
    charge per reference cycle is zero, with vint held at its locked value, over the errors of
    `grid`. The flop's delay is probed first unless given. Returns the offset, and the errors and
    charges of the measured cycles."""
    run = os.path.join(folder, "charge")
    if delay is None:
        delay = flop_delay(header, netlist, run, vdd, code, vint)

    applied = [-delay] * CHARGE_WARMUP + [error - delay for error in grid]
    stop = (len(applied) + 1) * REF_PERIOD
    ngspice.run(charge_deck(header, netlist, vdd, code, vint, REF_PERIOD, applied, stop), run, "charge")
    data = ngspice.read_columns(os.path.join(run, "loop.txt"), ["ref_clk", "div_out", "hold"])
    reference, divided, _ = edges(data, vdd)
    if reference.size != len(applied):
        raise ngspice.SimulationError(f"charge run: {reference.size} reference edges, {len(applied)} expected")
    _, errors = measure.phase_errors(reference, divided)
    # charge into vint: the holding source's branch current flows from vint through the source
    charges = REF_PERIOD * measure.window_means(data["scale"], data["hold"], reference - REF_PERIOD / 2,
                                                reference + REF_PERIOD / 2)
    errors, charges = errors[CHARGE_WARMUP:], charges[CHARGE_WARMUP:]
    return measure.zero_charge_error(errors, charges), errors, charges


def pulse_currents(header, netlist, folder, vdd, code, vint):
    """Charge per second of pfd pulse of the proportional pump into vprop, for the pfd's up output
    (reference ahead) and its dn output, as (up, dn) in A: the difference of the charges after two
    pulses of one side, PULSE_ERRORS apart, each over its cycle and the next, over the difference of
    the errors at the pfd pins. The DC current of the pump deck overstates it: part of each pulse's
    charge flows back after the pulse."""
    run = os.path.join(folder, "pulses")
    errors = [0.0, 0.0]
    for error in PULSE_ERRORS + [-e for e in PULSE_ERRORS]:
        errors += [error - PULSE_DELAY, -PULSE_DELAY]
    stop = (len(errors) + 1) * REF_PERIOD
    ngspice.run(charge_deck(header, netlist, vdd, code, vint, REF_PERIOD, errors, stop, proportional=True), run,
                "pulses")
    data = ngspice.read_columns(os.path.join(run, "loop.txt"), ["ref_clk", "div_out", "hold", "pump"])
    reference, divided, _ = edges(data, vdd)
    if reference.size != len(errors):
        raise ngspice.SimulationError(f"pulse run: {reference.size} reference edges, {len(errors)} expected")
    _, found = measure.phase_errors(reference, divided)
    charges = REF_PERIOD * measure.window_means(data["scale"], data["pump"], reference - REF_PERIOD / 2,
                                                reference + REF_PERIOD / 2)
    groups = [(found[k], charges[k] + charges[k + 1]) for k in range(2, len(errors), 2)]
    (e1, q1), (e2, q2), (e3, q3), (e4, q4) = groups
    if not (0 < e1 < e2 and 0 > e3 > e4):
        raise ngspice.SimulationError(f"pulse run: errors {[g[0] for g in groups]} are not two pulses a side")
    return -(q2 - q1) / (e2 - e1), -(q4 - q3) / (e4 - e3)


def aligned(probe, vdd, lead, earliest=ENABLE):
    """From a probe run with the pfd held off (source delay 1 ns): the reference source delay
    that puts the buffered reference `lead` ahead of the first divider edge after `earliest`, the
    enable time half a reference period before that edge, clear of any divider edge, and the edge."""
    divider = measure.edge_times(probe["scale"], probe["div_out"], vdd / 2)
    divider = divider[divider > earliest + 2e-9]
    reference = measure.edge_times(probe["scale"], probe["ref_clk"], vdd / 2)
    if len(divider) < 1 or len(reference) < 1:
        raise ngspice.SimulationError("the probe run gave no divider or reference edge")
    buffer_delay = reference[0] - 1e-9 - 50e-12
    return divider[0] - lead - buffer_delay - 50e-12, divider[0] - REF_PERIOD / 2, divider[0]


def edges(data, vdd):
    t = data["scale"]
    return (measure.edge_times(t, data["ref_clk"], vdd / 2), measure.edge_times(t, data["div_out"], vdd / 2),
            measure.edge_times(t, data["clk0"], vdd / 2) if "clk0" in data else None)


def settle(header, netlist, folder, vdd, band, code, vint, oscillator):
    """Settling run from the preset with the reference one phase step ahead. Returns the reference
    edges, the phase error at each, vint over the last reference cycle, and vprop over each cycle."""
    names = ["ref_clk", "div_out", "vint", "vprop"]
    run = os.path.join(folder, "settle")
    ngspice.run(settling_deck(header, netlist, vdd, band, code, vint, oscillator, 1e-9,
                              ENABLE + 2 * REF_PERIOD, None), run, "probe")
    delay, enable, _ = aligned(ngspice.read_columns(os.path.join(run, "loop.txt"), names), vdd, PHASE_STEP)
    ngspice.run(settling_deck(header, netlist, vdd, band, code, vint, oscillator, delay,
                              delay + SETTLING_RUN, enable), run, "loop")
    data = ngspice.read_columns(os.path.join(run, "loop.txt"), names)
    reference, divided, _ = edges(data, vdd)
    _, errors = measure.phase_errors(reference, divided)
    vint = measure.window_means(data["scale"], data["vint"], reference[-2:-1], reference[-1:])[0]
    vprop = measure.window_means(data["scale"], data["vprop"], reference[:-1], reference[1:])
    return reference, errors, float(vint), vprop


def probe(header, netlist, folder, name, vdd, band, code, vint, vprop, steps, stop):
    """Open-loop run with the pfd held off. Returns its record, the ring's edges, and the ring's
    frequency and mean vprop over the whole prescaler cycles in the last PROBE_WINDOW of the run,
    so that the prescaler's pattern on the ring period averages out."""
    ngspice.run(loop_deck(header, netlist, vdd, band, code, vint, vprop, 1e-9, stop, None, steps),
                folder, name)
    data = ngspice.read_columns(os.path.join(folder, "loop.txt"), LOOP_NAMES)
    ring = measure.edge_times(data["scale"], data["clk0"], vdd / 2)
    late = ring[ring > stop - PROBE_WINDOW]
    whole = 1 + PRESCALE * ((late.size - 1) // PRESCALE)
    if whole < 2 * PRESCALE + 1:
        raise ngspice.SimulationError(f"{name}: {late.size} ring edges in the last {PROBE_WINDOW * 1e9:.0f} ns")
    late = late[-whole:]
    vprop = measure.window_means(data["scale"], data["vprop"], late[:1], late[-1:])[0]
    return data, ring, measure.frequency(late), float(vprop)


def locked_start(header, netlist, folder, vdd, band, code, vint, vprop, gains, lead, steps, raised=0.0):
    """Controls and reference placement for a run that starts at `vprop` with vint `raised` above its
    lock value and `lead` seconds of phase error at the first reference edge after the enable. Two
    probes with the pfd held off, each as long as the run before its enable so that the ring has
    left its start-up transient, measure the ring, the first at `vint`, the second at the first
    probe's lock estimate plus `raised`. With the pfd off vprop drifts toward vref, so each probe's
    frequency is taken to `vprop` by the proportional gain (gains = (integral, proportional) in
    Hz/V). Each lock estimate takes the probe's frequency error over the integral gain, so that the
    run's ring lies `raised` times that gain below the target as its last probe measured it (the
    probes' slope is no better: 371 MHz/V over 4.7 mV against 317.5 fitted, tt). The second probe
    also gives the divider edge that the
    reference is aligned to; that edge is moved for the last vint step by its distance from the first
    ring edge times the frequency change, because the divider counts ring cycles from its reset (the
    start-up moves it further, so the second probe lies at the run's vint). Returns vint at the
    target, the reference source delay, the enable time and the probes' (vint, frequency at vprop)."""
    integral, proportional = gains
    found = []
    at = vint
    for attempt in range(2):
        data, ring, frequency, drifted = probe(header, netlist, folder, f"probe{attempt}", vdd, band, code, at,
                                               vprop, steps, ALIGN_STOP)
        found.append((at, frequency + proportional * (vprop - drifted)))
        lock = at + (F_TARGET - found[-1][1]) / integral
        at = lock + raised
    running = found[-1][1] + integral * (at - found[-1][0])
    delay, enable, edge = aligned(data, vdd, 0.0, LOCKED_ENABLE)
    moved = ring[0] + (edge - ring[0]) * found[-1][1] / running
    return lock, delay + (moved - edge) - lead, enable + (moved - edge), found


def refined_start(header, netlist, folder, vdd, band, code, vprop, gains, lead, steps, coarse):
    """locked_start at `steps` a ring cycle from a start found at fewer steps (`coarse`, what
    locked_start returned): one probe from the coarse vint, its frequency taken to `vprop` by the
    proportional gain, gives the last vint step by the integral gain, and a second probe at that vint
    gives the divider edge that the reference is aligned to. The divider counts ring cycles from its
    reset through the ring's start-up, and a step of a few millivolts moved its first edges by a whole
    ring cycle at tt (1234.6 ps against 16.4 intended), so the edge is not moved from the coarse vint.
    The coarse probes lie too close together for their slope: a secant over their 0.6 mV moved the
    spur run's error 5.4 ps a reference cycle at tt."""
    integral, proportional = gains
    vint = coarse[0]
    _, _, frequency, drifted = probe(header, netlist, folder, "probe0", vdd, band, code, vint, vprop, steps,
                                     ALIGN_STOP)
    measured = frequency + proportional * (vprop - drifted)
    found = [(vint, measured)]
    vint = vint + (F_TARGET - measured) / integral
    data, _, frequency, drifted = probe(header, netlist, folder, "probe1", vdd, band, code, vint, vprop, steps,
                                        ALIGN_STOP)
    found.append((vint, frequency + proportional * (vprop - drifted)))
    delay, enable, _ = aligned(data, vdd, 0.0, LOCKED_ENABLE)
    return vint, delay - lead, enable, found


def started(errors, lead, run):
    """The first phase error after the enable must be the intended lead, or the start was not in lock."""
    miss = errors[0] - lead
    if abs(miss) > ALIGN_TOLERANCE:
        raise ngspice.SimulationError(f"{run}: first phase error {errors[0] * 1e12:.1f} ps, "
                                      f"{lead * 1e12:.1f} ps intended")
    return miss


def vint_step(gains):
    """Rise of vint above its lock value that puts the ring FREQUENCY_STEP below the target."""
    return FREQUENCY_STEP / abs(gains[0])


def step_start(header, netlist, folder, vdd, band, code, vint, vprop, gains, offset):
    """locked_start of the step run, at STEP_STEPS_PER_CYCLE, with the reference STEP ahead of its offset and
    vint raised by vint_step."""
    return locked_start(header, netlist, os.path.join(folder, "step"), vdd, band, code, vint, vprop, gains,
                        offset + STEP, STEP_STEPS_PER_CYCLE, vint_step(gains))


def step_run(header, netlist, folder, vdd, band, code, vprop, offset, start, raised, enabled=True):
    """All blocks on transistors from the settled controls (`start`, from step_start), vint `raised` above
    its lock value and the reference STEP ahead of its offset phase at the first edge after the enable,
    for STEP_CYCLES reference cycles; enabled=False holds the pfd off for the same run. Returns the
    phase errors and the ring cycles in each divider cycle."""
    run = os.path.join(folder, "step")
    vint, delay, enable, found = start
    note("step run probes: " + ", ".join(f"{f / 1e6:.3f} MHz at vint {v:.5f} V" for v, f in found)
         + f"; lock at vint {vint:.5f} V, run at {vint + raised:.5f} V")
    stop = enable + REF_PERIOD / 2 + (STEP_CYCLES - 1) * REF_PERIOD + REF_PERIOD / 4
    ngspice.run(loop_deck(header, netlist, vdd, band, code, vint + raised, vprop, delay, stop,
                          enable if enabled else None, STEP_STEPS_PER_CYCLE), run, "loop")
    data = ngspice.read_columns(os.path.join(run, "loop.txt"), LOOP_NAMES)
    reference, divided, ring = edges(data, vdd)
    reference = reference[reference > enable]
    _, errors = measure.phase_errors(reference, divided)
    miss = started(errors, offset + STEP, "step run")
    if errors.size != STEP_CYCLES:
        raise ngspice.SimulationError(f"step run: {errors.size} reference edges, {STEP_CYCLES} expected")
    # the divider's first cycle after its reset is short (12 ring cycles at tt), so the count starts at
    # the first divider edge after the enable, where the run is in lock
    marks = divided[divided > enable]
    counts = measure.counts_between(ring, marks)
    note(f"step run: first error {miss * 1e12:.1f} ps from the intended; phase errors "
         f"{' '.join(f'{e * 1e12:.0f}' for e in errors)} ps; ring cycles a divider cycle "
         f"{' '.join(str(c) for c in counts)}")
    return errors, counts


def spur_run(header, netlist, folder, vdd, band, code, vprop, gains, offset, coarse):
    """All blocks on transistors at SPUR_STEPS_PER_CYCLE steps a ring cycle from the settled controls,
    started in lock at the offset phase from the step run's start (`coarse`, refined_start);
    SPUR_SETTLE reference cycles, then a window of SPUR_WINDOW reference cycles for the spur and the
    supply power. Returns spur (dBc), power (W), the window and the phase errors in it."""
    run = os.path.join(folder, "spur")
    vint, delay, enable, found = refined_start(header, netlist, run, vdd, band, code, vprop, gains, offset,
                                               SPUR_STEPS_PER_CYCLE, coarse)
    note("spur run probe: " + ", ".join(f"{f / 1e6:.3f} MHz at vint {v:.5f} V" for v, f in found)
         + f"; run at vint {vint:.5f} V")
    stop = enable + REF_PERIOD / 2 + (SPUR_SETTLE + SPUR_WINDOW) * REF_PERIOD + REF_PERIOD / 4
    ngspice.run(loop_deck(header, netlist, vdd, band, code, vint, vprop, delay, stop, enable,
                          SPUR_STEPS_PER_CYCLE), run, "loop")
    data = ngspice.read_columns(os.path.join(run, "loop.txt"), LOOP_NAMES)
    reference, divided, ring = edges(data, vdd)
    reference = reference[reference > enable]
    _, errors = measure.phase_errors(reference, divided)
    miss = started(errors, offset, "spur run")
    start, stop = reference[SPUR_SETTLE], reference[SPUR_SETTLE + SPUR_WINDOW]
    inside = errors[SPUR_SETTLE:SPUR_SETTLE + SPUR_WINDOW + 1]
    note(f"spur run: first error {miss * 1e12:.1f} ps from the intended; phase errors "
         f"{' '.join(f'{e * 1e12:.1f}' for e in errors)} ps")
    window_ring = ring[(ring >= start) & (ring <= stop)]
    return (measure.spur_dbc(window_ring, 1 / REF_PERIOD),
            measure.average_power(data["scale"], data["supply"], vdd, start, stop), (start, stop), inside)


def whole(header, netlist, folder, vdd, band, code, vint, vprop):
    """The whole loop on transistors from the preset with the reference one phase step ahead
    for 2.5 us: the main job, outside CI. Returns the reference edges after the enable, the phase
    error at each, the lock error, spur and power over the last LAST cycles, and vint and vprop
    averaged over the last reference cycle."""
    ngspice.run(loop_deck(header, netlist, vdd, band, code, vint, vprop, 1e-9, ENABLE + 3 * REF_PERIOD,
                          None), folder, "probe")
    delay, enable, _ = aligned(ngspice.read_columns(os.path.join(folder, "loop.txt"), LOOP_NAMES), vdd,
                               PHASE_STEP)
    first = enable + REF_PERIOD
    with Progress(os.path.join(folder, "progress.txt"), delay + RUN, "whole run"):
        ngspice.run(loop_deck(header, netlist, vdd, band, code, vint, vprop, delay, delay + RUN, enable,
                              progress=(first, PROGRESS_CYCLES * REF_PERIOD, vdd / 2)), folder, "loop")
    data = ngspice.read_columns(os.path.join(folder, "loop.txt"), LOOP_NAMES)
    t = data["scale"]
    reference, divided, ring = edges(data, vdd)
    reference = reference[reference > enable]
    _, errors = measure.phase_errors(reference, divided)
    settled = reference[-LAST]
    last = [measure.window_means(t, data[name], [reference[-2]], [reference[-1]])[0] for name in ("vint", "vprop")]
    return (reference, errors, measure.lock_error(reference, divided, LAST),
            measure.spur_dbc(ring[ring >= settled], 1 / REF_PERIOD),
            measure.average_power(t, data["supply"], vdd, settled, reference[-1]), float(last[0]), float(last[1]))


def agreement(parameters, errors, offset, raised=0.0):
    """Largest distance of the transistor phase errors, taken from the offset, from the model's
    response to the same first error and vint `raised` above its lock value, in percent of the largest
    transistor error; and the model's sequence."""
    sequence = model.step_response(parameters, errors[0] - offset, raised, errors.size)
    return model.agreement(errors - offset, sequence), sequence


def sequence_text(errors):
    return " ".join(f"{e * 1e12:.0f}" for e in errors)


def whole_run(header, netlist, folder, measured, watch):
    vdd = measured.vdd
    reference, errors, error, spur, power, vint, vprop = whole(header, netlist, folder, vdd, measured.band,
                                                               measured.code, measured.vint, measured.vprop)
    watch.lap("whole transistor loop")
    offset, _, _ = charge_run(header, netlist, folder, vdd, measured.code, vint)
    watch.lap("charge run")
    parameters = loop_parameters(measured)
    residue = float(np.max(np.abs(errors[-LAST:] - offset)))
    note(f"offset_ps from the charge run at the whole run's final vint {vint:.5f} V"
         + ("" if parameters is None else
            f"; the model's pump currents and overlap give {model.static_offset(parameters) * 1e12:.1f} ps"))
    note(f"residue_ps from the whole run: largest distance of the phase error from the offset over the "
         f"last {LAST} cycles")
    print(f"lock_err_ps = {error * 1e12:.2f}")
    print(f"offset_ps = {offset * 1e12:.2f}")
    print(f"residue_ps = {residue * 1e12:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    if parameters is None:
        note("model_err_pct not printed: no loop parameters")
        return
    share, sequence = agreement(parameters, errors, offset)
    note(f"whole run from the preset, phase error from the offset every fifth cycle: transistors "
         f"{sequence_text(errors[::5] - offset)} ps, model {sequence_text(sequence[::5])} ps")
    np.savetxt(os.path.join(folder, "model_step.txt"), np.column_stack([reference, sequence + offset]),
               header="reference edge (s), model phase error (s)")
    print(f"model_err_pct = {share:.2f}")


def loop_parameters(measured):
    """The loop parameters of `measured`, waiting for them where they are still being measured beside
    the transistor runs (a task of ngspice.side_by_side), or None."""
    parameters = measured.parameters
    return parameters.result() if hasattr(parameters, "result") else parameters


def run(header, netlist, folder, measured):
    """Transistor runs of the loop bench at one corner from `measured` (the model bench's Measured:
    corner, vdd, band, vint, vprop and code of the preset, ring frequencies found in it as
    {(band, vint, vprop): hz}, and the loop parameters, or None where no model ran, or the task that
    measures them). Prints the loop figures. The spur run goes beside the step run, since both start
    from the charge run's results; the other runs follow one another."""
    watch = Stopwatch()
    if os.environ.get("NUTCLK_LOOP_RUN") == "whole":
        whole_run(header, netlist, folder, measured, watch)
        return
    vdd, band, vint, code = measured.vdd, measured.band, measured.vint, measured.code

    # settling run, behavioural ring and divider
    found = dict(measured.found)
    middle = window(vdd)[1]
    if (band, vint, middle) not in found or sum(1 for b, _, p in found if b == band and p == middle) < 3:
        found.update(ring_points(header, netlist, os.path.join(folder, "ring"), vdd, band, vint))
    oscillator = fit_oscillator(header, netlist, os.path.join(folder, "ring"), vdd, band, vint, found)
    watch.lap("oscillator fit")
    reference, errors, vint_locked, vprop_cycles = settle(header, netlist, folder, vdd, band, code, vint,
                                                          oscillator)
    error = float(np.max(np.abs(errors[-LAST:])))
    note(f"settling run: vint {vint_locked:.5f} V over the last cycle; phase error over the last {LAST} cycles "
         f"{sequence_text(errors[-LAST:])} ps")
    watch.lap("settling run")

    # static offset and residue
    offset, applied, charges = charge_run(header, netlist, folder, vdd, code, vint_locked)
    parameters = loop_parameters(measured)
    residue = float(np.max(np.abs(errors[-LAST:] - offset)))
    note(f"charge run: integral charge per cycle "
         + ", ".join(f"{q * 1e15:.3f} fC at {e * 1e12:.0f} ps" for e, q in zip(applied, charges)))
    note(f"offset_ps from the charge run: phase error at the pfd pins at which the integral pump's net charge "
         f"per cycle is zero, vint held at the settled {vint_locked:.5f} V"
         + ("" if parameters is None else
            f"; the model's pump currents and overlap give {model.static_offset(parameters) * 1e12:.1f} ps"))
    note(f"residue_ps from the settling run: largest distance of the phase error from the offset over the "
         f"last {LAST} cycles")
    print(f"lock_err_ps = {error * 1e12:.2f}")
    print(f"offset_ps = {offset * 1e12:.2f}")
    print(f"residue_ps = {residue * 1e12:.2f}")
    watch.lap("charge run")

    # vprop in lock: the proportional pump's mean current follows the phase error, so its line
    # through the last cycles of the settling run is taken to the offset
    vprop_locked = float(np.polyval(np.polyfit(errors[-LAST - 1:-1], vprop_cycles[-LAST:], 1), offset))
    gains = (float(np.polyval(np.polyder(oscillator[0]), vint_locked)),
             float(np.polyval(np.polyder(oscillator[1]), vprop_locked)))
    note(f"vprop in lock {vprop_locked:.5f} V ({vprop_cycles[-1]:.5f} V over the settling run's last cycle); "
         f"fitted gains {gains[0] / 1e6:.1f} and {gains[1] / 1e6:.1f} MHz/V")

    # step run and, beside it, the spur and power run in lock from the step run's start, every block on
    # transistors
    start = step_start(header, netlist, folder, vdd, band, code, vint_locked, vprop_locked, gains, offset)
    watch.lap("step run probes")
    with ngspice.side_by_side(ngspice.RUNS_AT_ONCE - 1) as beside:
        spur_task = beside.submit(spur_run, header, netlist, folder, vdd, band, code, vprop_locked, gains, offset,
                                  start)
        raised = vint_step(gains)
        step_errors, counts = step_run(header, netlist, folder, vdd, band, code, vprop_locked, offset, start,
                                       raised)
        if np.any(counts != N):
            raise ngspice.SimulationError(f"step run: ring cycles a divider cycle {counts}, not {N}")
        watch.lap("step run, the spur run beside it")
        if parameters is None:
            note("model_err_pct not printed: no loop parameters")
        else:
            share, sequence = agreement(parameters, step_errors, offset, raised)
            note(f"step run from the offset, vint {raised * 1e3:.3f} mV above lock: transistors "
                 f"{sequence_text(step_errors - offset)} ps, model {sequence_text(sequence)} ps")
            np.savetxt(os.path.join(folder, "step", "step_errors.txt"),
                       np.column_stack([step_errors - offset, sequence]),
                       header=f"offset {offset:.6e} s, vint raised {raised:.6e} V; transistor and model phase "
                              f"error from the offset (s)")
            print(f"model_err_pct = {share:.2f}")
        spur, power, (start, stop), inside = spur_task.result()
    distance = float(np.max(np.abs(inside - offset)))
    drift = float(np.max(np.abs(np.diff(inside))))
    note(f"spur and power window: reference edges {SPUR_SETTLE} to {SPUR_SETTLE + SPUR_WINDOW} after the enable "
         f"of the spur run, {start * 1e9:.2f} to {stop * 1e9:.2f} ns, {SPUR_STEPS_PER_CYCLE} steps a ring "
         f"cycle; phase error within {distance * 1e12:.1f} ps of the charge run's offset, moving at most "
         f"{drift * 1e12:.1f} ps a reference cycle")
    watch.lap("rest of the spur run")
    # the all-transistor loop can settle some picoseconds beyond the charge run's offset (ss_hot), so the
    # window is judged by how far the error moves a cycle, not by its distance from that offset
    if drift > SPUR_DRIFT:
        note(f"spur_dbc and power_mw not printed: the phase error moves {drift * 1e12:.1f} ps in a reference "
             f"cycle of the window, more than {SPUR_DRIFT * 1e12:.0f} ps, so the loop is not settled there "
             f"(spur {spur:.2f} dBc, power {power * 1e3:.3f} mW)")
        return
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")


def main():
    header, netlist, folder, vdd, corner = environment("loop")
    watch = Stopwatch()
    band, vint, free_running, code, found = preset(header, netlist, os.path.join(folder, "preset"), vdd)
    note(f"band {band}, vint {vint:.4f} V ({free_running / 1e6:.2f} MHz), trim code {code}")
    watch.lap("preset")
    run(header, netlist, folder, SimpleNamespace(corner=corner, vdd=vdd, parameters=None, band=band, vint=vint,
                                                 vprop=window(vdd)[1], code=code, found=found))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

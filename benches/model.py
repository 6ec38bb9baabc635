import csv
import json
import os
import resource
import sys
import time
from contextlib import contextmanager
from dataclasses import dataclass, field

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop as loop_bench  # noqa: E402
import vco as vco_bench  # noqa: E402
from nutclk import acquire, measure, model, netlist as netlists, ngspice, rtl  # noqa: E402
from nutclk.bench import environment, window  # noqa: E402

F_REF = 50e6
DIVIDERS = range(12, 17)
PARITY_DIVIDERS = {0: 16, 1: 15}
GAIN_DELTA = 0.05
# start-up, counted and least cycles a ring point: the band table's, and the gains' (differences of
# neighbouring points, whose common settling error cancels). The gains at 6 counted cycles against 9:
# Kvi -284.12 and -284.21, Kvp -292.59 and -292.46 MHz/V at N = 16 (band 5), Kvi -329.20 and -329.53,
# Kvp -320.93 and -321.10 MHz/V at N = 14 (band 4), within 0.10%, for 24% less cpu (gain deck, tt,
# extracted ring of the clean-clone run on ed5a466, by hand on branch cpu-model)
TABLE_CYCLES = (3, 6, 4)
GAIN_CYCLES = (3, 6, 4)
# retries of a tuning point whose record holds too few crossings: band 0 at vmid at ss, 1.71 V, -40 C
# runs at 128.7 MHz, where the probe's first record holds 2 crossings
LENGTHEN_RETRIES = 2
FORCE_START = 20e-9
RAMP = 1e-6
SETTLE_RUN = 120e-6
SETTLE_SHARE = 0.01
VREF_FREQUENCY = 2e6
PFD_STEP = 10e-12
DIVIDER_CLOCK = 1.25e-9
# three divider edges after 20 ns at n = 16: 473.578 ps of delay against 473.573 ps over 110 ns, for a
# third less cpu (divider deck, tt, clean-clone run on ed5a466, by hand on branch cpu-model)
DIVIDER_RUN = 70e-9
JITTER_N = 16
SUPPLY_STEP = 0.01
SUPPLY_CYCLES = 200
# the lock time's charge runs: static offsets of -9.4 to -38.7 ps at N = 12 to 16 over the three corners
# (model bench, extracted ring, run of 6c153a2 on the loop bench's grid of -120 to 120 ps); the part of
# that grid about them, so that the cycles that bracket an offset follow the same cycles as there
CHARGE_GRID = [e * 1e-12 for e in (-90, -60, -30, 0, 30)]
# a grid of -60, -30 and 0 ps alone gave -19.3 against -18.1 ps (code 25, vint 0.4891 V, tt, by hand on
# branch cpu-model), so the grid stays. The offset is a plane in the code and vint: the plane through
# the three charge runs that acquire.plane_points picks gave every other lock run's offset within
# 0.17, 0.46 and 0.60 ps at tt, ss_hot and ff_cold (clean-clone run on ed5a466, a charge run at each of
# 8, 8 and 5 points; tests/cases/charge_offsets.json), against 1 ps allowed
TRIM_WINDOW = rtl.parameter("TRIM_WINDOW")
TRIM_PRESCALE = rtl.parameter("TRIM_PRESCALE")
TRIM_DIVIDE = rtl.parameter("TRIM_DIVIDE")
TRIM_CONSTANT = rtl.parameter("TRIM_CONSTANT")
# lock with the reference 0.5% off either way (periods of 20.1 and 19.9 ns) at the ends of N
OFFSET_PERIODS = (20.1e-9, 19.9e-9)
OFFSET_DIVIDERS = (12, 16)
# a phase window of the lock flag's order, for the time from which every edge stays inside it
FLAG_WINDOW = 250e-12

LOADS = """* bias outputs feed the consumers' diodes as in the loop
xdvco{k} ib_vco{k} ib_vco{k} 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.3 m=2
xdbuf{k} ib_buf{k} ib_buf{k} 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1"""


class BenchError(RuntimeError):
    pass


@dataclass
class Measured:
    """What the loop comparison needs at one corner: the model's parameters at N = 16 (or the task
    of ngspice.side_by_side that measures them) and the preset the transistor runs start from."""
    corner: str
    vdd: float
    parameters: object
    band: int
    vint: float
    vprop: float
    code: int
    found: dict = field(default_factory=dict)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def code_sources(vdd, code, ramp=False):
    level = f"pwl(0 0 {RAMP:.6g} {vdd})" if ramp else f"{vdd}"
    return "\n".join(f"vc{k} c{k} 0 {level if code >> k & 1 else 0}" for k in range(6))


def bias_block(k, supply="vdd"):
    return (f"xbias{k} ib_vco{k} ib_buf{k} ib_cpp{k} ib_cpi{k} ib_lf{k} {supply} 0 bias\n"
            + LOADS.format(k=k))


# ring: band curves and gains

@contextmanager
def ring_cycles(settle, count, least, steps=None):
    """The vco bench's deck and record with other cycle counts (and steps a cycle)."""
    names = ("SETTLE_CYCLES", "COUNT_CYCLES", "LEAST_CYCLES", "STEPS_PER_CYCLE")
    saved = [getattr(vco_bench, name) for name in names]
    for name, value in zip(names, (settle, count, least, steps or saved[-1])):
        setattr(vco_bench, name, value)
    try:
        yield
    finally:
        for name, value in zip(names, saved):
            setattr(vco_bench, name, value)


def tuning(header, netlist, folder, vdd, steps=None, runs=None):
    """Frequency of every band at vlo, vmid and vhi with vprop at vmid, 16 rows of 3, Hz, from two
    decks, the even bands and the odd ones, side by side in `runs` (ngspice.side_by_side) or one
    after the other. The table takes 3 start-up and 6 counted cycles a point, against 5 and 9 in
    the vco bench's single runs before its chains, to hold the bench's run time; it then read 0.11%
    low to 0.03% high against that table (clean-clone run on d3016e5, three corners), where the ring
    is still settling."""
    points, levels = vco_bench.tuning_points(vdd)
    middle = levels[1]
    parts = []
    with ring_cycles(*TABLE_CYCLES, steps=steps):
        for first in (0, 1):
            part = [(f"probe{first}", first, middle, middle)] + [point for point in points[1:]
                                                                  if point[1] % 2 == first]
            last = [name for name, *_ in part if name.endswith(f"_v{len(levels) - 1}")]
            text = vco_bench.deck(header, netlist, vdd, part, {f"probe{first}": vco_bench.PROBE_PERIOD}, last,
                                  trend=True, lengthen=LENGTHEN_RETRIES)
            parts.append((text, os.path.join(folder, f"part{first}"), part[1:]))
    if runs is None:
        for text, where, _ in parts:
            ngspice.run(text, where, "tuning")
    else:
        for task in [runs.submit(ngspice.run, text, where, "tuning") for text, where, _ in parts]:
            task.result()
    table = np.zeros((16, 3))
    with ring_cycles(*TABLE_CYCLES, steps=steps):
        for _, where, part in parts:
            for name, band, vint, vprop in part:
                frequency = vco_bench.record(where, name, vdd)["frequency"]
                if frequency is None:
                    raise BenchError(f"no steady oscillation at {name}")
                table[band, levels.index(vint)] = frequency
    return table


def gains(header, netlist, folder, vdd, operating, steps=None):
    """Integral and proportional gain at each (band, vint), Hz/V, by central differences of
    GAIN_DELTA about the point (vprop at vmid), in one deck."""
    middle = window(vdd)[1]
    points, hints = [], {}
    for index, (band, vint, target) in enumerate(operating):
        for side, (integral, proportional) in enumerate([(vint - GAIN_DELTA, middle), (vint + GAIN_DELTA, middle),
                                                          (vint, middle - GAIN_DELTA), (vint, middle + GAIN_DELTA)]):
            name = f"gain_{index}_{side}"
            points.append((name, band, integral, proportional))
            hints[name] = 1 / target
    found = []
    with ring_cycles(*GAIN_CYCLES, steps=steps):
        ngspice.run(vco_bench.deck(header, netlist, vdd, points, hints), folder, "gains")
        for index, _ in enumerate(operating):
            values = [vco_bench.record(folder, f"gain_{index}_{side}", vdd)["frequency"] for side in range(4)]
            if None in values:
                raise BenchError(f"no steady oscillation at a gain point of {operating[index]}")
            found.append(((values[1] - values[0]) / (2 * GAIN_DELTA),
                          (values[3] - values[2]) / (2 * GAIN_DELTA)))
    return found


# pumps

def pump_deck(header, netlist, vdd, codes, ramp=False, stop=None):
    """Each pump with one input held: pump up (sources, the pfd's dn) and pump dn (sinks, the pfd's
    up), all four outputs on one source. With ramp, the supply and code rise from zero."""
    low, middle, high = window(vdd)
    supply = f"pwl(0 0 {RAMP:.6g} {vdd})" if ramp else f"{vdd}"
    lines = [f"* pumps at the trim code, one input held", f".include {header}", f".include {netlist}",
             f"vsupply vdd 0 {supply}", code_sources(vdd, codes[0], ramp),
             bias_block(0), bias_block(1),
             "xlfdiode0 ib_lf0 ib_lf0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4",
             "xlfdiode1 ib_lf1 ib_lf1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4",
             f"vref vref 0 {middle:.6g}",
             f"vout out 0 {middle:.6g}",
             "xpu vdd 0 0 vdd c0 c1 c2 c3 c4 c5 opu vref ib_cpp0 vdd 0 cp_prop",
             "xpd 0 vdd vdd 0 c0 c1 c2 c3 c4 c5 opd vref ib_cpp1 vdd 0 cp_prop",
             "xiu vdd 0 0 vdd c0 c1 c2 c3 c4 c5 oiu ib_cpi0 vdd 0 cp_int",
             "xid 0 vdd vdd 0 c0 c1 c2 c3 c4 c5 oid ib_cpi1 vdd 0 cp_int",
             "vpu opu out 0", "vpd out opd 0", "viu oiu out 0", "vid out oid 0",
             ".options method=trap" + (" xmu=0.49" if ramp else ""), ".control", "set num_threads=1"]
    if ramp:
        lines += [f"tran 20n {stop:.6g} 0 50n", "wrdata settle.txt i(vpu) i(vpd) i(viu) i(vid)"]
    else:
        for code in codes:
            lines += [f"alter vc{k} dc={vdd if code >> k & 1 else 0}" for k in range(6)]
            lines += [f"dc vout {low - 0.025:.4f} {high + 0.025:.4f} 0.025",
                      f"wrdata pump_c{code}.txt i(vpu) i(vpd) i(viu) i(vid)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pumps(header, netlist, folder, vdd, codes):
    """Currents at each code over the output voltage: {code: (v, prop_up, prop_dn, int_up, int_dn)},
    named by the pfd output that turns each on (pfd up lowers the node)."""
    ngspice.run(pump_deck(header, netlist, vdd, codes), folder, "pumps")
    return read_pumps(folder, codes)


def read_pumps(folder, codes):
    """The pump deck's records; the pump's dn input sinks and is driven by the pfd's up output."""
    found = {}
    for code in codes:
        data = ngspice.read_columns(os.path.join(folder, f"pump_c{code}.txt"), ["pu", "pd", "iu", "id"])
        found[code] = (data["scale"], data["pd"], data["pu"], data["id"], data["iu"])
        for name, current in zip(("prop up", "prop dn", "int up", "int dn"), found[code][1:]):
            if not np.all(current > 0):
                raise BenchError(f"code {code}: the {name} current is not positive over the window")
    return found


def pump_currents(found, code, vint, vprop):
    v, prop_up, prop_dn, int_up, int_dn = found[code]
    return dict(i_int_up=float(np.interp(vint, v, int_up)), i_int_dn=float(np.interp(vint, v, int_dn)),
                i_prop_up=float(np.interp(vprop, v, prop_up)), i_prop_dn=float(np.interp(vprop, v, prop_dn)))


def fill_codes(found):
    """The pump records at every code from the lowest to the highest measured one: a code not
    measured takes each current linear in the code between the nearest measured codes below and
    above it, on the same output voltages. Against every code measured, such a line held within
    0.13% for the integral pump and 0.21% for the proportional one over the window (codes 42 to 61
    at ss_hot, 25 to 36 at tt, 16 to 23 at ff_cold; model bench, extracted ring, clean-clone run on
    ed5a466), so the pump deck runs at the lowest and the highest code alone."""
    known = sorted(found)
    filled = dict(found)
    for code in range(known[0], known[-1] + 1):
        if code in found:
            continue
        below, above = max(k for k in known if k < code), min(k for k in known if k > code)
        if not np.array_equal(found[below][0], found[above][0]):
            raise BenchError(f"pump records of codes {below} and {above} are on different voltages")
        share = (code - below) / (above - below)
        filled[code] = tuple([found[below][0]] + [(1 - share) * low + share * high for low, high
                                                  in zip(found[below][1:], found[above][1:])])
    return filled


def pump_currents_at(found, measured, code, vint, vprop):
    """Pump currents at `code` from the filled records (fill_codes) and how they were had: measured,
    linear in the code between measured codes, or beyond them the nearest code's in proportion."""
    if code in found:
        how = "measured at the code" if code in measured else "linear in the code between measured codes"
        return pump_currents(found, code, vint, vprop), how
    nearest = min(found, key=lambda known: abs(known - code))
    currents = {key: value * code / nearest for key, value in pump_currents(found, nearest, vint, vprop).items()}
    return currents, f"scaled from code {nearest}"


def integral_mismatch(found, code, vdd):
    """Largest up/dn difference of the integral pump over the window, in percent of the mean."""
    low, _, high = window(vdd)
    v, _, _, int_up, int_dn = found[code]
    inside = (v >= low - 1e-6) & (v <= high + 1e-6)
    share = 200 * (int_up - int_dn) / (int_up + int_dn)
    return float(measure.worst(share[inside]))


def bias_settle(header, netlist, folder, vdd, code):
    ngspice.run(pump_deck(header, netlist, vdd, [code], ramp=True, stop=SETTLE_RUN), folder, "settle")
    data = ngspice.read_columns(os.path.join(folder, "settle.txt"), ["pu", "pd", "iu", "id"])
    t = data["scale"]
    rows = [data[name] for name in ("pu", "pd", "iu", "id")]
    return model.settle_time(t, rows, RAMP, SETTLE_SHARE)


# pfd, divider and filter

def pfd_deck(header, netlist, vdd, code, vint):
    middle = window(vdd)[1]
    return f"""* pfd reset overlap, reference and divider edges together, pumps and filter as load
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}
vauxiliary vaux 0 {vdd}
vrefsource refs 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rrefsource refs refin 50
xrefbuffer refin 0 0 vaux vaux ref sky130_fd_sc_hd__buf_4
vdivsource divs 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rdivsource divs divin 50
xdivbuffer divin 0 0 vaux vaux div sky130_fd_sc_hd__buf_4
ven ens 0 {vdd}
ren ens en 1k
{code_sources(vdd, code)}
vforce force 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0
{bias_block(0)}
xpfd ref div en up upb dn dnb vdd 0 pfd
xwin ref div phase_ok vdd 0 phase_window
xcpp dn dnb up upb c0 c1 c2 c3 c4 c5 vprop vref ib_cpp0 vdd 0 cp_prop
xcpi dn dnb up upb c0 c1 c2 c3 c4 c5 vint ib_cpi0 vdd 0 cp_int
xlf vint vprop vref force sel0 sel1 0 ib_lf0 vdd 0 loop_filter
cw_vint vint 0 10f
cw_vprop vprop 0 10f
cw_vref vref 0 10f
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_phase_ok phase_ok 0 10f
.ic v(vint)={vint:.6g} v(vprop)={middle:.6g}
.options method=trap
.control
set num_threads=1
tran {PFD_STEP:.4g} 47n 0 {PFD_STEP:.4g}
wrdata pfd.txt v(up) v(dn)
.endc
.end
"""


def overlap(header, netlist, folder, vdd, code, vint):
    """Reset overlap: width of the up and dn pulses when both inputs rise together, mean of both."""
    ngspice.run(pfd_deck(header, netlist, vdd, code, vint), folder, "pfd")
    data = ngspice.read_columns(os.path.join(folder, "pfd.txt"), ["up", "dn"])
    t = data["scale"]
    later = t > 20e-9
    widths = [model.pulse_widths(t[later], data[name][later], vdd / 2) for name in ("up", "dn")]
    if any(width.size < 2 for width in widths):
        raise BenchError("the pfd gave fewer than two up and dn pulses")
    return float(np.mean(np.concatenate(widths))), [float(np.mean(width)) for width in widths]


def divider_deck(header, netlist, vdd, n=16):
    half = DIVIDER_CLOCK / 2 - 50e-12
    selects = "\n".join(f"vn{k} nsel{k} 0 {vdd if (n - 12) >> k & 1 else 0}" for k in range(3))
    return f"""* divider at 800 mhz, n = {n}, into the pfd and phase window inputs
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}
vauxiliary vaux 0 {vdd}
vclock clks 0 pulse(0 {vdd} 0.2n 50p 50p {half:.6g} {DIVIDER_CLOCK:.6g})
rclock clks clkin 50
xclock clkin 0 0 vaux vaux clk sky130_fd_sc_hd__buf_4
vreset rsts 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)
rreset rsts rstin 50
xreset rstin 0 0 vaux vaux rst sky130_fd_sc_hd__buf_2
{selects}
xpre clk mc pre vdd 0 div_tspc
xdiv pre mc nsel0 nsel1 nsel2 rst div_out vdd 0 div_static
xload div_out 0 0 vdd vdd div_in sky130_fd_sc_hd__clkbuf_1
xwindowload div_out 0 0 vdd vdd window_in sky130_fd_sc_hd__clkbuf_1
xprebuf pre 0 0 vdd vdd pre_out sky130_fd_sc_hd__clkbuf_1
xloadpre pre_out 0 0 vdd vdd pre_in sky130_fd_sc_hd__clkbuf_1
cw_clk clk 0 8f
cw_mc mc 0 5f
cw_pre pre 0 5f
cw_pre_out pre_out 0 15f
cw_div_out div_out 0 15f
.options method=trap
.control
set num_threads=1
tran 25p {DIVIDER_RUN:.4g} 0 25p
wrdata divider.txt v(clk) v(pre) v(div_out)
.endc
.end
"""


def divider_delay(header, netlist, folder, vdd, n=16):
    """Delay from the prescaler's clock edge to div_out, through the prescaler edge that clocks the
    output flop; the ratio must be n."""
    ngspice.run(divider_deck(header, netlist, vdd, n), folder, "divider")
    data = ngspice.read_columns(os.path.join(folder, "divider.txt"), ["clk", "pre", "div"])
    t = data["scale"]
    clock, prescaled, divided = (measure.edge_times(t, data[name], vdd / 2) for name in ("clk", "pre", "div"))
    divided = divided[divided > 20e-9]
    if divided.size < 3:
        raise BenchError("fewer than three divider edges")
    counts = measure.counts_between(clock, divided)
    if np.any(counts != n):
        raise BenchError(f"clock cycles a divider cycle {counts}, not {n}")
    through = divided - model.edge_delays(prescaled, divided)
    delays = model.edge_delays(clock, through) + (divided - through)
    if np.ptp(delays) > 5e-12:
        raise BenchError(f"divider delay varies by {np.ptp(delays) * 1e12:.1f} ps from cycle to cycle")
    return float(np.mean(delays))


def filter_deck(header, netlist, vdd, code, vint, force=True):
    low, middle, high = window(vdd)
    return f"""* loop filter: rp, ci, cp, vref output resistance, force settling; pumps idle on its nodes
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}
vauxiliary vaux 0 {vdd}
{code_sources(vdd, code)}
{bias_block(0)}
{bias_block(1)}
* a: impedances, force open
vforcea forcea 0 0
xlfa vint vprop vref forcea 0 0 0 ib_lf0 vdd 0 loop_filter
xcppa 0 vdd 0 vdd c0 c1 c2 c3 c4 c5 vprop vref ib_cpp0 vdd 0 cp_prop
xcpia 0 vdd 0 vdd c0 c1 c2 c3 c4 c5 vint ib_cpi0 vdd 0 cp_int
xgint vdd vint vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 m=32
xgprop vdd vprop vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 m=32
cw_vint vint 0 10f
cw_vprop vprop 0 10f
cw_vref vref 0 10f
* the integral node floats, so a probe holds its operating point
vhold hold 0 {vint:.6g}
rhold hold vint 1e9
iint 0 vint dc 0 ac 0
iprop 0 vprop dc 0 ac 0
iref 0 vref dc 0 ac 0
* b: force closed onto vlo through kit buffers, vint starts at vhi
vforces forces 0 pwl(0 0 {FORCE_START:.6g} 0 {FORCE_START + 0.1e-9:.6g} {vdd})
rforces forces forcein 50
xforcebuffer forcein 0 0 vaux vaux forceb sky130_fd_sc_hd__buf_2
vsel0b sel0b 0 {vdd}
xlfb vintb vpropb vrefb forceb sel0b 0 0 ib_lf1 vdd 0 loop_filter
xcppb 0 vdd 0 vdd c0 c1 c2 c3 c4 c5 vpropb vrefb ib_cpp1 vdd 0 cp_prop
xcpib 0 vdd 0 vdd c0 c1 c2 c3 c4 c5 vintb ib_cpi1 vdd 0 cp_int
xgintb vdd vintb vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 m=32
cw_vintb vintb 0 10f
.ic v(vintb)={high:.6g}
.options method=trap
.control
set num_threads=1
op
let base = v(vprop) - v(vref)
set base = "$&base"
alter iprop dc=10e-6
op
let rp = (v(vprop) - v(vref) - $base) / 10e-6
echo "filter_rp = $&rp"
alter iprop dc=0
alter iint ac=1
ac lin 1 1meg 1meg
let ci = 1 / (2 * pi * 1e6 * mag(v(vint)))
echo "filter_ci = $&ci"
alter iint ac=0
alter iprop ac=1
ac lin 1 1g 1g
let cp = 1 / (2 * pi * 1e9 * mag(v(vprop)))
echo "filter_cp = $&cp"
alter iprop ac=0
alter iref ac=1
ac dec 20 100k 10meg
let zref = mag(v(vref))
meas ac filter_vref_ohm find zref at={VREF_FREQUENCY:.6g}
meas ac filter_vref_max_ohm max zref
{"tran 1n 2.5u 0 2n" if force else ""}
{"wrdata force.txt v(vintb)" if force else ""}
.endc
.end
"""


def loop_filter(header, netlist, folder, vdd, code, vint, force=True):
    """Rp, Ci, Cp and the vref output resistance at VREF_FREQUENCY (and its largest value to 10 MHz),
    and with `force` the time constant of vint forced from vhi onto vlo."""
    log = ngspice.run(filter_deck(header, netlist, vdd, code, vint, force), folder, "filter")
    found = ngspice.measures(log)
    names = ("filter_rp", "filter_ci", "filter_cp", "filter_vref_ohm", "filter_vref_max_ohm")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"loop filter: no {', '.join(missing)} in {folder}/filter.log")
    for name in names:
        if not found[name] > 0:
            raise BenchError(f"loop filter: {name} = {found[name]}")
    passive = dict(rp=found["filter_rp"], ci=found["filter_ci"], cp=found["filter_cp"],
                   r_vref=found["filter_vref_ohm"], r_vref_max=found["filter_vref_max_ohm"])
    if not force:
        return passive
    data = ngspice.read_columns(os.path.join(folder, "force.txt"), ["vint"])
    low = window(vdd)[0]
    if abs(data["vint"][-1] - low) > 0.01:
        raise BenchError(f"forced vint ends at {data['vint'][-1]:.4f} V, not at vlo {low:.4f} V")
    passive["force_tau"] = model.time_constant(data["scale"], data["vint"], FORCE_START)
    return passive


# model over n

def operating_points(table, vdd):
    """(band, vint, target) for N = 12 to 16: the calibration's band search on the vmid column and
    the integral voltage on the band's quadratic."""
    levels = list(window(vdd))
    points = {}
    for n in DIVIDERS:
        target = n * F_REF
        band = model.search_band(table[:, 1], target)
        points[n] = (band, model.lock_vint(levels, table[band], target), target)
    return points


def plant(corner, vdd, table, kvi, kvp, force_tau, settle, acquire):
    return {"corner": corner, "vdd": vdd, "f_ref_hz": F_REF, "window_v": list(window(vdd)),
            "band_hz": table.tolist(), "kvi_hz_per_v": kvi, "kvp_hz_per_v": kvp, "force_tau_s": force_tau,
            "bias_settle_s": settle, "acquire_tau_s": acquire}


def lock_time(params, folder, loops, pump_found, pump_measured, header, netlist, vdd):
    """Worst lock time of N = 12 to 16 and worst of the OFFSET_DIVIDERS with the reference at each
    OFFSET_PERIODS period, or None for either where the logic is not built or a run gives no lock.
    The logic's co-simulation around the plant gives the lock flag and the state at the pfd enable.
    From there the sampled loop model (nutclk.acquire) at each N's loop parameters, with the pump
    currents at the co-simulation's code, gives the phase error at each reference edge, taken from the
    model's static offset to the one that the loop bench's charge run (pfd, pumps, filter and bias on
    transistors, vint held) finds at that code and lock voltage. The loop is phase locked from the
    edge after which that error stays within 50 ps. The charge run holds no ring, divider or band, so
    its offset is a function of the code and vint alone, and a plane in both: charge runs at three of
    the runs' (code, vint) points (acquire.plane_points) give every run's offset by the plane through
    them (see CHARGE_GRID)."""
    cosim = cosim_module("lock_us not measured")
    if cosim is None:
        return None, None
    cases = [(params, n, os.path.join(folder, f"lock_n{n}"), False) for n in DIVIDERS]
    for period in OFFSET_PERIODS:
        shifted = dict(params, f_ref_hz=1 / period)
        cases += [(shifted, n, os.path.join(folder, f"lock_n{n}_{period * 1e12:.0f}ps"), True)
                  for n in OFFSET_DIVIDERS]
    started = []
    for case_params, n, where, shifted in cases:
        start = lock_start(cosim, case_params, n, where, vdd)
        if start is None and not shifted:
            return None, None
        if start is None:
            cases = [case for case in cases if not case[3]]
            started = [item for item in started if not item[0][3]]
            break
        started.append(((case_params, n, where, shifted), start))
    points = [(start["code"], start["vint"]) for _, start in started]
    try:
        chosen, _ = acquire.plane_points(points)
    except ValueError as failure:
        print(f"# charge runs at every distinct code and vint: {failure}", file=sys.stderr)
        chosen = [k for k, point in enumerate(points) if point not in points[:k]]
    delay = loop_bench.flop_delay(header, netlist, os.path.join(folder, "probe"), vdd, *points[0])
    measured = []
    for index, k in enumerate(chosen):
        code, vint = points[k]
        offset, _, _ = loop_bench.charge_run(header, netlist, os.path.join(folder, f"charge{index}"), vdd, code,
                                             vint, CHARGE_GRID, delay)
        measured.append(offset)
    known = [points[k] for k in chosen]
    offsets = acquire.plane_values(known, measured, points)
    print("# charge runs at " + ", ".join(f"code {code} and vint {vint:.4f} V: {offset * 1e12:.1f} ps"
                                          for (code, vint), offset in zip(known, measured))
          + ("; the others on the plane through them" if len(points) > len(known) else ""), file=sys.stderr)
    worst, offset_worst = None, None
    for k, ((case_params, n, where, shifted), start) in enumerate(started):
        source = "charge run" if any(np.allclose(points[k], point) for point in known) else "plane"
        lock = lock_finish(case_params, n, loops, pump_found, pump_measured, vdd, start, offsets[k], source)
        if lock is None and not shifted:
            return None, None
        if lock is None:
            return worst, None
        if shifted:
            offset_worst = lock if offset_worst is None else max(offset_worst, lock)
        else:
            worst = lock if worst is None else max(worst, lock)
    return worst, offset_worst


def lock_start(cosim, params, n, folder, vdd):
    """The co-simulation of one lock from reset at one N and the parameter set's reference (see
    lock_time): its result with the band and code it set and the lock voltage, or None."""
    f_ref = params["f_ref_hz"]
    label = lock_label(n, f_ref)
    try:
        result = cosim.lock_run(params, n - 12, folder)
    except RuntimeError as failure:
        print(f"# lock_us not measured: {label}: {failure}", file=sys.stderr)
        return None
    if result["closure"] is None:
        print(f"# lock_us not measured: {label} ends its run with the loop not acquiring", file=sys.stderr)
        return None
    band, code = int(result["band"]), int(result["ip_code"])
    vint = model.lock_vint(window(vdd), params["band_hz"][band], n * f_ref)
    return dict(result, band=band, code=code, vint=vint)


def lock_label(n, f_ref):
    return f"N = {n}" + ("" if f_ref == F_REF else f", reference {f_ref / 1e6:.4f} MHz")


def lock_finish(params, n, loops, pump_found, pump_measured, vdd, result, offset, source):
    """Lock time of one co-simulated lock (lock_start) with the static offset `offset` from
    `source`, seconds, or None."""
    f_ref = params["f_ref_hz"]
    period, cycles = 1 / f_ref, 1000
    levels = window(vdd)
    label = lock_label(n, f_ref)
    start = result["closure"]
    band, code, vint = result["band"], result["code"], result["vint"]
    currents, scale = pump_currents_at(pump_found, pump_measured, code, vint, levels[1])
    p = model.LoopParameters.from_dict(dict(loops[n].to_dict(), f_ref=f_ref, **currents))
    # first sample at the reference edge half a period after the enable
    first = -period * (start["lead_cycles"] + start["divider_error_hz"] * period / 2)
    try:
        errors = acquire.acquisition(p, start["ring_error_hz"], first, cycles)
    except ValueError as failure:
        print(f"# lock_us not measured: {label}: {failure}", file=sys.stderr)
        return None
    errors = errors + offset - model.static_offset(p)
    edge = acquire.settled_edge(errors)
    if edge is None:
        print(f"# lock_us not measured: {label}: the phase error is not within "
              f"{acquire.PHASE_LIMIT * 1e12:.0f} ps after {cycles} reference cycles (offset "
              f"{offset * 1e12:.1f} ps)", file=sys.stderr)
        return None
    enable = start["enable_s"] + period / 2
    phase_lock = enable + edge * period
    at_flag = errors[min(max(0, int(np.ceil((result["lock_s"] - enable) / period))), errors.size - 1)]
    lock = max(result["lock_s"], phase_lock)
    inside = acquire.settled_edge(errors, FLAG_WINDOW)
    window_note = ("" if inside is None else
                   f", within {FLAG_WINDOW * 1e12:.0f} ps from {(enable + inside * period) * 1e6:.3f} us")
    print(f"# lock {label}: band {band}, code {code} (pump currents {scale}), vint released {start['vint_v']:.4f} V "
          f"for {vint:.4f} V, pfd enabled at {start['enable_s'] * 1e6:.3f} us with the ring "
          f"{start['ring_error_hz'] / 1e6:+.3f} MHz off and {first * 1e12:.0f} ps at the first edge, peak "
          f"{np.max(np.abs(errors)) * 1e12:.0f} ps, offset {offset * 1e12:.1f} ps ({source}; model "
          f"{model.static_offset(p) * 1e12:.1f} ps); flag {result['lock_s'] * 1e6:.3f} us with {at_flag * 1e12:.0f} ps, "
          f"within {acquire.PHASE_LIMIT * 1e12:.0f} ps from {phase_lock * 1e6:.3f} us{window_note}; lock {lock * 1e6:.3f} us",
          file=sys.stderr)
    return lock


def cosim_module(lost):
    """nutclk.cosim, or None with the note `lost` where the logic's co-simulation is not built."""
    try:
        from nutclk import cosim
    except ImportError as missing:
        print(f"# {lost}: {missing}", file=sys.stderr)
        return None
    return cosim


def noise_module():
    try:
        from nutclk import noise
    except ImportError as missing:
        print(f"# jitter_ps not measured: {missing}", file=sys.stderr)
        return None
    return noise


def jitter(noise, folder, parameters, tasks):
    """The jitter estimate from the tasks of the four noise parts (ring, pumps, filter, reference)."""
    sources = noise.finish_sources(folder, *(task.result() for task in tasks))
    sigma, parts = noise.jitter(lambda f: model.transfers(parameters, f), sources)
    noise.write_table(os.path.join(folder, "phase_noise.csv"),
                      noise.phase_noise_table(lambda f: model.transfers(parameters, f), sources,
                                              np.geomspace(10e3, 25e6, 100)))
    print("# jitter estimate by source (ps): " + ", ".join(f"{name} {value * 1e12:.2f}"
                                                          for name, value in parts.items()), file=sys.stderr)
    return sigma


def comparison_blocks(header, netlist, folder, vdd, band, vint, code, delay):
    """The loop parameters at N = 16 from the gains at the preset, the pumps at its code, the overlap,
    the filter and the divider delay (a task of ngspice.side_by_side, submitted before this one)."""
    began = time.time()
    middle = window(vdd)[1]
    (kvi, kvp), = gains(header, netlist, os.path.join(folder, "gains"), vdd, [(band, vint, 16 * F_REF)])
    pump_found = pumps(header, netlist, os.path.join(folder, "pumps"), vdd, [code])
    width, _ = overlap(header, netlist, os.path.join(folder, "pfd"), vdd, code, vint)
    passive = loop_filter(header, netlist, os.path.join(folder, "filter"), vdd, code, vint, force=False)
    currents = pump_currents(pump_found, code, vint, middle)
    pulses = loop_bench.pulse_currents(header, netlist, os.path.join(folder, "pulse"), vdd, code, vint)
    print(f"# proportional pump at code {code}: {pulses[0] * 1e6:.2f} and {pulses[1] * 1e6:.2f} uA a second of pfd "
          f"pulse, up and dn, against {currents['i_prop_up'] * 1e6:.2f} and {currents['i_prop_dn'] * 1e6:.2f} uA DC",
          file=sys.stderr)
    currents.update(i_prop_up=pulses[0], i_prop_dn=pulses[1])
    parameters = model.LoopParameters(f_ref=F_REF, n=16, kvi=kvi, kvp=kvp, **currents,
                                      ci=passive["ci"], cp=passive["cp"], rp=passive["rp"],
                                      r_vref=passive["r_vref"], overlap=width, divider_delay=delay.result())
    print(f"# blocks for the comparison, beside the transistor runs: {time.time() - began:.0f} s wall after "
          f"the preset; {json.dumps(parameters.to_dict())}", file=sys.stderr)
    return parameters


def measure_loop(header, netlist, folder, vdd, corner, beside):
    """The blocks the loop comparison needs, at N = 16: the transistor loop's preset, found here while
    the divider delay is measured beside it, and then in `beside` (ngspice.side_by_side) the gains at
    the preset, the pumps at its code, the overlap and the filter. The Measured holds the task that
    gives the loop parameters."""
    middle = window(vdd)[1]
    delay = beside.submit(divider_delay, header, netlist, os.path.join(folder, "divider"), vdd)
    band, vint, _, code, found = loop_bench.preset(header, netlist, os.path.join(folder, "preset"), vdd)
    parameters = beside.submit(comparison_blocks, header, netlist, folder, vdd, band, vint, code, delay)
    return Measured(corner, vdd, parameters, band, vint, middle, code, found)


def main_loop():
    header, netlist, folder, vdd, corner = environment("loop")
    netlist = netlists.merged_copy(netlist, folder)
    began = time.time()
    if not hasattr(loop_bench, "run"):
        raise BenchError("benches/loop.py has no run(header, netlist, folder, measured)")
    with ngspice.side_by_side(ngspice.RUNS_AT_ONCE - 1) as beside:
        measured = measure_loop(header, netlist, os.path.join(folder, "blocks"), vdd, corner, beside)
        print(f"# preset: {time.time() - began:.0f} s wall", file=sys.stderr)
        loop_bench.run(header, netlist, folder, measured)
    print(f"# loop bench: {time.time() - began:.0f} s wall, {cpu_seconds():.0f} s cpu", file=sys.stderr)


def main():
    with ngspice.side_by_side() as runs:
        model_bench(runs)


def cosim_codes(params, folder):
    """Band and trim code that the logic sets at each N in its co-simulation at this corner, as
    {n: (band, code)}, or None where the co-simulation is not built or does not calibrate."""
    cosim = cosim_module("no trim codes from the co-simulation")
    if cosim is None:
        return None
    found = {}
    for n in DIVIDERS:
        try:
            result = cosim.lock_run(params, n - 12, os.path.join(folder, f"n{n}"))
        except RuntimeError as failure:
            print(f"# no trim code from the co-simulation at N = {n}: {failure}", file=sys.stderr)
            return None
        found[n] = (int(result["band"]), int(result["ip_code"]))
    return found


def supply_pushing(header, netlist, folder, vdd, band, vint, vprop, target):
    """Free-running ring, its buffers and bias with vint and vprop held at `vint` and `vprop` (as Ci
    and Cp hold them), at vdd and SUPPLY_STEP above it, side by side in two decks: the two
    frequencies, Hz."""
    found = []
    for k, supply in enumerate((vdd, vdd + SUPPLY_STEP)):
        where = os.path.join(folder, f"supply{k}")
        with ring_cycles(vco_bench.SETTLE_CYCLES, vco_bench.COUNT_CYCLES, vco_bench.LEAST_CYCLES):
            ngspice.run(vco_bench.deck(header, netlist, supply, [("supply", band, vint, vprop)],
                                       {"supply": 1 / target}), where, "supply")
            frequency = vco_bench.record(where, "supply", supply)["frequency"]
        if frequency is None:
            raise BenchError(f"no steady oscillation at {supply:.3f} V")
        found.append(frequency)
    return found


def supply_step(parameters, pushing):
    """Largest phase error at the PFD, seconds, after a SUPPLY_STEP step of the supply in lock, from
    the loop model: the ring moves by pushing * SUPPLY_STEP, as vint moving by that over Kvi would."""
    errors = model.step_response(parameters, 0.0, pushing * SUPPLY_STEP / parameters.kvi, SUPPLY_CYCLES)
    return float(np.max(np.abs(errors)))


def pulse_charges(operating, measured, pump_found, vdd):
    """Pulse charge of the proportional pump, up and dn, at each n's code: where not measured, its DC
    current at the code times the ratio of pulse charge to DC current, linear in the code between the
    measured codes. Against pulse runs at every n the ratio so taken was within 0.16% (model bench,
    extracted ring, tt, ss_hot and ff_cold, run of 6c153a2)."""
    middle = window(vdd)[1]
    ratios = {}
    for n, pulses in measured.items():
        _, vint, code = operating[n]
        direct = pump_currents(pump_found, code, vint, middle)
        ratios[code] = (pulses[0] / direct["i_prop_up"], pulses[1] / direct["i_prop_dn"])
    known = sorted(ratios)
    found = {}
    for n, (_, vint, code) in operating.items():
        if n in measured:
            found[n] = measured[n]
            continue
        direct = pump_currents(pump_found, code, vint, middle)
        found[n] = tuple(float(np.interp(code, known, [ratios[k][side] for k in known])) * direct[name]
                         for side, name in enumerate(("i_prop_up", "i_prop_dn")))
    print("# pulse charge measured at N = " + ", ".join(str(n) for n in sorted(measured)) + "; at the others "
          "the DC current times the ratio interpolated in the code", file=sys.stderr)
    return found


def loop_row(n, band, vint, dcount, code, gains_n, pump_found, passive, width, delay, vdd, pulses=None):
    """The model at one N from its blocks; returns its parameters and its row of model.csv. The
    proportional pump's currents are its charge per second of pfd pulse (`pulses`, up and dn, from
    loop_bench.pulse_currents) where given, else its DC currents."""
    kvi, kvp = gains_n
    currents = pump_currents(pump_found, code, vint, window(vdd)[1])
    direct = {"dc_" + name: currents[name] for name in ("i_prop_up", "i_prop_dn")}
    if pulses is not None:
        currents.update(i_prop_up=pulses[0], i_prop_dn=pulses[1])
    parameters = model.LoopParameters(f_ref=F_REF, n=n, kvi=kvi, kvp=kvp, **currents, ci=passive["ci"],
                                      cp=passive["cp"], rp=passive["rp"], r_vref=passive["r_vref"],
                                      overlap=width, divider_delay=delay)
    row = dict(n=n, band=band, vint_v=vint, kvi_mhz_per_v=kvi / 1e6, kvp_mhz_per_v=kvp / 1e6, dcount=dcount,
               code=code, **{k + "_ua": v * 1e6 for k, v in currents.items()},
               **{k + "_ua": v * 1e6 for k, v in direct.items()}, int_mismatch_pct=integral_mismatch(pump_found, code, vdd), ci_pf=passive["ci"] * 1e12,
               cp_pf=passive["cp"] * 1e12, rp_kohm=passive["rp"] / 1e3, overlap_ps=width * 1e12,
               divider_delay_ps=delay * 1e12, bandwidth_mhz=model.bandwidth(parameters) / 1e6,
               peaking_db=model.peaking(parameters), acquire_tau_us=model.acquire_tau(parameters) * 1e6,
               offset_ps=model.static_offset(parameters) * 1e12)
    return parameters, row


def model_bench(runs):
    """The model bench, its decks in `runs` (ngspice.side_by_side): the band table's two decks; then the
    dividers, the ring's noise runs (at tt), the supply pushing, the gains at every N, pumps, pfd, filter
    and pump settling; a first model at the trim law's codes gives the plant of the logic's
    co-simulation, which sets each N's band and code; the proportional pump's pulse charge at the lowest
    and highest of those codes; then the lock runs and the other noise runs. Results are taken in the
    order of a run one after another."""
    header, extracted, folder, vdd, corner = environment("model")
    # the noise runs read each device's noise, so they take the netlist as extracted, but for the
    # ring's kick transients
    netlist = netlists.merged_copy(extracted, folder)
    began = time.time()
    middle = window(vdd)[1]
    levels = window(vdd)
    blocks = os.path.join(folder, "blocks")

    # ring
    table = tuning(header, netlist, os.path.join(blocks, "tuning"), vdd, runs=runs)
    # the divider's delay moves with the parity of n alone: within 0.12 ps among even n and among odd n
    # at tt, ss_hot and ff_cold, 2.2 to 4.0 ps between them (model bench, extracted ring, run of 6c153a2,
    # every n measured)
    measured_delays = {n: runs.submit(divider_delay, header, netlist, os.path.join(blocks, f"divider_n{n}"), vdd, n)
                       for n in PARITY_DIVIDERS.values()}
    delay_tasks = {n: measured_delays[PARITY_DIVIDERS[n % 2]] for n in DIVIDERS}
    points = operating_points(table, vdd)
    band, vint, _ = points[16]
    trims = {n: model.trim_code(table[points[n][0]], n, F_REF, TRIM_CONSTANT, TRIM_WINDOW, TRIM_PRESCALE,
                                 TRIM_DIVIDE) for n in DIVIDERS}
    # the co-simulation's codes: 14 of 15 at the trim law's over the three corners (run of 6c153a2);
    # the pumps run at the lowest and highest of these (fill_codes), and a code it sets beyond them
    # takes a second pump deck
    codes = sorted({code for _, code in trims.values()})

    # the ring's noise runs for the jitter estimate, the longest, then the supply pushing, the gains
    # at every n and the codes' pumps, pfd, filter and pump settling; the tuning deck has ended, so
    # that only the vco bench's own cycle counts are set
    noise = noise_module() if corner == "tt" else None
    noise_folder = os.path.join(folder, "noise")
    if noise is not None:
        ring_noise = runs.submit(noise.ring_noise, header, extracted, os.path.join(noise_folder, "ring"), vdd,
                                 points[JITTER_N][0], points[JITTER_N][1], middle, netlist)
    tasks = dict(supply=runs.submit(supply_pushing, header, netlist, os.path.join(blocks, "supply"), vdd, band,
                                    vint, middle, 16 * F_REF),
                 pumps=runs.submit(pumps, header, netlist, os.path.join(blocks, "pumps"), vdd,
                                   sorted({codes[0], codes[-1]})),
                 gains=runs.submit(gains, header, netlist, os.path.join(blocks, "gains"), vdd,
                                   [points[n] for n in DIVIDERS]),
                 pfd=runs.submit(overlap, header, netlist, os.path.join(blocks, "pfd"), vdd, trims[16][1], vint),
                 filter=runs.submit(loop_filter, header, netlist, os.path.join(blocks, "filter"), vdd, trims[16][1],
                                    vint),
                 settle=runs.submit(bias_settle, header, netlist, os.path.join(blocks, "settle"), vdd, trims[16][1]))
    free_running = tasks["supply"].result()
    pushing = (free_running[1] - free_running[0]) / SUPPLY_STEP
    print(f"# supply pushing, ring free-running in band {band} with vint {vint:.4f} V and vprop {middle:.4f} V "
          f"held: {free_running[0] / 1e6:.3f} MHz at {vdd:.3f} V, {free_running[1] / 1e6:.3f} MHz at "
          f"{vdd + SUPPLY_STEP:.3f} V, {pushing / 1e6:.1f} MHz/V", file=sys.stderr)
    found_gains = dict(zip(DIVIDERS, tasks["gains"].result()))
    pump_measured = tasks["pumps"].result()
    pump_found = fill_codes(pump_measured)
    width, widths = tasks["pfd"].result()
    delays = {n: task.result() for n, task in delay_tasks.items()}
    passive = tasks["filter"].result()
    try:
        settle = tasks["settle"].result()
    except ValueError as failure:
        print(f"# no pump settling time after the supply ramp: {failure}", file=sys.stderr)
        settle = None
    print(f"# blocks measured: {time.time() - began:.0f} s wall, {cpu_seconds():.0f} s cpu", file=sys.stderr)

    # first model at the trim law's codes, with the pfd and filter at n = 16: the plant of the co-simulation
    first = [loop_row(n, points[n][0], points[n][1], *trims[n], found_gains[n], pump_found, passive, width,
                      delays[n], vdd)[1] for n in DIVIDERS]
    params = plant(corner, vdd, table, found_gains[16][0], found_gains[16][1], passive["force_tau"], settle,
                   max(row["acquire_tau_us"] for row in first) * 1e-6)
    chosen = cosim_codes(params, os.path.join(folder, "codes")) if settle is not None else None
    if chosen is None:
        chosen = {n: (points[n][0], trims[n][1]) for n in DIVIDERS}
        print("# bw_min_mhz, bw_max_mhz and peaking_db not printed: no band and code from the co-simulation",
              file=sys.stderr)
        settled_codes = False
    else:
        settled_codes = True
    print("# band and code by n, co-simulation against the trim law on the band table: "
          + ", ".join(f"N = {n} band {chosen[n][0]} code {chosen[n][1]} ({points[n][0]}, {trims[n][1]})"
                      for n in DIVIDERS), file=sys.stderr)

    # each n at its band and code: gains where the band moved, pumps at codes not yet run
    operating = {}
    for n in DIVIDERS:
        band_n, code_n = chosen[n]
        vint_n = points[n][1] if band_n == points[n][0] else model.lock_vint(levels, table[band_n], n * F_REF)
        operating[n] = (band_n, vint_n, code_n)
    moved = [n for n in DIVIDERS if operating[n][0] != points[n][0]]
    if moved:
        moved_gains = runs.submit(gains, header, netlist, os.path.join(blocks, "gains_moved"), vdd,
                                  [(operating[n][0], operating[n][1], n * F_REF) for n in moved])
    needed = [operating[n][2] for n in DIVIDERS]
    missing = sorted({code for code in (min(needed), max(needed)) if not min(pump_measured) <= code <= max(pump_measured)})
    if missing:
        more_pumps = runs.submit(pumps, header, netlist, os.path.join(blocks, "pumps_more"), vdd, missing)
    # the overlap and the filter do not move with the code or vint: at codes 20 to 27 and vint 0.38 to
    # 0.56 V they read 588.1 to 588.3 ps, 11.06 pF, 1.345 pF and 12.0 kohm (model bench, tt, schematic),
    # so they are taken at n = 16's code; the pulse charge is measured at the lowest and the highest code
    ends = sorted({min(DIVIDERS, key=lambda n: operating[n][2]), max(DIVIDERS, key=lambda n: operating[n][2])})
    pulsed = {n: runs.submit(loop_bench.pulse_currents, header, netlist, os.path.join(blocks, f"pulse_n{n}"), vdd,
                             operating[n][2], operating[n][1]) for n in ends}
    if moved:
        found_gains.update(zip(moved, moved_gains.result()))
    if missing:
        pump_measured.update(more_pumps.result())
        pump_found = fill_codes(pump_measured)
    pulses = pulse_charges(operating, {n: task.result() for n, task in pulsed.items()}, pump_found, vdd)

    # model at each n
    rows, loops = [], {}
    for n in DIVIDERS:
        band_n, vint_n, code_n = operating[n]
        dcount = model.trim_code(table[band_n], n, F_REF, TRIM_CONSTANT, TRIM_WINDOW, TRIM_PRESCALE,
                                 TRIM_DIVIDE)[0]
        loops[n], row = loop_row(n, band_n, vint_n, dcount, code_n, found_gains[n], pump_found, passive, width,
                                 delays[n], vdd, pulses[n])
        rows.append(row)
    for row in rows:
        print("# " + ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                               for key, value in row.items()), file=sys.stderr)

    # files for the datasheet and the logic
    params = plant(corner, vdd, table, found_gains[16][0], found_gains[16][1], passive["force_tau"], settle,
                   max(row["acquire_tau_us"] for row in rows) * 1e-6)
    with open(os.path.join(folder, "plant.json"), "w") as handle:
        json.dump(params, handle, indent=1)
    with open(os.path.join(folder, "model.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    shared = dict(corner=corner, vdd=vdd, ci_pf=passive["ci"] * 1e12, cp_pf=passive["cp"] * 1e12,
                  rp_kohm=passive["rp"] / 1e3, r_vref_ohm=passive["r_vref"],
                  r_vref_max_ohm=passive["r_vref_max"], overlap_ps=width * 1e12,
                  overlap_up_dn_ps=[w * 1e12 for w in widths], divider_delay_ps=delays[16] * 1e12,
                  force_tau_ns=passive["force_tau"] * 1e9, bias_settle_us=None if settle is None else settle * 1e6,
                  trim_constant=TRIM_CONSTANT, pushing_mhz_per_v=pushing / 1e6)
    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        json.dump({"blocks": shared, "loops": {str(n): p.to_dict() for n, p in loops.items()},
                   "operating": {str(row["n"]): {key: row[key] for key in ("band", "vint_v", "dcount", "code")}
                                 for row in rows}}, handle, indent=1)
    print("# " + json.dumps(shared), file=sys.stderr)

    lock_task = runs.submit(lock_time, params, os.path.join(folder, "lock"), loops, pump_found, set(pump_measured),
                            header, netlist, vdd) if settle is not None else None
    if noise is not None:
        vint_n, code_n = operating[JITTER_N][1], operating[JITTER_N][2]
        noise_tasks = [ring_noise,
                       runs.submit(noise.pump_noise, header, extracted, noise_folder, vdd, vint_n, middle,
                                   code_n, loops[JITTER_N].overlap),
                       runs.submit(noise.vprop_noise, header, extracted, os.path.join(noise_folder, "filter"), vdd,
                                   vint_n, code_n),
                       runs.submit(noise.reference_noise, header, extracted, os.path.join(noise_folder, "reference"),
                                   vdd)]
    lock, lock_offset = lock_task.result() if lock_task is not None else (None, None)
    sigma = None if noise is None else jitter(noise, noise_folder, loops[JITTER_N], noise_tasks)
    step = supply_step(loops[16], pushing)
    print(f"# supply step: {SUPPLY_STEP * 1e3:.0f} mV moves the free-running ring {pushing * SUPPLY_STEP / 1e6:.3f} "
          f"MHz ({pushing / 1e6:.1f} MHz/V); the loop model at N = 16 gives {step * 1e12:.1f} ps of largest phase "
          f"error, {step * 1e12 / (SUPPLY_STEP * 1e3):.2f} ps/mV", file=sys.stderr)

    bandwidths = [row["bandwidth_mhz"] for row in rows]
    if settled_codes:
        print(f"bw_min_mhz = {min(bandwidths):.4f}")
        print(f"bw_max_mhz = {max(bandwidths):.4f}")
        print(f"peaking_db = {max(row['peaking_db'] for row in rows):.4f}")
    if lock is not None:
        print(f"lock_us = {lock * 1e6:.3f}")
    if lock_offset is not None:
        print(f"lock_offset_us = {lock_offset * 1e6:.3f}")
    if sigma is not None:
        print(f"jitter_ps = {sigma * 1e12:.3f}")
    print(f"kvi_mhz_per_v = {found_gains[16][0] / 1e6:.2f}")
    print(f"kvp_mhz_per_v = {found_gains[16][1] / 1e6:.2f}")
    print(f"code_n16 = {operating[16][2]:d}")
    print(f"overlap_ps = {width * 1e12:.1f}")
    print(f"r_vref_ohm = {passive['r_vref']:.1f}")
    print(f"supply_step_ps = {step * 1e12:.2f}")
    print(f"# wall time {time.time() - began:.0f} s, cpu {cpu_seconds():.0f} s", file=sys.stderr)
    if not settled_codes:
        raise BenchError("the co-simulation gave no band and code at every N")


def main_step_check():
    """Band edges, Kvi and Kvp at the bench's 50 steps a cycle and at 200, run once outside CI."""
    header, netlist, folder, vdd, corner = environment("model")
    results = {}
    for steps in (vco_bench.STEPS_PER_CYCLE, 200):
        run = os.path.join(folder, f"steps{steps}")
        table = tuning(header, netlist, os.path.join(run, "tuning"), vdd, steps=steps)
        band = model.search_band(table[:, 1], 16 * F_REF)
        vint = model.lock_vint(window(vdd), table[band], 16 * F_REF)
        (kvi, kvp), = gains(header, netlist, os.path.join(run, "gains"), vdd, [(band, vint, 16 * F_REF)], steps=steps)
        results[steps] = (table, band, vint, kvi, kvp)
    (coarse, band, vint, kvi, kvp), (fine, fine_band, fine_vint, fine_kvi, fine_kvp) = results.values()
    with open(os.path.join(folder, "step_check.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "tap", "f_50_mhz", "f_200_mhz", "difference_pct"])
        for row in range(16):
            for tap in range(3):
                writer.writerow([row, tap, f"{coarse[row, tap] / 1e6:.3f}", f"{fine[row, tap] / 1e6:.3f}",
                                 f"{100 * (coarse[row, tap] / fine[row, tap] - 1):.4f}"])
    edges = 100 * (coarse / fine - 1)
    print(f"# band edges at 50 against 200 steps a cycle: {np.min(edges):.3f} to {np.max(edges):.3f} %; "
          f"band {band} and {fine_band}, vint {vint:.4f} and {fine_vint:.4f} V", file=sys.stderr)
    print(f"edge_step_pct = {float(measure.worst(edges.ravel())):.4f}")
    print(f"kvi_step_pct = {100 * (kvi / fine_kvi - 1):.3f}")
    print(f"kvp_step_pct = {100 * (kvp / fine_kvp - 1):.3f}")


if __name__ == "__main__":
    try:
        if "--step-check" in sys.argv[1:]:
            main_step_check()
        elif "--loop" in sys.argv[1:]:
            main_loop()
        else:
            main()
    except (ngspice.SimulationError, BenchError, ValueError) as failure:
        print(f"{'loop' if '--loop' in sys.argv[1:] else 'model'} bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

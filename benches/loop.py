import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from nutclk import measure, ngspice, rtl  # noqa: E402
from nutclk.bench import environment, window  # noqa: E402

REF_PERIOD = 20e-9
N = 16
F_TARGET = N / REF_PERIOD
PHASE_STEP = 1e-9
RUN = 2.5e-6
ENABLE = 60e-9
LAST = 20
STEPS_PER_CYCLE = 50

# two-run substitute of the specification (the transistor loop takes over 25 minutes a corner
# with the stock ngspice build): the settling run has a behavioural oscillator and divider,
# fitted at this corner, and the transistor run is ten reference cycles started in lock with a
# small phase step, which must show N ring cycles a reference cycle and a correction of the right sign:
# the mean error of the last three cycles below the first by a tenth of the step, above the ripple
HOLD_CYCLES = 10
HOLD_STEP = 100e-12
VPROP_DELTA = 0.04

# trim law of the calibration: code = round(K / dcount), where dcount is the difference of divider
# counts over 256 reference cycles with vint forced to vlo and to vhi; K is the logic's one constant
TRIM_WINDOW = rtl.parameter("TRIM_WINDOW")
TRIM_CONSTANT = rtl.parameter("TRIM_CONSTANT")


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
.options method=trap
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
    dcount = round(TRIM_WINDOW * (curve[0] - curve[2]) / F_TARGET)
    code = min(63, max(1, round(TRIM_CONSTANT / dcount)))
    return band, vint, curve[-1], code, found


def fit_oscillator(header, netlist, folder, vdd, band, vint, found):
    """Behavioural oscillator of the settling run, fitted to the ring at this corner:
    f = a(vint) + b(vprop) - b(vmid), a a cubic through the integral points of the preset
    (vprop at vmid), b a parabola through three proportional points at the preset's vint.
    Returns the two polynomials' coefficients in Hz, highest power first."""
    middle = window(vdd)[1]
    rows = [(v, f) for (b, v, p), f in found.items() if b == band and p == middle]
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


def transient(saves, step, stop):
    return f""".options method=trap
.save {saves}
.control
set num_threads=1
tran {step:.4g} {stop:.6g}
wrdata loop.txt {saves}
.endc
.end
"""


def loop_deck(header, netlist, vdd, band, code, vint, vprop, reference_delay, stop, enable, save_ring):
    loads = "\n".join(f"xl{k}a clk{k} 0 0 vaux vaux o{k}a sky130_fd_sc_hd__inv_4\n"
                      f"xl{k}b clk{k} 0 0 vaux vaux o{k}b sky130_fd_sc_hd__inv_4\n"
                      f"cl{k} clk{k} 0 5f" for k in range(8))
    step = 1 / F_TARGET / STEPS_PER_CYCLE
    saves = "v(ref_clk) v(div_out) i(vsupply) v(xdut.vint) v(xdut.vprop)" + (" v(clk0)" if save_ring else "")
    return f"""* nutclk loop on transistors
.include {header}
.include {netlist}
.include {ROOT}/circuits/nutclk.spice
{sources(vdd, band, code, reference_delay, enable)}
xdut ref_clk en force sel0 sel1 b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 nsel0 nsel1 nsel2 div_rst
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 div_out vdd 0 nutclk
{loads}
.ic v(xdut.vint)={vint:.6g} v(xdut.vprop)={vprop:.6g} v(xdut.p0)={vdd} v(xdut.n0)={vdd - 0.6}
{transient(saves, step, stop)}"""


def settling_deck(header, netlist, vdd, band, code, vint, oscillator, reference_delay, stop, enable):
    """Pumps, filter, pfd and bias on transistors as wired in the top cell; the ring, its
    buffers and the dividers replaced by the fitted oscillator. Its phase state xph is the
    ring's time lead over a clock at the target frequency, in ns; the divider output is the
    sign of the sine of the divided phase, through the same kit buffer as the reference."""
    middle = window(vdd)[1]
    integral, proportional = oscillator
    offset = float(np.polyval(proportional, middle))
    f = f"({polynomial(integral, 'vint')} + {polynomial(proportional, 'vprop')} - ({offset:.9g}))"
    step = 1 / F_TARGET / STEPS_PER_CYCLE
    saves = "v(ref_clk) v(div_out) v(vint) v(vprop)"
    return f"""* nutclk loop, settling run: behavioural oscillator and divider
.include {header}
.include {netlist}
{sources(vdd, band, code, reference_delay, enable)}
xbias ib_vco ib_buf ib_cpp ib_cpi ib_lf vdd 0 bias
xpfd ref_clk div_out en up upb dn dnb vdd 0 pfd
xcpp dn dnb up upb c0 c1 c2 c3 c4 c5 vprop vref ib_cpp vdd 0 cp_prop
xcpi dn dnb up upb c0 c1 c2 c3 c4 c5 vint ib_cpi vdd 0 cp_int
xlf vint vprop vref force sel0 sel1 ib_lf vdd 0 loop_filter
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
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
* behavioural oscillator and divider; cphase holds the phase state of the model, it is no circuit element
bphase 0 xph i = 1e9 * ({f} / {F_TARGET:.9g} - 1)
cphase xph 0 1
bdivide dsrc 0 v = {vdd / 2} * (1 + tanh(20 * sin(2 * pi * ({F_TARGET:.9g} * time + {F_TARGET * 1e-9:.9g} * v(xph)) / {N})))
rdivide dsrc divin 50
xdivbuffer divin 0 0 vaux vaux div_out sky130_fd_sc_hd__buf_4
.ic v(vint)={vint:.6g} v(vprop)={middle:.6g} v(xph)=0
{transient(saves, step, stop)}"""


def aligned(probe, vdd, step):
    """From a probe run with the pfd held off (source delay 1 ns): the reference source delay
    that puts the buffered reference `step` ahead of the first divider edge after ENABLE, and
    the enable time half a reference period before that edge, clear of any divider edge."""
    divider = measure.edge_times(probe["scale"], probe["div_out"], vdd / 2)
    divider = divider[divider > ENABLE + 2e-9]
    reference = measure.edge_times(probe["scale"], probe["ref_clk"], vdd / 2)
    if len(divider) < 1 or len(reference) < 1:
        raise ngspice.SimulationError("the probe run gave no divider or reference edge")
    buffer_delay = reference[0] - 1e-9 - 50e-12
    return divider[0] - step - buffer_delay - 50e-12, divider[0] - REF_PERIOD / 2


def settle(header, netlist, folder, vdd, band, code, vint, oscillator):
    names = ["ref_clk", "div_out", "vint", "vprop"]
    run = os.path.join(folder, "settle")
    ngspice.run(settling_deck(header, netlist, vdd, band, code, vint, oscillator, 1e-9,
                              ENABLE + 2 * REF_PERIOD, None), run, "probe")
    delay, enable = aligned(ngspice.read_columns(os.path.join(run, "loop.txt"), names), vdd, PHASE_STEP)
    ngspice.run(settling_deck(header, netlist, vdd, band, code, vint, oscillator, delay,
                              delay + RUN, enable), run, "loop")
    data = ngspice.read_columns(os.path.join(run, "loop.txt"), names)
    t = data["scale"]
    reference = measure.edge_times(t, data["ref_clk"], vdd / 2)
    divided = measure.edge_times(t, data["div_out"], vdd / 2)
    error = measure.lock_error(reference, divided, LAST)
    last = (t >= reference[-2]) & (t <= reference[-1])
    return error, float(np.mean(data["vint"][last])), float(np.mean(data["vprop"][last]))


def hold(header, netlist, folder, vdd, band, code, vint, vprop, gain):
    """Ten reference cycles on transistors from the settled controls. A first probe with the pfd
    held off measures the ring's frequency there and moves vint by the frequency error over the
    integral gain `gain` (Hz/V), so that the run starts in lock; a second probe aligns the phase."""
    names = ["ref_clk", "div_out", "supply", "vint", "vprop"]
    run = os.path.join(folder, "hold")
    found = []
    for attempt in range(2):
        ngspice.run(loop_deck(header, netlist, vdd, band, code, vint, vprop, 1e-9,
                              ENABLE + 1.5 * REF_PERIOD, None, False), run, f"probe{attempt}")
        probe = ngspice.read_columns(os.path.join(run, "loop.txt"), names)
        divider = measure.edge_times(probe["scale"], probe["div_out"], vdd / 2)
        found.append((vint, N * measure.frequency(divider[divider > REF_PERIOD])))
        if attempt == 0:
            vint += (F_TARGET - found[-1][1]) / gain
    print("# hold probes: " + ", ".join(f"vint {v:.4f} V {f / 1e6:.3f} MHz" for v, f in found), file=sys.stderr)
    delay, enable = aligned(probe, vdd, HOLD_STEP)
    stop = delay + HOLD_CYCLES * REF_PERIOD + 2e-9
    ngspice.run(loop_deck(header, netlist, vdd, band, code, vint, vprop, delay, stop, enable, True),
                run, "loop")
    data = ngspice.read_columns(os.path.join(run, "loop.txt"), names + ["clk0"])
    t = data["scale"]
    reference = measure.edge_times(t, data["ref_clk"], vdd / 2)
    divided = measure.edge_times(t, data["div_out"], vdd / 2)
    ring = measure.edge_times(t, data["clk0"], vdd / 2)
    _, errors = measure.phase_errors(reference, divided)
    if errors.size != HOLD_CYCLES + 1:
        raise ngspice.SimulationError(f"hold run: {errors.size} reference edges, {HOLD_CYCLES + 1} expected")
    counts = measure.counts_between(ring, divided[divided >= reference[0] - REF_PERIOD / 2])
    return errors, counts, ring, reference, t, data["supply"]


def whole(header, netlist, folder, vdd, band, code, vint):
    """The whole loop on transistors from the preset with the reference one phase step ahead
    for 2.5 us: the main job, outside CI."""
    names = ["ref_clk", "div_out", "supply", "vint", "vprop", "clk0"]
    middle = window(vdd)[1]
    ngspice.run(loop_deck(header, netlist, vdd, band, code, vint, middle, 1e-9, ENABLE + 3 * REF_PERIOD,
                          None, False), folder, "probe")
    delay, enable = aligned(ngspice.read_columns(os.path.join(folder, "loop.txt"), names[:-1]), vdd, PHASE_STEP)
    ngspice.run(loop_deck(header, netlist, vdd, band, code, vint, middle, delay, delay + RUN, enable, True),
                folder, "loop")
    data = ngspice.read_columns(os.path.join(folder, "loop.txt"), names)
    t = data["scale"]
    reference = measure.edge_times(t, data["ref_clk"], vdd / 2)
    divided = measure.edge_times(t, data["div_out"], vdd / 2)
    ring = measure.edge_times(t, data["clk0"], vdd / 2)
    settled = reference[-LAST]
    return (measure.lock_error(reference, divided, LAST),
            measure.spur_dbc(ring[ring >= settled], 1 / REF_PERIOD),
            measure.average_power(t, data["supply"], vdd, settled, reference[-1]))


def main():
    header, netlist, folder, vdd, corner = environment("loop")
    began = time.time()
    band, vint, free_running, code, found = preset(header, netlist, os.path.join(folder, "preset"), vdd)
    print(f"# band {band}, vint {vint:.4f} V ({free_running / 1e6:.2f} MHz), trim code {code}", file=sys.stderr)

    if os.environ.get("NUTCLK_LOOP_RUN") == "whole":
        error, spur, power = whole(header, netlist, folder, vdd, band, code, vint)
        print(f"# whole transistor loop; wall time {time.time() - began:.0f} s", file=sys.stderr)
    else:
        oscillator = fit_oscillator(header, netlist, os.path.join(folder, "preset"), vdd, band, vint, found)
        error, vint_locked, vprop_locked = settle(header, netlist, folder, vdd, band, code, vint, oscillator)
        print(f"# settling run: lock error {error * 1e12:.1f} ps, vint {vint_locked:.4f} V, "
              f"vprop {vprop_locked:.4f} V", file=sys.stderr)
        gain = float(np.polyval(np.polyder(oscillator[0]), vint_locked))
        errors, counts, ring, reference, t, supply = hold(header, netlist, folder, vdd, band, code,
                                                          vint_locked, vprop_locked, gain)
        print(f"# hold run: phase errors {' '.join(f'{e * 1e12:.0f}' for e in errors)} ps; "
              f"ring cycles a divider cycle {' '.join(str(c) for c in counts)}", file=sys.stderr)
        if np.any(counts != N):
            raise ngspice.SimulationError(f"hold run: ring cycles a divider cycle {counts}, not {N}")
        fall = errors[0] - np.mean(errors[-3:])
        if fall < HOLD_STEP / 10:
            raise ngspice.SimulationError(f"hold run: the phase error fell by {fall * 1e12:.1f} ps after a "
                                          f"{HOLD_STEP * 1e12:.0f} ps step, not a correction of the right sign")
        settled = reference[HOLD_CYCLES // 2]
        spur = measure.spur_dbc(ring[ring >= settled], 1 / REF_PERIOD)
        power = measure.average_power(t, supply, vdd, settled, reference[-1])
        print(f"# wall time {time.time() - began:.0f} s", file=sys.stderr)
    print(f"lock_err_ps = {error * 1e12:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from nutclk import measure, ngspice  # noqa: E402

REF_PERIOD = 20e-9
N = 16
F_TARGET = N / REF_PERIOD
PHASE_STEP = 1e-9
RUN = 2.5e-6
ENABLE = 60e-9
LAST = 20
STEPS_PER_CYCLE = 50

# trim law of the calibration: code = round(K / dcount), where dcount is the difference of divider
# counts over 256 reference cycles with vint forced to vlo and to vhi. K is one constant for every
# corner and N. The plan puts 25 uA at code 33 for 500 MHz/V over the 0.35 V window at N = 16
# (dcount = 256 * 175 / 800 = 56), and the pump bench at tt gave 23.1 fC/ns at code 33, so
# K = 33 * 56 * 25 / 23.1.
TRIM_WINDOW = 256
TRIM_CONSTANT = 2000


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"loop bench: {', '.join(missing)} not set")
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
            float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])


def window(vdd):
    return vdd / 6, 0.264 * vdd, 0.361 * vdd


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
    """Band nearest the target at vmid, found by bisection as the band search does, and the
    integral voltage that gives the target in it with vprop at vmid."""
    low, middle, high = window(vdd)
    found = {}

    def frequency(band, vint):
        if (band, vint) not in found:
            run = os.path.join(folder, f"run{len(found)}")
            found[band, vint] = ring_frequency(header, netlist, run, vdd, band, vint, middle)
        return found[band, vint]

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
    return band, vint, curve[-1], code


def loop_deck(header, netlist, vdd, band, code, vint, reference_delay, stop, enable, save_ring):
    low, middle, high = window(vdd)
    bits = "\n".join([f"rb{k} bs{k} b{k} 1k\nvb{k} bs{k} 0 {vdd if band >> k & 1 else 0}" for k in range(4)]
                     + [f"rc{k} cs{k} c{k} 1k\nvc{k} cs{k} 0 {vdd if code >> k & 1 else 0}" for k in range(6)]
                     + [f"rn{k} ns{k} nsel{k} 1k\nvn{k} ns{k} 0 {vdd if (N - 12) >> k & 1 else 0}" for k in range(3)]
                     + [f"rf fs force 1k\nvf fs 0 0", "rs0 ss0 sel0 1k\nvs0 ss0 0 0", "rs1 ss1 sel1 1k\nvs1 ss1 0 0"])
    loads = "\n".join(f"xl{k}a clk{k} 0 0 vaux vaux o{k}a sky130_fd_sc_hd__inv_4\n"
                      f"xl{k}b clk{k} 0 0 vaux vaux o{k}b sky130_fd_sc_hd__inv_4\n"
                      f"cl{k} clk{k} 0 5f" for k in range(8))
    step = 1 / F_TARGET / STEPS_PER_CYCLE
    saves = "v(ref_clk) v(div_out) i(vsupply) v(xdut.vint) v(xdut.vprop)" + (" v(clk0)" if save_ring else "")
    return f"""* nutclk loop on transistors
.include {header}
.include {netlist}
.include {ROOT}/circuits/nutclk.spice
vsupply vdd 0 {{vdd}}
vauxiliary vaux 0 {{vdd}}
* reference with 100 ps edges through a kit buffer
vrefsource refs 0 pulse(0 {vdd} {reference_delay:.6g} 100p 100p {REF_PERIOD / 2 - 100e-12:.6g} {REF_PERIOD:.6g})
rrefsource refs refin 50
xrefbuffer refin 0 0 vaux vaux ref_clk sky130_fd_sc_hd__buf_4
* pfd enable and divider reset through kit buffers
venable ens 0 pulse(0 {vdd if enable else 0} {ENABLE:.6g} 100p 100p 1 2)
renable ens enin 50
xenable enin 0 0 vaux vaux en sky130_fd_sc_hd__buf_2
vreset rsts 0 pulse({vdd} 0 5n 100p 100p 1 2)
rreset rsts rstin 50
xreset rstin 0 0 vaux vaux div_rst sky130_fd_sc_hd__buf_2
{bits}
xdut ref_clk en force sel0 sel1 b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 nsel0 nsel1 nsel2 div_rst
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 div_out vdd 0 nutclk
{loads}
.ic v(xdut.vint)={vint:.6g} v(xdut.vprop)={middle:.6g} v(xdut.p0)={vdd} v(xdut.n0)={vdd - 0.6}
.options method=trap
.save {saves}
.control
set num_threads=1
tran {step:.4g} {stop:.6g}
wrdata loop.txt {saves}
.endc
.end
"""


def main():
    header, netlist, folder, vdd, corner = environment()
    began = time.time()
    band, vint, free_running, code = preset(header, netlist, os.path.join(folder, "preset"), vdd)
    print(f"# band {band}, vint {vint:.4f} V ({free_running / 1e6:.2f} MHz), trim code {code}", file=sys.stderr)

    # open-loop probe: divider edges and reference buffer delay with the pfd held off
    names = ["ref_clk", "div_out", "supply", "vint", "vprop"]
    source_delay = 1e-9
    ngspice.run(loop_deck(header, netlist, vdd, band, code, vint, source_delay, ENABLE + 3 * REF_PERIOD,
                          False, False), folder, "probe")
    probe = ngspice.read_columns(os.path.join(folder, "loop.txt"), names)
    divider = measure.edge_times(probe["scale"], probe["div_out"], vdd / 2)
    divider = divider[divider > ENABLE + 2e-9]
    reference = measure.edge_times(probe["scale"], probe["ref_clk"], vdd / 2)
    if len(divider) < 1 or len(reference) < 1:
        raise ngspice.SimulationError("the probe run gave no divider or reference edge")
    buffer_delay = reference[0] - source_delay - 50e-12

    # closed loop from the preset with the reference one phase step ahead
    source_delay = divider[0] - PHASE_STEP - buffer_delay - 50e-12
    stop = source_delay + RUN
    ngspice.run(loop_deck(header, netlist, vdd, band, code, vint, source_delay, stop, True, True),
                folder, "loop")
    data = ngspice.read_columns(os.path.join(folder, "loop.txt"), names + ["clk0"])
    t = data["scale"]
    reference = measure.edge_times(t, data["ref_clk"], vdd / 2)
    divided = measure.edge_times(t, data["div_out"], vdd / 2)
    first = measure.phase_errors(reference, divided)[1][0]
    error = measure.lock_error(reference, divided, LAST)
    ring = measure.edge_times(t, data["clk0"], vdd / 2)
    settled = reference[-LAST]
    spur = measure.spur_dbc(ring[ring >= settled], 1 / REF_PERIOD)
    power = measure.average_power(t, data["supply"], vdd, settled, reference[-1])
    print(f"# first phase error {first * 1e12:.0f} ps; wall time {time.time() - began:.0f} s", file=sys.stderr)
    print(f"lock_err_ps = {error * 1e12:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

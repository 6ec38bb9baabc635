import os
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from nutclk import measure, ngspice  # noqa: E402
from nutclk.bench import environment, window  # noqa: E402

CODES = (1, 33, 63)
START_CODE = 33
SWEEP_POINTS = 5
HELD = ("up", "dn", "both")
PUMPS = ("prop", "int")
RAMP = 1e-6
# start-up ends by 2.5 us at every corner; the last 2 us of a 12 us record give the same figures to
# four digits as those of a 50 us record (clean-clone run on ed5a466, records cut after the run)
RECORD = 12e-6
STEP = 2e-9
MAX_STEP = 20e-9
FINAL_SPAN = 2e-6
TOLERANCE = 0.01
# the calibration writes the trim code over the reset code 32; the lowest and highest codes the
# model bench's trims reach are 12 and 44
STEP_FROM = 32
STEP_CODES = (12, 44)
STEP_AT = 0.5e-6
# the step to 44 settles within 1.2 us at every corner; its figures from a 6.5 us record equal those
# of the 10.5 us one to four digits (tt, ss_hot and ss at -40 C, records cut after the run)
STEP_RECORD = {12: 10.5e-6, 44: 6.5e-6}
STEP_EDGE = 100e-12
STEP_MAX_STEP = 5e-9
# after a code step up and dn drift by about 1.5% over 10 us at ff_cold, which moves the loop gain
# alone; the net current sets the static phase offset, 1% of the dn current being 6 ps at tt
STEP_TOLERANCE = {"up": 0.02, "dn": 0.02, "both": 0.01}
# the run at ss_hot also takes the slow-cold crossing: the same transistors, supply and passives at -40 C,
# the integral pump alone
CROSSING = {"ss_hot": ("cold", -40)}


def bits(code):
    if not 0 <= code <= 63 or int(code) != code:
        raise ValueError(f"code {code} is outside 0 to 63")
    return [code >> k & 1 for k in range(6)]


def circuit(header, netlist, supply, middle_source, code_sources, pumps=PUMPS):
    """Three copies of the pump corner of the loop, each a bias block feeding cp_prop, cp_int and
    the loop filter, with up held, dn held or both held as during the reset overlap. Both pump
    outputs of a copy are held at node hold_K by an ideal probe source; vref comes from the
    loop filter, whose force switch holds vint on vmid. With pumps ("int",) a copy is the bias block
    and cp_int, the bias outputs of cp_prop and the loop filter loaded by their input diodes."""
    lines = [f".include {header}", f".include {netlist}", supply, middle_source, *code_sources]
    for held in HELD:
        up = "vdd" if held in ("up", "both") else "0"
        dn = "vdd" if held in ("dn", "both") else "0"
        upb = "0" if up == "vdd" else "vdd"
        dnb = "0" if dn == "vdd" else "vdd"
        codes = " ".join(f"c{k}" for k in range(6))
        lines += [
            f"* {held} held",
            f"xbias_{held} ib_vco_{held} ib_buf_{held} ib_cpp_{held} ib_cpi_{held} ib_lf_{held} vdd 0 bias",
            f"xdvco_{held} ib_vco_{held} ib_vco_{held} 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.3 m=2",
            f"xdbuf_{held} ib_buf_{held} ib_buf_{held} 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1",
            f"vsp_{held} vdd vddp_{held} 0",
            f"vsi_{held} vdd vddi_{held} 0",
            f"xcpi_{held} {up} {upb} {dn} {dnb} {codes} oi_{held} ib_cpi_{held} vddi_{held} 0 cp_int",
            f"vmi_{held} oi_{held} hold 0",
        ]
        if "prop" in pumps:
            lines += [
                f"xcpp_{held} {up} {upb} {dn} {dnb} {codes} op_{held} vref_{held} ib_cpp_{held} vddp_{held} 0 cp_prop",
                f"xlf_{held} vint_{held} vprop_{held} vref_{held} vdd 0 0 0 ib_lf_{held} vdd 0 loop_filter",
                f"vmp_{held} op_{held} hold 0",
            ]
        else:
            lines += [
                f"xdcpp_{held} ib_cpp_{held} ib_cpp_{held} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=23",
                f"xdlf_{held} ib_lf_{held} ib_lf_{held} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4",
            ]
    return "\n".join(lines) + "\n"


def currents_deck(header, netlist, vdd, codes=CODES, temp=None, pumps=PUMPS):
    """DC currents of every copy with the held outputs swept over the integral window, one sweep a
    code, each written to currents_c{code}.txt. A current into an ammeter is current that the pump
    pushes out of its output. `temp` runs the deck at another temperature than the corner's."""
    low, _, high = window(vdd)
    step = (high - low) / (SWEEP_POINTS - 1)
    sources = [f"vc{k} c{k} 0 0" for k in range(6)]
    names = [f"i(vm{pump[0]}_{held})" for pump in pumps for held in HELD]
    power = [f"i(vs{pump[0]}_both)" for pump in pumps]
    sweeps = []
    for code in codes:
        sweeps += [f"alter vc{k} dc = {vdd if bit else 0}" for k, bit in enumerate(bits(code))]
        sweeps += [f"dc vhold {low:.6g} {high + step / 10:.6g} {step:.6g}",
                   f"wrdata currents_c{code}.txt {' '.join(names + power)}"]
    temperature = "" if temp is None else f".temp {temp:g}\n"
    newline = "\n"
    return f"""* pump currents over the integral window, codes {' '.join(map(str, codes))}
{circuit(header, netlist, f"vsupply vdd 0 {vdd}", f"vhold hold 0 {low:.6g}", sources, pumps)}{temperature}.control
set num_threads=1
{newline.join(sweeps)}
.endc
.end
"""


def ramp_deck(header, netlist, vdd):
    """Supply ramp from 0 to vdd in RAMP with the code at START_CODE, up and dn held as in each
    copy, and the held outputs ramping with the supply to vmid."""
    middle = window(vdd)[1]
    sources = [f"vc{k} c{k} 0 pwl(0 0 {RAMP:.6g} {vdd if bit else 0})" for k, bit in enumerate(bits(START_CODE))]
    names = [f"i(vm{pump[0]}_{held})" for pump in PUMPS for held in HELD]
    return f"""* pump start-up after a supply ramp, code {START_CODE}
{circuit(header, netlist, f"vsupply vdd 0 pwl(0 0 {RAMP:.6g} {vdd})", f"vhold hold 0 pwl(0 0 {RAMP:.6g} {middle:.6g})", sources)}
* klu stalls in the initial solution with the supply at 0 V (ss_hot)
.options method=trap xmu=0.49
.control
set num_threads=1
tran {STEP:.4g} {RECORD:.6g} 0 {MAX_STEP:.4g}
wrdata ramp.txt {' '.join(names)}
.endc
.end
"""


def step_deck(header, netlist, vdd, code):
    """The trim code stepped from STEP_FROM to `code` at STEP_AT with STEP_EDGE edges, supply on and
    the held outputs at vmid, as at the sequencer's code write with the pfd off."""
    middle = window(vdd)[1]
    sources = []
    for k, (before, after) in enumerate(zip(bits(STEP_FROM), bits(code))):
        start, end = vdd if before else 0, vdd if after else 0
        sources.append(f"vc{k} c{k} 0 pwl(0 {start} {STEP_AT:.6g} {start} {STEP_AT + STEP_EDGE:.6g} {end})")
    names = [f"i(vm{pump[0]}_{held})" for pump in PUMPS for held in HELD]
    return f"""* pump code step from {STEP_FROM} to {code}
{circuit(header, netlist, f"vsupply vdd 0 {vdd}", f"vhold hold 0 {middle:.6g}", sources)}
* plain trap rings from sample to sample by 0.3% of the current at ff_cold; klu stalls at ss_hot
.options method=trap xmu=0.49
.control
set num_threads=1
tran {STEP:.4g} {STEP_RECORD[code]:.6g} 0 {STEP_MAX_STEP:.4g}
wrdata step.txt {' '.join(names)}
.endc
.end
"""


def mismatch_pct(up, down):
    """Up against dn current in percent of their mean, at each point; both are magnitudes."""
    up, down = np.asarray(up, dtype=float), np.asarray(down, dtype=float)
    if up.shape != down.shape or up.size == 0:
        raise ValueError(f"up and dn currents of shapes {up.shape} and {down.shape}")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise ValueError("currents that are not finite")
    if np.any(up <= 0) or np.any(down <= 0):
        raise ValueError("an up or dn current that is not positive: the pump is off or a sign is wrong")
    return 200 * (up - down) / (up + down)


def settling_time(t, current, start, reference, tolerance=TOLERANCE, final_span=FINAL_SPAN):
    """Time from `start` after which `current` stays within tolerance * |reference| of its final
    value, the mean over the record's last final_span. Zero if it is inside from `start` on.
    The record's last final_span must vary by less than a quarter of the band, or the current has
    not settled and the time cannot be measured."""
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2:
        raise ValueError(f"time and current of shapes {t.shape} and {current.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))) or np.any(np.diff(t) <= 0):
        raise ValueError("times not increasing or values that are not finite")
    band = tolerance * abs(float(reference))
    if not np.isfinite(band) or band <= 0:
        raise ValueError(f"reference current {reference} gives no tolerance band")
    if not t[0] <= start < t[-1] - final_span:
        raise ValueError(f"start {start} leaves no settled span in the record [{t[0]}, {t[-1]}]")
    tail = t >= t[-1] - final_span
    final = float(np.mean(current[tail]))
    if np.ptp(current[tail]) > band / 4:
        raise ValueError("the current has not settled within the record")
    after = t >= start
    outside = np.flatnonzero(after & (np.abs(current - final) > band))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size:
        raise ValueError("the current leaves the band at the end of the record")
    error = np.abs(current - final) - band
    fraction = error[last] / (error[last] - error[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def pump_currents(folder, header, netlist, vdd, suffix="", temp=None, pumps=PUMPS):
    """Currents deck at codes CODES; figures (names ending in suffix), the worst up against dn of
    each pump over every code, and the up and dn currents at vmid of each pump and code."""
    low, middle, high = window(vdd)
    columns = [f"{pump}_{held}" for pump in pumps for held in HELD]
    figures = {}
    worst = {pump: [] for pump in pumps}
    currents_at_middle = {}
    log = ngspice.run(currents_deck(header, netlist, vdd, CODES, temp, pumps), folder, "currents")
    if temp is not None and any(abs(found - temp) > 1e-6 for found in ngspice.analysis_temperatures(log)):
        raise ngspice.SimulationError(f"the deck ran at {ngspice.analysis_temperatures(log)} C, not at {temp} C")
    for code in CODES:
        data = ngspice.read_columns(os.path.join(folder, f"currents_c{code}.txt"),
                                    columns + [f"{pump}_supply" for pump in pumps])
        vout = data["scale"]
        if vout.size != SWEEP_POINTS or abs(vout[0] - low) > 1e-6 or abs(vout[-1] - high) > 1e-6:
            raise ngspice.SimulationError(f"code {code}: sweep points {vout}, expected {SWEEP_POINTS} from vlo to vhi")
        centre = int(np.argmin(np.abs(vout - middle)))
        for pump in pumps:
            up = data[f"{pump}_up"]
            down = -data[f"{pump}_dn"]
            net = data[f"{pump}_both"]
            separate = mismatch_pct(up, down)
            overlap = 100 * net / ((up + down) / 2)
            worst[pump] += list(separate) + list(overlap)
            currents_at_middle[pump, code] = (up[centre], down[centre])
            figures[f"{pump}_up_c{code}{suffix}_ua"] = up[centre] * 1e6
            figures[f"{pump}_dn_c{code}{suffix}_ua"] = down[centre] * 1e6
            figures[f"{pump}_mismatch_c{code}{suffix}_pct"] = measure.worst(list(separate) + list(overlap))
        if code == START_CODE:
            for pump in pumps:
                figures[f"{pump}_power{suffix}_uw"] = data[f"{pump}_supply"][centre] * vdd * 1e6
    for pump in pumps:
        figures[f"{pump}_mismatch{suffix}_pct"] = abs(measure.worst(worst[pump]))
    return figures, currents_at_middle


def main():
    header, netlist, folder, vdd, corner = environment("pump")
    columns = [f"{pump}_{held}" for pump in PUMPS for held in HELD]
    figures, currents_at_middle = pump_currents(os.path.join(folder, "codes"), header, netlist, vdd)
    figures["prop_int_ratio"] = currents_at_middle["prop", START_CODE][1] / currents_at_middle["int", START_CODE][1]
    if corner in CROSSING:
        suffix, temp = CROSSING[corner]
        crossing, _ = pump_currents(os.path.join(folder, suffix), header, netlist, vdd, f"_{suffix}", temp, ("int",))
        figures.update(crossing)

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")

    run = os.path.join(folder, "ramp")
    ngspice.run(ramp_deck(header, netlist, vdd), run, "ramp")
    data = ngspice.read_columns(os.path.join(run, "ramp.txt"), columns)
    tail = data["scale"] >= data["scale"][-1] - FINAL_SPAN
    for pump, name in (("int", "startup_us"), ("prop", "prop_startup_us")):
        up, down = currents_at_middle[pump, START_CODE]
        times = []
        for held, sign, size in (("up", 1, up), ("dn", -1, down), ("both", 1, down)):
            current = sign * data[f"{pump}_{held}"]
            final = np.mean(current[tail])
            try:
                if held != "both" and not 0.9 * size < final < 1.1 * size:
                    raise ValueError(f"{final * 1e6:.4g} uA at the end of the record, {size * 1e6:.4g} uA in the "
                                     f"dc run")
                times.append(settling_time(data["scale"], current, RAMP, down))
            except ValueError as failure:
                print(f"# {pump} {held} current not settled after the ramp: {failure}", file=sys.stderr)
                break
        else:
            print(f"{name} = {max(times) * 1e6:.5g}")
            print(f"# {pump} start-up, up dn both: {' '.join(f'{x * 1e6:.3f}' for x in times)} us", file=sys.stderr)

    for code in STEP_CODES:
        run = os.path.join(folder, f"step{code}")
        ngspice.run(step_deck(header, netlist, vdd, code), run, "step")
        data = ngspice.read_columns(os.path.join(run, "step.txt"), columns)
        tail = data["scale"] >= data["scale"][-1] - FINAL_SPAN
        times = {}
        for pump in PUMPS:
            down = np.mean(-data[f"{pump}_dn"][tail])
            for held, sign in (("up", 1), ("dn", -1), ("both", 1)):
                current = sign * data[f"{pump}_{held}"]
                try:
                    times[pump, held] = settling_time(data["scale"], current, STEP_AT, down,
                                                      STEP_TOLERANCE[held])
                except ValueError as failure:
                    print(f"# {pump} {held} current after the step to code {code}: {failure}", file=sys.stderr)
        # the integral pump sets the wait before the pfd is enabled; the proportional one is noted
        integral = [times.get(("int", held)) for held in HELD]
        if None not in integral:
            print(f"code_step_{code}_us = {max(integral) * 1e6:.5g}")
        print(f"# code {STEP_FROM} to {code}, settling of up and dn to 2% and of the net current to 1% of the dn "
              f"current: "
              + "; ".join(f"{pump} " + " ".join("-" if (pump, held) not in times else f"{times[pump, held] * 1e6:.3f}"
                                                for held in HELD) for pump in PUMPS) + " us", file=sys.stderr)

    print(f"# {corner}: cpu {cpu_seconds():.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"pump bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

# the stock OpenROAD flow on nutclk_ctrl (sky130hd), then OpenSTA on the routed design at the
# slow and the fast corner, each loaded alone, with 5% derates
# the stock flow's `make lvs` fails as installed and is left out; layout versus schematic of the
# logic is for Magic and netgen

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
LIB_DIR = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
# liberty and interconnect: the sign-off's max and min RC lie about 11% from nominal, and the
# flow's extraction rules have the nominal one only
CORNERS = {"slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", 1.11), "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", 0.89)}
POWER_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
DESIGN = "sky130hd/nutclk_ctrl/base"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def fail(message, log=None):
    if log and os.path.exists(log):
        with open(log) as handle:
            sys.stderr.write("".join(handle.readlines()[-30:]))
    raise SystemExit(f"flow: {message}")


def run(command, log, env):
    with open(log, "w") as handle:
        status = subprocess.call(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if status != 0:
        fail(f"{' '.join(command[:3])} ... exited {status}, log in {log}", log)
    with open(log) as handle:
        return handle.read()


def spef(results, reports, factor, env):
    path = reports + ".spef"
    env = dict(env, FLOW_ODB=os.path.join(results, "6_final.odb"), FLOW_SPEF=path, FLOW_RC_FACTOR=str(factor),
               FLOW_RCX_RULES=os.path.join(os.environ["FLOW_HOME"], "platforms", "sky130hd", "rcx_patterns.rules"))
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", os.path.join(FLOW, "rc.tcl")],
               reports + ".rc.log", env)
    if re.search(r"^\[ERROR", text, re.M) or not os.path.exists(path):
        fail(f"extraction failed, log in {reports}.rc.log", reports + ".rc.log")
    return path


def sta(results, reports, lib, spef_path, env, power=False):
    env = dict(env, FLOW_LIB=os.path.join(LIB_DIR, lib), FLOW_NETLIST=os.path.join(results, "6_final.v"),
               FLOW_SPEF=spef_path, FLOW_SDC=os.path.join(FLOW, "nutclk_ctrl.sdc"),
               FLOW_REPORTS=reports)
    if power:
        env["FLOW_POWER"] = "1"
    text = run(["sta", "-no_init", "-no_splash", "-exit", os.path.join(FLOW, "sta.tcl")], reports + ".log", env)
    if re.search(r"^(Error|\[ERROR)|^Warning: .*(not found|no match)", text, re.M | re.I):
        fail(f"sta reported an error or an unmatched name, log in {reports}.log", reports + ".log")
    return text


def slack_ns(text, name, log):
    found = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not found:
        fail(f"no {name} in {log}")
    value = float(found.group(1)) * 1e9
    if not math.isfinite(value) or abs(value) > 1e6:
        fail(f"{name} has no timed path ({found.group(1)}), log in {log}")
    return value


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    work = os.path.join(folder, "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    env = dict(os.environ, TMPDIR="/tmp")
    started = time.time()

    flow_log = os.path.join(folder, "flow.log")
    run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={os.path.join(FLOW, 'config.mk')}",
         f"WORK_HOME={work}", "finish"], flow_log, env)
    flow_seconds = time.time() - started
    flow_cpu = cpu_seconds()
    results = os.path.join(work, "results", DESIGN)
    logs = os.path.join(work, "logs", DESIGN)
    for name in ("6_final.v", "6_final.spef", "6_final.odb"):
        if not os.path.exists(os.path.join(results, name)):
            fail(f"the flow wrote no {name}")

    # what the detailed router leaves
    route_json = os.path.join(logs, "5_2_route.json")
    with open(route_json) as handle:
        route = json.load(handle)
    if "detailedroute__route__drc_errors" not in route:
        fail(f"no violation count in {route_json}")
    violations = int(route["detailedroute__route__drc_errors"])
    with open(os.path.join(logs, "6_report.json")) as handle:
        final = json.load(handle)

    # each corner alone
    setup, hold = {}, {}
    for corner, (lib, factor) in CORNERS.items():
        reports = os.path.join(folder, f"sta_{corner}")
        text = sta(results, reports, lib, spef(results, reports, factor, env), env)
        setup[corner] = slack_ns(text, "setup_slack", reports + ".log")
        hold[corner] = slack_ns(text, "hold_slack", reports + ".log")
        for kind in ("max", "min"):
            path = re.search(rf"^worst_{kind} = (.*)$", text, re.M)
            print(f"# {corner} worst {'setup' if kind == 'max' else 'hold'} path: {path.group(1) if path else '-'}")
        print(f"# {corner}: setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns")

    # power at tt: ref_clk 50 MHz, div_out 66.7 MHz (800 MHz / 12), inputs toggling 0.1 a clock
    reports = os.path.join(folder, "sta_power_tt")
    text = sta(results, reports, POWER_LIB, os.path.join(results, "6_final.spef"), env, power=True)
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    groups = {name: re.search(rf"^{name}\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.M) for name in ("Sequential", "Combinational", "Clock")}
    if total:
        split = ", ".join(f"{name.lower()} {float(found.group(1)) * 1e3:.3f}" for name, found in groups.items() if found)
        print(f"# power at tt (ref_clk 50 MHz, div_out 66.7 MHz, inputs 0.1 a clock): {float(total.group(4)) * 1e3:.3f} mW ({split})")

    die = final.get("finish__design__die__area")
    core = final.get("finish__design__core__area")
    area = final.get("finish__design__instance__area__stdcell")
    cells = final.get("finish__design__instance__count__stdcell")
    taps = final.get("finish__design__instance__count__class:tap_cell", 0)
    if None not in (die, core, area, cells):
        print(f"# die {die:.0f} um2, core {core:.0f} um2, {cells - taps} cells and {taps} taps, "
              f"utilisation {100 * area / core:.1f}%")
    print(f"# stock flow {flow_seconds:.0f} s wall, {flow_cpu:.0f} s cpu; whole bench {time.time() - started:.0f} s wall, "
          f"{cpu_seconds():.0f} s cpu")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()

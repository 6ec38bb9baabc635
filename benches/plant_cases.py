import argparse
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from nutclk.plant import check  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
RUNS = os.path.join(ROOT, "build", "signoff", "nutclk.sim.model", "spec", "model")
CASES = os.path.join(ROOT, "tests", "cases", "logic")
SCRIPT = "benches/plant_cases.py"
SIM_RUN = "the model bench run 'signoff sim signoff/nutclk.toml model --corner {corner}'"
ORIGINS = {
    "band_hz": "the bench's band table: every band at vlo, vmid and vhi, vprop at vmid",
    "kvi_hz_per_v": "the bench's gains run at the N = 16 operating point",
    "kvp_hz_per_v": "the bench's gains run at the N = 16 operating point",
    "force_tau_s": "the bench's loop filter run: vint forced from vhi onto vlo",
    "bias_settle_s": "the bench's pump run after a 1 us supply ramp, currents within 1% at the N = 16 code",
    "acquire_tau_s": "slowest closed-loop pole of the bench's sampled loop model over N = 12 to 16",
}


def view(run):
    """The view the run simulated the ring from: the suffix of the vco netlist signoff wrote for it, or
    extracted where the netlist carries no suffix and Magic's title line."""
    netlists = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(run)))), "netlists")
    found = sorted(name for name in os.listdir(netlists) if name.startswith("vco.") and name.endswith(".spice"))
    if len(found) != 1:
        raise SystemExit(f"{netlists}: vco netlists {found}, one expected")
    suffix = found[0][len("vco."):-len(".spice")]
    if suffix:
        return suffix
    with open(os.path.join(netlists, found[0])) as handle:
        first = handle.readline()
    if "extracted" not in first:
        raise SystemExit(f"{netlists}/{found[0]}: neither a named view nor an extracted netlist")
    return "extracted"


def trim_constant(run):
    """The trim constant the run's loop model used, from its parameters.json, or None."""
    source = os.path.join(run, "parameters.json")
    if not os.path.exists(source):
        return None
    with open(source) as handle:
        return json.load(handle).get("blocks", {}).get("trim_constant")


def generate(runs, cases, corner, origin=SIM_RUN):
    run = os.path.join(runs, corner)
    source = os.path.join(run, "plant.json")
    if not os.path.exists(source):
        raise SystemExit(f"{source}: no plant parameters; run signoff sim signoff/nutclk.toml model --corner {corner}")
    with open(source) as handle:
        params = json.load(handle)
    check(params)
    if params["corner"] != corner:
        raise SystemExit(f"{source} is of corner {params['corner']}, not {corner}")
    params["source"] = dict(
        generated_by=f"{SCRIPT} from plant.json of {origin.format(corner=corner)}",
        bench="model", corner=corner, view=f"vco {view(run)}; the other blocks schematic",
        **ORIGINS)
    constant = trim_constant(run)
    if constant is not None:
        params["source"]["trim_constant"] = constant
    target = os.path.join(cases, f"{corner}.json")
    with open(target, "w") as handle:
        json.dump(params, handle, indent=1)
        handle.write("\n")
    return target


def main():
    parser = argparse.ArgumentParser(description="the logic bench's plant parameter sets from model bench runs")
    parser.add_argument("--runs", default=RUNS, help="folder of the model bench's corner folders")
    parser.add_argument("--cases", default=CASES)
    parser.add_argument("--origin", default=SIM_RUN,
                        help="the run that made the folder, as the sets record it; {corner} names the corner")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    arguments = parser.parse_args()
    for corner in arguments.corners:
        print(generate(arguments.runs, arguments.cases, corner, arguments.origin))


if __name__ == "__main__":
    main()

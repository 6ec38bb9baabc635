import os

SIGNOFF_NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")


def environment(bench):
    """Kit header, cell netlist, run folder, supply and corner that signoff hands a command bench."""
    missing = [name for name in SIGNOFF_NAMES if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{bench} bench: {', '.join(missing)} not set")
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
            float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])


def window(vdd):
    """Ladder taps vlo, vmid and vhi of the loop filter, in volts."""
    return vdd / 6, 0.264 * vdd, 0.361 * vdd

import os

SIGNOFF_NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")


def environment(bench):
    """Kit header, cell netlist, run folder, supply and corner that signoff hands a command bench."""
    missing = [name for name in SIGNOFF_NAMES if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{bench} bench: {', '.join(missing)} not set")
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
            float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])


WINDOW_DROPS = (1.5, 1.5 * 23 / 26, 1.5 * 20 / 26)


def window(vdd):
    """Taps vlo, vmid and vhi of the loop filter's window string, in volts. The string hangs
    from vdd and carries a supply-independent current, so each tap sits a fixed drop below vdd."""
    return tuple(vdd - drop for drop in WINDOW_DROPS)

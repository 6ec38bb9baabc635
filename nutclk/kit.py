import os
import sys
import tempfile

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
COMBINED = os.path.join(KIT, "libs.tech", "combined")
CELLS = os.path.join(KIT, "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")

CORNERS = {
    "tt": ("tt", "typical", "typical", 1.8, 27),
    "ss_hot": ("ss", "high", "high", 1.71, 125),
    "ff_cold": ("ff", "low", "low", 1.89, -40),
    "ss_cold": ("ss", "high", "high", 1.71, -40),
    "ff_hot": ("ff", "low", "low", 1.71, 125),
    "ff_hot_1v89": ("ff", "low", "low", 1.89, 125),
}


def header(corner):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known corners: {', '.join(CORNERS)}")
    process, res, cap, vdd, temp = CORNERS[corner]
    nominal = {"typical": "nom"}
    lines = [f"* {corner}"]
    for name in ("MC_MM_SWITCH", "MC_PR_SWITCH"):
        lines.append(f".param {name}=0")
    for name in ("corner_factor", "process_mc_factor", "mismatch_factor"):
        lines.append(f".param {name}=1")
    continuous = os.path.join(COMBINED, "continuous")
    lines.append(f".include {continuous}/parameters_fet_{process}.spice")
    lines.append(f".include {continuous}/parameters_res_{nominal.get(res, res)}.spice")
    lines.append(f".include {continuous}/parameters_cap_{nominal.get(cap, cap)}.spice")
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines.append(f".include {COMBINED}/corners/{process}.spice")
    lines.append(f".include {COMBINED}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {COMBINED}/rescap/res_{res}__cap_{cap}.spice")
    lines.append(f".include {COMBINED}/rescap/res_{res}__cap_{cap}__lin.spice")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


def write(corner, target):
    """The corner's header into target, through a temporary file in its folder so that a failure
    leaves nothing behind."""
    text = header(corner)
    folder = os.path.dirname(os.path.abspath(target))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".kit.", suffix=".spice")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, target)
    except BaseException:
        os.unlink(temporary)
        raise


def main(arguments):
    if len(arguments) not in (1, 2):
        raise SystemExit("usage: python -m nutclk.kit CORNER [TARGET]")
    try:
        if len(arguments) == 1:
            sys.stdout.write(header(arguments[0]))
        else:
            write(*arguments)
    except ValueError as failure:
        raise SystemExit(f"nutclk.kit: {failure}")


if __name__ == "__main__":
    main(sys.argv[1:])

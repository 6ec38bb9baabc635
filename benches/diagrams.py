import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyArrowPatch, Rectangle  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import integration as figures  # noqa: E402
from nutclk import integration  # noqa: E402

# routed nutclk_ctrl, die of the flow bench (datasheet, "Logic flow")
LOGIC_UM2 = 40409
ANALOG_WIDTH = 210.0

BLOCKS = {
    "ref_clk": (0.3, 4.6, "ref_clk\n(pin)"),
    "pfd": (2.0, 4.6, "pfd\ntri-state PFD"),
    "window": (2.0, 3.2, "phase_window"),
    "cp_int": (4.0, 5.4, "cp_int"),
    "cp_prop": (4.0, 3.9, "cp_prop"),
    "filter": (6.0, 4.6, "loop_filter\nCi, Rp, Cp,\nladder, vref"),
    "bias": (6.0, 6.6, "bias"),
    "vco": (8.2, 4.6, "vco\n4-stage ring,\nband DAC"),
    "buf": (10.4, 4.6, "cml2cmos\n8 + 1 converters"),
    "clk": (12.4, 4.6, "clk0 to clk7\n(pins)"),
    "tspc": (10.4, 2.2, "div_tspc\n÷4/5"),
    "static": (8.2, 2.2, "div_static\nP/S counters"),
    "ctrl": (5.0, 0.9, "nutclk_ctrl (logic, routed)\nsequencer, band search, trim,\nlock, watchdog, registers"),
    "host": (0.8, 0.9, "host\nregister port,\nrst_n, lock"),
}
LINKS = [
    ("ref_clk", "pfd", ""), ("ref_clk", "window", ""), ("pfd", "cp_int", "up, dn"), ("pfd", "cp_prop", "up, dn"),
    ("cp_int", "filter", "vint"), ("cp_prop", "filter", "vprop"), ("filter", "vco", "vint, vprop"),
    ("bias", "vco", "ib_vco; ib_buf, ib_cpp, ib_cpi, ib_lf to the others"), ("vco", "buf", "p0..3, n0..3"), ("buf", "clk", ""), ("buf", "tspc", "clkdiv"),
    ("tspc", "static", "prescaled, mc"), ("static", "pfd", "div_out"), ("static", "window", ""),
    ("window", "ctrl", "phase_ok"), ("tspc", "ctrl", "pre"), ("static", "ctrl", ""),
    ("ctrl", "filter", "force, sel"), ("ctrl", "cp_prop", "c5..c0"), ("ctrl", "vco", "b3..b0"),
    ("ctrl", "static", "nsel, div_rst; div_out back"), ("ctrl", "pfd", "en"), ("host", "ctrl", ""),
]


def box_size(name):
    return (2.9, 1.0) if name == "ctrl" else (1.5, 0.9)


def edge_point(name, towards):
    """Where the line from the centre of box name towards a point leaves the box."""
    x, y, _ = BLOCKS[name]
    width, height = box_size(name)
    dx, dy = towards[0] - x, towards[1] - y
    scale = min(width / 2 / abs(dx) if dx else math.inf, height / 2 / abs(dy) if dy else math.inf)
    return x + dx * scale, y + dy * scale


def block_diagram(target):
    figure, axes = plt.subplots(figsize=(9.5, 4.6), dpi=100)
    for name, (x, y, label) in BLOCKS.items():
        pin = name in ("ref_clk", "clk", "host")
        width, height = box_size(name)
        axes.add_patch(Rectangle((x - width / 2, y - height / 2), width, height, fill=not pin,
                                 facecolor="0.92", edgecolor="black", lw=0.8, ls="--" if pin else "-"))
        axes.text(x, y, label, ha="center", va="center", fontsize=6.5)
    for start, end, label in LINKS:
        (x0, y0, _), (x1, y1, _) = BLOCKS[start], BLOCKS[end]
        begin, finish = edge_point(start, (x1, y1)), edge_point(end, (x0, y0))
        axes.add_patch(FancyArrowPatch(begin, finish, arrowstyle="-|>", mutation_scale=7, lw=0.6,
                                       shrinkA=1, shrinkB=1, color="0.25"))
        if label:
            share = 0.6 if start == "ctrl" else (0.4 if end == "ctrl" else 0.5)
            axes.text(begin[0] + share * (finish[0] - begin[0]), begin[1] + share * (finish[1] - begin[1]) + 0.06,
                      label, ha="center", va="bottom", fontsize=5.5, color="0.2")
    axes.set_xlim(-0.7, 13.4)
    axes.set_ylim(0.2, 7.3)
    axes.set_axis_off()
    axes.set_title("nutclk blocks and connections (circuits/nutclk.spice, nutclk_ctrl)", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def floorplan_blocks():
    """Rectangles (name, x, y, width, height, area) of the floorplan sketch in µm: the logic square at
    the left, the analog blocks stacked at the right at their upper area estimates, the drawn vco at
    its own size."""
    leaves = integration.flatten(figures.netlist(), "nutclk")
    names = sorted({leaf.model for leaf in leaves if integration.is_cell(leaf.model)})
    cells = integration.liberty(figures.LIBERTY, names)
    _, factor, _, areas = figures.areas_table(leaves, cells)

    def upper(block):
        found = areas["top" if block == "pre buffer" else block]
        return (found.get("transistor", 0.0) * factor + found.get("mim", 0.0) + found.get("resistor", 0.0)
                + found.get("cell", 0.0) / figures.CELL_DENSITY)

    side = LOGIC_UM2 ** 0.5
    rectangles = [("nutclk_ctrl", 0.0, 0.0, side, side, LOGIC_UM2)]
    x, y = side + 10.0, 0.0
    rows = [["cp_int"], ["pfd", "phase_window", "div_tspc", "div_static", "bias", "pre buffer"], ["cp_prop", "loop_filter"],
            ["vco", "cml2cmos"]]
    for row in rows:
        if row == ["vco", "cml2cmos"]:
            vco_area = figures.DRAWN_VCO_UM2
            height = 50.85
            widths = [104.2, ANALOG_WIDTH - 104.2]
            sizes = [vco_area, upper("cml2cmos")]
            height = max(height, sizes[1] / widths[1])
        else:
            sizes = [upper(block) for block in row]
            height = sum(sizes) / ANALOG_WIDTH
            widths = [size / height for size in sizes]
        left = x
        for block, width, size in zip(row, widths, sizes):
            rectangles.append((block, left, y, width, height, size))
            left += width
        y += height
    return rectangles, factor


def floorplan(target):
    rectangles, factor = floorplan_blocks()
    figure, axes = plt.subplots(figsize=(6.4, 4.6), dpi=100)
    for name, x, y, width, height, area in rectangles:
        shade = "0.75" if name == "vco" else ("0.97" if name == "nutclk_ctrl" else "0.9")
        axes.add_patch(Rectangle((x, y), width, height, facecolor=shade, edgecolor="black", lw=0.7))
        if width > 30 and height > 12:
            axes.text(x + width / 2, y + height / 2, f"{name}\n{area / 1e3:.1f}k µm²", ha="center", va="center",
                      fontsize=6)
    small = [name for name, _, _, width, height, _ in rectangles if not (width > 30 and height > 12)]
    strip = next(rectangle for rectangle in rectangles if rectangle[0] == "pfd")
    axes.annotate(", ".join(small), (strip[1] + 5, strip[2] + strip[4] / 2), xytext=(10, 260),
                  fontsize=6, arrowprops=dict(arrowstyle="-", lw=0.5))
    width = max(x + w for _, x, _, w, _, _ in rectangles)
    height = max(y + h for _, _, y, _, h, _ in rectangles)
    axes.set_xlim(-5, width + 5)
    axes.set_ylim(-5, height + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("µm")
    axes.set_title(f"floorplan sketch, estimate: drawn vco, routed logic, other blocks at their upper estimate "
                   f"({width:.0f} by {height:.0f} µm)", fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    return width, height


if __name__ == "__main__":
    os.makedirs(os.path.join(ROOT, "doc"), exist_ok=True)
    block_diagram(os.path.join(ROOT, "doc", "block_diagram.png"))
    print("floorplan %.0f by %.0f um" % floorplan(os.path.join(ROOT, "doc", "floorplan.png")))

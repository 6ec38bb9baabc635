import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PACKAGE = os.path.join(ROOT, "rtl", "nutclk_pkg.sv")


def parameter(name, path=PACKAGE):
    """Integer value of a localparam or parameter of the logic, read from its source."""
    text = open(path).read()
    found = re.findall(rf"\b(?:localparam|parameter)\s+(?:int\s+unsigned\s+|int\s+)?{re.escape(name)}\s*=\s*(\d+)\s*;",
                       text)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} definitions of {name}, one expected")
    return int(found[0])

import json
import os

import cocotb
from cocotb.triggers import ReadOnly, Timer

OUTPUTS = ("reg_rdata", "band", "ip_code", "pfd_en", "vint_force", "sel", "nsel", "div_rst", "lock")
REF_HALF_PS = 10000
DIV_HALF_PS = 10417


def unknown_bits(dut):
    """Output bits that are x or z, by name."""
    found = {}
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        bad = sum(1 for bit in text if bit not in "01")
        if bad:
            found[name] = text
    return found


async def sample(dut, label, record):
    """Every output for each register address, in the read-only phase of one time step."""
    for address in range(8):
        dut.reg_addr.value = address
        await Timer(1, unit="ps")
        await ReadOnly()
        found = unknown_bits(dut)
        if found:
            record.append({"when": label, "reg_addr": address, "bits": found})
        await Timer(1, unit="ps")


async def clocks(dut, cycles, divider):
    """Toggles ref_clk, and div_out when `divider`, for `cycles` reference cycles."""
    ref_edges = [REF_HALF_PS * k for k in range(1, 2 * cycles + 1)]
    div_edges = [DIV_HALF_PS * k for k in range(1, int(2 * cycles * REF_HALF_PS / DIV_HALF_PS) + 1)] if divider else []
    events = sorted([(t, "ref_clk") for t in ref_edges] + [(t + 3, "div_out") for t in div_edges])
    now = 0
    levels = {"ref_clk": 0, "div_out": 0}
    for time, name in events:
        await Timer(time - now, unit="ps")
        now = time
        levels[name] ^= 1
        getattr(dut, name).value = levels[name]
        # the window detector's output changes after divider edges
        if name == "div_out":
            dut.phase_ok.value = levels[name]


@cocotb.test()
async def reset_outputs(dut):
    record = []
    dut.ref_clk.value = 0
    dut.div_out.value = 0
    dut.phase_ok.value = 0
    dut.pre.value = 0
    dut.reg_wr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_addr.value = 0
    dut.rst_n.value = 0

    # asserted with no clock edge yet
    await Timer(1, unit="ps")
    await sample(dut, "reset, no clock", record)

    # held with both clocks running
    await clocks(dut, 8, True)
    await sample(dut, "reset, clocks running", record)

    # released with the divider idle, then with it running
    await Timer(REF_HALF_PS // 2, unit="ps")
    dut.rst_n.value = 1
    await Timer(1, unit="ps")
    await sample(dut, "release", record)
    await clocks(dut, 4, False)
    await sample(dut, "4 cycles after release, divider idle", record)
    await clocks(dut, 200, True)
    await sample(dut, "204 cycles after release, divider running", record)

    # asserted again in operation
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    await sample(dut, "asserted again", record)

    bits = sum(sum(1 for bit in entry["bits"][name] if bit not in "01") for entry in record for name in entry["bits"])
    with open(os.environ["NUTCLK_RESULT"], "w") as handle:
        json.dump({"unknown_bits": bits, "samples": record}, handle, indent=1)

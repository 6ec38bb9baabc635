import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from nutclk.plant import Plant, check, detector_window, inside_window

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["nutclk_pkg.sv", "nutclk_sync.sv", "nutclk_reset_sync.sv", "nutclk_count.sv", "nutclk_registers.sv",
           "nutclk_sequencer.sv", "nutclk_ctrl.sv"]
TOP = "nutclk_ctrl"
REF_PERIOD_PS = 20000
RESET_CYCLES = 4
LOCK_LIMIT_CYCLES = 5000
PORT_LIMIT_CYCLES = 100

CTRL, BAND, PTRIM, STATUS, KCOUNT = range(5)
OUTPUTS = ("band", "nsel", "vint_force", "sel", "pfd_en", "div_rst", "lock", "ip_code")
PLANT_CONTROLS = {"band": "band", "nsel": "nsel", "vint_force": "force", "sel": "sel", "pfd_en": "pfd_en",
                  "div_rst": "div_rst"}


def ctrl_word(enable=1, auto_relock=0, nsel=4):
    return (nsel << 2) | (auto_relock << 1) | enable


class Harness:
    """Drives ref_clk, div_out, pre and the register port of nutclk_ctrl in one event loop around the
    plant. Every control output is read after each clock edge and passed to the plant at once. The
    reference period is the parameter set's, in whole picoseconds. pre runs while the logic holds the
    prescaler at divide by 4 for the trim (its prescale flag); outside the trim the logic holds the
    prescaler's counter in reset, so pre is left low there to keep the run short."""

    def __init__(self, dut, params, ref_offset_ps=0, vint=0.0, monitor=True):
        self.dut = dut
        self.params = check(params)
        self.period_ps = 2 * round(5e11 / self.params["f_ref_hz"])
        self.vint_start = vint
        self.handles = {name: getattr(dut, name) for name in OUTPUTS}
        self.ps = int(get_sim_time("ps"))
        self.ref_level = 0
        self.ref_running = True
        self.next_ref_ps = self.ps + ref_offset_ps + self.period_ps // 2
        self.monitor = monitor
        self.gate_level = 0
        self.gate_open_ps = None
        self.gate_prescaled = False
        self.div_rises = []
        self.pre_rises = []
        self.expected_counts = []
        self.expected_pre_counts = []
        self.done_level = 0
        self.pre_done_level = 0
        self.counts = []
        self.counts_at_lock = []
        self.origin_ps = None
        self.plant = None
        self.div_level = 0
        self.boundary = None
        self.prescale = 0
        self.pre_level = 0
        self.pre_boundary = None
        self.div_stuck = False
        self.outputs = {}
        self.port = []
        self.port_active = False
        self.read_value = None
        self.lock_ps = None
        self.violations = []
        self.history = []
        lead, lag = detector_window(self.params)
        self.window_ps = (lead * 1e12, lag * 1e12)
        self.ref_rise_ps = None
        self.excursion_ps = 0
        self.window_results = []

    # time
    def seconds(self, ps):
        return (ps - self.origin_ps) * 1e-12

    def now(self):
        return self.seconds(self.ps)

    async def _wait_until(self, ps):
        ps = max(ps, self.ps + 1)
        await Timer(ps - self.ps, unit="ps")
        self.ps = ps

    # outputs
    def _read_outputs(self):
        values = {}
        for name, handle in self.handles.items():
            values[name] = int(handle.value)
        return values

    def _check(self, before, after):
        # the divider is reset only while the pfd is disabled, checked at every sample
        if after["div_rst"] and (after["pfd_en"] or (not before.get("div_rst", 0) and before.get("pfd_en", 0))):
            self.violations.append(f"div_rst high with the pfd enabled at {self.now() * 1e6:.4f} us")
        if after["lock"] and not before.get("lock", 0):
            self.counts_at_lock = list(self.counts)
            if self.lock_ps is None:
                self.lock_ps = self.ps
        if after["lock"] != before.get("lock", after["lock"]):
            self.history.append((self.now(), "lock", after["lock"]))

    def _update_plant(self):
        before = self.outputs
        after = self._read_outputs()
        self._check(before, after)
        self.outputs = after
        self.prescale = int(self.dut.prescale.value)
        if not self.prescale:
            self.pre_boundary = None
        if self.plant is not None:
            changes = {PLANT_CONTROLS[name]: after[name] for name in PLANT_CONTROLS
                       if after[name] != before.get(name)}
            if changes:
                self.plant.advance(self.now(), **changes)
                if after["div_rst"]:
                    self.boundary = None
                if after["div_rst"] and self.div_level:
                    self.div_level = 0
                    return True
        return False

    def _watch_counter(self):
        """Checks each count against the divider edges that the bench placed inside the gate."""
        gate = int(self.dut.gate.value)
        if gate != self.gate_level:
            self.gate_level = gate
            if gate:
                # a window whose done toggle timed out is dropped, as the logic drops it
                self.gate_open_ps = self.ps
                self.gate_prescaled = bool(self.prescale)
                self.div_rises = [rise for rise in self.div_rises if rise > self.ps]
                self.pre_rises = [rise for rise in self.pre_rises if rise > self.ps]
                self.expected_counts = []
                self.expected_pre_counts = []
            elif self.gate_open_ps is not None:
                inside = sum(1 for rise in self.div_rises if self.gate_open_ps < rise < self.ps)
                self.expected_counts.append((inside, self.gate_prescaled))
                if self.gate_prescaled:
                    inside = sum(1 for rise in self.pre_rises if self.gate_open_ps < rise < self.ps)
                    self.expected_pre_counts.append(inside)
                self.gate_open_ps = None
        # the divider's counter counts every window; a trim window takes the prescaler's count
        done = int(self.dut.done_synced.value)
        if done != self.done_level:
            self.done_level = done
            count = int(self.dut.count.value)
            expected, prescaled = self.expected_counts.pop(0) if self.expected_counts else (None, False)
            if not prescaled:
                self.counts.append(count)
            if expected is not None and count != expected:
                self.violations.append(f"count {count} for {expected} divider edges in the gate "
                                       f"closed before {self.now() * 1e6:.4f} us")
        done = int(self.dut.pre_done_synced.value)
        if done != self.pre_done_level:
            self.pre_done_level = done
            count = int(self.dut.pre_count.value)
            if self.expected_pre_counts:
                self.counts.append(count)
                expected = self.expected_pre_counts.pop(0)
                if count != expected:
                    self.violations.append(f"count {count} for {expected} prescaler edges in the gate "
                                           f"closed before {self.now() * 1e6:.4f} us")

    # reset
    async def reset(self):
        """rst_n low for RESET_CYCLES reference cycles with div_out idle, released on a falling edge;
        the plant starts at the release."""
        dut = self.dut
        await Timer(1, unit="ps")
        self.ps += 1
        self.next_ref_ps = max(self.next_ref_ps, self.ps + 1)
        dut.rst_n.value = 0
        dut.div_out.value = 0
        dut.pre.value = 0
        dut.ref_clk.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_wr.value = 0
        dut.phase_ok.value = 0
        await Timer(1, unit="ps")
        self.ps += 1
        await ReadOnly()
        self.outputs = self._read_outputs()
        release = self.next_ref_ps + RESET_CYCLES * self.period_ps + self.period_ps // 4
        while self.next_ref_ps < release:
            await self._ref_edge()
        await self._wait_until(release)
        dut.rst_n.value = 1
        self.origin_ps = self.ps
        rising_ps = self.next_ref_ps if not self.ref_level else self.next_ref_ps + self.period_ps // 2
        controls = {PLANT_CONTROLS[name]: self.outputs[name] for name in PLANT_CONTROLS}
        controls["ref_edge"] = self.seconds(rising_ps)
        self.plant = Plant(self.params, vint=self.vint_start)
        self.plant.advance(0.0, **controls)
        await ReadOnly()

    async def _ref_edge(self):
        await self._wait_until(self.next_ref_ps)
        self.ref_level ^= 1
        self.dut.ref_clk.value = self.ref_level
        if self.ref_level:
            self.ref_rise_ps = self.ps
        if not self.ref_level:
            self._serve_port()
        self.next_ref_ps += self.period_ps // 2

    def _serve_port(self):
        """Register port actions start on falling edges: a write holds reg_wr for one rising edge,
        a read sets reg_addr and takes reg_rdata after the next rising edge."""
        dut = self.dut
        if self.port_active:
            if self.port[0][0] == "write":
                dut.reg_wr.value = 0
                self.port.pop(0)
                self.port_active = False
        elif self.port:
            action, address, data = self.port[0]
            dut.reg_addr.value = address
            if action == "write":
                dut.reg_wdata.value = data
                dut.reg_wr.value = 1
            self.port_active = True

    def _finish_read(self):
        if self.port_active and self.port[0][0] == "read" and self.ref_level:
            self.read_value = int(self.dut.reg_rdata.value)
            self.port.pop(0)
            self.port_active = False

    def _detect(self):
        """The phase window detector's output after a rising div_out edge, which the edge shifted by
        excursion_ps (a supply step's hold on the divider edge) sets."""
        following = None
        if self.ref_running is True or (self.ref_running == "stopping" and not self.ref_level):
            following = self.next_ref_ps if not self.ref_level else self.next_ref_ps + REF_PERIOD_PS // 2
        inside = inside_window(self.ps + self.excursion_ps, self.ref_rise_ps, following, self.window_ps)
        self.window_results.append((self.ps, inside))
        self.dut.phase_ok.value = int(inside)

    # stimulus
    def stop_reference(self):
        """Holds ref_clk low from its next falling edge."""
        self.ref_running = "stopping"

    def start_reference(self, delay_ps=0):
        if self.ref_running is not True:
            self.ref_running = True
            self.next_ref_ps = self.ps + max(delay_ps, 1)
            self.plant.advance(self.now(), ref_running=True, ref_edge=self.seconds(self.next_ref_ps))

    def stop_divider(self, stuck=True):
        """Stops the divider chain, div_out and pre with it, or starts it again."""
        self.div_stuck = stuck
        self.plant.advance(self.now(), div_stuck=stuck)

    async def write(self, address, data):
        self.port.append(("write", address, data))
        await self.run(PORT_LIMIT_CYCLES * self.period_ps * 1e-12, until=lambda: not self.port)

    async def read(self, address):
        self.port.append(("read", address, None))
        self.read_value = None
        await self.run(PORT_LIMIT_CYCLES * self.period_ps * 1e-12, until=lambda: not self.port)
        if self.read_value is None:
            raise RuntimeError(f"register {address} not read within {PORT_LIMIT_CYCLES} reference cycles")
        return self.read_value

    # event loop
    async def run(self, seconds, until=None):
        """Advances by `seconds` or until `until()` holds after an edge. Returns True if it held."""
        end_ps = self.ps + int(round(seconds * 1e12))
        plant = self.plant
        while True:
            ref_ps = self.next_ref_ps if self.ref_running else math.inf
            wake = plant.wake()
            wake_ps = math.inf if wake is None else self.origin_ps + int(math.ceil(wake * 1e12))
            limit_ps = min(ref_ps, wake_ps, end_ps)
            edge = None if self.div_stuck else plant.next_edge(self.now(), self.seconds(limit_ps), self.boundary)
            pre = None
            if self.prescale and not self.div_stuck:
                pre = plant.next_pre_edge(self.now(), self.seconds(limit_ps), self.pre_boundary)
            pre_ps = math.inf if pre is None else self.origin_ps + int(round(pre[0] * 1e12))
            # an edge that rounds onto the reference edge goes first, or it would be searched past
            if pre_ps <= limit_ps and (edge is None or pre_ps < self.origin_ps + int(round(edge[0] * 1e12))):
                # the plant's segment runs on across prescaler edges, as the divider's edges see it
                await self._wait_until(pre_ps)
                rising = pre[1] and not self.pre_level
                self.pre_level = pre[1]
                self.pre_boundary = pre[2]
                self.dut.pre.value = self.pre_level
                if rising:
                    self.pre_rises.append(self.ps)
            elif edge is not None and self.origin_ps + int(round(edge[0] * 1e12)) <= limit_ps:
                await self._wait_until(self.origin_ps + int(round(edge[0] * 1e12)))
                plant.advance(self.now())
                rising = edge[1] and not self.div_level
                self.div_level = edge[1]
                self.boundary = edge[2]
                self.dut.div_out.value = self.div_level
                if rising:
                    self.div_rises.append(self.ps)
                    self._detect()
            elif limit_ps == end_ps:
                if end_ps > self.ps:
                    await self._wait_until(end_ps)
                    plant.advance(self.now())
                return False
            elif limit_ps == ref_ps:
                if self.ref_running == "stopping" and self.ref_level == 1:
                    await self._ref_edge()
                    self.ref_running = False
                    plant.advance(self.now(), ref_running=False)
                else:
                    await self._ref_edge()
            else:
                await self._wait_until(wake_ps)
                plant.advance(self.now())
            await ReadOnly()
            self._finish_read()
            if self.monitor:
                self._watch_counter()
            if self._update_plant():
                await self._wait_until(self.ps + 1)
                self.dut.div_out.value = 0
                await ReadOnly()
                self._update_plant()
            if self.pre_level and not self.prescale:
                await self._wait_until(self.ps + 1)
                self.pre_level = 0
                self.dut.pre.value = 0
                await ReadOnly()
                self._update_plant()
            if until is not None and until():
                return True


def lock_result(harness):
    """Figures a lock run leaves for lock_time and the bench."""
    plant = harness.plant
    return {"lock_s": None if harness.lock_ps is None else harness.seconds(harness.lock_ps),
            "band": harness.outputs["band"], "ip_code": harness.outputs["ip_code"],
            "vint": plant.vint(harness.now()), "violations": harness.violations, "closure": closure(plant)}


def closure(plant):
    """The plant at the pfd enable of the last acquisition, for a loop model to take over: the enable
    time (s), the divider's phase lead over the reference (cycles) and its frequency error (Hz) then,
    the ring's frequency error (Hz) and vint (V). None where the plant is not acquiring."""
    if plant.kind != "acquire":
        return None
    return {"enable_s": plant.t0, "lead_cycles": plant.error0, "divider_error_hz": plant.rate0,
            "ring_error_hz": plant.rate0 * plant.divide(), "vint_v": plant.vint0}


@cocotb.test()
async def lock_test(dut):
    with open(os.environ["NUTCLK_PARAMS"]) as handle:
        params = json.load(handle)
    nsel = int(os.environ["NUTCLK_NSEL"])
    harness = Harness(dut, params)
    await harness.reset()
    if nsel != 4:
        await harness.run(RESET_CYCLES * harness.period_ps * 1e-12)
        await harness.write(CTRL, ctrl_word(nsel=nsel))
    await harness.run(LOCK_LIMIT_CYCLES * harness.period_ps * 1e-12,
                      until=lambda: harness.outputs["lock"] or harness.plant is None)
    status = await harness.read(STATUS)
    result = lock_result(harness)
    result["cal_error"] = bool(status >> 3 & 1)
    result["status"] = status
    result["kcount"] = await harness.read(KCOUNT)
    with open(os.environ["NUTCLK_RESULT"], "w") as handle:
        json.dump(result, handle)


def build(folder):
    """Compiles nutclk_ctrl for Icarus into folder/build and returns the runner."""
    from cocotb_tools.runner import get_runner

    folder = os.path.abspath(folder)
    if ROOT not in sys.path:
        sys.path.insert(0, ROOT)
    runner = get_runner("icarus")
    runner.build(sources=[os.path.join(ROOT, "rtl", name) for name in SOURCES], hdl_toplevel=TOP,
                 build_dir=os.path.join(folder, "build"), build_args=["-g2012"], timescale=("1ns", "1ps"),
                 always=True, log_file=os.path.join(folder, "build.log"))
    return runner


def simulate(runner, folder, module, testcase, environment):
    """Runs one cocotb test; RuntimeError when the simulator or the test did not complete."""
    from cocotb_tools.runner import get_results

    folder = os.path.abspath(folder)
    results = os.path.join(folder, "results.xml")
    if os.path.exists(results):
        os.remove(results)
    runner.test(test_module=module, hdl_toplevel=TOP, testcase=testcase, build_dir=os.path.join(folder, "build"),
                test_dir=folder, extra_env=environment, results_xml=results,
                log_file=os.path.join(folder, "sim.log"))
    if not os.path.exists(results):
        raise RuntimeError(f"{module}.{testcase}: the simulator left no results (see {folder}/sim.log)")
    total, failed = get_results(Path(results))
    if total < 1 or failed:
        raise RuntimeError(f"{module}.{testcase}: {failed} of {total} cocotb tests failed (see {folder}/sim.log)")


def lock_run(params, nsel, folder):
    """The figures of one lock run of nutclk_ctrl in Icarus around the plant (lock_result, with the
    status), after checking that it calibrated and locked."""
    check(params)
    if not 0 <= nsel <= 4:
        raise ValueError(f"nsel = {nsel} is outside 0 to 4")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    parameter_file = os.path.join(folder, "params.json")
    result_file = os.path.join(folder, "result.json")
    with open(parameter_file, "w") as handle:
        json.dump(params, handle, indent=1)
    if os.path.exists(result_file):
        os.remove(result_file)
    runner = build(folder)
    simulate(runner, folder, "nutclk.cosim", "lock_test",
             {"NUTCLK_PARAMS": parameter_file, "NUTCLK_NSEL": str(nsel), "NUTCLK_RESULT": result_file})
    if not os.path.exists(result_file):
        raise RuntimeError(f"lock run at nsel = {nsel} wrote no result")
    result = json.load(open(result_file))
    if result["violations"]:
        raise RuntimeError("; ".join(result["violations"]))
    if result["cal_error"]:
        raise RuntimeError(f"calibration error at nsel = {nsel} (status {result['status']:#04x}, "
                           f"band {result['band']}, kcount {result['kcount']})")
    if result["lock_s"] is None:
        raise RuntimeError(f"no lock within {LOCK_LIMIT_CYCLES} reference cycles at nsel = {nsel}")
    return result


def lock_time(params, nsel, folder):
    """Seconds from reset release to the lock flag, by nutclk_ctrl in Icarus around the plant."""
    return lock_run(params, nsel, folder)["lock_s"]


def reset_unknowns(folder):
    """Unknown output bits of nutclk_ctrl around reset (tests/logic/reset_check.py), and where."""
    tests = os.path.join(ROOT, "tests", "logic")
    if tests not in sys.path:
        sys.path.insert(0, tests)
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    result_file = os.path.join(folder, "reset.json")
    if os.path.exists(result_file):
        os.remove(result_file)
    runner = build(folder)
    simulate(runner, folder, "reset_check", "reset_outputs", {"NUTCLK_RESULT": result_file})
    if not os.path.exists(result_file):
        raise RuntimeError("the reset test wrote no result")
    with open(result_file) as handle:
        result = json.load(handle)
    return result["unknown_bits"], result["samples"]

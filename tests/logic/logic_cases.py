import copy
import json
import math
import os

import cocotb

from nutclk.cosim import BAND, CTRL, KCOUNT, PTRIM, REF_PERIOD_PS, STATUS, Harness, ctrl_word
import nutclk.plant
from nutclk.plant import BAND_SETTLING, EdgeSearchError, Plant, band_tau, load
from nutclk.rtl import parameter

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASE_FOLDER = os.path.join(ROOT, "tests", "cases", "logic")
CORNERS = ("tt", "ss_hot", "ff_cold")
US = 1e-6
CYCLE = REF_PERIOD_PS * 1e-12

LOCKED, LOST, CAL_DONE, CAL_ERROR, BUSY, MISSED = 1, 2, 4, 8, 16, 32
LOCK_LIMIT = 80 * US

# the specified numbers, typed in here so that a slip in the package cannot move a limit with it
# (datasheet, Control logic: registers, calibration sequence and the text below it; architecture,
# Calibration and lock); counts in reference cycles unless marked
LOCK_BUDGET = 30 * US           # specification, lock from reset within 30 us
SEARCH_WINDOW = 32              # four band search steps of 32
NEAREST_WINDOW = 64             # the chosen band and its neighbour, 64 each
LOCK_WINDOW = 64                # lock after two windows of exactly 64 divider edges
DIVIDER_RESET = 2               # divider reset before each count and before the pfd enable
DONE_TIMEOUT = 16               # the done toggle times out after 16
ACQUIRE_WINDOWS = 32            # lost after 32 lock windows without lock, every window counted
MISS_WINDOWS = 4                # lost in lock after phase misses in four successive lock windows
# a 10 mV supply step holds the divider edge about 1.1 ns off for about 1 us (architecture, known faults)
SUPPLY_STEP_PS = 1100
SUPPLY_STEP_HOLD = 1 * US
SYNCHRONISER_STAGES = 2         # flip-flops of each crossing
# the watchdog: four idle divider edges after the crossing of the reference count (two synchroniser
# stages and the compare stage), so the pfd is off on the seventh divider edge after the last reference edge
WATCHDOG_PERIODS = 4
WATCHDOG_EDGES = SYNCHRONISER_STAGES + 1 + WATCHDOG_PERIODS
# trim law: code = round(K N / (16 dcount)), dcount of prescaler edges at divide by 4, its floor and
# ceiling on 16 dcount / N
TRIM_DIVIDE = 16
TRIM_PRESCALE = 4
DCOUNT_FLOOR, DCOUNT_CEILING = 12, 120
CODE_MIN, CODE_MAX = 1, 63
KCOUNT_MIN, KCOUNT_MAX = -128, 127

# calibration timing, which a faster calibration may change (datasheet, Calibration sequence)
TRIM_WINDOW = 64                # trim counts at vlo and vhi
FORCE_WAIT = 55                 # vint force settling before the band search
TRIM_WAIT = 35                  # settling after each force tap change, before a trim count's divider reset
PUMP_WAIT = 120                 # pfd held off after the trim code is written, for the pumps' code step
BAND_WAIT = 40                  # settling after each band step

# fitted to the loop, shared with the model and the loop bench, so read from the package
TRIM_CONSTANT = parameter("TRIM_CONSTANT")


def clamp_dcount(n):
    """The middle of the clamp's dcount range: the code is above CODE_MAX from the floor up to
    K N / (16 (CODE_MAX + 0.5))."""
    return n / TRIM_DIVIDE * (DCOUNT_FLOOR + TRIM_CONSTANT / (CODE_MAX + 0.5)) / 2


def ceiling_dcount(n):
    return DCOUNT_CEILING * n / TRIM_DIVIDE


def near_ceiling_dcount(n):
    """Two below the ceiling: each trim count may be one off, so the measured dcount lies within two
    of the exact one and stays at or under the ceiling, which the sequencer must take."""
    return ceiling_dcount(n) - 2


def trim_span(params, low, high):
    """dcount of a band running at `low` and `high` Hz at vlo and vhi."""
    return TRIM_WINDOW * (low - high) / (TRIM_PRESCALE * params["f_ref_hz"])


class CaseFailure(AssertionError):
    pass


def expect(condition, message):
    if not condition:
        raise CaseFailure(message)


def corner(name):
    return load(os.path.join(CASE_FOLDER, name + ".json"))


def scaled(params, factor):
    """The same corner with every band frequency multiplied by `factor`."""
    changed = copy.deepcopy(params)
    changed["band_hz"] = [[frequency * factor for frequency in row] for row in changed["band_hz"]]
    return changed


def flattened(params, factor):
    """Every band's tuning curve turned about its vmid frequency, slope times `factor`."""
    changed = copy.deepcopy(params)
    changed["band_hz"] = [[row[1] + (frequency - row[1]) * factor for frequency in row]
                          for row in changed["band_hz"]]
    return changed


# scenarios placed on the set's own band table
def target_hz(params, nsel):
    return (12 + nsel) * params["f_ref_hz"]


def nearest_band(params, nsel):
    """The band whose vmid frequency lies nearest the target."""
    return min(range(16), key=lambda band: abs(params["band_hz"][band][1] - target_hz(params, nsel)))


def on_target(params, nsel, band):
    """Every band scaled so that `band` runs exactly at the target at vmid."""
    return scaled(params, target_hz(params, nsel) / params["band_hz"][band][1])


def end_band(params, nsel, band):
    """Every band scaled so that the target lies halfway from the end band's vmid frequency to its
    outer tap: band 15 below the target at vmid and reaching it towards vlo, band 0 above it and
    reaching it towards vhi."""
    low, middle, high = params["band_hz"][band]
    outer = {15: low, 0: high}[band]
    return scaled(params, target_hz(params, nsel) / (middle + (outer - middle) / 2))


def between_bands(params, nsel):
    """Every band scaled so that the target lies halfway between the vmid frequencies of the two
    bands around it, the largest miss at vmid that the band table allows."""
    middles = [row[1] for row in params["band_hz"]]
    target = target_hz(params, nsel)
    below = [band for band in range(15) if middles[band] <= target < middles[band + 1]]
    expect(below, f"{target / 1e6:.0f} MHz outside the bands' vmid frequencies")
    return scaled(params, target / ((middles[below[0]] + middles[below[0] + 1]) / 2))


def between_taps(params, nsel, factor):
    """Every band's curve steepened `factor` times and the set scaled so that the lock voltage in the
    band nearest the target lies halfway between the release taps at 5 and 7 fourteenths of the
    window: released from either, the ring starts one ladder step of that slope from the target."""
    steep = flattened(params, factor)
    plant = Plant(steep)
    middle = plant.vlo + (plant.vhi - plant.vlo) * 6 / 14
    return scaled(steep, target_hz(steep, nsel) / plant.ring_hz(nearest_band(steep, nsel), middle))


def clamped(params, nsel, tap):
    """The band nearest the target, turned flat to the middle of the clamp's dcount range and the set
    scaled so that the target lies halfway from that band's vmid frequency to its frequency at `tap`
    (0 for vlo, 2 for vhi)."""
    band = nearest_band(params, nsel)
    low, middle, high = params["band_hz"][band]
    outer = params["band_hz"][band][tap]
    target = target_hz(params, nsel)
    # product of the scale and the flattening that gives the clamp's dcount
    product = clamp_dcount(12 + nsel) / trim_span(params, low, high)
    scale = (target - product * (outer - middle) / 2) / middle
    return flattened(scaled(params, scale), product / scale)


def tied(params, nsel, chosen=7, below=62, above=66):
    """Bands moved so that, with vint at vmid, band `chosen` counts `below` and the next band `above`
    over a nearest-band window, equally far from the target count on both sides; every band keeps its
    own curve about its vmid frequency."""
    changed = copy.deepcopy(params)
    target = target_hz(params, nsel)
    step = (above - below) / NEAREST_WINDOW * target
    for band, row in enumerate(changed["band_hz"]):
        middle = below / NEAREST_WINDOW * target + (band - chosen) * step
        changed["band_hz"][band] = [middle + frequency - row[1] for frequency in row]
    return changed


def held_near(params, nsel, counts):
    """Every band scaled so that the band nearest the target runs `counts` of a lock window above it at
    vmid."""
    band = nearest_band(params, nsel)
    return scaled(params, target_hz(params, nsel) * (1 + counts / LOCK_WINDOW) / params["band_hz"][band][1])


def steepened(params, nsel, dcount):
    """Every band's tuning curve turned about its vmid frequency so that the band nearest the target
    spans `dcount` from its trim count at vlo to the one at vhi."""
    low, _, high = params["band_hz"][nearest_band(params, nsel)]
    return flattened(params, dcount / trim_span(params, low, high))


class Truth:
    """What the plant says the logic must find at one divide ratio."""

    def __init__(self, params, nsel):
        self.plant = Plant(params)
        self.n = 12 + nsel
        self.f_ref = self.plant.f_ref
        self.target = self.n * self.f_ref
        plant = self.plant
        misses = [abs(plant.ring_hz(band, plant.vmid) - self.target) for band in range(16)]
        # each 64-cycle count may be one off, so bands within two counts of the nearest are kept
        slack = 2 * self.target / NEAREST_WINDOW
        self.nearest = {band for band in range(16) if misses[band] <= min(misses) + slack}

    def counts(self, band, window=TRIM_WINDOW):
        """Prescaler edges in the trim counts at vlo and vhi."""
        plant = self.plant
        return [plant.ring_hz(band, vint) / TRIM_PRESCALE * window / self.f_ref for vint in (plant.vlo, plant.vhi)]

    def dcount(self, band):
        low, high = self.counts(band)
        return low - high

    def codes(self, band):
        """Trim codes the logic may set from a count within one of the exact figure."""
        codes = set()
        exact = self.dcount(band)
        for dcount in (int(exact) - 1, int(exact), int(exact) + 1, int(exact) + 2):
            if dcount > 0:
                codes.add(min(max(int(TRIM_CONSTANT * self.n / (TRIM_DIVIDE * dcount) + 0.5), CODE_MIN), CODE_MAX))
        return codes


class Bench(Harness):
    """The harness with what the cases time: count windows, divider resets, divider edges since the
    last reference edge."""

    def __init__(self, dut, params, **options):
        super().__init__(dut, params, **options)
        self.gates = []
        self.settles = []
        self.settle = None
        self.changed_ps = {"band": None, "sel": None, "ip_code": None}
        self.release_ps = None
        self.gate_closed_ps = None
        self.resets = []
        self.reset_ps = None
        self.div_seen = 0
        self.div_since_ref = 0
        self.pfd_off_edges = []
        self.lag_open = None
        self.count_shifts = []

    async def _ref_edge(self):
        await super()._ref_edge()
        if self.ref_level:
            self.div_since_ref = 0

    def _since(self, name):
        """Reference cycles since the last change of a control, if it changed after the last count."""
        changed = self.changed_ps[name]
        if changed is None or (self.gate_closed_ps is not None and changed < self.gate_closed_ps):
            return None
        return (self.ps - changed) / REF_PERIOD_PS

    def _watch_counter(self):
        was_open = self.gate_level
        opened = self.gate_open_ps if self.gate_level else None
        super()._watch_counter()
        if not was_open and self.gate_level:
            self.settle = (self._since("band"), self._since("sel"))
            self.lag_open = self.plant.lag(self.now())
        if opened is not None and not self.gate_level:
            window = round((self.ps - opened) / REF_PERIOD_PS)
            # edges that the band step's lag adds to the count: the lag's integral over the gate
            tau = self.plant.band_tau
            if tau > 0 and self.lag_open:
                edges = self.lag_open * tau * -math.expm1(-window * CYCLE / tau)
                self.count_shifts.append((window, self.gate_prescaled,
                                          edges / (TRIM_PRESCALE if self.gate_prescaled else self.plant.divide())))
            self.gates.append((window, self.gate_prescaled))
            self.settles.append((window, self.gate_prescaled) + (self.settle or (None, None)))
            self.gate_closed_ps = self.ps
        level = int(self.dut.div_out.value)
        if level and not self.div_seen:
            self.div_since_ref += 1
        self.div_seen = level

    def _check(self, before, after):
        super()._check(before, after)
        for name in self.changed_ps:
            if name in before and after[name] != before[name]:
                self.changed_ps[name] = self.ps
        if after["div_rst"] and not before.get("div_rst", 0):
            self.reset_ps = self.ps
        elif before.get("div_rst", 0) and not after["div_rst"] and self.reset_ps is not None:
            self.resets.append(round((self.ps - self.reset_ps) / REF_PERIOD_PS))
            self.release_ps = self.ps
        # the pfd is enabled on the falling reference edge after the divider release
        if after["pfd_en"] and not before.get("pfd_en", 0):
            delay = None if self.release_ps is None else self.ps - self.release_ps
            if delay is None or abs(delay - REF_PERIOD_PS // 2) > 2:
                self.violations.append(f"pfd enabled {delay} ps after the divider release at "
                                       f"{self.now() * 1e6:.4f} us")
            # the pumps settle after a code step before the loop closes
            coded = self.changed_ps["ip_code"]
            if coded is not None and self.ps - coded < PUMP_WAIT * REF_PERIOD_PS:
                self.violations.append(f"pfd enabled {(self.ps - coded) / REF_PERIOD_PS:.1f} cycles after a code "
                                       f"step at {self.now() * 1e6:.4f} us")
        if before.get("pfd_en", 0) and not after["pfd_en"]:
            self.pfd_off_edges.append(self.div_since_ref)


HARNESSES = []


async def start(dut, params, nsel=4, auto_relock=0, **options):
    harness = Bench(dut, params, **options)
    HARNESSES.append(harness)
    await harness.reset()
    await harness.run(4 * CYCLE)
    if nsel != 4 or auto_relock:
        await harness.write(CTRL, ctrl_word(nsel=nsel, auto_relock=auto_relock))
    return harness


async def until_locked(harness, limit=LOCK_LIMIT):
    started = harness.now()
    held = await harness.run(limit, until=lambda: harness.outputs["lock"])
    expect(held, f"no lock within {limit / US:.0f} us")
    return harness.now() - started


async def until_status(harness, mask, value, limit):
    """Runs until STATUS & mask == value, polling STATUS every 64 reference cycles."""
    for _ in range(int(limit / (64 * CYCLE)) + 1):
        status = await harness.read(STATUS)
        if status & mask == value:
            return status
        await harness.run(64 * CYCLE)
    raise CaseFailure(f"STATUS & {mask:#x} never {value:#x} within {limit / US:.0f} us (last {status:#04x})")


def signed(byte):
    return byte - 256 if byte >= 128 else byte


def check_clean(harness):
    expect(not harness.violations, "; ".join(harness.violations[:3]))


async def check_locked(harness, truth):
    """Lock, band, trim code, KCOUNT and vint against the plant."""
    status = await harness.read(STATUS)
    kcount = await harness.read(KCOUNT)
    band = harness.outputs["band"]
    expect(status & (LOCKED | CAL_DONE | CAL_ERROR) == LOCKED | CAL_DONE, f"STATUS {status:#04x} when locked")
    expect(harness.outputs["nsel"] == truth.n - 12, f"nsel {harness.outputs['nsel']} for N = {truth.n}")
    expect(band in truth.nearest, f"band {band}, nearest {sorted(truth.nearest)} for {truth.target / 1e6:.0f} MHz")
    windows = harness.counts_at_lock[-3:]
    expect(windows[-2:] == [LOCK_WINDOW] * 2, f"lock declared after counts {windows}")
    expect(harness.outputs["ip_code"] in truth.codes(band),
           f"ip_code {harness.outputs['ip_code']}, expected {sorted(truth.codes(band))}")
    expect(abs(signed(kcount) - truth.dcount(band)) < 2, f"KCOUNT {kcount} for dcount {truth.dcount(band):.2f}")
    plant = harness.plant
    vint = plant.vint(harness.now())
    expect(plant.vlo <= vint <= plant.vhi, f"vint {vint:.3f} V outside {plant.vlo:.3f} to {plant.vhi:.3f} V")
    check_clean(harness)
    return f"band {band}, code {harness.outputs['ip_code']}, kcount {kcount}, vint {vint:.3f} V"


def check_windows(harness):
    """Count windows and divider resets from reset to lock: four search steps, one or two nearest-band
    counts, two trim counts of the prescaler, then lock windows."""
    gates = harness.gates
    search, nearest, trim, lock = ((SEARCH_WINDOW, False),), ((NEAREST_WINDOW, False),), ((TRIM_WINDOW, True),), \
        ((LOCK_WINDOW, False),)
    expect(gates[:4] == list(search) * 4, f"search windows {gates[:4]}")
    rest = gates[4:]
    fitting = [steps for steps in (1, 2) if rest[:steps] == list(nearest) * steps
               and rest[steps:steps + 2] == list(trim) * 2
               and len(rest) >= steps + 4 and set(rest[steps + 2:]) == set(lock)]
    expect(len(fitting) == 1, f"count windows {gates}")
    expect(set(harness.resets) == {DIVIDER_RESET} and len(harness.resets) == 4 + fitting[0] + 3,
           f"divider resets of {harness.resets} cycles")
    # settling from the control change to the gate, which opens on the falling edge after the reset
    for window, prescaled, band_settle, sel_settle in harness.settles:
        if window == SEARCH_WINDOW and not prescaled and band_settle is not None:
            expect(abs(band_settle - (BAND_WAIT + DIVIDER_RESET + 0.5)) < 0.01,
                   f"search count {band_settle:.2f} cycles after the band step")
        if prescaled:
            expect(window == TRIM_WINDOW and sel_settle is not None
                   and abs(sel_settle - (TRIM_WAIT + DIVIDER_RESET + 0.5)) < 0.01,
                   f"trim count of {window} cycles {sel_settle} cycles after the force tap changed")


# lock from reset
def lock_case(corner_name, nsel):
    async def case(dut):
        params = corner(corner_name)
        harness = await start(dut, params, nsel)
        elapsed = await until_locked(harness)
        check_windows(harness)
        lock_s = harness.seconds(harness.lock_ps)
        expect(lock_s < LOCK_BUDGET, f"lock after {lock_s / US:.2f} us")
        detail = await check_locked(harness, Truth(params, nsel))
        await harness.run(10 * LOCK_WINDOW * CYCLE)
        expect(harness.outputs["lock"] == 1, "lock dropped within ten windows")
        check_clean(harness)
        return f"lock at {lock_s / US:.2f} us, {detail}"
    return case


# the ring's slow settling after a band step at ss, 1.71 V, -40 C (band settling bench, make crossings),
# on the typical set: every count starts on a ring whose lag moves it by under a quarter of a count
SLOW_BAND_CORNER = "ss_cold"
COUNT_SHIFT_LIMIT = 0.25


def slow_band_lock(corner_name, nsel):
    async def case(dut):
        params = dict(corner(corner_name), band_tau_s=band_tau(SLOW_BAND_CORNER))
        harness = await start(dut, params, nsel)
        await until_locked(harness)
        check_windows(harness)
        lock_s = harness.seconds(harness.lock_ps)
        expect(lock_s < LOCK_BUDGET, f"lock after {lock_s / US:.2f} us")
        slowest = max(BAND_SETTLING[SLOW_BAND_CORNER][1])
        expect(BAND_WAIT * CYCLE >= slowest, f"BAND_WAIT of {BAND_WAIT * CYCLE * 1e9:.0f} ns under the "
                                             f"{slowest * 1e9:.1f} ns of the band bench at {SLOW_BAND_CORNER}")
        shifts = harness.count_shifts
        expect(shifts, "no count after a band step")
        worst = max(shifts, key=lambda item: abs(item[2]))
        expect(abs(worst[2]) < COUNT_SHIFT_LIMIT, f"a {worst[0]}-cycle count moved {worst[2]:+.3f} by the band "
                                                  f"step's lag (counts {harness.counts[:8]})")
        detail = await check_locked(harness, Truth(params, nsel))
        return (f"tau {harness.plant.band_tau * 1e9:.1f} ns, largest count shift {worst[2]:+.3f} in a "
                f"{worst[0]}-cycle window, lock at {lock_s / US:.2f} us, {detail}")
    return case


# calibration that cannot succeed
def failing_calibration(make, nsel, reason):
    async def case(dut):
        harness = await start(dut, make(), nsel)
        status = await until_status(harness, CAL_ERROR | BUSY, CAL_ERROR, 40 * US)
        enabled = await harness.run(20 * US, until=lambda: harness.outputs["pfd_en"] == 1)
        expect(not enabled, "pfd enabled after a calibration error")
        expect(harness.outputs["lock"] == 0, "lock set after a calibration error")
        expect(harness.outputs["vint_force"] == 1 and harness.outputs["sel"] == 0, "vint not parked at vmid")
        check_clean(harness)
        band = harness.outputs["band"]
        kcount = signed(await harness.read(KCOUNT))
        dcount = Truth(harness.params, nsel).dcount(band)
        expect(abs(kcount - min(max(dcount, KCOUNT_MIN), KCOUNT_MAX)) < 2, f"KCOUNT {kcount} for dcount {dcount:.2f}")
        return f"{reason}: STATUS {status:#04x}, band {band}, KCOUNT {kcount} for dcount {dcount:.1f}"
    return case


def end_band_lock(make, nsel, band):
    async def case(dut):
        params = make()
        harness = await start(dut, params, nsel)
        await until_locked(harness)
        detail = await check_locked(harness, Truth(params, nsel))
        expect(harness.outputs["band"] == band, f"band {harness.outputs['band']}, band {band} expected")
        return detail
    return case


def exact_band_lock(corner_name, nsel):
    """The band nearest the target scaled exactly onto it at vmid, so that div_out edges fall on
    reference edges in its counts at vmid and once locked."""
    async def case(dut):
        params = corner(corner_name)
        band = nearest_band(params, nsel)
        detail = await end_band_lock(lambda: on_target(params, nsel, band), nsel, band)(dut)
        return f"band {band} at {params['band_hz'][band][1] / 1e6:.2f} MHz scaled onto the target: {detail}"
    return case


def near_ceiling_lock(corner_name, nsel):
    """The band nearest the target steepened to near_ceiling_dcount: the calibration takes the dcount
    and locks in that band."""
    async def case(dut):
        params = corner(corner_name)
        band = nearest_band(params, nsel)
        ceiling = ceiling_dcount(12 + nsel)
        changed = steepened(params, nsel, near_ceiling_dcount(12 + nsel))
        dcount = Truth(changed, nsel).dcount(band)
        # within 5% of the ceiling, and every measured figure at or under it
        expect(0.95 * ceiling <= dcount < ceiling - 1, f"dcount {dcount:.2f} not just below the ceiling, {ceiling:.0f}")
        detail = await end_band_lock(lambda: changed, nsel, band)(dut)
        return f"dcount {dcount:.2f}, ceiling {ceiling:.0f}: {detail}"
    return case


# trim code at its clamp: round(K N / (16 dcount)) above CODE_MAX from the floor up to K N / (16 (CODE_MAX + 0.5))
def clamped_lock(make, nsel):
    async def case(dut):
        params = make()
        truth = Truth(params, nsel)
        harness = await start(dut, params, nsel)
        locked = await harness.run(LOCK_LIMIT, until=lambda: harness.outputs["lock"])
        expect(locked, f"no lock: band {harness.outputs['band']}, code {harness.outputs['ip_code']}, "
                       f"STATUS {await harness.read(STATUS):#04x}, KCOUNT {signed(await harness.read(KCOUNT))}, "
                       f"counts {harness.counts[-6:]}")
        detail = await check_locked(harness, truth)
        dcount = truth.dcount(harness.outputs["band"])
        expect(TRIM_CONSTANT * truth.n / (TRIM_DIVIDE * (dcount + 1)) > CODE_MAX + 0.5,
               f"dcount {dcount:.2f} does not reach the clamp")
        expect(harness.outputs["ip_code"] == CODE_MAX, f"ip_code {harness.outputs['ip_code']} for dcount "
                                                       f"{dcount:.2f}, clamp {CODE_MAX}")
        return f"dcount {dcount:.2f}: {detail}"
    return case


# divider stopped
def divider_stopped_calibrating(after):
    async def case(dut):
        harness = await start(dut, corner("tt"))
        await harness.run(after)
        harness.stop_divider()
        failed = await harness.run(20 * US, until=lambda: int(harness.dut.cal_error.value) == 1)
        expect(failed, "no calibration error with div_out stopped")
        delay = round((harness.ps - harness.gate_closed_ps) / REF_PERIOD_PS)
        expect(DONE_TIMEOUT <= delay <= DONE_TIMEOUT + 1,
               f"cal_error {delay} cycles after the count window closed, timeout {DONE_TIMEOUT}")
        status = await harness.read(STATUS)
        expect(status & (CAL_ERROR | BUSY) == CAL_ERROR, f"STATUS {status:#04x} after the timeout")
        expect(harness.outputs["pfd_en"] == 0 and harness.outputs["lock"] == 0, "pfd or lock after the timeout")
        return f"stopped at {after / US:.1f} us: STATUS {status:#04x}, {delay} cycles after the window"
    return case


async def divider_stopped_locked(dut):
    harness = await start(dut, corner("tt"))
    await until_locked(harness)
    stopped = harness.now()
    harness.stop_divider()
    limit = (LOCK_WINDOW + DONE_TIMEOUT + 8) * CYCLE
    dropped = await harness.run(limit, until=lambda: not harness.outputs["lock"])
    expect(dropped, f"lock held {limit / US:.2f} us with div_out stopped")
    cycles = round((harness.ps - harness.gate_closed_ps) / REF_PERIOD_PS)
    expect(DONE_TIMEOUT <= cycles <= DONE_TIMEOUT + 1,
           f"lock cleared {cycles} cycles after the count window closed, timeout {DONE_TIMEOUT}")
    delay = harness.now() - stopped
    status = await harness.read(STATUS)
    expect(status & (LOCKED | LOST) == LOST, f"STATUS {status:#04x} after the divider stopped")
    expect(harness.outputs["pfd_en"] == 0, "pfd still enabled")
    return f"lock cleared {delay / US:.2f} us after div_out stopped, {cycles} cycles after the window"


# reference stopped
def reference_stopped(auto_relock):
    async def case(dut):
        harness = await start(dut, corner("tt"), auto_relock=auto_relock)
        await until_locked(harness)
        harness.stop_reference()
        await harness.run(CYCLE, until=lambda: harness.ref_running is False)
        stopped = harness.now()
        period = 1 / harness.plant.frequency(stopped)
        limit = (WATCHDOG_EDGES + 2) * period
        cleared = await harness.run(limit, until=lambda: not harness.outputs["pfd_en"] and not harness.outputs["lock"])
        expect(cleared, f"pfd_en {harness.outputs['pfd_en']}, lock {harness.outputs['lock']} "
                        f"{limit * 1e9:.0f} ns after ref_clk stopped")
        delay = harness.now() - stopped
        edges = harness.pfd_off_edges[-1]
        expect(edges == WATCHDOG_EDGES, f"pfd off {edges} divider edges after the last reference edge, "
                                        f"{WATCHDOG_EDGES} built")
        await harness.run(2 * US)
        expect(harness.outputs["pfd_en"] == 0 and harness.outputs["lock"] == 0, "pfd or lock back without ref_clk")
        harness.start_reference()
        await harness.run(4 * CYCLE)
        status = await harness.read(STATUS)
        expect(status & LOST, f"lost not set after the reference stopped (STATUS {status:#04x})")
        if auto_relock:
            await until_locked(harness)
            detail = await check_locked(harness, Truth(harness.params, 4))
            status = await harness.read(STATUS)
            expect(status & LOST, "lost (sticky) cleared by the relock")
            await harness.write(STATUS, LOST)
            status = await harness.read(STATUS)
            expect(status & (LOST | LOCKED) == LOCKED, f"STATUS {status:#04x} after clearing lost")
            return f"pfd off {delay * 1e9:.0f} ns, {edges} divider edges after the last reference edge, relocked: {detail}"
        relocked = await harness.run(40 * US, until=lambda: harness.outputs["lock"] or harness.outputs["pfd_en"])
        expect(not relocked, "loop restarted without auto_relock")
        check_clean(harness)
        return f"pfd off {delay * 1e9:.0f} ns, {edges} divider edges after the last reference edge, stays lost"
    return case


# reference gap in calibration
def reference_gap_in_trim(auto_relock):
    async def case(dut):
        params = corner("tt")
        truth = Truth(params, 4)
        harness = await start(dut, params, auto_relock=auto_relock)
        counting = await harness.run(LOCK_BUDGET, until=lambda: harness.outputs["sel"] == 1 and harness.gate_level)
        expect(counting, "no trim count at vlo")
        await harness.run(50 * CYCLE)
        harness.stop_reference()
        await harness.run(CYCLE, until=lambda: harness.ref_running is False)
        await harness.run(2 * US)
        harness.start_reference()
        errors = []
        watch = lambda: errors.append(1) if int(harness.dut.cal_error.value) else False
        if auto_relock:
            locked = await harness.run(LOCK_LIMIT, until=lambda: watch() or harness.outputs["lock"])
            expect(not errors, "cal_error after the reference gap")
            expect(locked, "no relock after the reference gap")
            detail = await check_locked(harness, truth)
            status = await harness.read(STATUS)
            expect(status & LOST, f"lost not set by the reference gap (STATUS {status:#04x})")
            return f"2 us gap in the trim, lost and relocked: {detail}"
        await harness.run(LOCK_LIMIT, until=lambda: watch() or harness.outputs["lock"] or harness.outputs["pfd_en"])
        expect(not errors, "cal_error after the reference gap")
        expect(not harness.outputs["lock"] and not harness.outputs["pfd_en"], "loop closed without auto_relock")
        status = await harness.read(STATUS)
        expect(status & (LOST | LOCKED | BUSY | CAL_ERROR) == LOST, f"STATUS {status:#04x} after the gap")
        expect(harness.outputs["vint_force"] == 1 and harness.outputs["sel"] == 0, "vint not parked at vmid")
        await harness.write(CTRL, ctrl_word())
        await until_locked(harness)
        detail = await check_locked(harness, truth)
        return f"2 us gap in the trim, lost, locked after a CTRL write: {detail}"
    return case


# writes of nsel and enable in every state
async def reach(harness, state):
    if state == "calibrating":
        await harness.run(8 * US)
        status = await harness.read(STATUS)
        expect(status & BUSY, f"not calibrating at 8 us (STATUS {status:#04x})")
    elif state == "trimming":
        # between the two trim counts, where a new nsel once wrapped dcount
        trimming = await harness.run(LOCK_BUDGET, until=lambda: harness.outputs["sel"] == 2)
        expect(trimming, "no trim count at vhi")
    elif state == "locked":
        await until_locked(harness)
    elif state == "lost":
        harness.stop_reference()
        await harness.run(2 * US)
        harness.start_reference()
        await harness.run(10 * CYCLE)
        await until_status(harness, LOST | LOCKED | BUSY, LOST, 2 * US)
    elif state == "error":
        await until_status(harness, CAL_ERROR | BUSY, CAL_ERROR, 40 * US)


def write_case(state, field):
    async def case(dut):
        params = corner("tt")
        if state == "error":
            params = scaled(params, 0.5)
        harness = await start(dut, params)
        if state == "lost":
            await reach(harness, "locked")
        await reach(harness, state)
        if field == "nsel":
            await harness.write(CTRL, ctrl_word(nsel=0))
            await harness.run(2 * CYCLE)
            status = await harness.read(STATUS)
            expect(status & BUSY and not status & (LOCKED | CAL_ERROR | CAL_DONE),
                   f"STATUS {status:#04x} after the nsel write")
            await until_locked(harness)
            detail = await check_locked(harness, Truth(params, 0))
            return f"restarted from {state}: {detail}"
        await harness.write(CTRL, ctrl_word(enable=0))
        await harness.run(4 * CYCLE)
        status = await harness.read(STATUS)
        expect(status & (LOCKED | BUSY | CAL_DONE | CAL_ERROR) == 0, f"STATUS {status:#04x} after enable = 0")
        expect(harness.outputs["pfd_en"] == 0 and harness.outputs["lock"] == 0, "pfd or lock with enable = 0")
        stayed = await harness.run(20 * US, until=lambda: harness.outputs["pfd_en"] or harness.outputs["div_rst"])
        expect(not stayed, "the loop ran with enable = 0")
        nsel = 0 if state == "error" else 4
        await harness.write(CTRL, ctrl_word(nsel=nsel))
        await until_locked(harness)
        detail = await check_locked(harness, Truth(params, nsel))
        return f"disabled and enabled from {state}: {detail}"
    return case


async def nsel_refused(dut):
    harness = await start(dut, corner("tt"))
    await until_locked(harness)
    for nsel in (5, 6, 7):
        await harness.write(CTRL, ctrl_word(nsel=nsel))
        await harness.run(4 * CYCLE)
        expect(harness.outputs["lock"] == 1 and harness.outputs["nsel"] == 4, f"nsel {nsel} taken")
        control = await harness.read(CTRL)
        expect(control == ctrl_word(nsel=4), f"CTRL {control:#04x} after a write of nsel {nsel}")
    return "nsel 5, 6 and 7 refused while locked"


# override registers
def override_case(band_override, trim_override):
    async def case(dut):
        params = corner("ss_hot")
        truth = Truth(params, 4)
        band = min(truth.nearest)
        harness = await start(dut, params)
        await harness.write(BAND, 16 * band_override + band)
        await harness.write(PTRIM, 64 * trim_override + 20)
        await harness.write(CTRL, ctrl_word())
        await harness.run(2 * CYCLE)
        bands = set()
        await harness.run(LOCK_LIMIT, until=lambda: bands.add(harness.outputs["band"]) or harness.outputs["lock"])
        expect(harness.outputs["lock"] == 1, "no lock")
        if band_override:
            expect(bands == {band}, f"bands {sorted(bands)} with band {band} overridden")
        else:
            expect(len(bands) > 1, "no band search")
        code = harness.outputs["ip_code"]
        if trim_override:
            expect(code == 20, f"ip_code {code} with 20 overridden")
        else:
            expect(code in truth.codes(harness.outputs["band"]), f"ip_code {code} not trimmed")
        band_register = await harness.read(BAND)
        trim_register = await harness.read(PTRIM)
        expect(band_register == 16 * band_override + harness.outputs["band"], f"BAND {band_register:#04x}")
        expect(trim_register == 64 * trim_override + code, f"PTRIM {trim_register:#04x}")
        check_clean(harness)
        return f"band {harness.outputs['band']} of {sorted(bands)}, code {code}"
    return case


async def override_restart_in_close(dut):
    """PTRIM written with the override during a calibration, CTRL written while the trimmed code waits
    in CLOSE: the restart takes the override, not the code of the calibration it cut short."""
    params = corner("tt")
    truth = Truth(params, 4)
    harness = await start(dut, params)
    await harness.write(PTRIM, 64 + 20)
    high = await harness.run(LOCK_BUDGET, until=lambda: harness.outputs["sel"] == 2)
    expect(high, "no trim count at vhi")
    # CLOSE starts as vint goes to its release tap with the pfd still disabled
    closing = await harness.run(LOCK_BUDGET, until=lambda: harness.outputs["sel"] != 2)
    expect(closing and harness.outputs["vint_force"] == 1 and not harness.outputs["pfd_en"], "no close after the trim")
    await harness.write(CTRL, ctrl_word())
    status = await harness.read(STATUS)
    expect(status & (BUSY | CAL_DONE) == BUSY and not harness.outputs["pfd_en"], f"STATUS {status:#04x} after the write")
    await until_locked(harness)
    code = harness.outputs["ip_code"]
    trim_register = await harness.read(PTRIM)
    expect(code == 20 and trim_register == 64 + 20, f"ip_code {code}, PTRIM {trim_register:#04x} with 20 overridden")
    expect(harness.outputs["band"] in truth.nearest, f"band {harness.outputs['band']}")
    check_clean(harness)
    return f"restarted in close: band {harness.outputs['band']}, code {code}, PTRIM {trim_register:#04x}"


# counts over every band, divider asynchronous to the reference
def band_counts(corner_name, nsel, offset_ps):
    async def case(dut):
        params = corner(corner_name)
        truth = Truth(params, nsel)
        misses = []
        for band in range(16):
            harness = await start(dut, params, nsel, ref_offset_ps=offset_ps + 1371 * band)
            await harness.write(BAND, 16 + band)
            await harness.write(CTRL, ctrl_word(nsel=nsel))
            await harness.run(4 * CYCLE)
            await until_status(harness, BUSY, 0, 25 * US)
            kcount = signed(await harness.read(KCOUNT))
            dcount = truth.dcount(band)
            if len(harness.counts) < 2 or abs(kcount - min(max(dcount, -128), 127)) >= 2 or harness.violations:
                misses.append(f"band {band}: KCOUNT {kcount} for {dcount:.2f}, {harness.violations[:1]}")
        expect(not misses, "; ".join(misses))
        return f"16 bands at N = {truth.n}, {corner_name}"
    return case


# lock detection
async def window_off(dut):
    harness = await start(dut, corner("ff_cold"), auto_relock=1)
    await until_locked(harness)
    await harness.run(2 * LOCK_WINDOW * CYCLE, until=lambda: harness.gate_level == 0)
    await harness.run(2 * LOCK_WINDOW * CYCLE, until=lambda: harness.gate_level == 1)
    await harness.run(10 * CYCLE)
    harness.stop_divider()
    await harness.run(60e-9)
    harness.stop_divider(False)
    dropped = await harness.run((2 * LOCK_WINDOW + 16) * CYCLE, until=lambda: not harness.outputs["lock"])
    expect(dropped, "lock held after a window short by three divider edges")
    await until_locked(harness)
    detail = await check_locked(harness, Truth(harness.params, 4))
    return f"one short window cleared lock, relocked: {detail}"


def pumps_dead(make, bias_settle_s, locks, held_off=True, exact_windows=False):
    async def case(dut):
        params = make()
        params["bias_settle_s"] = bias_settle_s
        truth = Truth(params, 4)
        harness = await start(dut, params)
        if locks:
            elapsed = await until_locked(harness, 80 * US)
            detail = await check_locked(harness, truth)
            return f"pumps alive at {bias_settle_s / US:.0f} us, lock at {elapsed / US:.1f} us: {detail}"
        enabled = await harness.run(LOCK_BUDGET, until=lambda: harness.outputs["pfd_en"])
        expect(enabled, "pfd never enabled")
        # a ring held within a count of the target counts 64 in some windows, as a locked loop does
        held = harness.plant.ring_hz(harness.outputs["band"], harness.plant.vint(harness.now())) - truth.target
        if held_off:
            expect(abs(held) * LOCK_WINDOW > truth.target, f"ring held {held / 1e6:+.1f} MHz off, within a count")
        first = len(harness.counts)
        locked = await harness.run(ACQUIRE_WINDOWS * 1.5 * US, until=lambda: harness.outputs["lock"]
                                   or not harness.outputs["pfd_en"])
        expect(not harness.outputs["lock"], "lock declared with dead pumps")
        windows = len(harness.counts) - first
        expect(windows == ACQUIRE_WINDOWS, f"pfd disabled after {windows} windows")
        exact = harness.counts[first:].count(LOCK_WINDOW)
        if exact_windows:
            # windows that counted exactly 64 but missed in phase count towards the limit as well
            expect(exact >= 2, f"{exact} windows counted exactly {LOCK_WINDOW}")
        status = await harness.read(STATUS)
        expect(status & (LOST | LOCKED | BUSY) == LOST, f"STATUS {status:#04x} after {ACQUIRE_WINDOWS} windows")
        expect(harness.outputs["pfd_en"] == 0, "pfd still enabled")
        return (f"no lock with dead pumps, ring held {held / 1e6:+.1f} MHz off, lost after {windows} windows, "
                f"{exact} of them counting exactly {LOCK_WINDOW}")
    return case


# phase window in lock
async def supply_step(dut):
    """A supply step's excursion held in lock: the flag stays up, the sticky miss bit is set and lost is
    not, and a write of 1 clears the miss bit."""
    params = corner("tt")
    harness = await start(dut, params)
    await until_locked(harness)
    status = await harness.read(STATUS)
    expect(status & (MISSED | LOST) == 0, f"STATUS {status:#04x} before the step")
    await harness.run(20 * CYCLE)
    harness.excursion_ps = SUPPLY_STEP_PS
    dropped = await harness.run(SUPPLY_STEP_HOLD, until=lambda: not harness.outputs["lock"])
    harness.excursion_ps = 0
    expect(not dropped, f"lock dropped {harness.now() * 1e6:.2f} us into the excursion")
    misses = sum(1 for _, inside in harness.window_results[-60:] if not inside)
    dropped = await harness.run(4 * LOCK_WINDOW * CYCLE, until=lambda: not harness.outputs["lock"])
    expect(not dropped, "lock dropped after the excursion")
    status = await harness.read(STATUS)
    expect(status & (LOCKED | MISSED | LOST) == LOCKED | MISSED, f"STATUS {status:#04x} after the excursion")
    await harness.write(STATUS, MISSED)
    status = await harness.read(STATUS)
    expect(status & (LOCKED | MISSED | LOST) == LOCKED, f"STATUS {status:#04x} after clearing the miss bit")
    detail = await check_locked(harness, Truth(params, 4))
    return (f"divider edge {SUPPLY_STEP_PS} ps late for {SUPPLY_STEP_HOLD / US:.0f} us, {misses} detector misses, "
            f"flag held, miss bit set and cleared: {detail}")


async def phase_held_off(dut):
    """The divider edge held outside the window in lock with the counts right: lock is lost after
    MISS_WINDOWS successive lock windows with misses, not on the first."""
    harness = await start(dut, corner("ss_hot"))
    await until_locked(harness)
    await harness.run(2 * LOCK_WINDOW * CYCLE, until=lambda: harness.gate_level == 0)
    await harness.run(2 * LOCK_WINDOW * CYCLE, until=lambda: harness.gate_level == 1)
    first = len(harness.counts)
    harness.excursion_ps = -SUPPLY_STEP_PS
    dropped = await harness.run((MISS_WINDOWS + 1) * (LOCK_WINDOW + 8) * CYCLE,
                                until=lambda: not harness.outputs["lock"])
    harness.excursion_ps = 0
    expect(dropped, f"lock held {MISS_WINDOWS + 1} windows with the divider edge outside the window")
    windows = len(harness.counts) - first
    expect(windows == MISS_WINDOWS, f"lock cleared after {windows} windows with misses, {MISS_WINDOWS} built")
    counts = harness.counts[first:]
    expect(set(counts) == {LOCK_WINDOW}, f"counts {counts} while the edge was held off")
    status = await harness.read(STATUS)
    expect(status & (LOCKED | LOST | MISSED) == LOST | MISSED, f"STATUS {status:#04x} after the misses")
    expect(harness.outputs["pfd_en"] == 0, "pfd still enabled")
    return f"edge {SUPPLY_STEP_PS} ps early: lock cleared after {windows} windows counting {counts}"


async def counts_without_phase(dut):
    """Every window counts exactly 64 but the detector finds the divider edge outside its window: no lock,
    and lost after ACQUIRE_WINDOWS windows, each of which counted."""
    harness = await start(dut, corner("ff_cold"))
    enabled = await harness.run(LOCK_BUDGET, until=lambda: harness.outputs["pfd_en"])
    expect(enabled, "pfd never enabled")
    harness.excursion_ps = SUPPLY_STEP_PS
    first = len(harness.counts)
    await harness.run((ACQUIRE_WINDOWS + 2) * (LOCK_WINDOW + 8) * CYCLE,
                      until=lambda: harness.outputs["lock"] or not harness.outputs["pfd_en"])
    expect(not harness.outputs["lock"], "lock declared with the divider edge outside the window")
    windows = len(harness.counts) - first
    exact = harness.counts[first:].count(LOCK_WINDOW)
    expect(windows == ACQUIRE_WINDOWS, f"pfd disabled after {windows} windows")
    expect(exact >= ACQUIRE_WINDOWS - 4, f"only {exact} of {windows} windows counted exactly {LOCK_WINDOW}")
    status = await harness.read(STATUS)
    expect(status & (LOST | LOCKED | MISSED) == LOST, f"STATUS {status:#04x} after {windows} windows")
    return f"{exact} of {windows} windows counted {LOCK_WINDOW} with the edge {SUPPLY_STEP_PS} ps late: no lock, lost"


# nearest band on a tie
async def nearest_band_tie(dut):
    """The search's band and its neighbour equally far from the target count: the search's band is kept
    (datasheet, Control logic)."""
    params = tied(corner("tt"), 4)
    harness = await start(dut, params)
    await until_locked(harness)
    check_windows(harness)
    nearest = harness.counts[4:6]
    expect(nearest == [62, 66], f"nearest-band counts {nearest}, a tie of 62 and 66 intended")
    expect(harness.outputs["band"] == 7, f"band {harness.outputs['band']} on a tie, band 7 (the search's) expected")
    detail = await check_locked(harness, Truth(params, 4))
    return f"counts {nearest[0]} and {nearest[1]}, the search's band kept: {detail}"


# a plant that fails
async def edge_search_fails(dut):
    """An edge search that cannot converge fails its run with the plant's message, and the next run
    from reset is clean."""
    iterations = nutclk.plant.EDGE_ITERATIONS
    nutclk.plant.EDGE_ITERATIONS = 1
    try:
        harness = await start(dut, corner("tt"))
        await until_locked(harness)
    except EdgeSearchError as failure:
        message = str(failure)
    else:
        raise CaseFailure("the edge search converged in a single step")
    finally:
        nutclk.plant.EDGE_ITERATIONS = iterations
    HARNESSES.clear()
    params = corner("tt")
    harness = await start(dut, params)
    await until_locked(harness)
    detail = await check_locked(harness, Truth(params, 4))
    return f"{message}; the next run locked: {detail}"


# cases that fail and stay in, counted apart from the failures, each with its reason
# (reason, words of the failure that is expected; any other failure fails the case)
LISTED_MISSES = {}

CASES = []
for name in CORNERS:
    for nsel in (0, 2, 4):
        CASES.append((f"lock_{name}_n{12 + nsel}", lock_case(name, nsel)))
CASES += [
    ("slow_band_settling_tt_n12", slow_band_lock("tt", 0)),
    ("slow_band_settling_tt_n16", slow_band_lock("tt", 4)),
    ("target_above_every_band", failing_calibration(lambda: scaled(corner("tt"), 0.5), 4, "800 MHz above band 15")),
    ("target_below_every_band", failing_calibration(lambda: scaled(corner("tt"), 2.0), 0, "600 MHz below band 0")),
    ("dcount_below_floor", failing_calibration(lambda: flattened(corner("tt"), 0.2), 4, "gain a fifth")),
    ("dcount_above_ceiling", failing_calibration(lambda: flattened(corner("ff_cold"), 3.0), 0, "gain three times")),
    ("dcount_negative", failing_calibration(lambda: flattened(corner("tt"), -1.0), 4, "gain of the wrong sign")),
    ("kcount_saturated_negative", failing_calibration(lambda: flattened(corner("ff_cold"), -3.0), 0,
                                                      "gain three times of the wrong sign")),
    # the target above the band's vmid frequency at tt, below it at ss_hot
    ("code_clamp_tt_n16", clamped_lock(lambda: clamped(corner("tt"), 4, 0), 4)),
    ("code_clamp_ss_hot_n16", clamped_lock(lambda: clamped(corner("ss_hot"), 4, 2), 4)),
    # the steepest corner at the lowest target
    ("dcount_near_ceiling", near_ceiling_lock("ff_cold", 0)),
    ("end_band_15_below_vmid", end_band_lock(lambda: end_band(corner("tt"), 4, 15), 4, 15)),
    ("end_band_0_above_vmid", end_band_lock(lambda: end_band(corner("tt"), 4, 0), 4, 0)),
    ("divider_on_reference_edges", exact_band_lock("tt", 4)),
    ("divider_stopped_in_search", divider_stopped_calibrating(4 * US)),
    ("divider_stopped_in_trim", divider_stopped_calibrating(10 * US)),
    ("divider_stopped_locked", divider_stopped_locked),
    ("reference_stopped_locked", reference_stopped(0)),
    ("reference_stopped_relock", reference_stopped(1)),
    ("reference_gap_in_trim", reference_gap_in_trim(0)),
    ("reference_gap_in_trim_relock", reference_gap_in_trim(1)),
    ("nsel_above_4_refused", nsel_refused),
    ("band_override", override_case(1, 0)),
    ("trim_override", override_case(0, 1)),
    ("band_and_trim_override", override_case(1, 1)),
    ("trim_override_restart_in_close", override_restart_in_close),
    ("counts_every_band_ff_cold_n12", band_counts("ff_cold", 0, 0)),
    ("counts_every_band_ss_hot_n16", band_counts("ss_hot", 4, 7919)),
    ("one_window_off", window_off),
    ("pumps_late", pumps_dead(lambda: corner("tt"), 28 * US, True)),
    # the ring held off the target by more than a count: released a ladder step from its lock voltage on
    # a slope 2.5 times the typical
    ("pumps_dead", pumps_dead(lambda: between_taps(corner("tt"), 4, 2.5), 1e-3, False)),
    # the typical set as it is: the ring held where calibration leaves it
    ("pumps_dead_tt_set", pumps_dead(lambda: corner("tt"), 1e-3, False, held_off=False)),
    # the ring held a third of a count off: most windows count exactly 64 while the phase slips
    ("pumps_dead_near_target", pumps_dead(lambda: held_near(corner("tt"), 4, 1 / 3), 1e-3, False, held_off=False,
                                          exact_windows=True)),
    ("counts_without_phase", counts_without_phase),
    ("supply_step_in_lock", supply_step),
    ("phase_held_off_in_lock", phase_held_off),
    ("nearest_band_tie", nearest_band_tie),
    # the target halfway between two bands, where the release tap near the lock voltage leaves the ring
    ("pumps_dead_between_bands", pumps_dead(lambda: between_bands(corner("tt"), 4), 1e-3, False, held_off=False)),
    ("edge_search_fails", edge_search_fails),
]
for state in ("calibrating", "trimming", "locked", "lost", "error"):
    for field in ("nsel", "enable"):
        CASES.append((f"write_{field}_{state}", write_case(state, field)))


@cocotb.test()
async def logic_cases(dut):
    selected = [name for name in os.environ.get("NUTCLK_CASES", "").split(",") if name]
    results = []
    for name, function in CASES:
        if selected and name not in selected:
            continue
        HARNESSES.clear()
        try:
            detail = await function(dut)
            # every case holds the divider-reset rule and the count check, whatever it tests
            for harness in HARNESSES:
                check_clean(harness)
            results.append({"case": name, "passed": True, "detail": detail})
        except Exception as failure:
            # a failing case is recorded and counted; the next case starts from its own reset
            results.append({"case": name, "passed": False, "detail": f"{type(failure).__name__}: {failure}"})
        with open(os.environ["NUTCLK_RESULT"], "w") as handle:
            json.dump(results, handle, indent=1)

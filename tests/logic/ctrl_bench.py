"""cocotb bench of stophop_ctrl closed around the loop model."""

import math
from dataclasses import replace
from functools import lru_cache

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from stophop import model

PERIOD_PS = 10_000
PERIOD = PERIOD_PS * 1e-12
DIV_HIGH_PS = 5_000
TOY_DIV_LEAD_PS = 300
TOY_RAISED_CYCLES = 45

# registers
CTRL, STATUS, ICP, BANK30, BANK31, PULSE1, GAP, PULSE2, BOOST_UP, BOOST_DN, SEED = range(11)
RATE, PULSES, TRIM, START, WARM = (1 << bit for bit in range(5))
LOCKED, SEARCH_DONE, SEARCH_FAIL, FALLBACK, CONVERGED, LOST, TIMEOUT = (1 << bit for bit in range(7))

# sequence lengths in reference cycles
WAIT_CYCLES = 4096
SEARCH_CYCLES = 16 * (1024 + 8)
LOCK_CYCLES = 4 * 1024
WINDOW = 1024
TIMEOUT_CYCLES = 16 * WINDOW
COLD_LOCK_CYCLES = 6 * WINDOW
STEP_GAP_CYCLES = 500
SETTLE_WINDOW_HZ = 100e3
PULSED_SETTLE_S = 2e-6
PLAIN_SETTLE_S = 10e-6


@lru_cache(maxsize=None)
def nominal():
    return model.nominal_params()


def to_code(register):
    """Signed boost code from its sign-magnitude register."""
    return -(register & 0xFF) if register & 0x100 else register & 0xFF


def to_register(code):
    if not -255 <= code <= 255:
        raise ValueError(f"boost code {code} outside -255..255")
    return (0x100 | -code) if code < 0 else code


def vmid_count(params, band, n):
    """Divided edges in 1024 reference cycles with the filter at vmid."""
    vtune, frequency = params.bands[band]
    return float(np.interp(params.vmid, vtune, frequency)) / (n * params.reference_hz) * WINDOW


def expected_search(params):
    """Bank codes and counts that the search must find."""
    result = {}
    for rate, n in ((0, 30), (1, 31)):
        counts = {band: int(vmid_count(params, band, n)) for band in sorted(params.bands)}
        band = min(counts, key=lambda code: (abs(counts[code] - WINDOW), code))
        result[rate] = (band, counts[band])
    return result


def out_of_reach(params, n, margin_hz=30e6):
    """Every band moved up until even its curve at 0 V runs margin_hz above N x 100 MHz."""
    lowest = min(float(model.Curve(*curve)(0.0)) for curve in params.bands.values())
    shift = n * params.reference_hz + margin_hz - lowest
    bands = {band: (vtune, frequency + shift) for band, (vtune, frequency) in params.bands.items()}
    return replace(params, bands=bands)


def worst_residual(params, rate, side):
    """A plant whose stored band starts half a band step plus one count off the rate at vmid.

    side is +1 for a VCO that starts fast and -1 for slow. A fast VCO past half the step down to the next
    lower band would have made the search store that band, so the band step is the spacing at vmid to the
    lower neighbour for a fast start and to the higher one for a slow start. The whole bank moves first so that the stored band sits on
    the rate, and then the stored band alone, so the other bands stay a whole step away. Moved from their
    own places, the neighbour could end within a count of the stored band, and the counter's one-count
    error could then make the search store the neighbour. Returns the plant, the band and the residual in Hz.
    """
    n = 30 + rate
    target = n * params.reference_hz
    band = expected_search(params)[rate][0]
    at_vmid = {code: float(np.interp(params.vmid, *curve)) for code, curve in params.bands.items()}
    beyond = [code for code in at_vmid if side * (at_vmid[code] - at_vmid[band]) < 0]
    if not beyond:
        raise ValueError(f"band {band} has no {'lower' if side > 0 else 'higher'} neighbour")
    neighbour = min(beyond, key=lambda code: abs(at_vmid[code] - at_vmid[band]))
    residual = side * (abs(at_vmid[neighbour] - at_vmid[band]) / 2 + target / WINDOW)
    bands = {}
    for code, (vtune, frequency) in params.bands.items():
        shift = target - at_vmid[band] + (residual if code == band else 0.0)
        bands[code] = (vtune, frequency + shift)
    return replace(params, bands=bands), band, residual


def seed_codes(params, seed=198):
    """BOOST_UP and BOOST_DN as the search seeds them."""
    found = expected_search(params)
    difference = found[0][1] - found[1][1]
    magnitude = min(255, (seed * min(abs(difference), 255) + 8) >> 4)
    up = magnitude if difference >= 0 else -magnitude
    return up, -up


class Outputs:
    __slots__ = ("a", "bank", "preset", "pump_en", "icp", "bup", "bdn", "bst")

    def __init__(self, dut):
        for name in self.__slots__:
            setattr(self, name, int(getattr(dut, name).value))

    @property
    def n(self):
        return 30 + self.a

    @property
    def boost(self):
        return (1 if self.bup else 0) - (1 if self.bdn else 0)


class Analog:
    """The analog half, one reference cycle at a time.

    While preset holds the filter the VCO sits at its band's vmid frequency, so we step the divided
    phase directly and start the model only when preset is released.
    """

    def __init__(self, dut, params):
        self.dut = dut
        self.params = params
        self.loop = None
        self.origin = 0
        self.cycle = 0
        self.phase = 0.0
        self.last_edge = -1.0
        self.early_next = 0
        self.events = []
        self.history = []
        self.plant = None
        self.errors = []
        self.sent = None

    def time(self, cycle):
        return cycle * PERIOD

    def restart(self):
        self.loop = None

    def swap_params(self, params):
        """Continue from the present state with other parameters (a changed plant)."""
        records = self.loop.records
        phase = records[-1].phase_error_s if records and math.isfinite(records[-1].phase_error_s) else 0.0
        loop = model.Loop(params, n=self.loop.n, band=self.loop.band, vcp=self.loop.vcp, ser=self.loop.ser,
                          vtune=self.loop.vtune, phase_error_s=phase)
        self.params = params
        self.loop = loop
        self.origin = self.cycle

    # plants

    def preset_cycle(self, out):
        vtune, frequency = self.params.bands[out.bank]
        rate = float(np.interp(self.params.vmid, vtune, frequency)) / out.n
        start = self.time(self.cycle)
        edges = []
        crossing = math.floor(self.phase) + 1
        while crossing <= self.phase + rate * PERIOD:
            edges.append(start + (crossing - self.phase) / rate)
            crossing += 1
        self.phase += rate * PERIOD
        self.rate = rate
        if edges:
            self.last_edge = edges[-1]
        next_ref = self.time(self.cycle + 1)
        early = next_ref - PERIOD / 2 < self.last_edge <= next_ref + self.params.early_offset_s
        return edges, early

    def release(self, out):
        """Start the model at vmid with the divided phase that the preset cycles left.

        The logic raises the pump enable on the falling edge half a period before this cycle's
        reference edge, so the PFD pairs that edge with the first divided edge after the enable,
        whichever side of the reference it falls. The model starts a period earlier, so that its
        first reference edge is this one, and a divided edge already sent is not sent again.
        """
        rate = getattr(self, "rate", out.n * self.params.reference_hz)
        error = -(self.phase - math.floor(self.phase)) / rate
        self.sent = None
        if error > -PERIOD / 2:
            self.sent = self.time(self.cycle) + error
        else:
            error += 1 / rate
        vmid = self.params.vmid
        self.loop = model.Loop(self.params, n=out.n, band=out.bank, vcp=vmid, ser=vmid, vtune=vmid,
                               phase_error_s=error)
        self.origin = self.cycle - 1

    def model_cycle(self, out):
        loop = self.loop
        loop.n = out.n
        loop.band = out.bank
        loop.pump_enabled = bool(out.pump_en)
        loop.icp_code = out.icp
        loop.boost = out.boost
        loop.boost_code = out.bst if out.boost else 0
        if out.bup and out.bdn:
            self.errors.append(f"cycle {self.cycle}: bup and bdn both asserted")
        offset = self.time(self.origin)
        edges = [edge + offset for edge in loop.advance(self.time(self.cycle + 1 - self.origin))]
        if self.sent is not None:
            edges = [edge for edge in edges if edge > self.sent + 1e-12]
            self.sent = None
        return edges, loop.early()

    def model_time(self, cycle):
        return self.time(cycle - self.origin)

    # driver

    def step(self, out):
        if self.plant is not None:
            return self.plant.cycle(self, out)
        if out.preset:
            self.loop = None
            return self.preset_cycle(out)
        if self.loop is None:
            self.release(out)
        return self.model_cycle(out)

    async def run(self):
        dut = self.dut
        await RisingEdge(dut.clk)
        self.cycle = round(get_sim_time("ps") / PERIOD_PS)
        await Timer(1, "ps")
        while True:
            now = self.cycle * PERIOD_PS + 1
            dut.early.value = int(self.early_next)
            while self.events and self.events[0][0] <= now:
                dut.div.value = self.events.pop(0)[1]

            try:
                out = Outputs(dut)
            except ValueError:
                self.errors.append(f"cycle {self.cycle}: unknown output")
                raise
            self.history.append((self.cycle, out.a, out.bank, out.preset, out.pump_en, out.bup, out.bdn, out.bst))
            edges, early = self.step(out)
            self.early_next = early
            for edge in edges:
                rise = max(round(edge * 1e12), now)
                self.events.append((rise, 1))
                self.events.append((rise + DIV_HIGH_PS, 0))
            self.events.sort()

            target = now + PERIOD_PS
            while self.events and self.events[0][0] < target:
                when, value = self.events.pop(0)
                if when > now:
                    await Timer(when - now, "ps")
                    now = when
                dut.div.value = value
            await Timer(target - now, "ps")
            self.cycle += 1


class CountPlant:
    """A loop held in lock whose early count after a step is 16 + 2 (code - optimum) in every 32 cycles.

    The count is exactly zero at the optimum and at least 4 anywhere else, and a code above the
    optimum ends fast, as in the loop. The raised count lasts 45 cycles from the step, which covers
    the trim window (cycles 11 to 42 of the plant, after the sampler's two-cycle pipeline) and ends
    before the next step's baseline.
    """

    def __init__(self, optimum_up, optimum_dn):
        self.optimum = {1: optimum_up, 0: optimum_dn}
        self.last_a = None
        self.step_cycle = None
        self.code = 0
        self.codes = []

    def cycle(self, analog, out):
        k = analog.cycle
        if self.last_a is not None and out.a != self.last_a:
            self.step_cycle = k
            self.code = None
            self.direction = out.a
        self.last_a = out.a
        if self.step_cycle is not None and self.code is None and out.boost:
            self.code = out.bst if out.bup else -out.bst
            self.codes.append((self.direction, self.code))
        ones = 16
        if self.step_cycle is not None and k - self.step_cycle < TOY_RAISED_CYCLES and self.code is not None:
            ones = max(0, min(32, 16 + 2 * (self.code - self.optimum[self.direction])))
        early = (k % 32) < ones
        edge = analog.time(k + 1) - TOY_DIV_LEAD_PS * 1e-12
        return [edge], early


class Bench:
    def __init__(self, dut, params):
        self.dut = dut
        self.analog = Analog(dut, params)

    @classmethod
    async def create(cls, dut, params=None):
        bench = cls(dut, params or nominal())
        dut.rst_n.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.early.value = 0
        dut.div.value = 0

        # rising edges on multiples of the period
        now = get_sim_time("ps")
        wait = (PERIOD_PS // 2 - now) % PERIOD_PS or PERIOD_PS
        await Timer(wait, "ps")
        dut.clk.value = 0
        await Timer(PERIOD_PS // 2, "ps")
        Clock(dut.clk, PERIOD_PS, "ps").start(start_high=True)
        cocotb.start_soon(bench.analog.run())
        await bench.reset()
        return bench

    async def reset(self):
        self.dut.rst_n.value = 0
        await FallingEdge(self.dut.clk)
        await FallingEdge(self.dut.clk)
        self.analog.restart()
        self.dut.rst_n.value = 1
        await FallingEdge(self.dut.clk)

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.addr.value = address
        dut.wdata.value = value
        dut.we.value = 1
        await FallingEdge(dut.clk)
        dut.we.value = 0
        return self.analog.cycle

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.addr.value = address
        await FallingEdge(dut.clk)
        return int(dut.rdata.value)

    async def cycles(self, count):
        await Timer(count * PERIOD_PS, "ps")

    async def wait_status(self, mask, value, within, poll=128):
        """Cycles until STATUS & mask == value; fails after within cycles."""
        start = self.analog.cycle
        while True:
            status = await self.read(STATUS)
            if status & mask == value:
                return self.analog.cycle - start
            if self.analog.cycle - start > within:
                raise AssertionError(f"STATUS {status:#05x}: bits {mask:#04x} not {value:#04x} "
                                     f"after {within} cycles")
            await self.cycles(poll)

    async def warm_start(self, rate, bank30, bank31, boost_up, boost_dn, control=PULSES | TRIM):
        await self.write(BANK30, bank30)
        await self.write(BANK31, bank31)
        await self.write(BOOST_UP, to_register(boost_up))
        await self.write(BOOST_DN, to_register(boost_dn))
        return await self.write(CTRL, control | WARM | rate)

    async def codes(self):
        return to_code(await self.read(BOOST_UP)), to_code(await self.read(BOOST_DN))

    def step_cycles(self, since):
        """Cycles after since where the swallow output changed."""
        rows = [row for row in self.analog.history if row[0] >= since]
        return [now[0] for before, now in zip(rows, rows[1:]) if now[1] != before[1]]

    def settling(self, step_cycle, target_hz):
        """Seconds from the step until the cycle frequency stays within 100 kHz of the target."""
        loop = self.analog.loop
        times, _, _, frequency = loop.cycle_arrays()
        return model.settling_time(times, frequency, target_hz, SETTLE_WINDOW_HZ,
                                   start=self.analog.model_time(step_cycle))

    def check_plant(self):
        assert not self.analog.errors, self.analog.errors[:3]

    async def trim(self, pairs, gap=STEP_GAP_CYCLES, control=PULSES | TRIM, stop_when_converged=True):
        """Alternate steps up and down; returns the pairs run and the codes after each."""
        codes = []
        for pair in range(pairs):
            for rate in (1, 0):
                await self.write(CTRL, control | rate)
                await self.cycles(gap)
            codes.append(await self.codes())
            status = await self.read(STATUS)
            assert not status & LOST, f"loss of lock during the trim, pair {pair}"
            if stop_when_converged and status & CONVERGED:
                return pair + 1, codes
        return pairs, codes


async def lock_at(bench, rate, within=12_000):
    """Warm start from the search's codes and wait for lock."""
    params = bench.analog.params
    found = expected_search(params)
    up, dn = seed_codes(params)
    await bench.warm_start(rate, found[0][0], found[1][0], up, dn)
    return await bench.wait_status(LOCKED, LOCKED, within)


@lru_cache(maxsize=None)
def reference_trim():
    return {}


async def trimmed_codes(bench, pairs=40):
    """Trim from the seed to convergence on the nominal loop; the result is kept for later cases."""
    cache = reference_trim()
    if "codes" not in cache:
        await lock_at(bench, 0)
        run, codes = await bench.trim(pairs)
        status = await bench.read(STATUS)
        cache["codes"] = codes[-1]
        cache["converged"] = bool(status & CONVERGED)
        cache["pairs"] = run
        cache["history"] = codes
    return cache


# cases


@cocotb.test()
async def cold_start_3000(dut):
    """Start-up at 3.0 GHz: preset during the search, the codes nearest 1024, then lock."""
    bench = await Bench.create(dut)
    params = bench.analog.params
    found = expected_search(params)
    start = await bench.write(CTRL, PULSES | TRIM | START)
    searched = await bench.wait_status(SEARCH_DONE, SEARCH_DONE, WAIT_CYCLES + SEARCH_CYCLES + 512, poll=512)
    assert await bench.read(BANK30) == found[0][0]
    assert await bench.read(BANK31) == found[1][0]
    status = await bench.read(STATUS)
    assert not status & SEARCH_FAIL

    # preset and pump held through the wait and the search
    rows = [row for row in bench.analog.history if start + 2 <= row[0] < start + WAIT_CYCLES + SEARCH_CYCLES]
    assert all(row[3] == 1 and row[4] == 0 for row in rows), "preset released or pump enabled during the search"
    bands = {row[2] for row in rows if row[0] > start + WAIT_CYCLES + 4}
    assert bands == set(range(8)), f"search visited bands {sorted(bands)}"

    await bench.wait_status(LOCKED, LOCKED, 12_000)
    frequency = bench.analog.loop.frequency()
    assert abs(frequency - 3.0e9) < SETTLE_WINDOW_HZ, f"locked at {frequency / 1e9:.6f} GHz"
    bench.check_plant()
    dut._log.info("search took %d cycles, codes %s", searched, found)


@cocotb.test()
async def cold_start_3100(dut):
    """Start-up at 3.1 GHz locks on BANK31."""
    bench = await Bench.create(dut)
    found = expected_search(bench.analog.params)
    await bench.write(CTRL, PULSES | TRIM | START | RATE)
    await bench.wait_status(SEARCH_DONE, SEARCH_DONE, WAIT_CYCLES + SEARCH_CYCLES + 512, poll=512)
    await bench.wait_status(LOCKED, LOCKED, 12_000)
    assert bench.analog.history[-1][1:3] == (1, found[1][0])
    frequency = bench.analog.loop.frequency()
    assert abs(frequency - 3.1e9) < SETTLE_WINDOW_HZ, f"locked at {frequency / 1e9:.6f} GHz"
    bench.check_plant()


@cocotb.test()
async def search_fails_off_range(dut):
    """The bank 250 MHz above its measured curves: even band 7 is over 16 counts off, so search_fail is set."""
    params = nominal()
    shifted = {band: (vtune, frequency + 250e6) for band, (vtune, frequency) in params.bands.items()}
    bench = await Bench.create(dut, replace(params, bands=shifted))
    assert all(abs(count - WINDOW) > 16 for _, count in expected_search(bench.analog.params).values())
    await bench.write(CTRL, PULSES | TRIM | START)
    await bench.wait_status(SEARCH_DONE, SEARCH_DONE, WAIT_CYCLES + SEARCH_CYCLES + 512, poll=512)
    status = await bench.read(STATUS)
    assert status & SEARCH_FAIL, f"STATUS {status:#05x}"
    assert await bench.read(BANK30) == 7 and await bench.read(BANK31) == 7
    bench.check_plant()


@cocotb.test()
async def lock_timeout_out_of_reach(dut):
    """A bank that cannot reach 3.0 GHz: the search fails, and 16 windows without lock start it again."""
    plant = out_of_reach(nominal(), 30)
    assert all(float(model.Curve(*curve)(0.0)) > 3.0e9 for curve in plant.bands.values())
    bench = await Bench.create(dut, plant)
    history = bench.analog.history
    start = await bench.write(CTRL, PULSES | TRIM | START)
    await bench.wait_status(SEARCH_DONE, SEARCH_DONE, WAIT_CYCLES + SEARCH_CYCLES + 512, poll=512)
    status = await bench.read(STATUS)
    assert status & SEARCH_FAIL and not status & (LOCKED | TIMEOUT), f"STATUS {status:#05x} after the search"
    stored = await bench.read(BANK30)
    released = next(row[0] for row in history if row[0] > start + 2 and row[3] == 0)

    # time-out
    await bench.wait_status(TIMEOUT, TIMEOUT, released + TIMEOUT_CYCLES + 512 - bench.analog.cycle, poll=512)
    restarted = next(row[0] for row in history if row[0] > released and row[3] == 1)
    assert restarted - released == TIMEOUT_CYCLES, f"preset asserted {restarted - released} cycles after release"
    status = await bench.read(STATUS)
    assert not status & (LOCKED | SEARCH_DONE | LOST), f"STATUS {status:#05x} after the time-out"

    # second search, with the wait and every code again
    await bench.cycles(restarted + WAIT_CYCLES + WINDOW - bench.analog.cycle)
    status = await bench.read(STATUS)
    assert status & (TIMEOUT | SEARCH_FAIL | SEARCH_DONE) == TIMEOUT, f"STATUS {status:#05x} in the second search"
    search_end = restarted + WAIT_CYCLES + SEARCH_CYCLES
    await bench.wait_status(SEARCH_DONE, SEARCH_DONE, search_end + 512 - bench.analog.cycle, poll=512)
    rows = [row for row in history if row[0] >= restarted]
    searched = next(row[0] for row in rows if row[3] == 0)
    assert all(row[3] == 1 and row[4] == 0 for row in rows if row[0] < searched), "preset released in the search"
    codes = [row[1:3] for row in rows if row[0] < searched]
    visited = [code for i, code in enumerate(codes) if i == 0 or code != codes[i - 1]]

    # The bench reads preset a cycle after the bank, because preset changes on the falling edge that
    # follows the bank's edge. The stored band therefore shows for one cycle before the release.
    sweep = [(a, band) for a in (0, 1) for band in range(8)]
    assert visited == [(0, stored)] + sweep + [(0, stored)], f"search visited {visited}"
    first = next(row[0] for row in rows if row[1:3] == (0, 0))
    assert first - restarted == WAIT_CYCLES - 1, f"search began {first - restarted} cycles after preset"
    status = await bench.read(STATUS)
    assert status & (SEARCH_FAIL | TIMEOUT | LOCKED) == SEARCH_FAIL | TIMEOUT, f"STATUS {status:#05x} after it"

    # the sticky bit clears like lost
    await bench.write(STATUS, 0)
    assert not await bench.read(STATUS) & TIMEOUT
    bench.check_plant()


async def cold_start_from_residual(dut, rate, side):
    """The search stores the moved band, and the loop locks within six windows of the release."""
    plant, band, residual = worst_residual(nominal(), rate, side)
    n = 30 + rate
    target = n * plant.reference_hz
    count = vmid_count(plant, band, n)
    assert expected_search(plant)[rate] == (band, int(count))
    assert math.isclose((count - WINDOW) * target / WINDOW, residual, abs_tol=1.0)

    bench = await Bench.create(dut, plant)
    start = await bench.write(CTRL, PULSES | TRIM | START | rate)
    await bench.wait_status(SEARCH_DONE, SEARCH_DONE, WAIT_CYCLES + SEARCH_CYCLES + 512, poll=512)
    assert await bench.read(BANK31 if rate else BANK30) == band
    released = next(row[0] for row in bench.analog.history if row[0] > start + 2 and row[3] == 0)
    await bench.wait_status(LOCKED, LOCKED, released + COLD_LOCK_CYCLES - bench.analog.cycle)
    status = await bench.read(STATUS)
    assert not status & (TIMEOUT | LOST), f"STATUS {status:#05x}"
    frequency = bench.analog.loop.frequency()
    assert abs(frequency - target) < SETTLE_WINDOW_HZ, f"locked at {frequency / 1e9:.6f} GHz"
    bench.check_plant()
    dut._log.info("band %d released %+.2f MHz (%+.2f counts) off, lock seen %d cycles after release",
                  band, residual / 1e6, count - WINDOW, bench.analog.cycle - released)


@cocotb.test()
async def worst_residual_fast_3000(dut):
    """Cold start at 3.0 GHz with the stored band half a band step plus one count fast at vmid."""
    await cold_start_from_residual(dut, 0, 1)


@cocotb.test()
async def worst_residual_slow_3100(dut):
    """Cold start at 3.1 GHz with the stored band half a band step plus one count slow at vmid."""
    await cold_start_from_residual(dut, 1, -1)


@cocotb.test()
async def warm_start(dut):
    """Warm start: no search, and lock from the stored codes.

    The write is sampled at the rising edge that ends its cycle. preset falls and the pump enable rises
    on the falling edge after the next rising edge, so the bench reads them two cycles after the write.
    """
    bench = await Bench.create(dut)
    found = expected_search(bench.analog.params)
    written = await bench.warm_start(0, found[0][0], found[1][0], -100, 100)
    status = await bench.read(STATUS)
    assert status & SEARCH_DONE
    released = [row[0] for row in bench.analog.history if row[0] >= written and row[3] == 0]
    assert released and released[0] - written <= 2, "preset not released half a period after the next edge"
    assert all(row[4] == 1 for row in bench.analog.history if row[0] >= released[0])
    await bench.wait_status(LOCKED, LOCKED, 12_000)
    banks = {row[2] for row in bench.analog.history if row[0] >= written}
    assert banks == {found[0][0]}, f"bank moved to {sorted(banks)} without a search"
    assert await bench.codes() == (-100, 100)
    bench.check_plant()


@cocotb.test()
async def trim_converges(dut):
    """Pulsed steps both ways from the seed: the trim converges, and then each step settles in 2 us."""
    bench = await Bench.create(dut)
    result = await trimmed_codes(bench)
    assert result["converged"], f"not converged after {result['pairs']} pairs, codes {result['history'][-6:]}"
    status = await bench.read(STATUS)
    assert not status & FALLBACK
    up, dn = result["codes"]
    assert up < 0 < dn, f"trimmed codes {up}, {dn} have the wrong signs for this plant"

    for rate, target in ((1, 3.1e9), (0, 3.0e9)):
        since = await bench.write(CTRL, PULSES | TRIM | rate)
        await bench.cycles(STEP_GAP_CYCLES)
        step = bench.step_cycles(since)[0]
        settled = bench.settling(step, target)
        dut._log.info("pulsed step to %.1f GHz settled in %.3f us", target / 1e9, settled * 1e6)
        assert settled < PULSED_SETTLE_S, f"step to {target / 1e9} GHz settled in {settled * 1e6:.2f} us"
    bench.check_plant()
    dut._log.info("trimmed codes %s after %d pairs", result["codes"], result["pairs"])


@cocotb.test()
async def seed_near_trim(dut):
    """The search's seed lands within 20% of the trimmed code in each direction."""
    bench = await Bench.create(dut)
    await bench.write(CTRL, PULSES | TRIM | START)
    await bench.wait_status(SEARCH_DONE, SEARCH_DONE, WAIT_CYCLES + SEARCH_CYCLES + 512, poll=512)
    seeds = await bench.codes()
    await bench.reset()
    result = await trimmed_codes(bench)
    assert result["converged"]
    for seed, trimmed in zip(seeds, result["codes"]):
        assert abs(seed - trimmed) <= 0.2 * abs(trimmed), f"seed {seed} against trimmed code {trimmed}"


@cocotb.test()
async def negative_code_each_way(dut):
    """Each direction trims a negative code: BOOST_UP on bands 5 and 2, BOOST_DN on bands 5 and 3.

    The up code starts 30% short of the trimmed one and the down code 30% beyond it, so the
    negative codes are approached from both sides.
    """
    bench = await Bench.create(dut)
    result = await trimmed_codes(bench)
    up_trimmed = result["codes"][0]
    assert up_trimmed < 0

    await bench.reset()
    await bench.warm_start(0, 5, 2, round(0.7 * up_trimmed), result["codes"][1])
    await bench.wait_status(LOCKED, LOCKED, 12_000)
    pairs, codes = await bench.trim(40)
    status = await bench.read(STATUS)
    assert status & CONVERGED and not status & FALLBACK, f"up from {round(0.7 * up_trimmed)}: {codes[-6:]}"
    assert abs(codes[-1][0] - up_trimmed) <= 3, f"up code {codes[-1][0]} against {up_trimmed}"

    # down steps that need charge taken away
    await bench.reset()
    params = bench.analog.params
    counts = {rate: vmid_count(params, band, 30 + rate) for rate, band in ((0, 5), (1, 3))}
    estimate = round(198 / 16 * (counts[0] - counts[1]))
    assert estimate > 0
    await bench.warm_start(0, 5, 3, estimate, -round(1.3 * estimate))
    await bench.wait_status(LOCKED, LOCKED, 12_000)
    pairs, codes = await bench.trim(40)
    status = await bench.read(STATUS)
    assert status & CONVERGED and not status & FALLBACK, f"down from {-round(1.3 * estimate)}: {codes[-6:]}"
    assert codes[-1][1] < 0, f"down code {codes[-1][1]}"
    bench.check_plant()


@cocotb.test()
async def dead_band(dut):
    """A plant whose count is exactly zero at one code: each direction stops there and never falls back."""
    bench = await Bench.create(dut)
    plant = CountPlant(optimum_up=-90, optimum_dn=95)
    bench.analog.plant = plant
    await bench.warm_start(0, 5, 2, -80, 103)
    await bench.wait_status(LOCKED, LOCKED, 5 * WINDOW)
    pairs, codes = await bench.trim(30, gap=80)
    status = await bench.read(STATUS)
    assert status & CONVERGED, f"not converged, codes {codes[-4:]}"
    assert codes[-1] == (-90, 95), f"codes {codes[-1]}"

    # 70 more steps each way: the codes stay and the step counters have stopped
    await bench.trim(70, gap=80, stop_when_converged=False)
    status = await bench.read(STATUS)
    assert not status & FALLBACK, "fallback after the code reached the zero count"
    assert await bench.codes() == (-90, 95)


@cocotb.test()
async def static_offset(dut):
    """A lock offset of 14 ps (down pulse 14 ps wider) trims to the same codes as the clean loop."""
    bench = await Bench.create(dut)
    clean = await trimmed_codes(bench)
    assert clean["converged"]

    params = nominal()
    offset = replace(params, dn_width_s=params.dn_width_s + 14e-12)
    await bench.reset()
    bench.analog.params = offset
    await lock_at(bench, 0)
    errors = [record.phase_error_s for record in bench.analog.loop.records[-32:]]
    assert 10e-12 < -np.mean(errors) < 20e-12 or 10e-12 < np.mean(errors) < 20e-12, \
        f"lock offset {np.mean(errors) * 1e12:.1f} ps"
    pairs, codes = await bench.trim(40)
    status = await bench.read(STATUS)
    dut._log.info("codes with the offset %s, without %s", codes, clean["history"])
    assert status & CONVERGED, f"not converged with the offset: {codes[-6:]}"
    for trimmed, reference in zip(codes[-1], clean["codes"]):
        assert abs(trimmed - reference) <= 2, f"codes {codes[-1]} with the offset, {clean['codes']} without"


@cocotb.test()
async def rate_write_during_search(dut):
    """A rate write in the search leaves a and the bank with the sequencer and changes only the final rate."""
    bench = await Bench.create(dut)
    found = expected_search(bench.analog.params)
    start = await bench.write(CTRL, PULSES | TRIM | START)
    await bench.cycles(WAIT_CYCLES + 3 * WINDOW)
    written = await bench.write(CTRL, PULSES | TRIM | RATE)
    await bench.wait_status(SEARCH_DONE, SEARCH_DONE, SEARCH_CYCLES, poll=512)
    assert await bench.read(BANK30) == found[0][0]
    assert await bench.read(BANK31) == found[1][0]
    search = [row for row in bench.analog.history if start + WAIT_CYCLES + 4 <= row[0] and row[3] == 1]
    first_half = [row[1] for row in search if row[0] < start + WAIT_CYCLES + 8 * (WINDOW + 8)]
    assert set(first_half) == {0}, f"a left the sequencer after the write at cycle {written}"
    await bench.wait_status(LOCKED, LOCKED, 12_000)
    assert bench.analog.history[-1][1:3] == (1, found[1][0])
    assert abs(bench.analog.loop.frequency() - 3.1e9) < SETTLE_WINDOW_HZ
    bench.check_plant()


@cocotb.test()
async def rate_write_during_trim_window(dut):
    """A write inside the trim window waits for its end and leaves the other direction's code alone."""
    bench = await Bench.create(dut)
    await lock_at(bench, 0)
    await bench.cycles(100)
    before = await bench.codes()
    first = await bench.write(CTRL, PULSES | TRIM | RATE)
    await bench.cycles(20)
    await bench.write(CTRL, PULSES | TRIM)
    await bench.cycles(STEP_GAP_CYCLES)
    after = await bench.codes()
    steps = bench.step_cycles(first)
    assert len(steps) == 2, f"swallow changed at {steps}"
    window_end = steps[0] + 8 + 2 + 3 + 32
    assert window_end <= steps[1] <= window_end + 2, f"second step at {steps[1] - steps[0]} cycles after the first"
    assert abs(after[0] - before[0]) <= 1 and after[1] == before[1], f"codes {before} became {after}"
    status = await bench.read(STATUS)
    assert status & LOCKED and not status & LOST
    await bench.cycles(500)
    assert abs(bench.analog.loop.frequency() - 3.0e9) < SETTLE_WINDOW_HZ
    bench.check_plant()


@cocotb.test()
async def rate_write_while_unlocked(dut):
    """A step before lock fires but does not trim, and the loop then locks at the new rate."""
    bench = await Bench.create(dut)
    found = expected_search(bench.analog.params)
    up, dn = seed_codes(bench.analog.params)
    await bench.warm_start(0, found[0][0], found[1][0], up, dn)
    await bench.cycles(50)
    assert not await bench.read(STATUS) & LOCKED
    since = await bench.write(CTRL, PULSES | TRIM | RATE)
    await bench.cycles(100)
    assert bench.step_cycles(since), "the step did not happen"
    assert await bench.codes() == (up, dn)
    await bench.wait_status(LOCKED, LOCKED, 12_000)
    assert abs(bench.analog.loop.frequency() - 3.1e9) < SETTLE_WINDOW_HZ
    bench.check_plant()


@cocotb.test()
async def loss_at_range_end(dut):
    """A VCO held 2.5 MHz low at the end of its band after lock is caught as a loss of lock."""
    bench = await Bench.create(dut)
    await lock_at(bench, 0)
    await bench.cycles(2 * WINDOW)
    assert await bench.read(STATUS) & (LOCKED | LOST) == LOCKED

    params = bench.analog.params
    band = bench.analog.loop.band
    vtune, frequency = params.bands[band]
    ceiling = 3.0e9 - 2.5e6
    keep = frequency < ceiling - 1e6
    top = vtune[keep][-1]
    # a dense flat tail, so the spline cannot bulge back above the ceiling
    clipped_v = np.concatenate([vtune[keep], top + 0.05 + 0.02 * np.arange(100)])
    clipped_f = np.concatenate([frequency[keep], ceiling + 10.0 * np.arange(100)])
    bands = dict(params.bands)
    bands[band] = (clipped_v, clipped_f)
    bench.analog.swap_params(replace(params, bands=bands))

    caught = await bench.wait_status(LOST, LOST, 6 * WINDOW)
    status = await bench.read(STATUS)
    assert not status & LOCKED and not status & SEARCH_DONE, f"STATUS {status:#05x} after the loss"
    assert bench.analog.history[-1][3] == 1, "preset not asserted for the new search"
    dut._log.info("loss caught %d cycles after the band was clipped", caught)


@cocotb.test()
async def boost_dead(dut):
    """With no boost current both directions fall back within 64 steps, never converge, and plain steps settle."""
    params = nominal()
    zero = np.zeros_like(params.boost_up_ser)
    dead = replace(params, boost_up_ser=zero, boost_up_vcp=zero, boost_dn_ser=zero, boost_dn_vcp=zero)
    bench = await Bench.create(dut, dead)
    await lock_at(bench, 0)
    pairs, codes = await bench.trim(70, gap=400, stop_when_converged=False)
    status = await bench.read(STATUS)
    assert status & FALLBACK, f"no fallback after 70 pairs, codes {codes[-1]}"
    assert not status & CONVERGED, "trim_converged with a dead boost current"

    for rate, target in ((1, 3.1e9), (0, 3.0e9)):
        since = await bench.write(CTRL, PULSES | TRIM | rate)
        await bench.cycles(1200)
        step = bench.step_cycles(since)[0]
        pulses = [row for row in bench.analog.history if row[0] >= since and (row[5] or row[6])]
        assert not pulses, "pulses fired after fallback"
        settled = bench.settling(step, target)
        dut._log.info("plain step to %.1f GHz settled in %.3f us", target / 1e9, settled * 1e6)
        assert settled < PLAIN_SETTLE_S, f"plain step to {target / 1e9} GHz settled in {settled * 1e6:.2f} us"
    assert not await bench.read(STATUS) & LOST
    bench.check_plant()


@cocotb.test()
async def reset_mid_sequence(dut):
    """Reset during the search, a pulse, a trim window and the lock wait returns every output to its reset value."""
    bench = await Bench.create(dut)
    dut_outputs = ("preset", "pump_en", "bup", "bdn", "bst", "a", "bank", "icp", "rdata")
    expected = {"preset": 1, "pump_en": 0, "bup": 0, "bdn": 0, "bst": 0, "a": 0, "bank": 0, "icp": 1, "rdata": 0}

    async def reset_and_check(where):
        dut.rst_n.value = 0
        await Timer(1, "ps")
        values = {name: int(getattr(dut, name).value) for name in dut_outputs}
        assert values == expected, f"outputs {values} in reset during {where}"
        await bench.reset()
        for address in range(11):
            value = await bench.read(address)
            default = {CTRL: PULSES | TRIM, ICP: 1, PULSE1: 8, GAP: 2, PULSE2: 3, SEED: 198}.get(address, 0)
            assert value == default, f"register {address} reads {value:#05x} after reset during {where}"

    # search
    await bench.write(CTRL, PULSES | TRIM | START)
    await bench.cycles(WAIT_CYCLES + 2 * WINDOW + 300)
    await reset_and_check("the search")

    # lock wait
    found = expected_search(bench.analog.params)
    up, dn = seed_codes(bench.analog.params)
    await bench.warm_start(0, found[0][0], found[1][0], up, dn)
    await bench.cycles(1500)
    await reset_and_check("the lock wait")

    # first pulse
    await lock_at(bench, 0)
    await bench.cycles(64)
    await bench.write(CTRL, PULSES | TRIM | RATE)
    await bench.cycles(3)
    assert dut.bup.value or dut.bdn.value, "no pulse to reset in"
    await reset_and_check("a pulse")

    # trim window
    await lock_at(bench, 0)
    await bench.cycles(64)
    await bench.write(CTRL, PULSES | TRIM | RATE)
    await bench.cycles(8 + 2 + 3 + 10)
    await reset_and_check("a trim window")

    # and it still starts and locks
    await lock_at(bench, 1)
    assert abs(bench.analog.loop.frequency() - 3.1e9) < SETTLE_WINDOW_HZ
    bench.check_plant()

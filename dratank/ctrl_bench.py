"""cocotb cases of the control logic, with its loops closed around the plant model."""

import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from .plant import Parameters, Plant

PERIOD_NS = 10
OUTPUTS = ["band", "tail", "setpoint", "icp", "bias_en", "vco_en", "div_rstb", "cp_en", "vtune_preset",
           "locked", "relock_ready", "lol", "cal_fail", "prdata", "pready"]
CODES = ["band", "tail", "setpoint", "icp", "bias_en", "vco_en", "div_rstb", "cp_en", "vtune_preset",
         "locked", "relock_ready", "lol", "cal_fail"]
STATES = ["OFF", "BIAS_WAIT", "AMP_TRIM", "BAND_SEARCH", "SETTLE", "LOCKED", "STANDBY", "CAL_FAIL"]
RELOCK_READY_LIMIT_NS = 1000.0
READY_TARGET_NS = 800.0      # relock_ready after the exit at every corner and both temperature ends
READY_LIMITS_TARGET_NS = 900.0   # the same with BOOST and READY_COUNT at their limits
COLD_START_LIMIT_NS = 40000.0
SETTLED_S = 20e-12
SAMPLE_PS = 10               # outputs are read this long after a rising reference edge, past the flops' delay in a gate-level run
REFERENCE_DUTIES = (0.45, 0.55)   # ends of the reference's duty-cycle range, the pin requirement
HOLD_CYCLES = 2000           # standby cycles through which the logic holds vtune on the filter
SHORT_STANDBY_NS = 2000      # a standby that keeps the hold
LONG_STANDBY_NS = (HOLD_CYCLES + 100) * PERIOD_NS
WAKE_CYCLES = 8
RAIL_CYCLES = 256            # window comparator held in lock before the rail flag
NEAR_FLOOR = 8
BOOST_LIMIT = 50             # register limits of BOOST and READY_COUNT
READY_LIMIT = 16
BOOST_CODE = 1               # pump code of the boost, the reset value of its register
# near of a reference edge reaches the logic's decision three edges later, after lock_detect's cycle and the synchroniser
NEAR_LAG = 3


def now_s():
    return get_sim_time(unit="ps") * 1e-12


def parameters(corner):
    folder = Path(os.environ["DRATANK_PLANTS"])
    return Parameters.load(folder / f"plant_{corner}.json")


CURRENT = {"test": None}
CLOCKED = {"test": None}
REFERENCE = {"duty": 0.5}


async def reference_clock(dut):
    """The reference at PERIOD_NS with the duty cycle of REFERENCE, which a case may change between cycles."""
    period_ps = PERIOD_NS * 1000
    while True:
        high_ps = int(round(REFERENCE["duty"] * period_ps))
        dut.clk_ref.value = 1
        await Timer(high_ps, unit="ps")
        dut.clk_ref.value = 0
        await Timer(period_ps - high_ps, unit="ps")


def bench_test(function):
    """A cocotb test whose case records carry its name, so the runner sees a test that wrote nothing."""

    async def run(dut):
        CURRENT["test"] = function.__name__
        await function(dut)

    run.__name__ = function.__name__
    run.__qualname__ = function.__qualname__
    return cocotb.test()(run)


def report(name, passed, **figures):
    """Append a case's outcome to the results file that the runner reads."""
    line = {"test": CURRENT["test"], "case": name, "passed": bool(passed)} | figures
    with open(os.environ["DRATANK_RESULTS"], "a") as out:
        out.write(json.dumps(line) + "\n")
    cocotb.log.info(f"case {name}: {'pass' if passed else 'FAIL'} {figures}")


def trace(harness, name):
    """Write the cycle history of a case when DRATANK_TRACE names a folder."""
    folder = os.environ.get("DRATANK_TRACE")
    if not folder or not harness.history:
        return
    keys = list(harness.history[0])
    with open(Path(folder) / f"{name}.csv", "w") as out:
        out.write(",".join(keys) + "\n")
        for row in harness.history:
            out.write(",".join(f"{row[key]:.6g}" if isinstance(row[key], float) else str(row[key]) for key in keys) + "\n")


def register(dut, name):
    """An inner register's value, or None where a routed netlist has not kept it as one vector."""
    try:
        return int(getattr(dut, name).value)
    except AttributeError:
        return None


class Harness:
    """Reference clock, plant stepping, feedback edges and APB access around the DUT."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.history = []
        self.enabled_at = None
        self.task = None

    async def start(self):
        dut = self.dut
        for name in ("enable", "standby", "amp_high", "vt_low", "vt_high", "near", "fb_clk", "psel", "penable", "pwrite"):
            getattr(dut, name).value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.rst_n.value = 0
        # Start the reference once a test, since a test may reset the logic for several runs
        if CLOCKED["test"] != CURRENT["test"]:
            REFERENCE["duty"] = 0.5
            cocotb.start_soon(reference_clock(dut))
            CLOCKED["test"] = CURRENT["test"]
        await Timer(25, unit="ns")
        dut.rst_n.value = 1
        self.task = cocotb.start_soon(self._step())
        await RisingEdge(dut.clk_ref)

    def outputs(self):
        return {name: int(getattr(self.dut, name).value) for name in CODES}

    async def _edge(self, delay_ps, level):
        if delay_ps > 0:
            await Timer(delay_ps, unit="ps")
        self.dut.fb_clk.value = level

    async def _step(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_ref)
            edge = now_s()
            await Timer(SAMPLE_PS, unit="ps")
            out = self.outputs()
            inputs, edges = self.plant.cycle(edge, out)
            for name, value in inputs.items():
                getattr(dut, name).value = value
            present = get_sim_time(unit="ps")
            for when, level in edges:
                cocotb.start_soon(self._edge(max(int(round(when * 1e12)) - present, 0), level))
            out["near"] = inputs["near"]
            out["state"] = register(dut, "state")
            out["count"] = register(dut, "last_count")
            out["time"] = edge
            out["vtune"] = self.plant.vtune
            self.history.append(out)

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_ref)

    async def until(self, condition, limit_cycles):
        """Cycles until condition(outputs of the last cycle) holds, or None after limit_cycles."""
        for count in range(limit_cycles):
            await RisingEdge(self.dut.clk_ref)
            await Timer(SAMPLE_PS + 1, unit="ps")
            if condition(self.history[-1]):
                return count
        return None

    def since(self, start):
        """Cycle records from time start on."""
        return [row for row in self.history if row["time"] >= start]

    async def enable(self):
        await FallingEdge(self.dut.clk_ref)
        self.dut.enable.value = 1
        self.enabled_at = now_s()

    async def pulses(self, count, after_ns=6.0):
        """Spurious feedback pulses in the low half of the divider's cycle, which the edge counters take as a slip."""
        await RisingEdge(self.dut.clk_ref)
        for pulse in range(count):
            start = int(round((after_ns + pulse) * 1e3))
            cocotb.start_soon(self._edge(start, 1))
            cocotb.start_soon(self._edge(start + 500, 0))

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.psel.value, dut.pwrite.value, dut.paddr.value, dut.pwdata.value = 1, 1, address, data
        await FallingEdge(dut.clk_ref)
        dut.penable.value = 1
        await FallingEdge(dut.clk_ref)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.psel.value, dut.pwrite.value, dut.paddr.value = 1, 0, address
        await FallingEdge(dut.clk_ref)
        dut.penable.value = 1
        await Timer(1, unit="ns")
        value = int(dut.prdata.value)
        await FallingEdge(dut.clk_ref)
        dut.psel.value, dut.penable.value = 0, 0
        return value


def nearest_band(plant):
    """Band whose frequency at vmid lies nearest the target."""
    return int(np.argmin([abs(plant.frequency(plant.p.vmid, band) - plant.p.target) for band in range(32)]))


async def cold_start(dut, plant, limit_ns=60000):
    """Enable, then wait for locked; returns the harness and the time from enable to locked in ns (None if never)."""
    harness = Harness(dut, plant)
    await harness.start()
    await harness.enable()
    waited = await harness.until(lambda out: out["locked"] or out["cal_fail"], int(limit_ns / PERIOD_NS))
    if waited is None or harness.outputs()["cal_fail"]:
        return harness, None
    return harness, (now_s() - harness.enabled_at) * 1e9


async def override_start(dut, plant, lock_count=None, limit_cycles=2000):
    """Cold start with the band and tail overrides (CTRL = 0x07) at the nearest band; returns the harness and cycles to locked."""
    harness = Harness(dut, plant)
    await harness.start()
    await harness.write(0x5, nearest_band(plant))
    await harness.write(0x6, 22)
    if lock_count is not None:
        await harness.write(0x2, lock_count)
    await harness.write(0x0, 0x07)
    await harness.enable()
    waited = await harness.until(lambda out: out["locked"] or out["cal_fail"], limit_cycles)
    if waited is None or harness.outputs()["cal_fail"]:
        return harness, None
    return harness, waited


def near_run(rows, index):
    """Consecutive cycles up to rows[index] with near and the pump running."""
    run = 0
    while index - run >= 0 and rows[index - run]["near"] and rows[index - run]["cp_en"]:
        run += 1
    return run


def first_row(rows, key, start=0):
    """Index of the first row from start on where key is set, or None."""
    return next((index for index in range(start, len(rows)) if rows[index][key]), None)


def settled_after(errors, start):
    """Seconds from start until the phase error stays within 20 ps of its final value, and that final value."""
    times = np.array([t for t, _ in errors if t >= start])
    values = np.array([e for t, e in errors if t >= start])
    if times.size < 20:
        raise ValueError("a relock needs twenty edges or more")
    final = float(np.mean(values[-10:]))
    outside = np.nonzero(np.abs(values - final) > SETTLED_S)[0]
    if outside.size and outside[-1] >= times.size - 10:
        raise ValueError("the phase error has not settled within the last ten edges")
    first = outside[-1] + 1 if outside.size else 0
    return float(times[first] - start), final


async def standby_exit(harness, standby_ns=2000, after_cycles=400, temperature=None, sync_wait=None, logic_delay=None, drift=0.0):
    """Standby with the codes held, then exit; returns the exit time and the histories of the exit.

    drift moves vtune and the filter's and lag's states by that many volts before the exit, as leakage would.
    """
    dut, plant = harness.dut, harness.plant
    await FallingEdge(dut.clk_ref)
    dut.standby.value = 1
    await Timer(standby_ns, unit="ns")
    plant.state = plant.state + drift
    if temperature is not None:
        plant.temperature = temperature
    if sync_wait is not None:
        plant.sync_wait = sync_wait
    if logic_delay is not None:
        plant.logic_delay = logic_delay
    await FallingEdge(dut.clk_ref)
    start = len(harness.history)
    dut.standby.value = 0
    exit_time = now_s()
    plant.errors = []
    await harness.cycles(after_cycles)
    return exit_time, harness.history[start:]


# Cases of the logic bench

async def run_cold_start(dut, corner):
    plant = Plant(parameters(corner))
    harness, took = await cold_start(dut, plant)
    out = harness.outputs()
    expected = nearest_band(plant)
    passed = took is not None and took <= COLD_START_LIMIT_NS and abs(out["band"] - expected) <= 1 and not out["lol"]
    trace(harness, f"cold_start_{corner}")
    report(f"cold_start_{corner}", passed, cold_start_us=None if took is None else took / 1e3, band=out["band"],
           nearest_band=expected, tail=out["tail"])


@bench_test
async def cold_start_tt(dut):
    await run_cold_start(dut, "tt")


@bench_test
async def cold_start_ss(dut):
    await run_cold_start(dut, "ss")


@bench_test
async def cold_start_ff(dut):
    await run_cold_start(dut, "ff")


def step_scale(plant, band, offset_steps):
    """Plant scale that puts the target offset_steps of a band step above the band's frequency at vmid."""
    return plant.p.target / (plant.p.bands[band] * (1 + offset_steps * plant.p.band_step))


TRIAL_BANDS = [16, 8, 24, 12, 20, 4, 28]


@bench_test
async def trial_band_targets(dut):
    """Target within a tenth of a step of each trial band of the search, either side."""
    for band in TRIAL_BANDS:
        for offset in (-0.1, 0.1):
            plant = Plant(parameters("tt"))
            plant.scale = step_scale(plant, band, offset)
            harness = Harness(dut, plant)
            await harness.start()
            await harness.write(0x6, 22)
            await harness.write(0x0, 0b101)
            await harness.enable()
            waited = await harness.until(lambda out: out["locked"] or out["cal_fail"], 4000)
            out = harness.history[-1]
            passed = waited is not None and out["locked"] == 1 and out["band"] == band
            report(f"trial_band_{band}_{offset:+.1f}", passed, band=out["band"], locked=out["locked"])
            harness.task.cancel()


@bench_test
async def setpoint_out_of_reach(dut):
    """A swing that no tail code reaches ends in CAL_FAIL with the codes parked at mid scale."""
    plant = Plant(parameters("tt"))
    plant.amplitude_scale = 0.7
    harness = Harness(dut, plant)
    await harness.start()
    await harness.write(0x1, 15)
    await harness.enable()
    waited = await harness.until(lambda out: out["locked"] or out["cal_fail"], 2000)
    out = harness.history[-1]
    passed = waited is not None and out["cal_fail"] == 1 and out["band"] == 16 and out["tail"] == 32 and not out["cp_en"]
    report("setpoint_out_of_reach", passed, cal_fail=out["cal_fail"], band=out["band"], tail=out["tail"])


@bench_test
async def target_out_of_range(dut):
    """A target below the lowest band ends the search in CAL_FAIL."""
    plant = Plant(parameters("tt"))
    plant.scale = plant.p.target * (1 + 3 * plant.p.band_step) / plant.p.bands[31]
    harness = Harness(dut, plant)
    await harness.start()
    await harness.enable()
    waited = await harness.until(lambda out: out["locked"] or out["cal_fail"], 4000)
    out = harness.history[-1]
    passed = waited is not None and out["cal_fail"] == 1 and out["band"] == 16 and out["tail"] == 32
    report("target_out_of_range", passed, cal_fail=out["cal_fail"], band=out["band"], tail=out["tail"])


@bench_test
async def railed_loop(dut):
    """A band that reaches only 0.2 % below the target at the rail is never declared locked."""
    plant = Plant(parameters("tt"))
    band = 16
    top = plant.frequency(plant.p.vdd, band)
    plant.scale = 0.998 * plant.p.target / top
    harness = Harness(dut, plant)
    await harness.start()
    await harness.write(0x5, band)
    await harness.write(0x6, 22)
    await harness.write(0x0, 0b111)
    await harness.enable()
    await harness.cycles(4000)
    rows = harness.since(0)
    ever_locked = any(row["locked"] for row in rows)
    railed = max(row["vtune"] for row in rows)
    passed = not ever_locked and any(row["lol"] for row in rows)
    report("railed_loop", passed, ever_locked=int(ever_locked), lol=int(any(row["lol"] for row in rows)), vtune_max_v=railed)


@bench_test
async def loss_of_lock(dut):
    """A frequency jump beyond the band's reach slips cycles, raises lol, and the search finds the loop again."""
    plant = Plant(parameters("tt"))
    harness, took = await cold_start(dut, plant)
    before = harness.history[-1]["band"]
    # Twice the tuning curve's whole span, so vtune can't follow
    plant.scale *= 2 * plant.frequency(plant.p.vdd) / plant.frequency(0.0) - 1
    jump = now_s()
    lost = await harness.until(lambda out: out["lol"], 3000)
    relocked = await harness.until(lambda out: out["locked"], 4000)
    out = harness.history[-1]
    passed = took is not None and lost is not None and relocked is not None and out["band"] != before
    report("loss_of_lock", passed, lol_after_us=None if lost is None else lost * PERIOD_NS / 1e3,
           band_before=before, band_after=out["band"], locked=out["locked"])
    del jump


@bench_test
async def standby_relock(dut):
    """Standby holds the codes; the exit wakes the oscillator, then starts divider and pump on one rising edge.

    relock_ready must follow the boost and its trail and at least the least count of near cycles.
    """
    plant = Plant(parameters("tt"))
    harness, took = await cold_start(dut, plant)
    codes = {key: harness.history[-1][key] for key in ("band", "tail")}
    boost = await harness.read(0x4)
    await FallingEdge(dut.clk_ref)
    dut.standby.value = 1
    await harness.cycles(100)
    held = harness.history[-1]
    standby_ok = (held["state"] == STATES.index("STANDBY") and not held["locked"] and not held["vco_en"] and not held["cp_en"]
                  and not held["div_rstb"] and not held["vtune_preset"] and held["bias_en"] and held["band"] == codes["band"]
                  and held["tail"] == codes["tail"])
    await FallingEdge(dut.clk_ref)
    dut.standby.value = 0
    exit_time = now_s()
    plant.errors = []
    times = {}

    async def watch(name):
        await RisingEdge(getattr(dut, name))
        times[name] = now_s()
        clock[name] = int(dut.clk_ref.value)

    clock = {}

    for name in ("vco_en", "div_rstb", "cp_en", "relock_ready"):
        cocotb.start_soon(watch(name))
    await harness.cycles(300)
    rows = harness.since(exit_time)
    # The cycle that enables the pump compares no edge, so the boost is counted from the next
    icp_codes = [row["icp"] for row in rows if row["cp_en"]][1:]
    # div_rstb leads by one cycle, because the divider's flop passes it on the next rising edge with cp_en
    order_ok = (set(times) == {"vco_en", "div_rstb", "cp_en", "relock_ready"} and times["vco_en"] < times["div_rstb"]
                and abs(times["cp_en"] - times["div_rstb"] - PERIOD_NS * 1e-9) < 1e-12 and clock["cp_en"] == 1)
    wake_ok = order_ok and times["cp_en"] - times["vco_en"] >= WAKE_CYCLES * PERIOD_NS * 1e-9
    boosted = icp_codes.index(0) if 0 in icp_codes else len(icp_codes)
    boost_ok = 0 < boosted <= boost and set(icp_codes[:boosted]) == {BOOST_CODE} and set(icp_codes[boosted:]) == {0}
    ready_ns = (times.get("relock_ready", float("inf")) - exit_time) * 1e9
    ready = first_row(rows, "relock_ready")
    run = None if ready is None else near_run(rows, ready - NEAR_LAG)
    settled, final = settled_after(plant.errors, times.get("cp_en", exit_time))
    settled_ns = (times.get("cp_en", exit_time) + settled - exit_time) * 1e9
    no_lol = not any(row["lol"] for row in rows)
    trace(harness, "standby_relock")
    passed = (took is not None and standby_ok and wake_ok and boost_ok and ready_ns <= READY_TARGET_NS and run is not None
              and run >= NEAR_FLOOR and no_lol)
    report("standby_relock", passed, standby_ok=int(standby_ok), order_ok=int(order_ok), wake_ok=int(wake_ok), boost_ok=int(boost_ok),
           boost_cycles=boosted, relock_ready_ns=ready_ns, near_cycles=run, lol=int(not no_lol), settled_ns=settled_ns,
           final_error_ps=final * 1e12)


async def track(harness, cycles, change):
    """Run for cycles, calling change(fraction) every 64 cycles; returns the records of the run."""
    start = now_s()
    for done in range(0, cycles, 64):
        change(done / cycles)
        await harness.cycles(64)
    change(1.0)
    return harness.since(start)


@bench_test
async def temperature_ramp(dut):
    """Calibrated at one end of the range, then ramped to the other in lock: no loss of lock, the trim follows."""
    plant = Plant(parameters("ff"))
    harness, took = await cold_start(dut, plant)
    start_tail = harness.history[-1]["tail"]
    cold, hot = plant.p.temperature, plant.p.far_temperature

    def heat(fraction):
        plant.temperature = cold + fraction * (hot - cold)

    rows = await track(harness, 16000, heat)

    # The trim steps one code a tracking period, so let it finish a drift the ramp outran
    for _ in range(24):
        out = harness.history[-1]
        swing = plant.amplitude(out["tail"])
        inside = plant.threshold(plant.p.setpoint) - plant.moved("hysteresis") <= swing <= plant.threshold(plant.p.setpoint + 1)
        if inside:
            break
        await harness.cycles(1024)
        rows += harness.history[-1024:]
    lost = any(row["lol"] or not row["locked"] for row in rows)
    passed = took is not None and not lost and inside
    report("temperature_ramp", passed, lost=int(lost), tail_start=start_tail, tail_end=out["tail"], swing_v=swing,
           vtune_min_v=min(row["vtune"] for row in rows), vtune_max_v=max(row["vtune"] for row in rows))


@bench_test
async def amplitude_drift(dut):
    """The swing drifts several tail codes each way while locked, and the tracking trim follows it."""
    plant = Plant(parameters("tt"))
    harness, took = await cold_start(dut, plant)
    start_tail = harness.history[-1]["tail"]
    results = {}
    for name, scale in (("down", 1.25), ("up", 0.85)):
        plant.amplitude_scale = scale
        await harness.cycles(10 * 1024)
        out = harness.history[-1]
        swing = plant.amplitude(out["tail"])
        results[name] = (out["tail"], plant.threshold(plant.p.setpoint) - plant.moved("hysteresis") <= swing <= plant.threshold(plant.p.setpoint + 1))
    rows = harness.since(0)
    moved = start_tail - results["down"][0] >= 3 and results["up"][0] - results["down"][0] >= 3
    passed = took is not None and moved and results["down"][1] and results["up"][1] and harness.history[-1]["locked"]
    report("amplitude_drift", passed, tail_start=start_tail, tail_down=results["down"][0], tail_up=results["up"][0],
           inside_down=int(results["down"][1]), inside_up=int(results["up"][1]))
    del rows


async def run_override_start(dut, corner):
    plant = Plant(parameters(corner))
    harness, waited = await override_start(dut, plant)
    rows = harness.history
    oscillator = first_row(rows, "vco_en")
    divider = first_row(rows, "div_rstb")
    wake = None if oscillator is None or divider is None else divider - oscillator
    slipped = any(row["lol"] or row["cal_fail"] for row in rows)
    passed = waited is not None and wake is not None and wake >= WAKE_CYCLES and not slipped
    took = None if waited is None else (now_s() - harness.enabled_at) * 1e6
    trace(harness, f"cold_start_overrides_{corner}")
    report(f"cold_start_overrides_{corner}", passed, cold_start_us=took, wake_cycles=wake, lol=int(slipped),
           band=rows[-1]["band"], state=STATES[rows[-1]["state"]])
    harness.task.cancel()


@bench_test
async def cold_start_overrides(dut):
    """Both overrides (CTRL = 0x07): the oscillator wakes before the divider and pump start, and the loop locks clean."""
    for corner in ("tt", "ss", "ff"):
        await run_override_start(dut, corner)


@bench_test
async def lock_count_floor(dut):
    """LOCK_COUNT 0 and 1 still need eight consecutive cycles of near before locked."""
    for value in (0, 1):
        plant = Plant(parameters("tt"))
        harness, waited = await override_start(dut, plant, lock_count=value)
        rows = harness.history
        rise = first_row(rows, "locked")
        run = None if rise is None else near_run(rows, rise - NEAR_LAG)
        passed = waited is not None and run is not None and run >= NEAR_FLOOR
        report(f"lock_count_{value}", passed, near_cycles=run, locked=int(rise is not None))
        harness.task.cancel()


async def exit_standby(harness, standby_cycles=50, after_cycles=120):
    """Standby from a locked loop and back; returns the exit time and the rows from the exit on."""
    dut = harness.dut
    await FallingEdge(dut.clk_ref)
    dut.standby.value = 1
    await harness.cycles(standby_cycles)
    await FallingEdge(dut.clk_ref)
    dut.standby.value = 0
    exit_time = now_s()
    harness.plant.errors = []
    await harness.cycles(after_cycles)
    return exit_time, harness.since(exit_time)


@bench_test
async def ready_count(dut):
    """relock_ready follows the boost and READY_COUNT (8 to 16) consecutive near cycles, which may start in the boost."""
    plant = Plant(parameters("tt"))
    harness, waited = await override_start(dut, plant)
    await harness.write(0x4, 48)
    boost = await harness.read(0x4)
    for value in (8, 3, 16, 255):
        await harness.write(0xB, value)
        count = await harness.read(0xB)
        exit_time, rows = await exit_standby(harness)
        ready = first_row(rows, "relock_ready")
        boost_end = next((index for index, row in enumerate(rows) if row["cp_en"] and row["icp"] == 0), None)
        run = None if ready is None else near_run(rows, ready - NEAR_LAG)
        ready_ns = None if ready is None else (rows[ready]["time"] - exit_time) * 1e9
        boosted = sum(1 for row in rows[:ready] if row["cp_en"] and row["icp"] == BOOST_CODE) - 1 if ready is not None else None
        passed = (waited is not None and ready is not None and boost_end is not None and ready > boost_end and 0 < boosted <= boost
                  and count == min(max(value, NEAR_FLOOR), READY_LIMIT) and run is not None and run >= count
                  and ready_ns <= RELOCK_READY_LIMIT_NS and not any(row["lol"] for row in rows))
        report(f"ready_count_{value}", passed, count=count, near_cycles=run, relock_ready_ns=ready_ns, boost_cycles=boosted)
        await harness.until(lambda out: out["locked"], 1000)
    harness.task.cancel()


@bench_test
async def ready_after_slip(dut):
    """A slip after relock_ready drops it and raises lol; it rises again only after a fresh count of near cycles."""
    plant = Plant(parameters("tt"))
    harness, waited = await override_start(dut, plant)
    exit_time, rows = await exit_standby(harness, after_cycles=100)
    ready = first_row(rows, "relock_ready")
    before = harness.history[-1]
    await harness.pulses(2)
    await harness.cycles(40)
    rows = harness.since(exit_time)
    fall = None if ready is None else next((index for index in range(ready, len(rows)) if not rows[index]["relock_ready"]), None)
    again = None if fall is None else first_row(rows, "relock_ready", fall)
    lol = fall is not None and rows[fall]["lol"]
    gap = None if again is None else again - fall
    passed = (waited is not None and ready is not None and before["relock_ready"] and not before["locked"] and lol and gap == NEAR_FLOOR
              and rows[-1]["state"] == STATES.index("SETTLE"))
    report("ready_after_slip", passed, fell=int(fall is not None), lol=int(bool(lol)), cycles_to_ready=gap, state=STATES[rows[-1]["state"]])
    harness.task.cancel()


@bench_test
async def relock_timeout(dut):
    """A relock that never comes near raises lol within 1 us of the exit and keeps the loop running."""
    plant = Plant(parameters("tt"))
    harness, waited = await override_start(dut, plant)
    plant.p.near_window = [1e-15, 1e-15]
    exit_time, rows = await exit_standby(harness)
    rise = first_row(rows, "lol")
    lol_ns = None if rise is None else (rows[rise]["time"] - exit_time) * 1e9
    running = rise is not None and all(row["cp_en"] and row["state"] == STATES.index("SETTLE") for row in rows[rise:])
    passed = (waited is not None and lol_ns is not None and 0.95 * RELOCK_READY_LIMIT_NS <= lol_ns <= RELOCK_READY_LIMIT_NS
              and running and not any(row["relock_ready"] for row in rows))
    report("relock_timeout", passed, lol_ns=lol_ns, running=int(running))
    harness.task.cancel()


@bench_test
async def register_limits_relock(dut):
    """BOOST and READY_COUNT at their limits, with near held off until the whole boost has run, still relock without lol."""
    plant = Plant(parameters("tt"))
    harness, waited = await override_start(dut, plant)
    await harness.write(0x4, 0xFF)
    await harness.write(0xB, 0xFF)
    boost, count = await harness.read(0x4), await harness.read(0xB)
    window = list(plant.p.near_window)

    # Hold near off through the boost, so it runs its whole length
    async def hold_near():
        plant.p.near_window = [1e-15, 1e-15]
        await harness.until(lambda out: out["cp_en"] and out["icp"] == 0, 400)
        plant.p.near_window = window

    await FallingEdge(dut.clk_ref)
    dut.standby.value = 1
    await harness.cycles(50)
    holder = cocotb.start_soon(hold_near())
    await FallingEdge(dut.clk_ref)
    dut.standby.value = 0
    exit_time = now_s()
    await harness.cycles(150)
    holder.cancel()
    plant.p.near_window = window
    rows = harness.since(exit_time)
    boosted = sum(1 for row in rows if row["cp_en"] and row["icp"] == BOOST_CODE) - 1
    ready = first_row(rows, "relock_ready")
    ready_ns = None if ready is None else (rows[ready]["time"] - exit_time) * 1e9
    lol = any(row["lol"] for row in rows)
    passed = (waited is not None and boost == BOOST_LIMIT and count == READY_LIMIT and boosted == boost and ready_ns is not None
              and ready_ns <= READY_LIMITS_TARGET_NS and not lol)
    report("register_limits_relock", passed, boost=boost, ready_count=count, boost_cycles=boosted, relock_ready_ns=ready_ns,
           lol=int(lol))
    harness.task.cancel()


@bench_test
async def railed_relock(dut):
    """A relock whose band reaches only 0.1 % below the target at the rail never raises relock_ready."""
    plant = Plant(parameters("tt"))
    harness, waited = await override_start(dut, plant)
    await FallingEdge(dut.clk_ref)
    dut.standby.value = 1
    await harness.cycles(50)
    plant.scale *= 0.999 * plant.p.target / plant.frequency(plant.p.vdd)
    await FallingEdge(dut.clk_ref)
    dut.standby.value = 0
    exit_time = now_s()
    # Two and a half wraps of the slipping phase, each about 10 us
    await harness.cycles(2500)
    rows = harness.since(exit_time)
    ready = any(row["relock_ready"] for row in rows)
    lol = first_row(rows, "lol")
    railed = max(row["vtune"] for row in rows)
    passed = waited is not None and not ready and lol is not None and not any(row["locked"] for row in rows)
    report("railed_relock", passed, relock_ready=int(ready), lol_ns=None if lol is None else (rows[lol]["time"] - exit_time) * 1e9,
           vtune_max_v=railed)
    harness.task.cancel()


@bench_test
async def slip_during_qualification(dut):
    """A slip late in the boost, before relock_ready, restarts the count, and relock_ready needs a whole fresh count."""
    plant = Plant(parameters("tt"))
    harness, waited = await override_start(dut, plant)
    await FallingEdge(dut.clk_ref)
    dut.standby.value = 1
    await harness.cycles(50)
    await FallingEdge(dut.clk_ref)
    dut.standby.value = 0
    exit_time = now_s()
    ended = await harness.until(lambda out: out["cp_en"], 200)
    await harness.cycles(BOOST_LIMIT - 6)
    early = harness.history[-1]["relock_ready"]
    slip = len(harness.history)
    await harness.pulses(2)
    await harness.cycles(120)
    rows = harness.history
    lol = first_row(rows, "lol", slip)
    ready = first_row(rows, "relock_ready", slip)
    run = None if ready is None else near_run(rows, ready - NEAR_LAG)
    gap = None if ready is None else ready - slip
    passed = (waited is not None and ended is not None and not early and lol is not None and ready is not None
              and gap >= NEAR_FLOOR + NEAR_LAG and rows[ready]["time"] - exit_time <= RELOCK_READY_LIMIT_NS * 1e-9)
    report("slip_during_qualification", passed, lol=int(lol is not None), cycles_to_ready=gap, near_cycles=run,
           relock_ready_ns=None if ready is None else (rows[ready]["time"] - exit_time) * 1e9)
    harness.task.cancel()


@bench_test
async def rail_flag_exit(dut):
    """The rail flag set in lock makes the next standby exit a recalibration: no lol, and relock_ready rises with locked.

    A cold start afterwards clears a flag that was set again.
    """
    plant = Plant(parameters("tt"))
    harness, took = await cold_start(dut, plant)

    # Hold vt_high past the rail count while the loop stays phase locked
    async def set_flag():
        window = list(plant.p.window)
        plant.p.window = [window[0], 0.05]
        await harness.cycles(RAIL_CYCLES + 50)
        plant.p.window = window
        await harness.cycles(4)
        return bool((await harness.read(0x7)) & 0x08)

    flagged = await set_flag()
    exit_time, rows = await standby_exit(harness, after_cycles=6000)
    locked = first_row(rows, "locked")
    ready = first_row(rows, "relock_ready")
    searched = any(row["state"] == STATES.index("BAND_SEARCH") for row in rows)
    lol = any(row["lol"] for row in rows)
    cleared = not (await harness.read(0x7)) & 0x08

    # Set the flag again, then drop enable and start cold
    again = await set_flag()
    dut.enable.value = 0
    await harness.cycles(20)
    dut.enable.value = 1
    await harness.cycles(20)
    cold_cleared = not (await harness.read(0x7)) & 0x08
    passed = (took is not None and flagged and searched and not lol and locked is not None and ready == locked and cleared and again
              and cold_cleared)
    report("rail_flag_exit", passed, flagged=int(flagged), searched=int(searched), lol=int(lol),
           locked_us=None if locked is None else (rows[locked]["time"] - exit_time) * 1e6,
           relock_ready_us=None if ready is None else (rows[ready]["time"] - exit_time) * 1e6, cleared=int(cleared),
           cold_start_cleared=int(cold_cleared))
    harness.task.cancel()


@bench_test
async def hold_dropped(dut):
    """A short standby keeps vtune on the filter and boosts the exit; a longer one than the hold time presets it and does not."""
    plant = Plant(parameters("tt"))
    harness, waited = await override_start(dut, plant)
    results = {}
    for name, cycles in (("short", 100), ("edge", HOLD_CYCLES - 20), ("long", HOLD_CYCLES + 20)):
        await FallingEdge(dut.clk_ref)
        dut.standby.value = 1
        await harness.cycles(cycles)
        held = harness.history[-1]["vtune_preset"] == 0
        await FallingEdge(dut.clk_ref)
        dut.standby.value = 0
        await harness.until(lambda out: out["cp_en"], 40)
        boosted = harness.history[-1]["icp"] == BOOST_CODE
        results[name] = (held, boosted)
        await harness.until(lambda out: out["locked"], 1000)
    passed = waited is not None and results == {"short": (True, True), "edge": (True, True), "long": (False, False)}
    report("hold_dropped", passed, **{f"{name}_held": int(held) for name, (held, _) in results.items()},
           **{f"{name}_boosted": int(boosted) for name, (_, boosted) in results.items()})
    harness.task.cancel()


@bench_test
async def far_temperature_relock(dut):
    """A relock after the temperature has crossed the whole range, with the plant at the far temperature."""
    for corner in ("tt", "ss", "ff"):
        found = parameters(corner)
        plant = Plant(found)
        harness, took = await cold_start(dut, plant)
        exit_time, rows = await standby_exit(harness, temperature=found.far_temperature)
        ready = first_row(rows, "relock_ready")
        ready_ns = None if ready is None else (rows[ready]["time"] - exit_time) * 1e9
        try:
            relock, final = settled_after(plant.errors, exit_time)
        except ValueError:
            relock, final = None, None
        lol = any(row["lol"] for row in rows)
        passed = (took is not None and ready_ns is not None and ready_ns <= READY_TARGET_NS and relock is not None
                  and relock <= RELOCK_READY_LIMIT_NS * 1e-9 and not lol)
        report(f"far_temperature_relock_{corner}", passed, temperature=found.far_temperature, relock_ready_ns=ready_ns,
               relock_ns=None if relock is None else relock * 1e9, lol=int(lol))
        harness.task.cancel()


async def falls(dut, names, cycles):
    """Times at which each named output falls within the given cycles, None where it stays."""
    times = {name: None for name in names}

    async def watch(name):
        await FallingEdge(getattr(dut, name))
        times[name] = now_s()

    watchers = [cocotb.start_soon(watch(name)) for name in names]
    for _ in range(cycles):
        await RisingEdge(dut.clk_ref)
    for watcher in watchers:
        watcher.cancel()
    return times


STOPPED = ["cp_en", "div_running", "vco_en", "bias_en"]


def stop_order(before, times):
    """True when the pump and the divider stop before the oscillator, and the bias last."""
    if not before["vco_en"] or times["vco_en"] is None:
        return False
    pump = times["cp_en"] if before["cp_en"] else -1.0
    divider = times["div_running"] if before["div_running"] else -1.0
    bias = times["bias_en"]
    return (pump is not None and divider is not None and pump < times["vco_en"] and divider < times["vco_en"]
            and (bias is None or bias >= times["vco_en"]))


@bench_test
async def enable_dropped(dut):
    """Enable dropped in each state, and standby from lock: the pump and the divider stop before the oscillator."""
    waits = {"BIAS_WAIT": ("vco_en", 1), "AMP_TRIM": ("state", STATES.index("AMP_TRIM")),
             "BAND_SEARCH": ("div_running", 1), "SETTLE": ("cp_en", 1), "LOCKED": ("locked", 1)}
    for name, (signal, value) in waits.items():
        plant = Plant(parameters("tt"))
        harness = Harness(dut, plant)
        await harness.start()
        await harness.enable()
        reached = None
        for count in range(8000):
            await RisingEdge(dut.clk_ref)
            await Timer(SAMPLE_PS + 1, unit="ps")
            if int(getattr(dut, signal).value) == value:
                reached = count
                break
        before = {key: int(getattr(dut, key).value) for key in STOPPED}
        await FallingEdge(dut.clk_ref)
        dut.enable.value = 0
        times = await falls(dut, STOPPED, 8)
        passed = reached is not None and stop_order(before, times)
        report(f"enable_dropped_{name.lower()}", passed, reached=int(reached is not None),
               **{f"{key}_fall_ns": None if times[key] is None else times[key] * 1e9 for key in STOPPED})
        harness.task.cancel()

    # Standby from lock
    plant = Plant(parameters("tt"))
    harness, took = await cold_start(dut, plant)
    before = {key: int(getattr(dut, key).value) for key in STOPPED}
    await FallingEdge(dut.clk_ref)
    dut.standby.value = 1
    times = await falls(dut, STOPPED, 8)
    passed = took is not None and stop_order(before, times) and times["bias_en"] is None
    report("standby_stop_order", passed, **{f"{key}_fall_ns": None if times[key] is None else times[key] * 1e9 for key in STOPPED})
    harness.task.cancel()

    # Reset from lock clears every enable at once, so the pump stops no later than the oscillator
    plant = Plant(parameters("tt"))
    harness, took = await cold_start(dut, plant)
    harness.task.cancel()
    watch = cocotb.start_soon(falls(dut, STOPPED, 4))
    await Timer(3, unit="ns")
    dut.rst_n.value = 0
    times = await watch
    dut.rst_n.value = 1
    stopped = [times[key] for key in STOPPED]
    passed = took is not None and None not in stopped and max(stopped[:2]) <= times["vco_en"] <= times["bias_en"]
    report("reset_stop_order", passed, **{f"{key}_fall_ns": None if times[key] is None else times[key] * 1e9 for key in STOPPED})


RESET_VALUES = {0x0: 0x01, 0x1: 0x05, 0x2: 0x40, 0x3: BOOST_CODE << 2, 0x4: BOOST_LIMIT, 0x5: 0x10, 0x6: 0x20, 0x8: 0x00, 0xB: 0x08}
# Written values that the register block limits, and what it keeps
LIMITED = ((0x4, 0xFF, BOOST_LIMIT), (0x4, BOOST_LIMIT + 1, BOOST_LIMIT), (0xB, 0xFF, READY_LIMIT), (0xB, 0x03, NEAR_FLOOR),
           (0xB, 0x00, NEAR_FLOOR))


@bench_test
async def registers(dut):
    """Reset values, write and read back, overrides and the clear of the status flags."""
    plant = Plant(parameters("tt"))
    harness = Harness(dut, plant)
    await harness.start()
    wrong = []
    for address, value in RESET_VALUES.items():
        got = await harness.read(address)
        if got != value:
            wrong.append(f"reset {address:#x}: {got:#x} not {value:#x}")
    for address, value, kept in LIMITED:
        await harness.write(address, value)
        got = await harness.read(address)
        if got != kept:
            wrong.append(f"limit {address:#x}: {value:#x} kept as {got:#x}, not {kept:#x}")
    for address, value in ((0x1, 0x09), (0x2, 0x10), (0x3, 0x06), (0x4, 0x30), (0xB, 0x0C)):
        await harness.write(address, value)
        got = await harness.read(address)
        if got != value:
            wrong.append(f"write {address:#x}: {got:#x} not {value:#x}")
    await harness.write(0x5, 0x07)
    await harness.write(0x6, 0x15)
    await harness.write(0x0, 0x07)
    await harness.enable()
    await harness.cycles(220)
    out = harness.history[-1]
    if (out["band"], out["tail"]) != (7, 0x15):
        wrong.append(f"override: band {out['band']} tail {out['tail']}")
    if out["setpoint"] != 9:
        wrong.append(f"setpoint pin {out['setpoint']}")
    passed = not wrong
    report("registers", passed, wrong="; ".join(wrong))


@bench_test
async def reset_outputs(dut):
    """From reset through the first cycles after its release, no output may be unknown."""
    for name in ("enable", "standby", "amp_high", "vt_low", "vt_high", "near", "fb_clk", "psel", "penable", "pwrite"):
        getattr(dut, name).value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    cocotb.start_soon(Clock(dut.clk_ref, PERIOD_NS, unit="ns").start())
    unknown = set()
    for sample in range(200):
        if sample == 60:
            dut.rst_n.value = 1
        if sample == 100:
            dut.enable.value = 1
        for name in OUTPUTS:
            value = getattr(dut, name).value
            if not value.is_resolvable:
                unknown.add(name)
        await Timer(PERIOD_NS // 2, unit="ns")
    report("reset_outputs", not unknown, unknown_outputs=len(unknown), names=",".join(sorted(unknown)))


# Model rows at one corner

@bench_test
async def model_cold_start(dut):
    """Cold start with the target at eight places across one band step; the worst is the row."""
    found = Parameters.load(os.environ["DRATANK_PLANT"])
    times = []
    for position in range(8):
        plant = Plant(found)
        band = nearest_band(plant)
        plant.scale = step_scale(plant, band, -0.5 + position / 8)
        harness, took = await cold_start(dut, plant)
        harness.task.cancel()
        times.append(took)
        report(f"model_cold_start_{position}", took is not None, cold_start_us=None if took is None else took / 1e3,
               band=harness.history[-1]["band"])


@bench_test
async def model_relock(dut):
    """Standby exits with the synchroniser's wait swept, at the calibration temperature and after the range.

    A short standby holds vtune on the filter and a long one presets it to vmid, so both paths run at each
    temperature. The temperature crosses the range during a long standby, as it can only do in one. A held
    exit starts with vtune moved by the plant's largest drift over the hold time, down at the low duty
    cycle and up at the high one.
    """
    found = Parameters.load(os.environ["DRATANK_PLANT"])
    plant = Plant(found)
    harness, took = await cold_start(dut, plant)
    report("model_relock_cold_start", took is not None, cold_start_us=None if took is None else took / 1e3)

    # Sweep the synchroniser's wait over its whole range at both ends of the reference's duty-cycle range
    waits = [float(wait) for wait in np.linspace(0.0, found.sync_period, 5)]
    exits = [(duty, wait) for duty in REFERENCE_DUTIES for wait in waits]
    sweep = [(found.temperature, "hold") + one for one in exits] + [(found.temperature, "preset") + one for one in exits]
    sweep += [(found.far_temperature, "preset") + one for one in exits] + [(found.far_temperature, "hold") + one for one in exits]
    for temperature, path, duty, wait in sweep:
        standby_ns = SHORT_STANDBY_NS if path == "hold" else LONG_STANDBY_NS
        REFERENCE["duty"] = duty
        drift = (found.hold_drift if duty > 0.5 else -found.hold_drift) if path == "hold" else 0.0
        exit_time, rows = await standby_exit(harness, standby_ns=standby_ns, temperature=temperature, sync_wait=wait, drift=drift)
        enabled = [row["time"] for row in rows if row["cp_en"]]
        ready = [row["time"] for row in rows if row["relock_ready"]]
        preset = bool(rows[0]["vtune_preset"])
        try:
            relock, final = settled_after(plant.errors, exit_time)
        except ValueError:
            relock, final = None, None
        lol = any(row["lol"] for row in rows)
        passed = relock is not None and preset == (path == "preset") and not lol
        report(f"model_relock_{path}_{temperature:g}C_{100 * duty:.0f}pct_{wait * 1e12:.0f}ps", passed,
               relock_us=None if relock is None else relock * 1e6, final_error_ps=None if final is None else final * 1e12,
               start_error_ps=plant.errors[0][1] * 1e12 if plant.errors else None,
               enable_us=(enabled[0] - exit_time) * 1e6 if enabled else None,
               relock_ready_us=(ready[0] - exit_time) * 1e6 if ready else None, temperature=temperature, wait_ps=wait * 1e12,
               duty_pct=100 * duty, path=path, preset=int(preset), lol=int(lol))

        # Wait for lock again so that the next standby starts from LOCKED
        await harness.until(lambda out: out["locked"], 1000)


@bench_test
async def exit_sequence(dut):
    """The logic's own standby exit against a plant, as cycles from the first pump cycle, for the transistor loop's sources."""
    found = Parameters.load(os.environ["DRATANK_PLANT"])
    plant = Plant(found)
    harness, took = await cold_start(dut, plant)
    wait = float(os.environ.get("DRATANK_SYNC_WAIT", found.sync_period))
    exit_time, rows = await standby_exit(harness, sync_wait=wait, after_cycles=200)
    pumped = [index for index, row in enumerate(rows) if row["cp_en"]]
    first = pumped[0] if pumped else None
    released = first_row(rows, "div_rstb")
    woken = first_row(rows, "vco_en")
    boosted = None if first is None else next((index - first for index in pumped if rows[index]["icp"] != rows[first]["icp"]), None)
    ready = first_row(rows, "relock_ready")
    # The oscillator must be off at the exit and wake before the divider's release
    asleep = bool(rows) and not rows[0]["vco_en"]
    passed = (took is not None and first is not None and released == first - 1 and boosted is not None and ready is not None
              and asleep and woken is not None and woken < released)
    report("exit_sequence", passed, vco_cycle=woken, pump_cycle=first, release_cycle=released, boost_cycles=boosted,
           ready_cycles=None if ready is None or first is None else ready - first, boost_code=None if first is None else rows[first]["icp"],
           start_error_ps=plant.errors[0][1] * 1e12 if plant.errors else None, wait_ps=wait * 1e12)

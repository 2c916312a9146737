"""Cases of the slitau_ctrl logic bench; slitau.rtl_bench builds and runs them."""

import functools
import json
import os
from fractions import Fraction
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

from frontend import (CLOCK_PS, EX_DELAY_PS, WINDOW, Frontend, Pulses, Sensors,
                      comparator_pulses, shorted)
from slitau import model

CORNERS = ["typ", "slow", "fast"]
PF = 1e-12


@functools.cache
def corner_parameters():
    path = Path(os.environ["SLITAU_RTL_PARAMETERS"])
    table = json.loads(path.read_text())
    return {corner: model.Parameters(**table[corner]) for corner in CORNERS}


def parameters(corner):
    return corner_parameters()[corner]


# Pulses of an exact length

def exact_pulses(count_a, count_b=None):
    """Comparator pulses that trip so that each branch counts exactly its number."""
    count_b = count_a if count_b is None else count_b
    trip_s = [None if count >= WINDOW else (count * CLOCK_PS - EX_DELAY_PS + CLOCK_PS // 2) * 1e-12
              for count in (count_a, count_b)]
    plan = comparator_pulses(*trip_s)
    plan.width_a_s = plan.width_b_s = None
    return plan


def window(first, count):
    """Interval that holds exactly samples first .. first + count - 1."""
    return ((first - 1) * CLOCK_PS + CLOCK_PS // 2, (first - 1 + count) * CLOCK_PS + CLOCK_PS // 2)


class Script:
    """Plans taken one per conversion, then pulses of 400 samples."""

    def __init__(self, plans):
        self.plans = list(plans)

    def __call__(self, code_a, code_b):
        return self.plans.pop(0) if self.plans else exact_pulses(400)


# Settle and lock judges

def settle_index(results):
    """1-based index of the last conversion whose result changed a code (0: none did)."""
    index = 0
    for number, conversion in enumerate(results, 1):
        if (conversion.next_code_a, conversion.next_code_b) != (conversion.code_a, conversion.code_b):
            index = number
    return index


def check_trajectory(results, sensors, diff=False):
    """Codes and counts of every conversion against the model's trajectory at the same phase."""
    rows, _ = model.trajectory(sensors.params, sensors.c_a, conversions=len(results), diff=diff,
                               c_sense_b=sensors.c_b, phase=sensors.phase)
    predicted = [row.code for row in rows]
    codes = [c.code_a for c in results]
    final = model.update(rows[-1].code, rows[-1].count, rows[-1].count >= WINDOW)[0]
    assert results[-1].next_code_a == final, f"final code {results[-1].next_code_a}, model {final}: {code_trace(results)}"
    assert codes == predicted, f"codes {codes}, model {predicted}"
    if not diff:
        assert [c.reported_counts[0] for c in results] == [row.count for row in rows], \
            f"counts, model {[row.count for row in rows]}: {code_trace(results)}"


def code_trace(results):
    return " ".join(f"{c.code_a}/{c.code_b}:{c.reported_counts[0]}/{c.reported_counts[1]}" for c in results)


# Lock

@cocotb.test()
@cocotb.parametrize(corner=CORNERS, sensor_pf=[2, 10, 50])
async def lock(dut, corner, sensor_pf):
    """Single mode: the model's sensor locks within 5 conversions at the model's code."""
    sensors = Sensors(parameters(corner), sensor_pf * PF)
    frontend = Frontend(dut, sensors)
    await frontend.start()
    results = await frontend.conversions_done(10)
    trace = code_trace(results)

    assert settle_index(results) <= 5, f"settled at conversion {settle_index(results)}: {trace}"
    assert results[-1].locked == 1, f"not locked after 10 conversions: {trace}"
    assert results[-1].next_code_a == results[-1].next_code_b, trace
    check_trajectory(results, sensors)
    frontend.finish()


# Clip and sensor step

@cocotb.test()
async def clip(dut):
    """A pulse longer than the on-phase reads as a clip and halves the code."""
    plans = [exact_pulses(10), comparator_pulses(6e-6, 6e-6), exact_pulses(320),
             comparator_pulses(20e-6, 20e-6)]
    frontend = Frontend(dut, Script(plans))
    await frontend.start()
    results = await frontend.conversions_done(4)

    assert [c.code_a for c in results] == [1, 40, 20, 25], code_trace(results)
    assert results[1].reported_counts[:2] == (WINDOW, WINDOW), code_trace(results)
    assert results[1].locked == 0 and results[3].locked == 0
    assert results[3].next_code_a == 12, code_trace(results)
    frontend.finish()


@cocotb.test()
async def code_one_clamp(dut):
    """At code 1 a target inside the band still moves the code to 2, so code 1 never locks."""
    plans = [exact_pulses(380), exact_pulses(WINDOW), exact_pulses(300), exact_pulses(400)]
    frontend = Frontend(dut, Script(plans))
    await frontend.start()
    results = await frontend.conversions_done(4)

    assert [c.code_a for c in results] == [1, 2, 1, 2], code_trace(results)
    assert [c.next_code_a for c in results] == [2, 1, 2, 2], code_trace(results)
    assert [c.locked for c in results] == [0, 0, 0, 1], code_trace(results)
    frontend.finish()


@cocotb.test()
async def sensor_step(dut):
    """10 pF steps to 50 pF while locked: clips, then locks again."""
    sensors = Sensors(parameters("typ"), 10 * PF, delay_ps=1_200)
    frontend = Frontend(dut, sensors)
    await frontend.start()
    before = await frontend.conversions_done(6)
    assert before[-1].locked == 1, f"10 pF not locked: {code_trace(before)}"

    sensors.c_a = sensors.c_b = 50 * PF
    results = (await frontend.conversions_done(16))[6:]
    trace = code_trace(results)
    assert results[0].clip_a and results[0].next_code_a == results[0].code_a // 2, trace
    assert settle_index(results) <= 6, f"settled at conversion {settle_index(results)} after the step: {trace}"
    assert results[-1].locked == 1, f"not locked again: {trace}"
    frontend.finish()


# Open and shorted sensors

@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def open_sensor(dut, corner):
    """2 pF of parasitic alone: locked only by the rule, never at an end stop outside the band."""
    params = parameters(corner)
    frontend = Frontend(dut, Sensors(params, 0.0))
    await frontend.start()
    results = await frontend.conversions_done(10)

    for conversion in results:
        count = conversion.reported_counts[0]
        target = Fraction(400 * conversion.code_a, max(count, 1))
        if abs(target - conversion.code_a) >= Fraction(5, 8):
            assert conversion.locked == 0, f"locked with target {float(target):.3f} at code {conversion.code_a}"
        assert not conversion.clip_a
    frontend.finish()


async def running_at_10pf(dut, conversions):
    """A 10 pF sensor at typ, after its first conversions."""
    frontend = Frontend(dut, Sensors(parameters("typ"), 10 * PF))
    await frontend.start()
    await frontend.conversions_done(conversions)
    return frontend


async def check_restart(frontend, reported, conversions):
    """After a clear: the first conversion at code 1, and locked again within the given number."""
    results = await frontend.conversions_done(reported + conversions)
    restart = results[reported:]
    assert restart[0].after_clear and (restart[0].code_a, restart[0].code_b) == (1, 1)
    assert restart[-1].locked == 1, code_trace(restart)


@cocotb.test()
async def shorted_sensor(dut):
    """A comparator that never trips: every pulse clips, the code halves to 1, never locked."""
    frontend = await running_at_10pf(dut, 5)
    frontend.source = shorted
    results = (await frontend.conversions_done(13))[5:]

    codes = [c.code_a for c in results]
    assert all(c.clip_a and c.clip_b for c in results)
    assert all(c.locked == 0 for c in results), code_trace(results)
    assert all(c.reported_counts[:2] == (WINDOW, WINDOW) for c in results), code_trace(results)
    assert codes[-1] == 1 and results[-1].next_code_a == 1, code_trace(results)
    assert all(b == max(a // 2, 1) for a, b in zip(codes, codes[1:])), code_trace(results)
    frontend.finish()


# Enable and clock

@cocotb.test()
async def clock_stopped_enable(dut):
    """en low, clk stopped, en high before clk restarts: code 1 after a full off-phase."""
    frontend = await running_at_10pf(dut, 3)
    await ClockCycles(dut.clk, 200)

    frontend.clear()
    dut.en.value = 0
    await Timer(1, unit="ns")
    frontend.clock.stop()
    dut.clk.value = 0
    await Timer(2, unit="us")
    assert int(dut.exc.value) == 0 and int(dut.code_a.value) == 1 and int(dut.code_b.value) == 1

    dut.en.value = 1
    await Timer(3, unit="us")
    assert int(dut.exc.value) == 0, "exc rose with the clock stopped"
    assert int(dut.valid.value) == 0

    reported = len(frontend.reported())
    frontend.release()
    frontend.clock.start(start_high=False)
    await check_restart(frontend, reported, 3)
    frontend.finish()


@cocotb.test()
async def enable_low_in_on_phase(dut):
    """en low in an on-phase: exc low at once, codes 1, no valid, clean restart."""
    frontend = await running_at_10pf(dut, 3)
    await RisingEdge(dut.exc)
    await ClockCycles(dut.clk, 237)
    await Timer(3, unit="ns")

    reported = len(frontend.reported())
    frontend.clear()
    dut.en.value = 0
    await Timer(1, unit="ps")
    assert int(dut.exc.value) == 0, "exc still high after en fell"
    assert int(dut.code_a.value) == 1 and int(dut.code_b.value) == 1
    await ClockCycles(dut.clk, 1500)
    assert len(frontend.reported()) == reported, "valid while en was low"

    await FallingEdge(dut.clk)
    dut.en.value = 1
    frontend.release()
    await check_restart(frontend, reported, 4)
    frontend.finish()


# Dead band

def steer(code, target):
    """Counts that take a branch from code to target in at most four conversions.

    A count of 500 stands for a clip, which halves the code.
    """
    paths = {code: []}
    frontier = [code]
    for _ in range(4):
        following = []
        for start in frontier:
            for count in range(1, WINDOW + 1):
                reached = model.update(start, count, count == WINDOW)[0]
                if reached not in paths:
                    paths[reached] = paths[start] + [count]
                    following.append(reached)
        if target in paths:
            return paths[target]
        frontier = following
    raise ValueError(f"code {target} out of reach from {code}")


class DeadBand:
    """Steers each branch to a code, then drives a count given there."""

    def __init__(self, points_a, points_b):
        self.points = [list(points_a), list(points_b)]
        self.applied = []
        self.calls = 0

    def __call__(self, code_a, code_b):
        conversion = self.calls
        self.calls += 1
        counts = []
        for branch, code in enumerate((code_a, code_b)):
            points = self.points[branch]
            if not points:
                counts.append(400)
            elif points[0][0] == code:
                point = points.pop(0)
                self.applied.append((conversion, branch, point))
                counts.append(point[1])
            else:
                counts.append(steer(code, points[0][0])[0])
        return exact_pulses(*counts)


# (code, count, outcome): target minus code in the comment
DEAD_BAND_UP = [
    (9, 375, "hold"),     # +0.6000
    (7, 366, "move"),     # +0.6503
    (41, 394, "hold"),    # +0.6244
    (8, 371, "move"),     # +0.6253
    (15, 384, "move"),    # +0.6250 exactly
]
DEAD_BAND_DOWN = [
    (12, 421, "hold"),    # -0.5986, target 11.401
    (44, 406, "move"),    # -0.6502
    (4, 474, "hold"),     # -0.6245
    (12, 422, "move"),    # -0.6256
    (35, 407, "hold"),    # -0.6020
]


@cocotb.test()
async def dead_band_edges(dut):
    """Targets 0.6 codes off hold and 0.65 codes off move, up on A and down on B."""
    source = DeadBand(DEAD_BAND_UP, DEAD_BAND_DOWN)
    frontend = Frontend(dut, source)
    await frontend.start()
    deadline = 40
    while (source.points[0] or source.points[1]) and deadline:
        await frontend.conversions_done(len(frontend.reported()) + 1)
        deadline -= 1
    await frontend.conversions_done(len(frontend.reported()) + 1)
    assert not source.points[0] and not source.points[1], "dead-band points not reached in 40 conversions"

    for index, branch, (code, count, outcome) in source.applied:
        name = "ab"[branch]
        conversion = frontend.conversions[index]
        reported = conversion.reported_counts[branch]
        assert reported == count, f"{name}: count {reported} at code {code}, {count} driven"
        reached = conversion.next_code_a if branch == 0 else conversion.next_code_b
        target = Fraction(400 * code, count)
        if outcome == "hold":
            assert reached == code, f"{name}: code {code}, count {count} (target {float(target):.4f}) moved to {reached}"
        else:
            wanted = (int(target * 8) + 4) // 8
            assert wanted != code
            assert reached == wanted, f"{name}: code {code}, count {count} (target {float(target):.4f}) gave {reached}, not {wanted}"
    frontend.finish()


# Glitches and late pulses

GLITCH_PLANS = [
    # one sample before the pulse on A, two on B
    Pulses(a=[window(3, 1), window(20, 150)], b=[window(3, 2), window(20, 150)]),
    # one sample after the pulse on A, two on B
    Pulses(a=[window(1, 200), window(260, 1)], b=[window(1, 200), window(260, 2)]),
    # late pulse on A; late pulse still high at the window's end on B (a clip)
    Pulses(a=[window(300, 120)], b=[(window(420, 1)[0], None)]),
    # two samples at the window's end after a long pulse on A (no clip); an equal run at the end on B (clip)
    Pulses(a=[window(1, 300), window(499, 2)], b=[window(1, 100), window(401, 100)]),
]
GLITCH_COUNTS = [(150, 150), (200, 200), (120, 81), (300, 100)]
GLITCH_CLIPS = [(False, False), (False, False), (False, True), (False, True)]


@cocotb.test()
async def glitches(dut):
    """Glitches of one and two samples and late pulses: the count is the pulse's own run."""
    frontend = Frontend(dut, Script(GLITCH_PLANS))
    await frontend.start()
    results = await frontend.conversions_done(len(GLITCH_PLANS))

    for number, (conversion, counts, clips) in enumerate(zip(results, GLITCH_COUNTS, GLITCH_CLIPS), 1):
        assert conversion.reported_counts[:2] == counts, f"conversion {number}: {code_trace(results)}"
        for code, next_code, clipped in ((conversion.code_a, conversion.next_code_a, clips[0]),
                                         (conversion.code_b, conversion.next_code_b, clips[1])):
            if clipped:
                assert next_code == max(code // 2, 1), f"conversion {number}: clip not taken, {code_trace(results)}"
            else:
                assert next_code >= 2, f"conversion {number}: {code_trace(results)}"
    frontend.finish()


# Differential mode

@cocotb.test()
@cocotb.parametrize(larger=["a", "b"])
async def differential(dut, larger):
    """Unequal sensors in both orders: one code from the larger count, sign from the order."""
    c_large, c_small = 13 * PF, 10 * PF
    c_a, c_b = (c_large, c_small) if larger == "a" else (c_small, c_large)
    sensors = Sensors(parameters("typ"), c_a, c_b, delay_ps=6_500)
    frontend = Frontend(dut, sensors, diff=1)
    await frontend.start()
    results = await frontend.conversions_done(8)
    trace = code_trace(results)

    for conversion in results:
        assert conversion.code_a == conversion.code_b and conversion.next_code_a == conversion.next_code_b, trace
        count_a, count_b, count_diff = conversion.reported_counts
        assert (count_a > count_b) == (larger == "a"), trace
        assert conversion.sign == (1 if larger == "a" else 0), trace
        assert abs(count_diff - abs(count_a - count_b)) <= 1, trace
    assert results[-1].locked == 1, f"not locked: {trace}"
    check_trajectory(results, sensors, diff=True)
    frontend.finish()


@cocotb.test()
async def differential_dead_comparator(dut):
    """Comparator A stuck tripped in differential mode: B alone holds the code, never locked."""
    def dead_a(code_a, code_b):
        plan = exact_pulses(400)
        plan.diff = list(plan.b)
        plan.a = []
        return plan

    frontend = Frontend(dut, dead_a, diff=1)
    await frontend.start()
    results = await frontend.conversions_done(4)

    assert [c.reported_counts[:2] for c in results] == [(0, 400)] * 4, code_trace(results)
    assert [c.code_a for c in results] == [1, 2, 2, 2], code_trace(results)
    assert all(c.locked == 0 for c in results), code_trace(results)
    frontend.finish()


@cocotb.test()
@cocotb.parametrize(moment=["on_phase", "division"])
async def diff_change(dut, moment):
    """diff changed inside a conversion: the controller clears and restarts at code 1."""
    frontend = Frontend(dut, Sensors(parameters("typ"), 10 * PF, 13 * PF))
    await frontend.start()
    await frontend.conversions_done(3)

    for mode in (1, 0):
        if moment == "on_phase":
            await RisingEdge(dut.exc)
            await ClockCycles(dut.clk, 250)
        else:
            await FallingEdge(dut.exc)
            await ClockCycles(dut.clk, 8)
        reported = len(frontend.reported())
        frontend.set_diff(mode)
        await ClockCycles(dut.clk, 6)
        await FallingEdge(dut.clk)
        assert int(dut.exc.value) == 0, "exc not cleared by the change of diff"
        assert int(dut.code_a.value) == 1 and int(dut.code_b.value) == 1, "codes not cleared by the change of diff"

        results = await frontend.conversions_done(reported + 4)
        restart = results[reported:]
        assert restart[0].after_clear and (restart[0].code_a, restart[0].code_b) == (1, 1), code_trace(restart)
        if mode:
            assert all(c.code_a == c.code_b for c in restart), code_trace(restart)
        else:
            assert restart[-1].code_a != restart[-1].code_b, f"single mode not back: {code_trace(restart)}"
    frontend.finish()

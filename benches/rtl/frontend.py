"""Front-end stand-in and result checker for the slitau_ctrl cocotb bench."""

import logging
from dataclasses import dataclass, field

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from slitau import model

CLOCK_PS = 10_000
WINDOW = 500
PERIOD_CYCLES = 1000
EX_DELAY_PS = 3_000
CODE_LEAD_CYCLES = 100
RESIDUE_GAP_PS = 1_000
# release synchroniser, and the diff synchroniser after a mode change
RELEASE_SLACK = 8

log = logging.getLogger("cocotb.frontend")


# Pulse plans

@dataclass
class Pulses:
    """High intervals of pwm_a, pwm_b and pwm_diff in ps after exc rises.

    An interval that ends at None stays high until ex falls, as a comparator
    that never trips leaves the XOR high for the whole on-phase. residue_ps is
    the short pulse on pwm_a and pwm_b that follows the fall of ex while the
    comparator clamps, which the window must not count.
    """

    a: list = field(default_factory=list)
    b: list = field(default_factory=list)
    diff: list = field(default_factory=list)
    width_a_s: float | None = None
    width_b_s: float | None = None
    model_a: tuple | None = None
    model_b: tuple | None = None
    residue_ps: int = 0


def samples(intervals):
    """Values of one pulse at the 500 clock edges of the window.

    Edge k (1..500) lies k clock periods after the rise of exc, and it samples
    the level just before the edge.
    """
    values = []
    for k in range(1, WINDOW + 1):
        t = k * CLOCK_PS
        values.append(any(start <= t and (end is None or t < end) for start, end in intervals))
    return values


def longest_run(intervals):
    """Count and clip flag that the range logic must report for one pulse."""
    best = run = 0
    for high in samples(intervals):
        run = run + 1 if high else 0
        best = max(best, run)
    return best, run > 0 and run >= best


def off_edge(t_ps):
    # An edge on a clock edge races the sampling flop, so it is moved by 1 ps.
    return t_ps + 1 if t_ps % CLOCK_PS == 0 else t_ps


def comparator_pulses(width_a_s, width_b_s, delay_ps=EX_DELAY_PS):
    """pwm_a, pwm_b and pwm_diff as XORs of ex and two comparators.

    Each comparator trips width_s after ex rises, or never within the on-phase
    when that is later than its end (width None: a shorted sensor).
    """
    on_ps = WINDOW * CLOCK_PS

    def trip(width_s):
        if width_s is None:
            return None
        t = delay_ps + round(width_s * 1e12)
        return off_edge(t) if t < on_ps + delay_ps else None

    trip_a, trip_b = trip(width_a_s), trip(width_b_s)
    plan = Pulses(a=[(delay_ps, trip_a)], b=[(delay_ps, trip_b)],
                  width_a_s=width_a_s, width_b_s=width_b_s)
    if trip_a != trip_b:
        if trip_a is None or trip_b is None:
            plan.diff = [(trip_b if trip_a is None else trip_a, None)]
        else:
            plan.diff = [(min(trip_a, trip_b), max(trip_a, trip_b))]
    return plan


def sample_phase(delay_ps):
    """First clock sample after a pulse rises, in clock periods, as model.count takes it."""
    return (-delay_ps % CLOCK_PS) / CLOCK_PS


class Sensors:
    """Pulses of two sensors at the ladder codes, from the model's parameters.

    The pulses rise delay_ps after exc, so the sampling phase is known and the
    model's own count must come out exactly.
    """

    def __init__(self, params, c_a, c_b=None, delay_ps=EX_DELAY_PS, residue_ps=8_000):
        self.params = params
        self.c_a = c_a
        self.c_b = c_a if c_b is None else c_b
        self.delay_ps = delay_ps
        self.residue_ps = residue_ps

    @property
    def phase(self):
        return sample_phase(self.delay_ps)

    def __call__(self, code_a, code_b):
        params = self.params
        width_a = model.pulse_s(params, code_a, self.c_a, c_other=self.c_b)
        width_b = model.pulse_s(params, code_b, self.c_b, c_other=self.c_a)
        plan = comparator_pulses(width_a, width_b, self.delay_ps)
        plan.residue_ps = self.residue_ps
        plan.model_a = model.count(params, code_a, self.c_a, self.phase, c_other=self.c_b)
        plan.model_b = model.count(params, code_b, self.c_b, self.phase, c_other=self.c_a)
        return plan


def shorted(code_a, code_b):
    return comparator_pulses(None, None)


# Expected results

def expected_update(diff, codes, counts, clips):
    """Codes and locked flag that must follow a conversion, by the model's rule.

    In single mode locked needs both branches locked, in differential mode a pulse on both.
    """
    if diff:
        code, _, locked = model.update(codes[0], max(counts[:2]), clips[0] or clips[1])
        return code, code, locked and counts[0] > 0 and counts[1] > 0
    code_a, _, locked_a = model.update(codes[0], counts[0], clips[0])
    code_b, _, locked_b = model.update(codes[1], counts[1], clips[1])
    return code_a, code_b, locked_a and locked_b


@dataclass
class Conversion:
    start_ps: int
    code_a: int
    code_b: int
    diff: int
    plan: Pulses
    count_a: int = 0
    count_b: int = 0
    count_diff: int = 0
    clip_a: bool = False
    clip_b: bool = False
    ended: bool = False
    aborted: bool = False
    reported: bool = False
    after_clear: bool = False
    next_code_a: int | None = None
    next_code_b: int | None = None
    locked: int | None = None
    sign: int | None = None
    reported_counts: tuple | None = None


# Front end and checker

class Frontend:
    """Drives the pulses that the analog front end would return and checks every valid.

    The checker samples every output on the falling clock edge. It holds the
    pairing rules: counts, sign and locked change only with valid, codes only
    in the cycle after it, and every finished on-phase gets exactly one valid.
    """

    def __init__(self, dut, source=None, diff=0):
        self.dut = dut
        self.source = source
        self.diff = diff
        self.conversions = []
        self.errors = []
        self.clearing = True
        self.cycle = 0
        self.release_cycle = 0
        self.exc_since = 0
        self.previous = None
        self.clock = Clock(dut.clk, CLOCK_PS, unit="ps")

    # Stimulus

    async def start(self, reset_cycles=5):
        dut = self.dut
        dut.rst_n.value = 0
        dut.en.value = 0
        dut.diff.value = self.diff
        dut.pwm_a.value = 0
        dut.pwm_b.value = 0
        dut.pwm_diff.value = 0
        self.clock.start(start_high=False)
        await ClockCycles(dut.clk, reset_cycles)
        await FallingEdge(dut.clk)
        self.previous = self.read()
        self.exc_since = self.cycle
        cocotb.start_soon(self.drive())
        cocotb.start_soon(self.check())
        dut.rst_n.value = 1
        dut.en.value = 1
        self.release()

    def clear(self):
        """Announces a clear (en low, rst_n low or a change of diff)."""
        self.clearing = True
        for conversion in self.conversions:
            if not conversion.reported:
                conversion.aborted = True

    def release(self):
        """Marks the release of a clear, from which one full off-phase must pass."""
        self.release_cycle = self.cycle

    def set_diff(self, value):
        self.clear()
        self.release()
        self.diff = value
        self.dut.diff.value = value

    async def drive(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.exc)
            start = round(get_sim_time("ps"))
            code_a, code_b = int(dut.code_a.value), int(dut.code_b.value)
            plan = self.source(code_a, code_b) if self.source else Pulses()
            conversion = Conversion(start, code_a, code_b, self.diff, plan)
            conversion.count_a, conversion.clip_a = longest_run(plan.a)
            conversion.count_b, conversion.clip_b = longest_run(plan.b)
            conversion.count_diff, _ = longest_run(plan.diff)
            self.on_rise(conversion)
            await self.play(plan, start)

    async def play(self, plan, start):
        dut = self.dut
        edges = []
        for signal, intervals in ((dut.pwm_a, plan.a), (dut.pwm_b, plan.b), (dut.pwm_diff, plan.diff)):
            for begin, end in intervals:
                edges.append((begin, 1, signal))
                if end is not None:
                    edges.append((end, 0, signal))
        edges.sort(key=lambda edge: (edge[0], edge[1]))

        fall = None
        for offset, value, signal in edges:
            at = start + offset
            if fall is not None and at >= fall + EX_DELAY_PS:
                break
            now = round(get_sim_time("ps"))
            if at > now:
                if fall is None:
                    trigger = await First(Timer(at - now, unit="ps"), FallingEdge(dut.exc))
                    if not isinstance(trigger, Timer):
                        fall = round(get_sim_time("ps"))
                        if at >= fall + EX_DELAY_PS:
                            break
                        await Timer(at - fall, unit="ps")
                else:
                    await Timer(at - now, unit="ps")
            signal.value = value

        # ex falls a few ns after exc, and the comparators are held off with it
        if fall is None:
            if int(dut.exc.value):
                await FallingEdge(dut.exc)
            fall = round(get_sim_time("ps"))
        now = round(get_sim_time("ps"))
        if fall + EX_DELAY_PS > now:
            await Timer(fall + EX_DELAY_PS - now, unit="ps")
        dut.pwm_a.value = 0
        dut.pwm_b.value = 0
        dut.pwm_diff.value = 0

        if plan.residue_ps:
            await Timer(RESIDUE_GAP_PS, unit="ps")
            dut.pwm_a.value = 1
            dut.pwm_b.value = 1
            await Timer(plan.residue_ps, unit="ps")
            dut.pwm_a.value = 0
            dut.pwm_b.value = 0

    # Checker

    def read(self):
        dut = self.dut
        return {name: int(getattr(dut, name).value) for name in (
            "exc", "code_a", "code_b", "count_a", "count_b", "count_diff", "sign", "valid", "locked")}

    def error(self, text):
        message = f"cycle {self.cycle}: {text}"
        log.error(message)
        self.errors.append(message)

    def on_rise(self, conversion):
        conversion.after_clear = self.clearing
        if self.clearing:
            if conversion.code_a != 1 or conversion.code_b != 1:
                self.error(f"first on-phase after a clear at codes {conversion.code_a}/{conversion.code_b}, not 1")
            if int(self.dut.locked.value):
                self.error("locked still set at the first on-phase after a clear")
        self.clearing = False
        self.conversions.append(conversion)

    async def check(self):
        dut = self.dut
        pending_codes = None
        while True:
            await FallingEdge(dut.clk)
            self.cycle += 1
            now = self.read()
            before = self.previous
            self.previous = now

            # excitation
            if now["exc"] != before["exc"]:
                length = self.cycle - self.exc_since
                self.exc_since = self.cycle
                if now["exc"]:
                    current = self.current()
                    if current is not None and current.after_clear:
                        waited = self.cycle - self.release_cycle
                        if not WINDOW < waited <= WINDOW + RELEASE_SLACK:
                            self.error(f"first on-phase {waited} cycles after the release")
                    elif length != WINDOW:
                        self.error(f"off-phase of {length} cycles, not {WINDOW}")
                    self.rise_check()
                else:
                    current = self.current()
                    if current is not None:
                        current.ended = length == WINDOW and not current.aborted
                        if length != WINDOW and not self.clearing:
                            self.error(f"on-phase of {length} cycles, not {WINDOW}")

            # one-cycle strobe and the results that change with it
            if now["valid"]:
                if before["valid"]:
                    self.error("valid high for more than one cycle")
                pending_codes = self.on_valid(now)
            else:
                for name in ("count_a", "count_b", "count_diff", "sign", "locked"):
                    if now[name] != before[name] and not (self.clearing and now[name] == 0):
                        self.error(f"{name} changed from {before[name]} to {now[name]} without valid")

            # codes change in the cycle after valid
            for name in ("code_a", "code_b"):
                if before["valid"] and pending_codes is not None:
                    wanted = pending_codes[name]
                    if now[name] != wanted:
                        self.error(f"{name} is {now[name]} after valid, update() gives {wanted}")
                elif now[name] != before[name] and not (self.clearing and now[name] == 1):
                    self.error(f"{name} changed from {before[name]} to {now[name]} outside the cycle after valid")
            if not now["valid"]:
                pending_codes = None

    def current(self):
        return self.conversions[-1] if self.conversions else None

    def rise_check(self):
        for conversion in self.conversions[:-1]:
            if conversion.ended and not conversion.reported and not conversion.aborted:
                self.error(f"conversion started at {conversion.start_ps} ps ended without valid")
                conversion.aborted = True

    def on_valid(self, now):
        current = self.current()
        if current is None or not current.ended or current.reported or current.aborted:
            self.error("valid without a finished conversion of the present mode")
            return None
        current.reported = True
        since_fall = self.cycle - self.exc_since
        if now["exc"] or since_fall > WINDOW - CODE_LEAD_CYCLES:
            self.error(f"valid {since_fall} cycles after the on-phase, too late for the next one")

        if (now["code_a"], now["code_b"]) != (current.code_a, current.code_b):
            self.error(f"codes {now['code_a']}/{now['code_b']} at valid, the on-phase ran at "
                       f"{current.code_a}/{current.code_b}")

        for name, wanted in (("count_a", current.count_a), ("count_b", current.count_b),
                             ("count_diff", current.count_diff)):
            if now[name] != wanted:
                self.error(f"{name} = {now[name]}, the driven pulse has {wanted} samples")
        for name, width, predicted, clipped in (
                ("count_a", current.plan.width_a_s, current.plan.model_a, current.clip_a),
                ("count_b", current.plan.width_b_s, current.plan.model_b, current.clip_b)):
            if width is not None and width < WINDOW * CLOCK_PS * 1e-12:
                if abs(now[name] - width / (CLOCK_PS * 1e-12)) > 1:
                    self.error(f"{name} = {now[name]} for a pulse of {width * 1e9:.1f} ns")
            if predicted is not None and (now[name], clipped) != tuple(predicted):
                self.error(f"{name} = {now[name]} (clip {clipped}), model.count gives {predicted}")

        if now["sign"] != int(now["count_a"] > now["count_b"]):
            self.error(f"sign = {now['sign']} with counts {now['count_a']} and {now['count_b']}")

        code_a, code_b, locked = expected_update(current.diff, (current.code_a, current.code_b),
                                                 (now["count_a"], now["count_b"]), (current.clip_a, current.clip_b))
        if now["locked"] != int(locked):
            self.error(f"locked = {now['locked']}, update() gives {int(locked)} "
                       f"(codes {current.code_a}/{current.code_b}, counts {now['count_a']}/{now['count_b']})")
        current.next_code_a, current.next_code_b = code_a, code_b
        current.locked = now["locked"]
        current.sign = now["sign"]
        current.reported_counts = (now["count_a"], now["count_b"], now["count_diff"])
        log.info("valid: codes %d/%d, counts %d/%d/%d, sign %d, locked %d, next codes %d/%d",
                 current.code_a, current.code_b, *current.reported_counts, now["sign"], now["locked"],
                 code_a, code_b)
        return {"code_a": code_a, "code_b": code_b}

    # Case helpers

    def reported(self):
        return [conversion for conversion in self.conversions if conversion.reported]

    async def conversions_done(self, number, limit_cycles=None):
        """Waits for number reported conversions in all, for at most limit_cycles clock cycles."""
        if limit_cycles is None:
            limit_cycles = (number - len(self.reported()) + 1) * PERIOD_CYCLES + 50
        deadline = self.cycle + limit_cycles
        while len(self.reported()) < number:
            remaining = deadline - self.cycle
            if remaining <= 0:
                raise AssertionError(f"{len(self.reported())} valids by cycle {self.cycle}, {number} wanted")
            await First(RisingEdge(self.dut.valid), ClockCycles(self.dut.clk, remaining))
            await ClockCycles(self.dut.clk, 2)
        return self.reported()

    def finish(self):
        assert not self.errors, f"{len(self.errors)} checker errors, first: " + "; ".join(self.errors[:5])

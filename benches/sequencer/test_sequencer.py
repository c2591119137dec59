"""Self-checking cocotb bench of pp_sequencer driving the filter model."""

import math
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from tone_fit import fit, rotation

CLOCK_NS = 20
FIRST_EDGE_NS = 10
FREQUENCY = 2.0e6
AMPLITUDE = 0.02

# Filter content is judged only from this hold on: 3.2 us of settling is about seven time
# constants of the 0.45 us envelope of a 0.5 MHz Butterworth pole pair.
SETTLED_HOLD = 160
SAMPLES = 200

GAIN_DB = (-4.0, 1.0)
MATCH_DB = 0.3
LOWPASS_APART_DB = 6.0
ROTATION_DB = 20.0
NO_TONE = AMPLITUDE / 100
OFFSET_V = 0.015
SETTLED_DB = 0.1
SETTLED_V = 1e-4

OUTPUTS = ("xcouple_off", "inputs_short", "strobe", "busy", "error")
MODES = ("normal", "xcouple_off", "inputs_short")


class Checks:
    """Named pass or fail results of one test, kept in the file that the runner counts."""

    def __init__(self, dut, test):
        self.dut = dut
        self.test = test
        self.failed = []
        self.path = os.environ.get("SEQUENCER_CHECKS")

    def expect(self, condition, name, detail=""):
        verdict = "PASS" if condition else "FAIL"
        line = f"{verdict} {self.test}: {name}" + (f" ({detail})" if detail else "")
        self.dut._log.info(line)
        if self.path:
            with open(self.path, "a") as handle:
                handle.write(line + "\n")
        if not condition:
            self.failed.append(name)

    def finish(self):
        assert not self.failed, f"{len(self.failed)} checks failed: " + "; ".join(self.failed)


def now_ns():
    return get_sim_time("ns")


def cycle_of(time_ns):
    return round((time_ns - FIRST_EDGE_NS) / CLOCK_NS)


def level(signal):
    text = str(signal.value).lower()
    return int(text) if text in ("0", "1") else text


def db(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


class Monitor:
    """Every change of the sequencer's outputs, by clock cycle."""

    def __init__(self, dut):
        self.dut = dut
        self.events = []
        self.tasks = [cocotb.start_soon(self._watch(name)) for name in OUTPUTS]

    async def _watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            self.events.append((cycle_of(now_ns()), name, level(signal)))

    def stop(self):
        for task in self.tasks:
            task.cancel()


class Meter:
    """Samples out_i and out_q at every falling edge of the first SAMPLES cycles of each strobe."""

    def __init__(self, dut, count):
        self.dut = dut
        self.count = count
        self.windows = []
        self.task = cocotb.start_soon(self._measure())

    async def _measure(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.strobe)
            mode = mode_of(dut)
            times, i_values, q_values = [], [], []
            for _ in range(self.count):
                await FallingEdge(dut.clk)
                times.append(now_ns() * 1e-9)
                i_values.append(float(dut.out_i.value))
                q_values.append(float(dut.out_q.value))
            self.windows.append((mode, times, i_values, q_values))

    def stop(self):
        self.task.cancel()


def mode_of(dut):
    xcouple_off, inputs_short = level(dut.xcouple_off), level(dut.inputs_short)
    if xcouple_off == 0 and inputs_short == 0:
        return "normal"
    if xcouple_off == 1 and inputs_short == 0:
        return "xcouple_off"
    if xcouple_off == 0 and inputs_short == 1:
        return "inputs_short"
    return f"xcouple_off={xcouple_off} inputs_short={inputs_short}"


def schedule(hold):
    """Output changes of one sequence, in cycles after the edge that takes start."""
    return sorted([
        (0, "busy", 1),
        (hold, "strobe", 1), (2 * hold, "strobe", 0), (2 * hold, "xcouple_off", 1),
        (3 * hold, "strobe", 1), (4 * hold, "strobe", 0), (4 * hold, "xcouple_off", 0),
        (4 * hold, "inputs_short", 1),
        (5 * hold, "strobe", 1), (6 * hold, "strobe", 0), (6 * hold, "inputs_short", 0),
        (6 * hold, "busy", 0),
    ])


async def reset(dut, cycles=3):
    dut.start.value = 0
    dut.amplitude.value = AMPLITUDE
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    for _ in range(cycles):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def pulse_start(dut, hold):
    """One-cycle start pulse; returns the cycle of the edge that takes it."""
    dut.hold_cycles.value = hold
    dut.start.value = 1
    await RisingEdge(dut.clk)
    taken = cycle_of(now_ns())
    await FallingEdge(dut.clk)
    dut.start.value = 0
    return taken


async def wait_cycles(dut, cycles):
    await Timer(cycles * CLOCK_NS, unit="ns")


def check_sequence(checks, events, taken, hold):
    """Timing of one sequence from its output changes, relative to the edge that took start."""
    relative = sorted((cycle - taken, name, value) for cycle, name, value in events)
    checks.expect(relative == schedule(hold), f"hold {hold}: output changes as scheduled",
                  "" if relative == schedule(hold) else f"seen {relative[:16]}")

    # mode segments and strobe windows
    state = {"xcouple_off": 0, "inputs_short": 0, "busy": 0}
    segments = []
    windows = []
    for cycle, name, value in relative:
        if name == "strobe":
            if value == 1:
                windows.append([cycle, None])
            elif windows and windows[-1][1] is None:
                windows[-1][1] = cycle
            continue
        if name not in state:
            continue
        state[name] = value
        if name == "busy" and value == 1:
            segments.append([cycle, "normal"])
        elif name in ("xcouple_off", "inputs_short") and value == 1:
            segments.append([cycle, name])
    ends = [segment[0] for segment in segments[1:]] + [
        cycle for cycle, name, value in relative if name == "busy" and value == 0][:1]

    checks.expect(len(windows) == 3, f"hold {hold}: three strobe windows", f"{len(windows)} seen")
    checks.expect([segment[1] for segment in segments] == list(MODES),
                  f"hold {hold}: modes normal, xcouple_off, inputs_short in turn",
                  f"{[segment[1] for segment in segments]}")
    for index, mode in enumerate(MODES):
        if index >= len(segments) or index >= len(windows) or index >= len(ends):
            checks.expect(False, f"hold {hold}: {mode} mode and its window", "missing")
            continue
        begin = segments[index][0]
        end = ends[index]
        rise, fall = windows[index]
        checks.expect(rise - begin == hold, f"hold {hold}: strobe rises hold_cycles after {mode} began",
                      f"after {rise - begin} cycles")
        checks.expect(fall is not None and fall - rise == hold,
                      f"hold {hold}: strobe high for hold_cycles in {mode}",
                      f"{None if fall is None else fall - rise} cycles")
        checks.expect(fall is not None and begin <= rise and fall <= end,
                      f"hold {hold}: {mode} constant while strobe is high",
                      f"mode {begin} to {end}, strobe {rise} to {fall}")
        checks.expect(end - begin == 2 * hold, f"hold {hold}: {mode} lasts 2 x hold_cycles",
                      f"{end - begin} cycles")

    busy_fall = [cycle for cycle, name, value in relative if name == "busy" and value == 0]
    checks.expect(busy_fall == [6 * hold] and windows and windows[-1][1] == 6 * hold,
                  f"hold {hold}: busy falls with the last window", f"busy falls at {busy_fall}")
    checks.expect(all(name != "error" for _, name, _ in relative), f"hold {hold}: error stays low")


def check_filter(checks, windows):
    """What each mode must show at its strobe, from the model's outputs."""
    tones = {}
    for mode, times, i_values, q_values in windows:
        half = len(times) // 2
        try:
            whole = (fit(times, i_values, FREQUENCY), fit(times, q_values, FREQUENCY))
            first = (fit(times[:half], i_values[:half], FREQUENCY),
                     fit(times[:half], q_values[:half], FREQUENCY))
            second = (fit(times[half:], i_values[half:], FREQUENCY),
                      fit(times[half:], q_values[half:], FREQUENCY))
        except ValueError as problem:
            checks.expect(False, f"{mode}: outputs measured", str(problem))
            continue
        tones[mode] = whole
        gain_i, gain_q = (db(tone.amplitude / AMPLITUDE) for tone in whole)

        if mode == "inputs_short":
            checks.expect(max(tone.amplitude for tone in whole) <= NO_TONE, "inputs_short: no tone",
                          f"I {whole[0].amplitude * 1e3:.4f} mV, Q {whole[1].amplitude * 1e3:.4f} mV")
            checks.expect(max(abs(tone.offset) for tone in whole) <= OFFSET_V,
                          "inputs_short: offset within 15 mV",
                          f"I {whole[0].offset * 1e3:.3f} mV, Q {whole[1].offset * 1e3:.3f} mV")
            drift = max(abs(a.offset - b.offset) for a, b in zip(first, second))
            checks.expect(drift <= SETTLED_V, "inputs_short: settled over the window",
                          f"offset moves {drift * 1e3:.4f} mV")
            continue

        drift = max(abs(db(b.amplitude / a.amplitude)) if a.amplitude > 0 and b.amplitude > 0
                    else math.inf for a, b in zip(first, second))
        checks.expect(drift <= SETTLED_DB, f"{mode}: settled over the window",
                      f"halves differ by {drift:.3f} dB")

        if mode == "normal":
            positive, negative = rotation(*whole)
            checks.expect(GAIN_DB[0] <= gain_i <= GAIN_DB[1] and GAIN_DB[0] <= gain_q <= GAIN_DB[1],
                          "normal: passband gain -4 to 1 dB", f"I {gain_i:.3f} dB, Q {gain_q:.3f} dB")
            checks.expect(db(positive / negative) >= ROTATION_DB if negative > 0 else positive > 0,
                          "normal: output turns positive like the tone",
                          f"{db(positive / negative) if negative > 0 else math.inf:.1f} dB")
        elif mode == "xcouple_off":
            checks.expect(abs(gain_i - gain_q) <= MATCH_DB, "xcouple_off: I and Q equal within 0.3 dB",
                          f"I {gain_i:.3f} dB, Q {gain_q:.3f} dB")
            if "normal" in tones:
                normal = db(tones["normal"][0].amplitude / AMPLITUDE)
                checks.expect(abs((gain_i + gain_q) / 2 - normal) >= LOWPASS_APART_DB,
                              "xcouple_off: response differs from normal mode",
                              f"{(gain_i + gain_q) / 2:.2f} dB against {normal:.2f} dB")
            else:
                checks.expect(False, "xcouple_off: response differs from normal mode",
                              "no normal-mode measurement")
    for mode in MODES:
        checks.expect(mode in tones, f"{mode}: measured at its strobe")


async def run_sequence(dut, name, hold):
    checks = Checks(dut, name)
    await reset(dut)
    settles = hold >= SETTLED_HOLD
    dut._log.info(f"hold_cycles = {hold}: filter content " +
                  ("checked" if settles else f"not checked, the model needs {SETTLED_HOLD} cycles to settle"))
    monitor = Monitor(dut)
    meter = Meter(dut, min(SAMPLES, hold)) if settles else None
    taken = await pulse_start(dut, hold)
    await wait_cycles(dut, 6 * hold + 8)
    monitor.stop()
    if meter:
        meter.stop()
    check_sequence(checks, monitor.events, taken, hold)
    if meter:
        check_filter(checks, meter.windows)
    checks.finish()


@cocotb.test(timeout_time=1, timeout_unit="ms")
async def reset_outputs(dut):
    checks = Checks(dut, "reset_outputs")
    dut.hold_cycles.value = 0
    await reset(dut)
    for _ in range(4):
        values = {name: level(getattr(dut, name)) for name in OUTPUTS}
        checks.expect(all(value == 0 for value in values.values()), "outputs low after reset", f"{values}")
        await FallingEdge(dut.clk)
    checks.finish()


@cocotb.test(timeout_time=1, timeout_unit="ms")
async def hold_200(dut):
    await run_sequence(dut, "hold_200", 200)


@cocotb.test(timeout_time=1, timeout_unit="ms")
async def hold_1(dut):
    await run_sequence(dut, "hold_1", 1)


@cocotb.test(timeout_time=10, timeout_unit="ms")
async def hold_65535(dut):
    await run_sequence(dut, "hold_65535", 65535)


@cocotb.test(timeout_time=1, timeout_unit="ms")
async def start_while_busy(dut):
    checks = Checks(dut, "start_while_busy")
    await reset(dut)
    monitor = Monitor(dut)
    taken = await pulse_start(dut, 20)

    # a second start in the xcouple_off mode, with another hold that stays on the input
    await wait_cycles(dut, 28)
    await FallingEdge(dut.clk)
    await pulse_start(dut, 7)
    await wait_cycles(dut, 6 * 20 + 6 * 7 + 8)
    monitor.stop()
    check_sequence(checks, monitor.events, taken, 20)
    checks.finish()


@cocotb.test(timeout_time=1, timeout_unit="ms")
async def start_held(dut):
    checks = Checks(dut, "start_held")
    await reset(dut)
    monitor = Monitor(dut)
    dut.hold_cycles.value = 2
    dut.start.value = 1
    await RisingEdge(dut.clk)
    taken = cycle_of(now_ns())

    # start stays high past the end of the sequence
    await wait_cycles(dut, 20)
    await FallingEdge(dut.clk)
    dut.start.value = 0
    await wait_cycles(dut, 8)
    monitor.stop()
    check_sequence(checks, monitor.events, taken, 2)
    checks.finish()


@cocotb.test(timeout_time=1, timeout_unit="ms")
async def zero_hold(dut):
    checks = Checks(dut, "zero_hold")
    await reset(dut)
    monitor = Monitor(dut)
    taken = await pulse_start(dut, 0)
    await wait_cycles(dut, 20)
    relative = [(cycle - taken, name, value) for cycle, name, value in monitor.events]
    checks.expect(relative == [(0, "error", 1), (1, "error", 0)],
                  "zero hold: error for one cycle and nothing started", f"seen {relative}")

    # a valid start still runs afterwards
    monitor.events.clear()
    await FallingEdge(dut.clk)
    taken = await pulse_start(dut, 3)
    await wait_cycles(dut, 6 * 3 + 8)
    monitor.stop()
    check_sequence(checks, monitor.events, taken, 3)
    checks.finish()


@cocotb.test(timeout_time=1, timeout_unit="ms")
async def reset_mid_sequence(dut):
    checks = Checks(dut, "reset_mid_sequence")
    await reset(dut)
    await pulse_start(dut, 50)

    # reset between edges, inside the xcouple_off window
    await wait_cycles(dut, 160)
    await RisingEdge(dut.clk)
    await Timer(5, unit="ns")
    before = mode_of(dut), level(dut.strobe)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    values = {name: level(getattr(dut, name)) for name in OUTPUTS}
    checks.expect(before == ("xcouple_off", 1), "reset falls in the xcouple_off window", f"{before}")
    checks.expect(all(value == 0 for value in values.values()),
                  "reset returns normal mode before the next edge", f"{values}")

    # nothing resumes after release
    await wait_cycles(dut, 3)
    await FallingEdge(dut.clk)
    monitor = Monitor(dut)
    dut.rst_n.value = 1
    await wait_cycles(dut, 6 * 50)
    checks.expect(monitor.events == [], "no sequence resumes after reset", f"seen {monitor.events[:6]}")

    # and a new start runs
    await FallingEdge(dut.clk)
    taken = await pulse_start(dut, 4)
    await wait_cycles(dut, 6 * 4 + 8)
    monitor.stop()
    check_sequence(checks, monitor.events, taken, 4)
    checks.finish()

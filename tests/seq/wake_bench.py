# cocotb tests of wake_seq with decisions from the link model

from pathlib import Path

import cocotb
import numpy
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.simtime import get_sim_time

from model import link

ROOT = Path(__file__).resolve().parents[2]
PARAMETERS = ROOT / "tests" / "cases" / "model_parameters_tt.json"

PERIOD_NS = 1000

# The specification's level, where the model's errors are negligible, and the level
# at which the model gives a mean bit error of 0.15, so that a good share of frames is
# lost. The second is searched, because the model's error falls steeply with level.
CLEAN_LEVEL_DBM = -60.0
CLEAN_ERROR_MAX = 1e-6
NOISY_ERROR = 0.15
NOISY_ERROR_MIN = 0.02

NOISY_FRAMES = 40

# A stuck output fails its test instead of hanging the run
TIMEOUT_MS = 40


def frame_bits(dut):
    frame = int(dut.START_FRAME.value)
    return [(frame >> (7 - index)) & 1 for index in range(8)]


def expected_wake(received, frame, rearms=()):
    """WAKE after each bit: set by the last eight bits since the reset or a rearm equal to the frame."""
    wake = []
    held = False
    since = 0
    for index in range(len(received)):
        if index in rearms:
            held = False
            since = index
        if not held and index - since >= 7 and received[index - 7:index + 1] == frame:
            held = True
        wake.append(held)
    return wake


def noisy_level(parameters):
    low, high = -110.0, CLEAN_LEVEL_DBM
    for _ in range(40):
        middle = (low + high) / 2
        if sum(link.error_probabilities(middle, parameters)) / 2 > NOISY_ERROR:
            low = middle
        else:
            high = middle
    return (low + high) / 2


class Link:
    def __init__(self, level_dbm, seed):
        self.parameters = link.load_parameters(PARAMETERS)
        self.level_dbm = level_dbm
        self.rng = numpy.random.default_rng(seed)
        self.p_miss, self.p_false = link.error_probabilities(level_dbm, self.parameters)

    def received(self, sent):
        bits = [int(bit) for bit in link.received_bits(list(sent), self.level_dbm, self.parameters, self.rng)]
        assert len(bits) == len(sent) and set(bits) <= {0, 1}, f"model returned {bits} for {list(sent)}"
        return bits


class Sequencer:
    def __init__(self, dut):
        self.dut = dut
        self.violations = []
        self.window_cycles = None
        self.sleep_cycles = None

    async def start(self, window_len, sleep_len):
        dut = self.dut
        dut.rst_n.value = 0
        dut.rearm.value = 0
        dut.dout.value = 0
        dut.window_len.value = window_len
        dut.sleep_len.value = sleep_len
        Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
        cocotb.start_soon(self.monitor())
        await self.reset()

    async def reset(self):
        self.dut.rst_n.value = 0
        for _ in range(2):
            await FallingEdge(self.dut.clk)
        await Timer(PERIOD_NS / 4, unit="ns")
        self.dut.rst_n.value = 1

    async def monitor(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk)
            await ReadOnly()
            en, dis, smp, wake = (int(dut.en.value), int(dut.dis.value),
                                  int(dut.smp.value), int(dut.wake.value))
            now = get_sim_time("ns")
            if dis == en:
                self.violations.append(f"{now} ns: dis equals en")
            if smp and not en:
                self.violations.append(f"{now} ns: smp outside the window")
            if wake and not en:
                self.violations.append(f"{now} ns: en low in the hold")

    async def send(self, bits):
        """Drive each bit on dout from the strobe to the capture, its complement elsewhere."""
        dut = self.dut
        decisions = []
        wakes = []
        for bit in bits:
            dut.dout.value = 1 - bit
            await RisingEdge(dut.smp)
            dut.dout.value = bit
            await RisingEdge(dut.bit_valid)
            await ReadOnly()
            decisions.append(int(dut.bit_out.value))
            wakes.append(bool(dut.wake.value))
            await FallingEdge(dut.clk)
        dut.dout.value = 0
        return decisions, wakes

    async def rearm(self):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.rearm.value = 1
        await RisingEdge(dut.clk)
        released = get_sim_time("ns")
        await ReadOnly()
        state = (int(dut.wake.value), int(dut.en.value), int(dut.dis.value))
        await FallingEdge(dut.clk)
        dut.rearm.value = 0
        return released, state

    async def phase_lengths(self):
        """Window, strobe delay and sleep of the next whole window, in clock periods."""
        dut = self.dut
        await RisingEdge(dut.en)
        rise = get_sim_time("ns")
        await RisingEdge(dut.smp)
        strobe = get_sim_time("ns")
        await FallingEdge(dut.en)
        fall = get_sim_time("ns")
        await RisingEdge(dut.en)
        next_rise = get_sim_time("ns")
        return ((fall - rise) / PERIOD_NS, (strobe - rise) / PERIOD_NS,
                (next_rise - fall) / PERIOD_NS)


def check(failures, condition, message):
    if not condition:
        failures.append(message)


def report(sequencer, failures):
    failures = failures + sequencer.violations
    assert not failures, "; ".join(failures[:10])


def clean_link(seed, failures):
    channel = Link(CLEAN_LEVEL_DBM, seed)
    check(failures, max(channel.p_miss, channel.p_false) < CLEAN_ERROR_MAX,
          f"errors at {CLEAN_LEVEL_DBM} dBm are not negligible: {channel.p_miss:.3g}, {channel.p_false:.3g}")
    return channel


# Wake on the frame

@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def full_frame_wakes(dut):
    failures = []
    frame = frame_bits(dut)
    channel = clean_link(11, failures)
    sequencer = Sequencer(dut)
    await sequencer.start(6, 994)

    sent = [0] * 8 + frame + [1, 0]
    received = channel.received(sent)
    check(failures, received == sent, f"decisions {received} differ from {sent}")
    decisions, wakes = await sequencer.send(received)

    check(failures, decisions == received, f"bit_out {decisions}, expected {received}")
    check(failures, wakes == [False] * 15 + [True] * 3, f"wake {wakes}")
    report(sequencer, failures)


async def expect_no_wake(dut, sent, seed, what):
    failures = []
    channel = clean_link(seed, failures)
    sequencer = Sequencer(dut)
    await sequencer.start(6, 2)

    received = channel.received(sent)
    check(failures, received == sent, f"decisions {received} differ from {sent}")
    decisions, wakes = await sequencer.send(received)

    check(failures, decisions == received, f"bit_out {decisions}, expected {received}")
    check(failures, not any(wakes), f"wake {wakes} on {what}")
    report(sequencer, failures)


@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
@cocotb.parametrize(position=list(range(8)))
async def one_wrong_bit(dut, position):
    sent = frame_bits(dut)
    sent[position] ^= 1
    await expect_no_wake(dut, sent, 20 + position, f"the frame with bit {position} wrong")


@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
@cocotb.parametrize(shift=list(range(1, 8)))
async def shifted_frame(dut, shift):
    frame = frame_bits(dut)
    await expect_no_wake(dut, frame[shift:] + frame[:shift], 30 + shift, f"the frame rotated by {shift}")


# Hold and rearm

@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def hold_until_rearm(dut):
    failures = []
    frame = frame_bits(dut)
    channel = clean_link(40, failures)
    sequencer = Sequencer(dut)
    await sequencer.start(6, 3)

    # The bits in the hold end on the frame's first bit, so a correlator that
    # kept its fill across the rearm would match the seven bits sent after it.
    sent = frame + [0, 1, 1, 0, frame[0]]
    received = channel.received(sent)
    check(failures, received == sent, f"decisions {received} differ from {sent}")
    decisions, wakes = await sequencer.send(received)
    check(failures, decisions == received, f"bit_out {decisions} in the hold, expected {received}")
    check(failures, wakes == [False] * 7 + [True] * 6, f"wake {wakes}")
    check(failures, int(dut.en.value) == 1 and int(dut.dis.value) == 0, "chain not on in the hold")

    released, state = await sequencer.rearm()
    check(failures, state == (0, 0, 1), f"wake, en, dis = {state} after rearm")
    await RisingEdge(dut.en)
    sleep = (get_sim_time("ns") - released) / PERIOD_NS
    check(failures, sleep == 3, f"sleep after rearm lasted {sleep} cycles")

    sent = frame[1:] + frame
    received = channel.received(sent)
    check(failures, received == sent, f"decisions {received} differ from {sent}")
    decisions, wakes = await sequencer.send(received)
    check(failures, decisions == received, f"bit_out {decisions}, expected {received}")
    check(failures, wakes == [False] * 14 + [True], f"wake {wakes} after rearm")
    report(sequencer, failures)


# Frames lost at a low level

@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def noisy_frames(dut):
    failures = []
    frame = frame_bits(dut)
    level = noisy_level(link.load_parameters(PARAMETERS))
    channel = Link(level, 50)
    check(failures, (channel.p_miss + channel.p_false) / 2 > NOISY_ERROR_MIN,
          f"errors at {level:.1f} dBm too rare: {channel.p_miss:.3g}, {channel.p_false:.3g}")
    sequencer = Sequencer(dut)
    await sequencer.start(6, 2)

    # Four idle bits ahead of each frame; a rearm follows each WAKE
    received_all, wakes_all, rearms = [], [], []
    woken = 0
    for _ in range(NOISY_FRAMES):
        sent = [0] * 4 + frame
        received = channel.received(sent)
        decisions, wakes = await sequencer.send(received)
        check(failures, decisions == received, f"bit_out {decisions}, expected {received}")
        received_all += received
        wakes_all += wakes
        if wakes[-1]:
            woken += 1
            await sequencer.rearm()
            rearms.append(len(received_all))

    reference = expected_wake(received_all, frame, set(rearms))
    check(failures, wakes_all == reference,
          f"wake differs from the received bits at bit {next((i for i, (a, b) in enumerate(zip(wakes_all, reference)) if a != b), None)}")
    dut._log.info("%d of %d frames woke the sequencer at %.1f dBm (p_miss %.3g, p_false %.3g)",
                  woken, NOISY_FRAMES, level, channel.p_miss, channel.p_false)
    check(failures, 0 < woken < NOISY_FRAMES, f"{woken} of {NOISY_FRAMES} frames woke, no loss shown")
    report(sequencer, failures)


# Clamped lengths

@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
@cocotb.parametrize(setting=[(0, 2), (1, 2), (2, 2), (3, 3)])
async def window_clamp(dut, setting):
    window_len, cycles = setting
    failures = []
    channel = clean_link(60 + window_len, failures)
    sequencer = Sequencer(dut)
    await sequencer.start(window_len, 4)

    window, strobe, sleep = await sequencer.phase_lengths()
    check(failures, window == cycles, f"window_len {window_len}: window of {window} cycles")
    check(failures, strobe == cycles - 0.5, f"window_len {window_len}: smp {strobe} cycles after en")
    check(failures, sleep == 4, f"window_len {window_len}: sleep of {sleep} cycles")

    sent = [1, 0, 1, 1]
    received = channel.received(sent)
    decisions, _ = await sequencer.send(received)
    check(failures, decisions == received, f"bit_out {decisions}, expected {received}")
    report(sequencer, failures)


@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
@cocotb.parametrize(setting=[(0, 1), (1, 1), (2, 2)])
async def sleep_clamp(dut, setting):
    sleep_len, cycles = setting
    failures = []
    channel = clean_link(70 + sleep_len, failures)
    sequencer = Sequencer(dut)
    await sequencer.start(3, sleep_len)

    window, strobe, sleep = await sequencer.phase_lengths()
    check(failures, sleep == cycles, f"sleep_len {sleep_len}: sleep of {sleep} cycles")
    check(failures, window == 3 and strobe == 2.5, f"sleep_len {sleep_len}: window {window}, smp {strobe}")

    sent = [0, 1, 1, 0]
    received = channel.received(sent)
    decisions, _ = await sequencer.send(received)
    check(failures, decisions == received, f"bit_out {decisions}, expected {received}")
    report(sequencer, failures)

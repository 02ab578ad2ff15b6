"""Controller reference"""

import heapq
from dataclasses import dataclass, field

WARMUP = 16
CUTOFF = 24
TIMEOUT_PERIODS = 512
RAW_DELAY_PS = 400
FLIP_DELAY_PS = 10_000
OUTPUTS = ("en_core", "valid", "bit_out", "alarm")


class StimulusError(Exception):
    pass


@dataclass
class Controller:
    """trng_ctrl at the level of its clock edges and asynchronous controls.

    Every flop is updated from the values before the edge, and the
    asynchronous clears hold while their control is asserted, as in the RTL.
    """

    warmup: int = WARMUP
    en: bool = False
    rst_n: bool = False
    dec: int = 0
    sync0: bool = False
    sync1: bool = False
    reload: int = 15
    count: int | None = None
    raw_late: bool = False
    raw_late_source: int | None = None
    run_length: int = 0
    last_bit: bool = False
    alarm: bool = False
    valid: bool = False
    bit_out: bool = False
    keep: bool | None = None
    armed: bool = False
    ring_count: int = 0
    expired: bool = False

    @property
    def en_core(self):
        """The core is on while EN is high, and afterwards until keep clears."""
        if not self.armed or self.expired:
            return self.en
        if self.keep is None:
            raise StimulusError("keep is armed before it was ever set")
        return self.en or self.keep

    def settle(self):
        """Apply every asynchronous control that is asserted."""
        if not self.rst_n:
            self.sync0 = self.sync1 = False
            self.reload = 15
            self.raw_late, self.raw_late_source = False, None
            self.run_length, self.last_bit, self.alarm = 0, False, False
            self.armed = False
        if not (self.en and self.rst_n):
            self.sync0 = False
            self.valid = self.bit_out = False
        if self.en:
            self.keep = True
        if self.en or not self.rst_n:
            self.ring_count, self.expired = 0, False
        if not (self.en_core and self.rst_n):
            self.sync1 = False

    def rising_edge(self):
        """One rising edge of clk; returns (slot, released)."""
        if not self.rst_n:
            self.count = self.warmup - 1
            return False, False
        run = self.sync1

        # synchronise the enable
        next_sync0 = self.en
        next_sync1 = self.sync0

        # count warm-up and decimation
        slot = run and self.count == 0
        if not run:
            self.count = self.warmup - 1
            self.reload = (self.dec - 1) % 16
        elif self.count == 0:
            self.count = self.reload
        else:
            self.count -= 1

        # test repetitions
        released = False
        if slot and not self.alarm:
            repeated = self.run_length > 0 and self.raw_late == self.last_bit
            if not repeated:
                self.run_length, self.last_bit = 1, self.raw_late
                released = True
            elif self.run_length == CUTOFF - 1:
                self.alarm = True
            else:
                self.run_length += 1
                released = True

        # release the bit
        self.valid = released
        if released:
            self.bit_out = self.raw_late
        self.sync0, self.sync1 = next_sync0, next_sync1
        self.settle()
        return slot, released and self.valid

    def falling_edge(self, raw, source=None):
        """One falling edge of clk: retime RAW and decide whether to keep the core on."""
        if self.rst_n:
            self.raw_late, self.raw_late_source = bool(raw), source
        if not self.en:
            if self.keep is not None:
                self.keep = self.keep and self.sync1
            elif not self.sync1:
                self.keep = False
        self.settle()

    def ring_edge(self):
        """One rising edge of the ring: arm keep, and count towards the timeout."""
        if self.rst_n:
            self.armed = True
        if not self.en and self.rst_n:
            self.ring_count += 1
            if self.ring_count >= TIMEOUT_PERIODS:
                self.expired = True
        self.settle()


@dataclass
class Stimulus:
    """Inputs of one bench case, with times in ps.

    clock holds the level changes of the core's clock before any gating, and
    raw holds one bit for each rising edge of clk, which the sampler presents
    RAW_DELAY_PS after that edge. Every list starts at time 0, and RST_N must
    be low there.
    """

    clock: list
    enable: list
    reset_n: list
    decimation: list
    raw: list
    end_ps: int
    ring_half_ps: int = 550
    gated: bool = False
    warmup: int = WARMUP
    reset_on_edge: bool = False


@dataclass
class Response:
    outputs: dict = field(default_factory=lambda: {name: [] for name in OUTPUTS})
    timeouts: list = field(default_factory=list)
    releases: list = field(default_factory=list)
    slots: list = field(default_factory=list)


CLOCK, INPUT, RAW, RING = range(4)
KIND_NAMES = ("clock", "input", "raw", "ring")
INPUT_NAMES = ("en", "rst_n", "dec")


def check_waveform(name, waveform, end_ps):
    if not waveform or waveform[0][0] != 0:
        raise StimulusError(f"{name} has no value at time 0")
    times = [time for time, _ in waveform]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise StimulusError(f"{name} changes are not in strictly rising time order")
    if times[-1] > end_ps:
        raise StimulusError(f"{name} changes after the end of the case")


def interacting(first, second, stimulus):
    """Whether two events at the same instant would race in the testbench."""
    kinds = {first[1], second[1]}
    if kinds in ({INPUT}, {RAW, RING}, {RAW, INPUT}):
        return False
    if kinds == {CLOCK, INPUT} and stimulus.reset_on_edge:
        other = first if first[1] == INPUT else second
        if other[3][0] == "rst_n":
            return False
    return True


def simulate(stimulus):
    """Run one case and return the expected outputs."""
    check_waveform("clock", stimulus.clock, stimulus.end_ps)
    check_waveform("en", stimulus.enable, stimulus.end_ps)
    check_waveform("rst_n", stimulus.reset_n, stimulus.end_ps)
    check_waveform("dec", stimulus.decimation, stimulus.end_ps)
    if stimulus.reset_n[0][1]:
        raise StimulusError("RST_N is not low at time 0")
    if stimulus.ring_half_ps <= 0:
        raise StimulusError("the ring's half period must be positive")

    controller = Controller(warmup=stimulus.warmup)
    response = Response()
    queue = []
    sequence = 0

    def push(time, kind, payload):
        nonlocal sequence
        heapq.heappush(queue, (time, kind, sequence, payload))
        sequence += 1

    for time, level in stimulus.clock:
        push(time, CLOCK, bool(level))
    for name, waveform in zip(INPUT_NAMES, (stimulus.enable, stimulus.reset_n, stimulus.decimation)):
        for time, value in waveform:
            push(time, INPUT, (name, value))

    source = False
    clock = False
    en_core = None
    ring_generation = 0
    raw_level, raw_source = False, None
    edges = 0
    recorded = {}

    def update(time):
        """Follow en_core and the gated clock until nothing moves."""
        nonlocal en_core, clock, ring_generation, edges
        while True:
            core = controller.en_core
            if core != en_core:
                if en_core is not None and not core and controller.expired:
                    response.timeouts.append(time)
                en_core = core
                ring_generation += 1
                if core:
                    push(time + stimulus.ring_half_ps, RING, ring_generation)
                controller.settle()
                continue
            level = source and en_core if stimulus.gated else source
            if level == clock:
                return
            clock = level
            if level:
                if time == 0:
                    raise StimulusError("clk rises at time 0")
                if edges >= len(stimulus.raw):
                    raise StimulusError(f"the raw stream ends after {len(stimulus.raw)} bits")
                slot, released = controller.rising_edge()
                if slot:
                    response.slots.append((time, controller.raw_late_source, released))
                if released:
                    response.releases.append((time, int(controller.bit_out)))
                push(time + RAW_DELAY_PS, RAW, ("sample", edges))
                edges += 1
            else:
                controller.falling_edge(raw_level, raw_source)
                push(time + FLIP_DELAY_PS, RAW, ("flip", None))

    while queue:
        time = queue[0][0]
        if time > stimulus.end_ps:
            break
        batch = []
        while queue and queue[0][0] == time:
            batch.append(heapq.heappop(queue))
        live = [event for event in batch if event[1] != RING or event[3] == ring_generation]
        for first in range(len(live)):
            for second in range(first + 1, len(live)):
                if time > 0 and interacting(live[first], live[second], stimulus):
                    raise StimulusError(
                        f"{KIND_NAMES[live[first][1]]} and {KIND_NAMES[live[second][1]]} "
                        f"events coincide at {time} ps"
                    )

        for _, kind, _, payload in batch:
            if kind == CLOCK:
                source = payload
            elif kind == INPUT:
                name, value = payload
                if name == "en":
                    controller.en = bool(value)
                elif name == "rst_n":
                    controller.rst_n = bool(value)
                else:
                    if not 0 <= value <= 15:
                        raise StimulusError(f"DEC = {value} at {time} ps")
                    controller.dec = value
                controller.settle()
            elif kind == RAW:
                action, index = payload
                if action == "sample":
                    raw_level, raw_source = bool(stimulus.raw[index]), index
                else:
                    raw_level, raw_source = not raw_level, None
            elif kind == RING:
                if payload != ring_generation or not en_core:
                    continue
                controller.ring_edge()
                push(time + 2 * stimulus.ring_half_ps, RING, payload)
            update(time)

        # record the settled outputs of this instant
        values = {
            "en_core": en_core,
            "valid": controller.valid,
            "bit_out": controller.bit_out,
            "alarm": controller.alarm,
        }
        for name, value in values.items():
            if recorded.get(name) != value:
                response.outputs[name].append((time, int(value)))
                recorded[name] = value
    return response


def expected_first_release(warmup=WARMUP):
    """Rising edge of clk, counted from the first one after EN rises, of the first release."""
    return warmup + 2

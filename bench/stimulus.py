#!/usr/bin/env python3
# ============================================================================
# stimulus.py - PWL sources of the checkerboard and read benches
# ============================================================================

import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

WORDS = 16
BITS = 16
ADDRESS_BITS = 4

PERIOD = 10.0               # ns, read and power-down benches
CHECKERBOARD_PERIOD = 7.0   # ns, fits the SAFE read and the restore at ss_cold
RAMP = 0.1           # ns, 0 to 100 %
HOLD = 0.1           # ns after a rising edge
SETTLE = 0.2         # ns after an idle edge, for PD and MODE
POWER_ON = 12.0      # ns, first PD release, 10 ns after the VDD ramp ends

# The first read of each checkerboard wake is taken at the first edge after
# the longest wake time of the five corners (6.46 ns at ss_cold), so that one
# stimulus reads at the wake time at every corner.
WAKE_READ = CHECKERBOARD_PERIOD - SETTLE    # ns from PD release to the read edge

# Source times of the setup bench. Against the rise of clkbuf_4, a pin of
# buf_2 lands 20 to 34 ps early when it rises and 17 ps early to 49 ps late
# when it falls, by corner, so pins leave the window at a time for each
# direction. The window at the pins was then at most 0.995 ns before and
# 0.096 ns after the edge at the five corners, inside the quoted 1.0 and 0.1.
SETUP_LEAD = 0.96                   # ns before the CLK source edge
HOLD_LAG = {1: 0.114, 0: 0.045}     # ns after it, for a rising (1) and falling (0) pin

FAST = 1
SAFE = 0

SOURCES = (["clk_src", "en_src", "we_src", "mode_src", "pd_src"]
           + [f"a_src{bit}" for bit in range(ADDRESS_BITS)]
           + [f"d_src{bit}" for bit in range(BITS)])

HERE = Path(__file__).resolve().parent


@dataclass(frozen=True)
class Cycle:
    edge: float          # ns, start of the CLK source rising ramp
    fall: float          # ns, start of the following falling ramp
    operation: str       # idle, write or read
    address: int
    data: int            # word written, or word a read must return
    mode: int

    @property
    def access(self):
        return self.operation != "idle"


@dataclass
class Sequence:
    name: str
    timing: str                                      # falling or hold
    cycles: list = field(default_factory=list)
    events: list = field(default_factory=list)       # (ns, {pin: level})
    initial: dict = field(default_factory=dict)
    power_up_release: float = 0.0
    power_downs: list = field(default_factory=list)  # (PD rise, PD fall) in ns
    stop: float = 0.0
    high: dict = field(default_factory=dict)
    extra: dict = field(default_factory=dict)        # name: (initial, [(ns, level)])

    @property
    def reads(self):
        return [cycle for cycle in self.cycles if cycle.operation == "read"]

    @property
    def accesses(self):
        return [cycle for cycle in self.cycles if cycle.access]

    def first_access_after(self, moment, operation=None):
        for cycle in self.cycles:
            if cycle.edge > moment and cycle.access and operation in (None, cycle.operation):
                return cycle
        raise ValueError(f"no access after {moment} ns")


def pins(enable, write, address, data):
    levels = {"en_src": enable, "we_src": write}
    levels.update({f"a_src{bit}": address >> bit & 1 for bit in range(ADDRESS_BITS)})
    levels.update({f"d_src{bit}": data >> bit & 1 for bit in range(BITS)})
    return levels


def taken(cycle):
    return pins(1, int(cycle.operation == "write"), cycle.address, cycle.data)


def opposite(cycle):
    # Every pin that the edge takes, inverted, with EN low
    return pins(0, int(cycle.operation != "write"), cycle.address ^ (WORDS - 1), cycle.data ^ 0xFFFF)


# ----------------------------------------------------------------------------
# Sequence builder
# ----------------------------------------------------------------------------

class Builder:

    def __init__(self, name, timing, first_edge, period=PERIOD):
        self.sequence = Sequence(name, timing)
        self.period = period
        self.next_edge = first_edge
        self.mode = FAST
        self.pd_rise = 0.0
        self.address = 0
        self.data = 0
        self.memory = {}
        self.sequence.initial = {"clk_src": 0, "mode_src": FAST, "pd_src": 1,
                                 **pins(0, 0, 0, 0)}

    def cycle(self, operation, address=None, data=None):
        if operation == "write":
            self.address, self.data = address, data
            self.memory[address] = data
        elif operation == "read":
            self.address, self.data = address, self.memory[address]
        edge = self.next_edge
        self.sequence.cycles.append(Cycle(edge, edge + self.period / 2, operation, self.address,
                                          self.data, self.mode))
        self.next_edge = edge + self.period

    def idle(self, count):
        for _ in range(count):
            self.cycle("idle")

    def write(self, address, data):
        self.cycle("write", address, data)

    def read(self, address):
        self.cycle("read", address)

    def switch(self, moment=None, **levels):
        last = self.sequence.cycles[-1] if self.sequence.cycles else None
        if moment is None:
            if last is None or last.access:
                raise ValueError("PD and MODE change only after an idle edge")
            moment = last.edge + SETTLE
        if "mode" in levels:
            self.mode = levels["mode"]
            self.sequence.events.append((moment, {"mode_src": self.mode}))
        if "pd" in levels:
            self.sequence.events.append((moment, {"pd_src": levels["pd"]}))
            if levels["pd"]:
                self.pd_rise = moment
            elif self.sequence.power_up_release == 0:
                self.sequence.power_up_release = moment
            else:
                self.sequence.power_downs.append((self.pd_rise, moment))
        return moment

    def park(self, release, high, low, trap):
        # Hold CLK high from the last idle edge through the wake, with an
        # access on the pins that no edge may take.
        last = self.sequence.cycles[-1]
        self.sequence.cycles[-1] = replace(last, fall=release + high)
        self.sequence.events.append((last.edge + HOLD, trap))
        self.next_edge = release + high + low

    def finish(self, after, mode_level="{vdd}"):
        self.sequence.stop = self.sequence.cycles[-1].edge + after
        self.sequence.high = {name: "{vdd}" for name in SOURCES}
        self.sequence.high["mode_src"] = mode_level
        return self.sequence


def checkerboard_word(address, inverse=False):
    word = 0xAAAA if address % 2 == 0 else 0x5555
    return word ^ 0xFFFF if inverse else word


def checkerboard():
    build = Builder("checkerboard", "falling", first_edge=CHECKERBOARD_PERIOD,
                    period=CHECKERBOARD_PERIOD)
    up, down = range(WORDS), range(WORDS - 1, -1, -1)

    # power-up
    build.idle(3)
    build.switch(pd=0)
    build.idle(2)

    # checkerboard, FAST then SAFE
    for address in up:
        build.write(address, checkerboard_word(address))
    for address in up:
        build.read(address)
    build.idle(1)
    build.switch(mode=SAFE)
    for address in down:
        build.read(address)

    # inverse, read after the first power-down in FAST at the first edge
    # after the release
    for address in down:
        build.write(address, checkerboard_word(address, inverse=True))
    build.idle(1)
    build.switch(pd=1, mode=FAST)
    build.idle(6)
    build.switch(pd=0)
    for address in up:
        build.read(address)

    # second power-down, woken with CLK parked high
    build.idle(1)
    build.switch(pd=1, mode=SAFE)
    build.idle(6)
    release = build.switch(pd=0)
    build.park(release, high=WAKE_READ - CHECKERBOARD_PERIOD / 2, low=CHECKERBOARD_PERIOD / 2,
               trap=pins(1, 1, 0, 0xFFFF))
    for address in up:
        build.read(address)
    build.idle(1)

    return build.finish(after=CHECKERBOARD_PERIOD)


def read_access():
    build = Builder("read_access", "hold", first_edge=PERIOD)
    build.switch(moment=POWER_ON, pd=0)
    build.idle(1)
    build.write(0, 0x0000)
    build.write(WORDS - 1, 0xFFFF)
    for address in (WORDS - 1, 0, WORDS - 1, 0):
        build.read(address)

    # SAFE reads of both words, for the sense-node split of the SAFE tap
    build.idle(1)
    build.switch(mode=SAFE)
    for address in (WORDS - 1, 0):
        build.read(address)
    return build.finish(after=PERIOD, mode_level="{mode*vdd}")


def model_write_read(name):
    # One write and one FAST read of a word that raises every Q bit from the
    # reset after power-up.
    build = Builder(name, "hold", first_edge=CHECKERBOARD_PERIOD, period=CHECKERBOARD_PERIOD)
    build.switch(moment=POWER_ON, pd=0)
    build.idle(2)
    build.write(WORDS - 1, 0xFFFF)
    build.read(WORDS - 1)
    return build


def model_read():
    return model_write_read("model_read").finish(after=CHECKERBOARD_PERIOD, mode_level="{mode*vdd}")


def wl_pulse():
    # A word that raises every Q bit and then its inverse, so the full
    # column reads both ways on the one row whose cells the reduced macro keeps.
    build = model_write_read("wl_pulse")
    build.write(WORDS - 1, 0x0000)
    build.read(WORDS - 1)
    return build.finish(after=CHECKERBOARD_PERIOD)


def pd_current():
    # Cells written first, because a cell that was never written powers up
    # balanced in ngspice and draws crowbar current at its metastable point.
    build = Builder("pd_current", "falling", first_edge=PERIOD)
    build.idle(3)
    build.switch(pd=0)
    build.idle(2)
    for address in range(WORDS):
        build.write(address, checkerboard_word(address))
    build.idle(1)
    build.switch(pd=1)
    return build.finish(after=200.0)


SETUP_ROWS = (0b0110, 0b1001)
SETUP_WORD = 0xC3A5
# The seed ends after VDDP is past 85% at ss_cold and 0.8 ns before QRST
# falls at ff_hot.
SEED_ON = 1.0        # ns before PD release
SEED_OFF = 3.3       # ns after PD release


def setup():
    # Two rows whose addresses differ in every bit, holding inverse words.
    # The reads follow a write and a read of the other row in both orders,
    # the last order in the reads after the wake.
    build = Builder("setup", "window", first_edge=POWER_ON + 10.0, period=CHECKERBOARD_PERIOD)
    build.switch(moment=POWER_ON, pd=0)
    first, second = SETUP_ROWS
    word = SETUP_WORD
    build.write(first, word)
    build.write(second, word ^ 0xFFFF)
    build.read(first)
    build.write(first, word)
    build.read(second)
    build.read(first)

    # Power-down, then a wake with CLK parked high over a write of 0xFFFF
    # into the first row, which the pins carry with EN low from the last
    # access on. The latches keep that write through a short power-down, so
    # a false access in the wake writes the first row. The bench seeds the
    # EN latch to 1 while seed_src is high.
    trap = pins(1, 1, first, 0xFFFF)
    build.sequence.events.append((build.sequence.cycles[-1].fall, {**trap, "en_src": 0}))
    build.idle(1)
    build.switch(pd=1)
    build.idle(1)
    release = build.switch(pd=0)
    build.park(release, high=9.0, low=CHECKERBOARD_PERIOD / 2, trap=trap)
    build.read(first)
    build.read(second)

    sequence = build.finish(after=CHECKERBOARD_PERIOD)
    sequence.initial.update(opposite(sequence.accesses[0]))
    sequence.extra["seed_src"] = (0, [(release - SEED_ON, 1), (release + SEED_OFF, 0)])
    return sequence


# ----------------------------------------------------------------------------
# Source waveforms
# ----------------------------------------------------------------------------

def input_time(sequence, previous):
    return previous.fall if sequence.timing == "falling" else previous.edge + HOLD


def window_changes(sequence):
    # Each access holds its inputs from SETUP_LEAD before to HOLD_LAG after
    # its edge, the inverse of them after that, and the inverse of the next
    # access from the falling edge before it.
    events = []
    for previous, cycle in zip([None] + sequence.cycles, sequence.cycles):
        if cycle.access:
            if previous:
                events.append((previous.fall, opposite(cycle)))
            events.append((cycle.edge - SETUP_LEAD, taken(cycle)))
            for level in (1, 0):
                out = {name: level for name, value in opposite(cycle).items() if value == level}
                events.append((cycle.edge + HOLD_LAG[level], out))
        elif previous:
            events.append((previous.fall, {"en_src": 0}))
    return events


def changes(sequence):
    events = list(sequence.events)
    for cycle in sequence.cycles:
        events.append((cycle.edge, {"clk_src": 1}))
        events.append((cycle.fall, {"clk_src": 0}))
    if sequence.timing == "window":
        return sorted(events + window_changes(sequence), key=lambda event: event[0])
    for previous, cycle in zip(sequence.cycles, sequence.cycles[1:]):
        if cycle.operation == "write":
            levels = pins(1, 1, cycle.address, cycle.data)
        elif cycle.operation == "read":
            levels = {name: level for name, level in pins(1, 0, cycle.address, 0).items()
                      if not name.startswith("d_src")}
        else:
            levels = {"en_src": 0}
        events.append((input_time(sequence, previous), levels))
    return sorted(events, key=lambda event: event[0])


def ramps(initial, events, stop):
    # Levels are 0 or 1, and each change ramps over RAMP from its listed time.
    level = dict(initial)
    points = {name: [(0.0, value)] for name, value in level.items()}
    for moment, levels in events:
        for name, new in levels.items():
            if new != level[name]:
                points[name] += [(moment, level[name]), (moment + RAMP, new)]
                level[name] = new
    for name in points:
        points[name].append((stop, level[name]))
    return points


def waveforms(sequence):
    points = ramps({name: sequence.initial[name] for name in SOURCES}, changes(sequence), sequence.stop)
    for name, (initial, steps) in sequence.extra.items():
        points |= ramps({name: initial}, [(moment, {name: new}) for moment, new in steps], sequence.stop)
    return points


# ----------------------------------------------------------------------------
# Include files
# ----------------------------------------------------------------------------

def number(ns):
    text = f"{ns:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "0" else f"{text}n"


def render(sequence, description):
    name = f"{sequence.name}_stimulus.spice"
    rule = "* " + "=" * 76
    lines = [rule, f"* {name} - {description}", rule,
             "* Generated by bench/stimulus.py, so it must not be edited by hand.",
             "* Change the generator and run python3 bench/stimulus.py again.",
             f"* The sequence ends at {number(sequence.stop)}s.", ""]
    for source, points in waveforms(sequence).items():
        high = sequence.high.get(source, "{vdd}")
        pairs = [f"{number(moment)} {high if level else 0}"
                 for moment, level in points]
        lines.append(f"V{source} {source} 0 PWL(")
        for start in range(0, len(pairs), 6):
            lines.append("+ " + "  ".join(pairs[start:start + 6]))
        lines[-1] += ")"
    return "\n".join(lines) + "\n"


FILES = {
    "checkerboard_stimulus.spice": (checkerboard, "checkerboard bench sources"),
    "read_access_stimulus.spice": (read_access, "read access bench sources"),
    "pd_current_stimulus.spice": (pd_current, "power-down current bench sources"),
    "model_read_stimulus.spice": (model_read, "model bench macro read sources"),
    "setup_stimulus.spice": (setup, "setup, hold and seeded wake sources"),
    "wl_pulse_stimulus.spice": (wl_pulse, "word-line pulse bench sources"),
}


def main():
    for name, (make, description) in FILES.items():
        (HERE / name).write_text(render(make(), description))
        print(f"wrote bench/{name}")


if __name__ == "__main__":
    sys.exit(main())

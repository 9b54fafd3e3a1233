"""Cycle schedules of the macro benches, written out as PWL sources on the macro's pins."""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

PERIOD = 20e-9
HIGH = 10e-9
FIRST_RISE = 10e-9
EDGE = 100e-12
INPUT_DELAY = 5e-9
SOURCE_OHMS = 1000
WORD = 0xA5A5
ROW = 5


CONTROL = Path(__file__).resolve().parent.parent / "rtl" / "clire_ctrl.sv"
LAST_STEP = re.compile(r"localparam\s+logic\s*\[\d+:0\]\s*LastStep\s*=\s*\d+'d(\d+)\s*;")


def search_edges(source=CONTROL):
    """Rising edges from the reset release to READY, read from the control logic's last search step.

    Step 0 is taken at the first edge after the release and READY rises at the edge of the last step.
    """
    found = LAST_STEP.findall(Path(source).read_text())
    if len(found) != 1:
        raise ValueError(f"{source} does not declare LastStep exactly once")
    return int(found[0]) + 1


# one idle cycle past READY before the first access
SEARCH_EDGES = search_edges()
WAIT = SEARCH_EDGES + 1


@dataclasses.dataclass
class Cycle:
    op: str = "nop"
    addr: int = 0
    data: int = 0
    reset: bool = False
    force: bool = False
    code: int = 8
    high: float = HIGH
    tag: str = ""


class Schedule:
    """Cycle k starts at its rising edge; its inputs are driven from INPUT_DELAY after the edge before."""

    def __init__(self, cycles):
        self.cycles = list(cycles)
        self.rises, time = [], FIRST_RISE
        for cycle in self.cycles:
            if cycle.op not in ("nop", "read", "write"):
                raise ValueError(f"unknown operation {cycle.op}")
            self.rises.append(time)
            time += cycle.high + PERIOD - HIGH
        self.end = time

    def reads(self):
        """(cycle, address, expected word or None) for each read, following the writes before it."""
        memory, found = {}, []
        for index, cycle in enumerate(self.cycles):
            if cycle.op == "write":
                memory[cycle.addr] = cycle.data
            elif cycle.op == "read":
                found.append((index, cycle.addr, memory.get(cycle.addr)))
        return found

    def index(self, tag):
        return [index for index, cycle in enumerate(self.cycles) if cycle.tag == tag]

    def first_access(self):
        """Index of the first read or write after the last reset cycle."""
        last = max((index for index, cycle in enumerate(self.cycles) if cycle.reset), default=-1)
        found = [index for index, cycle in enumerate(self.cycles) if index > last and cycle.op != "nop"]
        if not found:
            raise ValueError("the schedule has no access after its reset")
        return found[0]

    def release(self):
        """Time at which reset is last released."""
        last = max(index for index, cycle in enumerate(self.cycles) if cycle.reset)
        return self.rises[last] + INPUT_DELAY

    def levels(self):
        """Pin name to a list of (time, 0 or 1)."""
        pins = {"CLK": [], "RST_N": [], "CE": [], "WE": [], "TRIM_FORCE": []}
        pins |= {f"A{bit}": [] for bit in range(4)} | {f"DIN{bit}": [] for bit in range(16)} | {f"TV{bit}": [] for bit in range(4)}
        for index, (cycle, rise) in enumerate(zip(self.cycles, self.rises)):
            pins["CLK"] += [(rise, 1), (rise + cycle.high, 0)]
            start = rise - (self.cycles[index - 1].high + PERIOD - HIGH) + INPUT_DELAY if index else 0.0
            values = {"RST_N": int(not cycle.reset), "CE": int(cycle.op != "nop"), "WE": int(cycle.op == "write"),
                      "TRIM_FORCE": int(cycle.force)}
            values |= {f"A{bit}": cycle.addr >> bit & 1 for bit in range(4)}
            values |= {f"DIN{bit}": cycle.data >> bit & 1 for bit in range(16)}
            values |= {f"TV{bit}": cycle.code >> bit & 1 for bit in range(4)}
            for name, value in values.items():
                pins[name].append((start, value))
        return pins

    def spice(self):
        lines = [f"* pin drivers, {len(self.cycles)} cycles", f".param stimulus_end={self.end:.7e}"]
        for name, changes in self.levels().items():
            points, level = [(0.0, changes[0][1] if changes[0][0] == 0 else 0)], None
            for time, value in changes:
                if value != points[-1][1]:
                    points += [(time, points[-1][1]), (time + EDGE, value)]
            words = " ".join(f"{time:.7e} {'{vdd}' if value else '0'}" for time, value in points)
            lines.append(f"vpin_{name.lower()} pin_{name.lower()} 0 pwl({words})")
            lines.append(f"rpin_{name.lower()} pin_{name.lower()} {name} {SOURCE_OHMS}")
        return "\n".join(wrap(line) for line in lines) + "\n"


def wrap(line, width=100):
    out, current = [], ""
    for word in line.split(" "):
        if current and len(current) + len(word) + 1 > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    return "\n".join(out + [current])


def startup(force=False, code=8, wait=WAIT):
    """Two reset cycles, then idle cycles until the search has ended."""
    return [Cycle(reset=True, force=force, code=code)] * 2 + [Cycle(force=force, code=code)] * wait


def pattern():
    cycles = startup()
    for inverse in (False, True):
        words = [(0x5555 if (row % 2) ^ inverse else 0xAAAA) for row in range(16)]
        cycles += [Cycle("write", row, words[row]) for row in range(16)]
        cycles += [Cycle("read", row, tag="check") for row in range(16)]
    return Schedule(cycles + [Cycle()])


def retention(hold=10e-6):
    """A word in ROW and its inverse in the next row, so that every write bitline holds the level opposite ROW's."""
    cycles = startup()
    cycles += [Cycle("write", ROW, WORD), Cycle("write", ROW + 1, ~WORD & 0xFFFF)]
    cycles += [Cycle(high=hold - 46e-9), Cycle("read", ROW, tag="hold")]
    cycles += [Cycle(high=hold - 30e-9), Cycle("read", ROW, tag="hold2"), Cycle()]
    return Schedule(cycles)


def read_access():
    cycles = startup()
    # one bit against fifteen on the same half shows the kickback between amplifiers harmless
    for word in (0x0000, 0xFFFF, 0x0000, 0x8000, 0x0001, 0xFFFE):
        cycles += [Cycle("write", 15, word), Cycle("read", 15, tag="access")]
    return Schedule(cycles + [Cycle()])


def reference():
    """The search, a word written, two reads at the searched code, then one forced to the reset code."""
    cycles = startup()
    cycles += [Cycle("write", ROW, WORD), Cycle("read", ROW, tag="trimmed"), Cycle("read", ROW, tag="later")]
    cycles += [Cycle("read", ROW, force=True, code=8, tag="untrimmed"), Cycle()]
    return Schedule(cycles)


REPEATED_CODES = (7, 8)


def trim():
    """The search, a word written, two reads at the searched code, the 16 forced codes, then two codes again."""
    cycles = startup()
    cycles += [Cycle("write", ROW, WORD), Cycle("read", ROW, tag="searched"), Cycle("read", ROW, tag="held")]
    cycles += [Cycle("read", ROW, force=True, code=code, tag=f"code{code}") for code in range(16)]
    cycles += [Cycle("read", ROW, force=True, code=code, tag=f"again{code}") for code in REPEATED_CODES]
    return Schedule(cycles + [Cycle()])


def power():
    # the supply current does not depend on the trim code, so TRIM_FORCE skips the search
    cycles = startup(force=True, wait=2) + [Cycle("write", 0, 0xFFFF), Cycle()]
    for pair in range(8):
        row = 1 + pair
        cycles += [Cycle("write", row, 0x5555 if pair % 2 else 0xAAAA, tag="power"), Cycle("read", row, tag="power")]
    return Schedule(cycles + [Cycle()])


BENCHES = {"pattern": pattern, "retention": retention, "read_access": read_access, "reference": reference, "trim": trim,
           "power": power}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a bench's pin drivers as SPICE")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    sys.stdout.write(BENCHES[args.bench]().spice())


if __name__ == "__main__":
    main()

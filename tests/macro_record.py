"""Synthetic macro records with known read levels, for the measurement tests."""

import numpy as np
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

VDD = 1.8
STEP = 0.02e-9


def ramp(time, at, low, high, rising=True, slope=0.05e-9):
    fraction = np.clip((time - at) / slope, 0, 1)
    return low + (high - low) * (fraction if rising else 1 - fraction)


def build(schedule, levels, codes=None, kicks=(0.06, 0.06), search=None, ready_cycle=0):
    """levels(cycle) gives (ref_a before share, ref_b before share, ref after share, {bit: rbl}, dout word) for each read.

    Each amplifier's inputs follow their lines until the isolation opens, then jump by kicks (RBL side, REF side).
    search maps cycles of the start-up wait to the row that a calibration read takes in them, and READY
    rises just after the edge of ready_cycle.
    """
    search = search or {}
    time = np.arange(0, schedule.end + 1e-9, STEP)
    record = {"time": time}
    names = [f"xdut.rwl{row}" for row in range(16)] + ["xdut.share_n", "xdut.iso", "xdut.sae", "ready"]
    for name in names:
        record[name] = np.zeros(time.size)
    record["xdut.share_n"] += VDD
    for bit in range(16):
        record[f"xdut.rbl{bit}"] = np.full(time.size, VDD)
        record[f"dout{bit}"] = np.zeros(time.size)
    record["xdut.ref_a"] = np.full(time.size, VDD)
    record["xdut.ref_b"] = np.full(time.size, VDD)
    for pin in range(4):
        record[f"tc{pin}"] = np.zeros(time.size)
    record["ready"] = ramp(time, schedule.rises[ready_cycle] + 0.3e-9, 0, VDD)
    for index, cycle in enumerate(schedule.cycles):
        rise = schedule.rises[index]
        if codes is not None:
            code = codes(index)
            for pin in range(4):
                record[f"tc{pin}"][time >= rise + 0.3e-9] = VDD * (code >> pin & 1)
        if cycle.op != "read" and index not in search:
            continue
        address = search.get(index, cycle.addr)
        fall = rise + 10e-9
        on, off, share, iso, sae = fall + 0.5e-9, fall + 1.5e-9, fall + 1.7e-9, fall + 1.9e-9, fall + 2.1e-9
        ref_a, ref_b, shared, bitlines, word = levels(index)
        inside = (time >= on) & (time < rise + 19e-9)
        record[f"xdut.rwl{address}"] += np.where(inside, ramp(time, on, 0, VDD) - ramp(time, off, 0, VDD), 0)
        record["xdut.share_n"] -= np.where(inside, ramp(time, share, 0, VDD), 0)
        record["xdut.iso"] += np.where(inside, ramp(time, iso, 0, VDD), 0)
        record["xdut.sae"] += np.where(inside, ramp(time, sae, 0, VDD), 0)
        for name, before in (("xdut.ref_a", ref_a), ("xdut.ref_b", ref_b)):
            wave = np.where(time < share + 0.02e-9, ramp(time, on, VDD, before, slope=1e-9), ramp(time, share + 0.02e-9, before, shared, slope=0.1e-9))
            record[name] = np.where(inside, wave, record[name])
        for bit, level in bitlines.items():
            record[f"xdut.rbl{bit}"] = np.where(inside, ramp(time, on, VDD, level, slope=1e-9), record[f"xdut.rbl{bit}"])
        for bit in range(16):
            record[f"dout{bit}"][time >= sae + 0.5e-9] = VDD * (word >> bit & 1)
        isolated = ramp(time, iso + 0.05e-9, 0, 1, slope=0.02e-9)
        for bit in range(16):
            half = record["xdut.ref_a" if bit < 8 else "xdut.ref_b"]
            for name, line, kick in (("gp", record[f"xdut.rbl{bit}"], kicks[0]), ("gn", half, kicks[1])):
                held = np.interp(iso + 0.05e-9, time, line)
                wave = line * (1 - isolated) + (held + kick) * isolated
                record.setdefault(f"xdut.xsense{bit}.{name}", np.full(time.size, VDD))
                record[f"xdut.xsense{bit}.{name}"] = np.where(inside, wave, record[f"xdut.xsense{bit}.{name}"])
    return record


def add_latch(record, bit=15, delay=0.3e-9):
    """Latch outputs of one column that lead its DOUT by delay."""
    time = record["time"]
    shift = int(round(delay / STEP))
    q = np.concatenate((record[f"dout{bit}"][shift:], np.full(shift, record[f"dout{bit}"][-1])))
    record[f"xdut.s{bit}"] = q
    record[f"xdut.sb{bit}"] = VDD - q
    return record


# the search of the control logic: a read of row 0 for each bit, READY at the 11th edge
SEARCH = {4: 0, 6: 0, 8: 0, 10: 0}
READY_CYCLE = 12


def flip_bit(record, schedule, tag, bit):
    """Invert DOUT bit from the latch of the read tagged tag to the next rising edge."""
    cycle = schedule.index(tag)[0]
    time = record["time"]
    inside = (time > schedule.rises[cycle] + 13e-9) & (time < schedule.rises[cycle + 1])
    record[f"dout{bit}"][inside] = VDD - record[f"dout{bit}"][inside]
    return record

"""Synthetic bench waveforms and a raw file writer for the tests."""

import math
from dataclasses import dataclass

import numpy as np

STEP = 0.5e-9
PERIOD_STEPS = 2000
VDD = 1.8

# edges in grid steps within one clock period
P1_RISE, P1E_FALL, P1_FALL = 4, 992, 996
P2_RISE, P2E_FALL, P2_FALL = 1004, 1992, 1996


def write_raw(path, columns, ascii=False, plotname="Transient Analysis"):
    names = list(columns)
    values = [np.asarray(columns[name]) for name in names]
    is_complex = any(np.iscomplexobj(value) for value in values)
    kinds = {"time": "time", "frequency": "frequency"}
    lines = [
        "Title: crest-hold test bench",
        "Date: Thu Jan  1 00:00:00  2026",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(values[0])}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{kinds.get(name, 'voltage')}" for index, name in enumerate(names)]

    if not ascii:
        table = np.column_stack(values).astype(complex if is_complex else float)
        if is_complex:
            table = np.stack([table.real, table.imag], axis=-1).reshape(len(table), -1)
        body = np.ascontiguousarray(table, dtype="<f8").tobytes()
        path.write_bytes(("\n".join(lines + ["Binary:"]) + "\n").encode() + body)
        return

    text = lines + ["Values:"]
    for point in range(len(values[0])):
        for index, value in enumerate(values):
            number = value[point]
            field = f"{number.real:.15e},{number.imag:.15e}" if is_complex else f"{number:.15e}"
            text.append(f" {point}\t{field}" if index == 0 else f"\t{field}")
        text.append("")
    path.write_text("\n".join(text) + "\n")


def phase(index, rise, fall):
    position = index % PERIOD_STEPS
    level = np.minimum(position - rise, fall - position) / 2 + 0.5
    return VDD * np.clip(level, 0, 1)


@dataclass
class Hold:
    path: str
    start: float
    stop: float
    sample: float
    source: float
    initial: float
    target: float
    tau: float

    def at(self, seconds):
        return self.target + (self.initial - self.target) * math.exp(-seconds / self.tau)


def bench(cycles, source, gain=None, offset=None, tau=None, common=None, supply_current=None, memory=None,
          bend=0.0, bend2=0.0):
    """Return the raw columns of a sample-and-hold run and its hold phases.

    source maps a time array to the ideal differential input. Path A holds
    gain["a"] * input + bend2 * input ** 2 + bend * input ** 3 + offset["a"]
    + memory["a"] * (the previous held value) with time constant tau["a"], as does B.
    """
    gain = gain or {"a": 1.0, "b": 1.0}
    offset = offset or {"a": 0.0, "b": 0.0}
    tau = tau or {"a": 1e-12, "b": 1e-12}
    memory = memory or {"a": 0.0, "b": 0.0}

    index = np.arange(cycles * PERIOD_STEPS + 1)
    t = index * STEP
    vin = source(t)

    # hold phases in time order: B in p1 of each cycle, A in p2
    holds = []
    for cycle in range(cycles):
        base = cycle * PERIOD_STEPS
        for path, rise, fall, sample in (
            ("b", base + P1_RISE, base + P1_FALL, base - PERIOD_STEPS + P2E_FALL),
            ("a", base + P2_RISE, base + P2_FALL, base + P1E_FALL),
        ):
            value = float(vin[sample]) if sample >= 0 else 0.0
            target = gain[path] * value + bend2 * value ** 2 + bend * value ** 3 + offset[path]
            holds.append(Hold(path, rise * STEP, fall * STEP, sample * STEP, value, 0.0, target, tau[path]))

    differential = np.zeros_like(t)
    starts = [round(hold.start / STEP) for hold in holds] + [len(t)]
    previous = 0.0
    for hold, first, last in zip(holds, starts, starts[1:]):
        hold.initial = previous
        hold.target += memory[hold.path] * previous
        elapsed = (index[first:last] - first) * STEP
        differential[first:last] = hold.target + (previous - hold.target) * np.exp(-elapsed / hold.tau)
        previous = hold.at((last - first) * STEP)

    p1 = phase(index, P1_RISE, P1_FALL)
    common_mode = common(t) if common else np.full_like(t, 0.9)
    current = supply_current(t, p1) if supply_current else 50e-6 + 30e-6 * p1 / VDD
    columns = {
        "time": t,
        "outp": common_mode + differential / 2,
        "outn": common_mode - differential / 2,
        "inp_src": 0.9 + vin / 2,
        "inn_src": 0.9 - vin / 2,
        "vcmref_src": np.full_like(t, 0.9),
        "p1": p1,
        "p2": phase(index, P2_RISE, P2_FALL),
        "p1e": phase(index, P1_RISE, P1E_FALL),
        "p2e": phase(index, P2_RISE, P2E_FALL),
        "vdd": np.full_like(t, VDD),
        "sump": np.full_like(t, VDD - 0.3),
        "sumn": np.full_like(t, VDD - 0.3),
        "ivdd": current,
    }
    return columns, holds


def staircase(levels):
    """Input that holds levels[m] around the m-th sampling instant (A first)."""
    def source(t):
        instant = np.floor((t / STEP - P1E_FALL + PERIOD_STEPS / 4) / (PERIOD_STEPS / 2)).astype(int)
        return np.asarray(levels, dtype=float)[np.clip(instant, 0, len(levels) - 1)]
    return source

"""On-resistance of the input switch at each level, main path and valt path, and the voltage that each
device holds across its terminals, from benches/input_switch.sp."""

import itertools
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

NAMES = ("time", "v(vin)", "v(valt)", "v(vout)", "v(ref)", "v(sample)", "v(cal)", "v(vdd)")
LOAD_OHM = 10e3
BEFORE_END = 10e-9
LEVELS = 9
TRANSITIONS_V = (0.7, 1.1)

CELL = Path(__file__).resolve().parent.parent / "cells" / "input_switch.spice"
# the bench's nets on the cell's ports; vss is ground
PORTS = {"vdd": "v(vdd)", "vss": None, "vin": "v(vin)", "valt": "v(valt)", "vout": "v(vout)",
         "sample": "v(sample)", "cal": "v(cal)"}
INSTANCE = "xswitch"
# a voltage counts once it lasts 2 ns (32 steps of the grid), so the kit cells' overshoot of the
# supply at an edge, a fraction of a nanosecond, is left out
GRID_S = 62.5e-12
HOLD_STEPS = 32


def resistances(data):
    """(level, cal, ohm) at the end of each sample phase."""
    measure.require(data, NAMES, "input_switch.txt")
    time = data["time"]
    half = float(np.median(data["v(vdd)"])) / 2
    ends = measure.crossing_times(time, data["v(sample)"], half, rising=False)
    found = []
    for end in ends:
        at = end - BEFORE_END
        cal = float(np.interp(at, time, data["v(cal)"])) > half
        source = float(np.interp(at, time, data["v(valt)" if cal else "v(vin)"]))
        out = float(np.interp(at, time, data["v(vout)"]))
        current = (out - float(np.interp(at, time, data["v(ref)"]))) / LOAD_OHM
        if current <= 0:
            raise measure.RecordError(f"no current through the switch at {at:g} s")
        found.append((source, cal, (source - out) / current))
    return found


def figures(found):
    """Figures of one run, in the order printed."""
    result = {}
    for cal, label in ((False, "ron_ohm"), (True, "valt_ron_ohm")):
        values = [ohm for _, on_valt, ohm in found if on_valt == cal]
        if len(values) != LEVELS:
            raise measure.RecordError(f"{len(values)} levels on the {'valt' if cal else 'main'} path, expected {LEVELS}")
        result[label] = max(values)
    ramp = [ohm for level, on_valt, ohm in found if on_valt and min(abs(level - t) for t in TRANSITIONS_V) < 0.01]
    if len(ramp) != len(TRANSITIONS_V):
        raise measure.RecordError("the valt path lacks a level at a transition")
    result["valt_ron_transitions_ohm"] = max(ramp)
    return result


def devices(text):
    """(name, terminals) of each device in the cell's netlist.

    Transistors give drain, gate and source, the body being a junction, capacitors their two plates,
    and kit standard cells every pin.
    """
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        models = [i for i, field in enumerate(fields) if field.startswith("sky130_")]
        if not models:
            raise measure.RecordError(f"{fields[0]}: no kit model in {line.strip()!r}")
        model = fields[models[0]]
        nets = fields[1:models[0]]
        if "__nfet_" in model or "__pfet_" in model:
            terminals = nets[:3]
        elif "__cap_mim_" in model:
            terminals = nets[:2]
        elif model.startswith("sky130_fd_sc_"):
            terminals = nets
        else:
            raise measure.RecordError(f"{fields[0]}: no terminals known for {model}")
        if len(terminals) < 2:
            raise measure.RecordError(f"{fields[0]}: fewer than two terminals")
        found.append((fields[0], terminals))
    if not found:
        raise measure.RecordError("no devices in the cell")
    return found


def node(data, net):
    """The bench's waveform of a net of the cell."""
    if net in PORTS:
        name = PORTS[net]
        if name is None:
            return np.zeros_like(data["time"])
    else:
        name = f"v({INSTANCE}.{net})"
    measure.require(data, (name,), "input_switch.txt")
    return data[name]


def held(time, voltage, grid=GRID_S, steps=HOLD_STEPS):
    """Largest magnitude that the voltage keeps for at least steps points of the grid."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise measure.RecordError("time and voltage differ in length")
    uniform = np.arange(time[0], time[-1], grid)
    if uniform.size <= steps:
        raise measure.RecordError("record shorter than the holding time")
    magnitude = np.abs(np.interp(uniform, time, voltage))
    lowest = np.lib.stride_tricks.sliding_window_view(magnitude, steps).min(axis=1)
    at = int(np.argmax(lowest))
    return float(lowest[at]), float(uniform[at])


def terminal_voltages(data, cell_devices):
    """(device, terminal pair, held volts, time) for each device, at its worst pair."""
    measure.require(data, ("time",), "input_switch.txt")
    time = data["time"]
    found = []
    for name, terminals in cell_devices:
        worst = None
        for first, second in itertools.combinations(terminals, 2):
            volts, at = held(time, node(data, first) - node(data, second))
            if worst is None or volts > worst[2]:
                worst = (name, f"{first}-{second}", volts, at)
        found.append(worst)
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = measure.read_wrdata(folder / "input_switch.txt")
    found = resistances(data)
    for level, cal, ohm in found:
        print(f"{'valt' if cal else 'vin '} {level:.2f} V: {ohm:.1f} ohm")
    for name, value in figures(found).items():
        print(f"{name} = {value:.1f}")

    stress = terminal_voltages(data, devices(CELL.read_text()))
    for name, pair, volts, at in stress:
        print(f"{name} {pair}: {volts:.3f} V held from {at * 1e9:.0f} ns")
    print(f"held_max_v = {max(volts for _, _, volts, _ in stress):.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        sys.exit(f"input_switch: {error}")

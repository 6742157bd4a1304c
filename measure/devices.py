import re
from collections import namedtuple

import numpy as np

from . import MeasureError
from .signal import clip, phasor

Device = namedtuple("Device", "name drain gate source bulk")
Group = namedtuple("Group", "name count device")
PAIRS = ("vgs", "vgd", "vds")

# Expanded kit instance, e.g. "217 : n.xpa.xcore.xm1.nsg13_hv_nmos d g s b xpa.xcore.xm1:sg13g2_hv_nmos_psp w=..."
INSTANCE = re.compile(
    r"^\s*(?:\d+\s*:\s*)?n\.(?P<path>\S+)\.nsg13_(?:hv|lv)_[np]mos\s+"
    r"(?P<nodes>(?:\S+\s+){4})(?P<model>\S*sg13g2_(?:hv|lv)_[np]mos\S*)",
    re.IGNORECASE,
)


def parse_listing(text, source="listing"):
    devices = {}
    for line in text.splitlines():
        found = INSTANCE.match(line)
        if found:
            name = found["path"].lower()
            devices[name] = Device(name, *found["nodes"].lower().split())
    if not devices:
        raise MeasureError(f"{source}: no MOS devices found")
    return list(devices.values())


def read_listing(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return parse_listing(handle.read(), path)
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing file") from None


class Terminals:
    """Node voltages of a record, clipped to one window and looked up once each."""

    def __init__(self, plot, span):
        self.plot = plot
        self.span = span
        self.record = plot.vector("time")
        self.time = clip(self.record, self.record, span)[0]
        self.cache = {}

    def __call__(self, node):
        if node not in self.cache:
            self.cache[node] = clip(self.record, self.plot.node(node), self.span)[1]
        return self.cache[node]

    def phasor(self, values):
        return phasor(self.time, values, self.span)

    def steps(self, nodes):
        """Voltage of each node over the one before it, e.g. each stacked device's VDS."""
        values = [self(node) for node in nodes]
        return [upper - lower for lower, upper in zip(values, values[1:])]


def stress(terminals, devices):
    """Peak terminal voltages as ((vpeak, device, pair), (vdb_peak, device, pair))."""
    peak = (-1.0, None, None)
    junction = (-1.0, None, None)
    for device in devices:
        d, g, s, b = (terminals(node) for node in device[1:])
        for pair, values in (("vgs", g - s), ("vgd", g - d), ("vds", d - s)):
            peak = max(peak, (float(np.max(np.abs(values))), device.name, pair))
        for pair, values in (("vdb", d - b), ("vsb", s - b)):
            junction = max(junction, (float(np.max(np.abs(values))), device.name, pair))
    return peak, junction


def parallel(devices):
    """Devices that share a gate and a pair of channel nets, such as the fingers of one drawn device, as one."""
    groups = {}
    for device in devices:
        key = (device.gate, frozenset((device.drain, device.source)))
        first, count = groups.get(key, (device, 0))
        groups[key] = (first, count + 1)
    return [Group(device.name, count, device) for device, count in groups.values()]


def pair_voltages(node, device):
    """VGS, VGD and VDS of a device, one row each, from a lookup of node voltages."""
    drain, gate, source = (node(name) for name in (device.drain, device.gate, device.source))
    return np.stack((gate - source, gate - drain, drain - source))


def stress_notes(peak, junction):
    return [f"vpeak_v from {peak[2]} of {peak[1]}", f"vdb_peak_v from {junction[2]} of {junction[1]}"]


def spread_pct(swings):
    swings = np.asarray(swings, dtype=float)
    average = swings.mean()
    if not average > 0:
        raise MeasureError("stack has no drain-source swing")
    return float(np.max(np.abs(swings - average)) / average * 100)


def swing(values):
    return float(np.max(values) - np.min(values)) / 2


def wrap_deg(angle):
    wrapped = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else wrapped


def rotation_deg(later, earlier):
    """Phase of `later` against `earlier`, so a lagging stage reads negative."""
    if abs(later) == 0 or abs(earlier) == 0:
        raise MeasureError("a stage has no fundamental, so its phase is undefined")
    return wrap_deg(float(np.degrees(np.angle(later / earlier))))


def stack_phases(gate_drive, drains):
    """Stage rotations from the inverted gate-source drive of M1 up the stack, and the total."""
    chain = [gate_drive] + list(drains)
    stages = [rotation_deg(chain[k + 1], chain[k]) for k in range(len(drains))]
    return stages, rotation_deg(chain[-1], chain[0])

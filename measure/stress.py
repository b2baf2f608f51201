# ----------------------------------------------------------------------------
# stress.py  largest voltage across the terminals of kit devices
# ----------------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasureError

KIT_PREFIX = "sky130_fd_pr__"
GROUND     = {"0", "gnd"}


@dataclass(frozen=True)
class Device:
    """One kit device of the flattened deck, with the full ngspice names of
    the nets at its terminals."""
    name: str
    model: str
    nets: tuple


@dataclass(frozen=True)
class Stress:
    volts: float
    device: str
    terminals: tuple
    time: float


# ----------------------------------------------------------------------------
# Deck reading
# ----------------------------------------------------------------------------

def _logical_lines(path, seen):
    """Lines of a deck with its continuations joined and its comments
    dropped, following relative .include lines. Absolute includes are the
    kit's model files, which hold no devices of the design."""
    path = Path(path)
    if path in seen:
        raise MeasureError(f"{path}: included twice")
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: continuation with no line before it")
            lines[-1] += " " + line[1:]
            continue
        lines.append(line.strip())

    joined = []
    for line in lines:
        words = line.split()
        if words[0] == ".include":
            target = words[1].strip("\"'")
            if not Path(target).is_absolute():
                joined.extend(_logical_lines(path.parent / target, seen))
            continue
        joined.append(line)
    return joined


def _instance(words):
    """Nets and subcircuit name of an X line, parameters left off."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise MeasureError(f"instance line cannot be read: {' '.join(words)}")
    return plain[:-1], plain[-1]


def kit_devices(deck):
    """Every kit device under the deck's top-level X instances, flattened
    with ngspice's names (xdut.xlo.inp). Elements other than X lines, such as
    the bench's own sources and wire capacitors, are not kit devices."""
    subcircuits = {}
    top = []
    current = None
    for line in _logical_lines(deck, set()):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"{deck}: .subckt {words[1]} inside {current[0]}")
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(f"{deck}: .ends with no .subckt")
            subcircuits[current[0]] = current
            current = None
        elif words[0].startswith("x"):
            (current[2] if current is not None else top).append(words)
    if current is not None:
        raise MeasureError(f"{deck}: .subckt {current[0]} has no .ends")

    devices = []

    def expand(words, prefix, mapping, depth):
        if depth > 20:
            raise MeasureError(f"{deck}: subcircuits nest deeper than 20")
        nets, model = _instance(words)
        names = [mapping.get(net, net if net in GROUND else prefix + net) for net in nets]
        path = prefix + words[0]
        if model.startswith(KIT_PREFIX):
            devices.append(Device(path, model, tuple(names)))
            return
        if model not in subcircuits:
            raise MeasureError(f"{deck}: {words[0]} calls {model}, which is not defined")
        _, ports, body = subcircuits[model]
        if len(ports) != len(names):
            raise MeasureError(f"{deck}: {words[0]} gives {len(names)} nets to "
                               f"{model}, which has {len(ports)} ports")
        inner = dict(zip(ports, names))
        for child in body:
            expand(child, path + ".", inner, depth + 1)

    for words in top:
        expand(words, "", {}, 0)
    if not devices:
        raise MeasureError(f"{deck}: no kit device found")
    return devices


# ----------------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------------

def _trace(record, net):
    if net in GROUND:
        return np.zeros_like(record.scale)
    for name in (net, f"v({net})"):
        if name in record:
            return record.vector(name)
    raise MeasureError(f"{record.path}: no vector for net {net}")


def largest_stress(record, devices, start=None):
    """The largest voltage across any two terminals of any device over the
    record, or from `start` on, with the device, its terminals and the time."""
    if not devices:
        raise MeasureError("no devices given")
    record.transient()
    kept = np.ones(record.scale.shape, dtype=bool)
    if start is not None:
        kept = record.scale >= start
        if not np.any(kept):
            raise MeasureError(f"{record.path}: nothing at or after {start:.9g} s")
    scale = record.scale[kept]
    worst = None
    for device in devices:
        traces = {net: _trace(record, net)[kept] for net in set(device.nets)}
        for first, second in itertools.combinations(sorted(traces), 2):
            across = np.abs(traces[first] - traces[second])
            index = int(np.argmax(across))
            if worst is None or across[index] > worst.volts:
                worst = Stress(float(across[index]), device.name,
                               (first, second), float(scale[index]))
    if worst is None:
        worst = Stress(0.0, devices[0].name, (), float(scale[0]))
    return worst

"""Device terminal stress."""

from pathlib import Path

import numpy as np

from .waveform import WaveformError

GROUND = "0"
TERMINAL_COUNTS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2, "rhigh": 3, "rppd": 3, "rsil": 3}


class NetlistError(ValueError):
    pass


def read_named_table(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    The first line names the columns, the first of which is time.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read waveform data ({error})") from error
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two time points")

    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: the first line does not name the columns")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path}: garbled number ({error})") from error
    if table.ndim != 2 or table.shape[1] != len(names):
        raise WaveformError(f"{path}: rows do not have the {len(names)} columns that the header names")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: data holds a value that is not a finite number")

    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time is not monotonic")
    return time, {name.lower(): table[:, index] for index, name in enumerate(names) if index}


def logical_lines(text):
    """Netlist lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def cell_devices(text, cell):
    """Ports of a subcircuit and its devices as (name, [terminal nodes]), kit devices only."""
    ports, devices, inside = None, [], False
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside and words[0].startswith("x"):
            model = next((word for word in words[1:] if word in TERMINAL_COUNTS), None)
            if model is None:
                raise NetlistError(f"{cell}: instance {words[0]} is not a kit device")
            count = TERMINAL_COUNTS[model]
            if len(words) <= count + 1 or words[count + 1] != model:
                raise NetlistError(f"{cell}: {words[0]} has the wrong number of terminals for {model}")
            devices.append((words[0], words[1:count + 1]))
    if ports is None:
        raise NetlistError(f"no subcircuit {cell}")
    if not devices:
        raise NetlistError(f"{cell} holds no kit device")
    return ports, devices


def instance_nets(ports, devices, instance, port_nets):
    """Bench net names of each device terminal of one instance of the cell."""
    if len(port_nets) != len(ports):
        raise NetlistError(f"{instance}: {len(port_nets)} nets for {len(ports)} ports")
    mapping = dict(zip(ports, (net.lower() for net in port_nets)))
    return [
        (f"{instance}.{name}", [mapping.get(node, f"{instance}.{node}") for node in nodes])
        for name, nodes in devices
    ]


def worst_pair(time, vectors, device_nets, vdd):
    """Largest voltage between any two terminals of any device, over vdd.

    Returns (ratio, device, first net, second net, time of the worst point).
    """
    if vdd <= 0:
        raise ValueError("vdd must be positive")

    def wave(net):
        if net == GROUND:
            return np.zeros_like(time)
        if net not in vectors:
            raise WaveformError(f"node {net} was not recorded")
        return vectors[net]

    best = (-1.0, None, None, None, None)
    for device, nets in device_nets:
        waves = [wave(net) for net in nets]
        for first in range(len(nets)):
            for second in range(first + 1, len(nets)):
                across = np.abs(waves[first] - waves[second])
                index = int(np.argmax(across))
                if across[index] > best[0]:
                    best = (float(across[index]), device, nets[first], nets[second], float(time[index]))
    if best[1] is None:
        raise ValueError("no device terminals to judge")
    return (best[0] / vdd,) + best[1:]

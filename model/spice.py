"""Netlists, decks and raw files for the model bench."""

import os
import re
import subprocess

import numpy as np

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class SpiceError(RuntimeError):
    """A netlist, deck or simulation result the model can't use."""


# ---- netlists ----

def read_subckts(path):
    """Subcircuits of a SPICE file: {name: (ports, [element lines])}, names in lower case."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SpiceError(f"{path}: can't be read ({error.strerror})") from None

    # join continuation lines
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    subckts = {}
    current = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SpiceError(f"{path}: .subckt {fields[1]} inside .subckt {current[0]}")
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            current = (fields[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise SpiceError(f"{path}: .ends with no .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and not keyword.startswith("."):
            current[2].append(line)
    if current is not None:
        raise SpiceError(f"{path}: .subckt {current[0]} has no .ends: truncated")
    return subckts


def flatten(subckts, cell, instance):
    """MOS devices and capacitors of one instance of a cell, with ngspice's full names.

    Returns (devices, capacitors): devices as dicts with path, model, d, g, s, b, w, l;
    capacitors as (node, node, farads). Nodes inside the instance are named as ngspice names
    them (instance.node); the instance's ports keep their own names in lower case, and the
    ground nets vss, 0 and gnd become 0.
    """
    if cell not in subckts:
        raise SpiceError(f"the netlist has no subcircuit {cell}")
    devices, capacitors = [], []

    def expand(name, prefix, mapping):
        ports, elements = subckts[name]
        for line in elements:
            fields = [field for field in line.split() if "=" not in field]
            params = dict(field.lower().split("=", 1) for field in line.split() if "=" in field)
            element = fields[0].lower()

            def node(local):
                local = local.lower()
                if local in mapping:
                    return mapping[local]
                return f"{prefix}.{local}"

            if element.startswith("x"):
                target = fields[-1].lower()
                terminals = [node(field) for field in fields[1:-1]]
                if target in MOS_MODELS:
                    if len(terminals) != 4:
                        raise SpiceError(f"{line}: a MOS device needs four terminals")
                    d, g, s, b = terminals
                    devices.append({
                        "path": f"{prefix}.{element}", "model": target, "d": d, "g": g, "s": s, "b": b,
                        "w": _value(params.get("w", "0")), "l": _value(params.get("l", "0")),
                    })
                elif target in subckts:
                    inner_ports = subckts[target][0]
                    if len(inner_ports) != len(terminals):
                        raise SpiceError(f"{line}: {len(terminals)} nodes for {target}'s {len(inner_ports)} ports")
                    expand(target, f"{prefix}.{element}", dict(zip(inner_ports, terminals)))
            elif element.startswith("c") and len(fields) >= 4:
                capacitors.append((node(fields[1]), node(fields[2]), _value(fields[3])))

    mapping = {port: port for port in subckts[cell][0]}
    for ground in ("vss", "0", "gnd"):
        if ground in mapping:
            mapping[ground] = "0"
    expand(cell, instance, mapping)
    return devices, capacitors


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-z]*", text.strip().lower().strip("'"))
    if not match:
        raise SpiceError(f"'{text}' is not a number")
    return float(match.group(1)) * _SCALE.get(match.group(2), 1.0)


def device_current(device):
    """ngspice vector of a MOS device's drain current (into its d terminal)."""
    inner = "nsg13_lv_nmos" if device["model"] == "sg13_lv_nmos" else "nsg13_lv_pmos"
    return f"@n.{device['path']}.{inner}[ids]"


# ---- decks ----

def write_deck(template, path, includes, replace=None):
    """Copy a deck with the run's include lines after its title line, and its markers replaced."""
    try:
        with open(template) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpiceError(f"{template}: can't be read ({error.strerror})") from None
    if not lines or not lines[0].startswith("*"):
        raise SpiceError(f"{template}: a deck starts with its title line")
    body = "\n".join(lines[1:])
    for marker, text in (replace or {}).items():
        if marker not in body:
            raise SpiceError(f"{template}: no marker {marker}")
        body = body.replace(marker, text)
    head = [lines[0]] + [f".include {include}" for include in includes]
    with open(path, "w") as handle:
        handle.write("\n".join(head) + "\n" + body + "\n")


def run_ngspice(deck, folder, log):
    """Run one deck in batch mode; raise on a nonzero exit or an error in its log."""
    with open(os.path.join(folder, log), "w") as handle:
        try:
            status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT).returncode
        except OSError as error:
            raise SpiceError(f"ngspice can't be started ({error.strerror})") from None
    with open(os.path.join(folder, log)) as handle:
        text = handle.read()
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|timestep too small|simulation interrupted|aborted", line, re.I)
           and "warning" not in line.lower()]
    if status != 0 or bad:
        reason = bad[0].strip() if bad else f"exit status {status}"
        raise SpiceError(f"{deck}: ngspice failed ({reason}); see {os.path.join(folder, log)}")
    return text


# ---- results ----

def read_raw(path):
    """Plots of an ASCII raw file: a list of {vector name: array}, names in lower case."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpiceError(f"{path}: can't be read ({error.strerror})") from None

    plots = []
    k = 0
    while k < len(lines):
        if not lines[k].startswith("Title:"):
            k += 1
            continue
        count = points = None
        names = []
        k += 1
        while k < len(lines) and not lines[k].startswith("Values:"):
            key = lines[k].split(":", 1)[0].strip().lower()
            if key == "no. variables":
                count = int(lines[k].split(":", 1)[1])
            elif key == "no. points":
                points = int(lines[k].split(":", 1)[1])
            elif key == "variables":
                for j in range(count or 0):
                    fields = lines[k + 1 + j].split()
                    names.append(fields[1].lower())
                k += count or 0
            k += 1
        if count is None or points is None or len(names) != count:
            raise SpiceError(f"{path}: garbled raw header")
        k += 1
        values = []
        while len(values) < count * points:
            if k >= len(lines):
                raise SpiceError(f"{path}: {len(values)} of {count * points} values: truncated")
            fields = lines[k].split()
            k += 1
            if not fields:
                continue
            if len(values) % count == 0:
                fields = fields[1:]
            for field in fields:
                number = field.split(",")[0]
                try:
                    values.append(float(number))
                except ValueError:
                    raise SpiceError(f"{path}: '{field}' is not a number") from None
        table = np.array(values).reshape(points, count)
        plots.append({name: table[:, j] for j, name in enumerate(names)})
    if not plots:
        raise SpiceError(f"{path}: no plot in the file")
    return plots


def vector(plot, name, path):
    """One vector of a plot, or a clear error."""
    key = name.lower()
    for form in (key, f"i({key})", f"v({key})"):
        if form in plot:
            values = plot[form]
            break
    else:
        raise SpiceError(f"{path}: no vector {name}")
    if not np.all(np.isfinite(values)):
        raise SpiceError(f"{path}: vector {name} is not finite")
    return values


def crossing(time, values, level, rising, after=0.0):
    """First time after 'after' at which values cross level in the given direction."""
    above = values > level
    for k in range(1, len(time)):
        if time[k] <= after:
            continue
        if (rising and above[k] and not above[k - 1]) or (not rising and above[k - 1] and not above[k]):
            fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
            return time[k - 1] + fraction * (time[k] - time[k - 1])
    return None

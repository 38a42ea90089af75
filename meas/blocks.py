"""Block runs inside a command bench: the project's decks on the netlist and corner that signoff hands over."""

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eEinfa]+)\s*$")
MIM = "sky130_fd_pr__cap_mim_m3_1"


class RunError(RuntimeError):
    """A block run that failed, or printed less than it must."""


# NETLIST READING
def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise RunError("a .ends without its .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise RunError(f"subcircuit {current[0]} has no .ends")
    return found


def capacitors(cells, name, path):
    """MIM and plain capacitors inside one instance of cell name, as (device path, net, net), nets named inside it.

    Plain capacitors are the wiring that an extraction adds between nets, so a coupling across a capacitor's plates
    counts with it. path is the instance's hierarchical name in the deck (xint). A net inside a lower level keeps the level's
    instance path as a prefix, so only nets of the cell itself read as plain names.
    """
    found = []

    def walk(cell, prefix, nets):
        if cell not in cells:
            raise RunError(f"no subcircuit {cell} in the netlist")
        ports, body = cells[cell]
        for line in body:
            words = line.split()
            if words[0].startswith("c") and len(words) >= 4:
                nodes = [nets.get(node, f"{prefix}.{node}") for node in words[1:3]]
                found.append((f"c.{prefix}.{words[0]}", *nodes))
                continue
            if not words[0].startswith("x"):
                continue
            plain = [word for word in words[1:] if "=" not in word]
            model, nodes = plain[-1], plain[:-1]
            local = [nets.get(node, f"{prefix}.{node}") for node in nodes]
            if model == MIM:
                found.append((f"c.{prefix}.{words[0]}.c1", local[0], local[1]))
            elif model in cells:
                child_ports = cells[model][0]
                walk(model, f"{prefix}.{words[0]}", dict(zip(child_ports, local)))

    if name not in cells:
        raise RunError(f"no subcircuit {name} in the netlist")
    ports, body = cells[name]
    own = {port: port for port in ports}
    for line in body:
        words = line.split()
        for word in words[1:]:
            if "=" not in word:
                own.setdefault(word, word)
    walk(name, path, own)
    return found


def capacitance_between(values, devices, first, second):
    """Sum of the capacitors that join nets first and second, either way round."""
    total, count = 0.0, 0
    for device, net_a, net_b in devices:
        if {net_a, net_b} == {first, second}:
            if device not in values:
                raise RunError(f"no value was printed for {device}")
            total += values[device]
            count += 1
    if count == 0:
        raise RunError(f"no capacitor joins {first} and {second}")
    return total, count


# DECK ASSEMBLY
def assemble(deck, netlist_cells, params=None, extra_control=(), elements=()):
    """Text of a project deck to run on signoff's header and netlist.

    Includes of cells/ are inlined without the subcircuits that the netlist already holds, other includes get their
    absolute path, each .param named in params gets that value, elements go in before the .control block and
    extra_control before the first .endc.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RunError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set: a block run needs signoff's corner and netlist")
    params = dict(params or {})
    with open(deck) as handle:
        lines = handle.read().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    out += _expand(lines[1:], os.path.dirname(os.path.abspath(deck)), netlist_cells, params, set())
    with open(netlist) as handle:
        out = flat_names(out, extracted_cells(handle.read()))
    missing = [name for name in params if name not in _given(out)]
    if missing:
        raise RunError(f"{os.path.basename(deck)} has no .param {', '.join(missing)}")
    for marker, lines in ((".control", elements), (".endc", extra_control)):
        if not lines:
            continue
        index = next((k for k, line in enumerate(out) if line.strip().lower() == marker), None)
        if index is None:
            raise RunError(f"{os.path.basename(deck)} has no .control block")
        out[index:index] = list(lines)
    return "\n".join(out) + "\n"


def header_params(deck):
    """Values that signoff's header gives to parameters that the deck defines, such as a row's `at` values.

    ngspice keeps the last definition of a parameter, so a deck's own default would hide the header's value unless
    the deck is assembled with these in its place.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise RunError("SIGNOFF_HEADER is not set: a block run needs signoff's corner and netlist")
    try:
        with open(header) as handle:
            given = {}
            for line in logical_lines(handle.read()):
                match = re.match(r"^\.param\s+([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", line)
                if match:
                    given[match.group(1)] = match.group(2)
        with open(deck) as handle:
            defined = {name.lower() for name in _given(handle.read().splitlines())}
    except OSError as error:
        raise RunError(f"cannot read {error.filename}: {error.strerror}") from error
    return {name: value for name, value in given.items() if name in defined}


def extracted_cells(text):
    """Cells that the netlist holds as extractions, from the comment that signoff puts above each."""
    return set(re.findall(r"^\*\s*(\S+), extracted", text, re.MULTILINE))


def flat_names(lines, extracted):
    """Probes into an extracted cell name its flat nets: xint.xota.cmfb becomes xint.xota_cmfb.

    Only top-level instances of an extracted cell are renamed, and a probe one level deep (xint.sm) stays as it is.
    """
    instances = set()
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x") and not line.startswith((" ", "\t")):
            plain = [word for word in words[1:] if "=" not in word]
            if plain and plain[-1].lower() in extracted:
                instances.add(words[0].lower())
    if not instances:
        return lines
    pattern = re.compile(r"\b(" + "|".join(sorted(map(re.escape, instances))) + r")\.([A-Za-z0-9_]+(?:\.[A-Za-z0-9_]+)+)",
                         re.IGNORECASE)
    return [pattern.sub(lambda match: f"{match.group(1)}.{match.group(2).replace('.', '_')}", line) for line in lines]


def _given(lines):
    names = set()
    for line in lines:
        match = re.match(r"^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=", line.strip(), re.IGNORECASE)
        if match:
            names.add(match.group(1))
    return names


def _expand(lines, folder, netlist_cells, params, seen):
    out, skipping = [], False
    for line in lines:
        stripped = line.strip()
        lower = stripped.lower()
        include = re.match(r"^\.include\s+(\S+)", stripped, re.IGNORECASE)
        if include:
            path = os.path.normpath(os.path.join(folder, include.group(1).strip("'\"")))
            if not os.path.exists(path):
                raise RunError(f"included file {path} is missing")
            if os.path.dirname(path) == os.path.join(ROOT, "cells"):
                if path not in seen:
                    seen.add(path)
                    with open(path) as handle:
                        out += _expand(handle.read().splitlines(), os.path.dirname(path), netlist_cells, params, seen)
            else:
                out.append(f".include {path}")
            continue
        if lower.startswith(".subckt"):
            skipping = lower.split()[1] in netlist_cells
        if not skipping:
            match = re.match(r"^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=", stripped, re.IGNORECASE)
            if match and match.group(1) in params:
                line = f".param {match.group(1)}={params[match.group(1)]}"
            out.append(line)
        if lower.startswith(".ends"):
            skipping = False
    return out


# RUNS
def figures(text):
    """Every 'name = number' line of a log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def run_deck(deck, folder, params=None, extra_control=(), needs=(), elements=()):
    """Runs one deck in its own folder on one thread and returns its printed figures; fails on any error."""
    with open(os.environ.get("SIGNOFF_NETLIST", "")) as handle:
        netlist_cells = set(subcircuits(handle.read()))
    os.makedirs(folder, exist_ok=True)
    text = assemble(deck, netlist_cells, params, extra_control, elements)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*Error|fatal error|simulation\(s\) aborted", log, re.IGNORECASE | re.MULTILINE):
        raise RunError(f"ngspice failed on {os.path.basename(deck)}; see {folder}/run.log")
    found = figures(log)
    missing = [name for name in needs if name not in found]
    if missing:
        raise RunError(f"{os.path.basename(deck)} printed no {', '.join(missing)}; see {folder}/run.log")
    return found


def capacitance_probes(devices):
    """Control lines that print the capacitance of each device, under the names cap_0, cap_1 and so on."""
    lines = []
    for index, (device, _, _) in enumerate(devices):
        lines.append(f"let cap_{index} = @{device}[capacitance]")
        lines.append(f'echo "cap_{index} = $&cap_{index}"')
    return lines


def capacitance_values(devices, found):
    values = {}
    for index, (device, _, _) in enumerate(devices):
        name = f"cap_{index}"
        if name not in found or not found[name] > 0:
            raise RunError(f"no capacitance was read for {device}")
        values[device] = found[name]
    return values


# DC CURVES OF THE AMPLIFIERS
def read_curve(path):
    """Output and input columns of a DC sweep written by wrdata with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise RunError(f"the DC curve {path} is missing")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.array([[float(word) for word in line.split()] for line in handle if line.strip()])
        except ValueError as error:
            raise RunError(f"the DC curve {path} holds a line that is not numbers: {error}") from error
    if data.ndim != 2 or len(data) < 5 or data.shape[1] != len(names):
        raise RunError(f"the DC curve {path} is empty or garbled")
    return {name: data[:, index] for index, name in enumerate(names)}


def gain_curve(output, differential_input, points):
    """Small-signal gain at each output level of points, and the input at which the output is zero.

    The sweep must rise through every point. Gain is the slope of a straight line through the sweep's samples within
    one step either side, so a single noisy sample does not set it.
    """
    output = np.asarray(output, dtype=float)
    differential_input = np.asarray(differential_input, dtype=float)
    if len(output) != len(differential_input) or len(output) < 5:
        raise RunError("the DC curve needs equal columns of five samples at least")
    for point in points:
        if not output.min() <= point <= output.max():
            raise RunError(f"the DC curve does not reach an output of {point:g} V")
    # Only the part that spans the points, and one sample either side, must rise: the amplifier may clip beyond it.
    start = max(int(np.flatnonzero(output <= min(points))[-1]) - 1, 0)
    stop = min(int(np.flatnonzero(output >= max(points))[0]) + 2, len(output))
    if stop - start < 3 or not np.all(np.diff(output[start:stop]) > 0):
        raise RunError("the output of the DC curve does not rise at every step across the points")
    output, differential_input = output[start:stop], differential_input[start:stop]
    gains = []
    for point in points:
        index = int(np.argmin(np.abs(output - point)))
        low, high = max(index - 1, 0), min(index + 2, len(output))
        slope = np.polyfit(differential_input[low:high], output[low:high], 1)[0]
        if not slope > 0:
            raise RunError(f"the gain at an output of {point:g} V is not positive")
        gains.append(float(slope))
    offset = float(np.interp(0.0, output, differential_input))
    return gains, offset


def run_command(main, errors=(RunError, ValueError, OSError)):
    """Runs a bench's main; an error it raises ends the process with its message and exit code 1."""
    try:
        main()
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

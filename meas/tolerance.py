"""A tone deck run at the integration settings of its includes and again with reltol tightened, and how far the fit of
v1's steps (meas.stepfit) moves between the two:

python3 -m meas.tolerance --deck D --first-edge T0 --settle N --length L --bin J [--factor 10]

The runs go into the subfolders bench and tight of the run folder. A figure that the simulator's tolerance sets moves
between them; one that the circuit sets stays. The fit's y2 term and input coefficient average over every step of the
record, so they move little when a single code differs between the two runs, where the in-band noise of one short
record can move by several dB. The record is too short for a spectrum and gives none.
"""

import os
import re

from . import bench, blocks, codes, replay, stepfit

DEFAULT_RELTOL = 1e-3  # ngspice's own, where no option line of the deck sets it


def options(parser):
    parser.add_argument("--deck", required=True,
                        help="the tone deck, run in the run folder on signoff's header and netlist")
    parser.add_argument("--length", type=int, required=True, help="cycles of the fit after the settling cycles")
    parser.add_argument("--bin", type=int, required=True, help="periods of the tone in --length cycles")
    parser.add_argument("--factor", type=float, default=10, help="the tight run's reltol is the deck's divided by this")


def deck_reltol(deck):
    """reltol of the last option line that sets it in the deck or in a project file that it includes."""
    found = []

    def walk(path, seen):
        path = os.path.normpath(path)
        if path in seen:
            return
        seen.add(path)
        try:
            with open(path) as handle:
                lines = blocks.logical_lines(handle.read())
        except OSError as error:
            raise codes.RecordError(f"cannot read {path}: {error.strerror}") from error
        for line in lines:
            include = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if include:
                target = os.path.join(os.path.dirname(path), include.group(1).strip("'\""))
                if os.path.abspath(target).startswith(blocks.ROOT + os.sep):
                    walk(target, seen)
                continue
            if re.match(r"^\s*\.options?\s", line, re.IGNORECASE):
                for value in re.findall(r"\breltol\s*=\s*(\S+)", line, re.IGNORECASE):
                    try:
                        found.append(float(value))
                    except ValueError as error:
                        raise codes.RecordError(f"{path}: reltol={value} is not a number") from error

    walk(deck, set())
    reltol = found[-1] if found else DEFAULT_RELTOL
    if not 0 < reltol < 1:
        raise codes.RecordError(f"{deck} sets reltol={reltol:g}")
    return reltol


def run(given, folder, params, reltol):
    """One run of the deck in folder, with reltol set when it is given: its code faults and CPU time, and the fit of
    the cycles from the settling cycles on (None where a code fault leaves no fit)."""
    for stale in ("codes.txt", "states.txt"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))
    elements = (f".option reltol={reltol:.3g}",) if reltol else ()
    try:
        blocks.run_deck(given.deck, folder, params, elements=elements)
    except blocks.RunError as error:
        raise codes.RecordError(str(error)) from error
    vdd = given.vdd or float(os.environ.get("SIGNOFF_VDD") or 0)
    if vdd <= 0:
        raise codes.RecordError("no logic level: give --vdd or set SIGNOFF_VDD")
    y1, y2, faults = codes.stage_codes(codes.read_table(os.path.join(folder, "codes.txt")), given.period, vdd,
                                       given.first_edge)
    figures = {"code_faults": faults}
    if faults:
        return figures, None
    if len(y1) < given.settle + given.length:
        raise codes.RecordError(f"{folder} holds {len(y1)} cycles, {given.settle + given.length} are needed")
    figures["cpu_s"] = bench.cpu_seconds(os.path.join(folder, "run.log"))
    states = replay.read_states(os.path.join(folder, "states.txt"), given.period, given.first_edge)
    end = given.settle + given.length
    return figures, stepfit.fit(states, y1[:end], y2[:end], given.settle)


def main():
    given = bench.arguments(__doc__, options)
    folder = os.path.dirname(os.path.abspath(given.record)) if given.record else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise codes.RecordError("no run folder for the deck: give --record or set SIGNOFF_DIR")
    if not given.factor > 1:
        raise codes.RecordError(f"a factor of {given.factor:g} does not tighten the tolerance")
    reltol = deck_reltol(given.deck)
    try:
        params = blocks.header_params(given.deck)
    except blocks.RunError as error:
        raise codes.RecordError(str(error)) from error
    params.update(settle=given.settle, record=given.length, tone_bin=given.bin)
    print(f"reltol_bench = {reltol:.3g}")
    print(f"reltol_tight = {reltol / given.factor:.3g}")
    fits = {}
    faults = 0
    for name, setting in (("bench", None), ("tight", reltol / given.factor)):
        found, fits[name] = run(given, os.path.join(folder, name), params, setting)
        faults += found["code_faults"]
        for key, value in found.items():
            print(f"{key}_{name} = {value:.4f}" if isinstance(value, float) else f"{key}_{name} = {value}")
        if fits[name]:
            for key, value in stepfit.figures(fits[name], f"_{name}").items():
                print(f"{key} = {value:.4f}")
    print(f"code_faults = {faults}")
    if faults:
        raise codes.RecordError(f"{faults} codes change between decisions or read both-high, so the runs give no shift")
    for key, value in stepfit.shift(fits["bench"], fits["tight"]).items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    bench.run(main)

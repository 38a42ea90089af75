import argparse
import math
import os
import re

from . import bench, codes

LINE = re.compile(r"^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$")
# The device powers must add up to the total power within this share.
SUM_TOLERANCE = 0.01


def read_breakdown(path):
    """Integrated output noise in V rms: the total, and each element and source by its ngspice name.

    The file holds what 'print all' writes after a noise analysis with a summary (a last argument of 1), in which
    ngspice names an element's total onoise_total.m.xint.x5.msky130_fd_pr__nfet_01v8 or onoise_total_r.xb.xr1.rbody,
    and each of its sources that name with .id, .1overf, _thermal and so on appended.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise codes.RecordError(f"cannot read {path}: {error.strerror}") from error
    total, parts = None, {}
    for line in text.splitlines():
        if not line.strip().startswith("onoise_total"):
            continue
        match = LINE.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value < 0:
            raise codes.RecordError(f"{path} holds a noise line that is not a value of zero or more: {line.strip()}")
        name = match.group(1)
        if name == "onoise_total":
            total = value
        elif name[len("onoise_total")] in "._" and len(name) > len("onoise_total") + 1:
            parts[name[len("onoise_total") + 1:]] = value
        else:
            raise codes.RecordError(f"{path} holds a noise line of no element: {line.strip()}")
    if total is None or not total > 0:
        raise codes.RecordError(f"{path} holds no positive onoise_total")
    if not parts:
        raise codes.RecordError(f"{path} holds no element's noise; the noise analysis needs a summary of 1")
    return total, parts


def is_source(name, names):
    """True for one source of an element listed in names (name.id, name_thermal), whose value the element's
    total already holds."""
    for separator in "._":
        head, found, tail = name.rpartition(separator)
        if found and head in names and tail and not re.search(r"[._]", tail):
            return True
    return False


def device_of(element):
    """The subcircuit instance that holds an element (m.xint.x5.msky130_fd_pr__nfet_01v8 is xint.x5).

    Every device of the kit is a subcircuit, so the head and body resistors of a poly resistor count as one device.
    An element at the top level of the deck is its own device.
    """
    words = element.split(".")
    if len(words) < 3:
        return element
    return ".".join(words[1:-1])


def device_powers(total, parts):
    """Output noise power of each device in V^2, checked against the total power."""
    powers = {}
    for name, value in parts.items():
        if is_source(name, parts):
            continue
        device = device_of(name)
        powers[device] = powers.get(device, 0.0) + value * value
    summed = sum(powers.values())
    if abs(summed - total * total) > SUM_TOLERANCE * total * total:
        raise codes.RecordError(f"the devices add up to {math.sqrt(summed):.4g} V rms of noise against a total of "
                                f"{total:.4g} V rms")
    return powers


def largest(total, powers):
    """The device of most output noise and its share of the total noise power in %."""
    device = max(powers, key=powers.get)
    return device, 100 * powers[device] / (total * total)


def write_table(path, total, powers):
    """Every device in falling order of its noise, with its output noise in uV rms and its share in %."""
    with open(path, "w") as handle:
        handle.write("device output_uvrms share_pct\n")
        for device in sorted(powers, key=powers.get, reverse=True):
            handle.write(f"{device} {1e6 * math.sqrt(powers[device]):.4g} {100 * powers[device] / total ** 2:.4g}\n")


def main():
    parser = argparse.ArgumentParser(description="Largest noise contributor of the noise bench.")
    parser.add_argument("--breakdown", help="the deck's breakdown (default: noise_breakdown.txt in $SIGNOFF_DIR)")
    given = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = given.breakdown or os.path.join(folder, "noise_breakdown.txt")
    total, parts = read_breakdown(path)
    powers = device_powers(total, parts)
    device, share = largest(total, powers)
    write_table(os.path.join(os.path.dirname(path) or ".", "noise_devices.txt"), total, powers)
    print(f"largest_noise_share_pct = {share:.2f}")
    print(f"largest noise device: {device}")


if __name__ == "__main__":
    bench.run(main)

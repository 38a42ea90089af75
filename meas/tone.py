"""SNDR of the combined output of a tone bench: python3 -m meas.tone [--deck D] --first-edge T0 --settle N --bin J [--replay]."""

import os

import numpy as np

from . import bench, blocks, codes, replay, spectrum


def options(parser):
    parser.add_argument("--deck", help="run this deck in the run folder first, on signoff's header and netlist")
    parser.add_argument("--length", type=int, default=512, help="cycles in the spectrum")
    parser.add_argument("--bin", type=int, required=True, help="FFT bin of the tone in a record of --length")
    parser.add_argument("--osr", type=int, default=16)
    parser.add_argument("--replay", action="store_true",
                        help="then replay the record's cycles after settling through the model at this corner")


def main():
    given = bench.arguments(__doc__, options)
    folder = os.path.dirname(os.path.abspath(given.record)) if given.record else os.environ.get("SIGNOFF_DIR")
    if given.deck:
        if not folder:
            raise codes.RecordError("no run folder for the deck: give --record or set SIGNOFF_DIR")
        for stale in ("codes.txt", "states.txt"):
            if os.path.exists(os.path.join(folder, stale)):
                os.remove(os.path.join(folder, stale))
        try:
            params = blocks.header_params(given.deck)
            params.update(settle=given.settle, record=given.length, tone_bin=given.bin)
            blocks.run_deck(given.deck, folder, params)
        except blocks.RunError as error:
            raise codes.RecordError(str(error)) from error
    output, table = bench.combined(given)
    if len(output) < given.length:
        raise bench.codes.RecordError(f"the record has {len(output)} cycles after settling, {given.length} are needed")
    record = output[:given.length]
    band = given.length // (2 * given.osr)
    print(f"tone_dbfs = {spectrum.tone_dbfs(record, given.bin, band):.3f}")
    print(f"inband_nd_dbfs = {spectrum.noise_dbfs(record, given.bin, band):.3f}")
    print(f"sndr_db = {spectrum.sndr_db(record, given.bin, band):.3f}")
    print(f"cpu_s_per_cycle = {bench.cpu_per_cycle(given, given.cycles):.3f}")
    if given.deck:
        # v2 at every read of the record's cycles, to show a second stage that runs away
        states = replay.read_states(os.path.join(folder, "states.txt"), given.period, given.first_edge)
        print(f"v2_peak_v = {np.max(np.abs(states['v2'][given.settle:given.settle + given.length])):.4f}")
    if given.replay:
        folder = folder or "."
        vdd = given.vdd or float(os.environ.get("SIGNOFF_VDD") or 0)
        y1, y2, _ = codes.stage_codes(table, given.period, vdd, given.first_edge)
        tone = (given.bin, given.length, given.osr)
        try:
            replay.run(folder, y1, y2, given.period, given.first_edge, given.settle, tone)
        except blocks.RunError as error:
            raise codes.RecordError(f"the replay: {error}") from error


if __name__ == "__main__":
    bench.run(main)

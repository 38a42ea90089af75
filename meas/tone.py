"""SNDR of the combined output of a tone bench: python3 -m meas.tone --first-edge T0 --settle N --bin J."""

from . import bench, spectrum


def options(parser):
    parser.add_argument("--length", type=int, default=512, help="cycles in the spectrum")
    parser.add_argument("--bin", type=int, required=True, help="FFT bin of the tone in a record of --length")
    parser.add_argument("--osr", type=int, default=16)


def main():
    given = bench.arguments(__doc__, options)
    output, _ = bench.combined(given)
    if len(output) < given.length:
        raise bench.codes.RecordError(f"the record has {len(output)} cycles after settling, {given.length} are needed")
    record = output[:given.length]
    print(f"sndr_db = {spectrum.sndr_db(record, given.bin, given.length // (2 * given.osr)):.3f}")
    print(f"cpu_s_per_cycle = {bench.cpu_per_cycle(given, given.cycles):.3f}")


if __name__ == "__main__":
    bench.run(main)

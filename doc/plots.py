"""Datasheet plots from a sign-off run folder: python3 doc/plots.py RUN_FOLDER OUT_FOLDER."""

import argparse
import os
import shlex
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import bench, codes, dcf, model, spectrum  # noqa: E402
from meas.blocks import RunError  # noqa: E402

RATE = 256e3
BAND = 8e3
D = dcf.D
NOMINAL = {"cs1": 78.0 / 156.0, "ch": 1.0 / 156.0, "cd1": 1.0}  # nominal ratios of the model
LEVEL_CORNERS = ("tt", "ss_cold", "ff_hot")
LIMITS = os.path.join(ROOT, "signoff", "mash.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "mash.toml")
PLOTS = ("spectrum_model", "spectrum_transistors", "sndr_vs_level", "ntf")


class PlotError(Exception):
    """An input that is missing or garbled. The plot is not drawn."""


# MEASUREMENTS
def spectrum_dbfs(record):
    """Bin magnitudes of a periodic-Hann-windowed record, in dB of a full-scale sine (amplitude 1.0)."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 64 or not np.all(np.isfinite(record)):
        raise PlotError("a finite record of 64 samples at least is needed")
    count = len(record)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    # A coherent sine of amplitude A puts A N / 4 into its centre bin under this window.
    magnitude = np.abs(np.fft.rfft(record * window)) / (count / 4)
    return 20 * np.log10(np.maximum(magnitude, 1e-12))


def resonance(parameters):
    """h of the signal-flow equations from the model's capacitor ratios: Ch/Ci1 = a1 h / (d a2)."""
    return parameters["ch"] * parameters["cd1"] / parameters["cs1"]


def ntf(frequency, h, d=D, rate=RATE):
    """NTF of the combined output, (1 - 2 z^-1 + (1 + h) z^-2) / d, at the given frequencies."""
    z = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / rate)
    return (1 - 2 * z + (1 + h) * z ** 2) / d


def zero_frequency(h, rate=RATE):
    """Frequency of the NTF zeros 1 +/- j sqrt(h)."""
    if h < 0:
        raise PlotError(f"h = {h:g} is negative, so the zeros leave the unit circle's frequency axis")
    return float(np.arctan(np.sqrt(h)) * rate / (2 * np.pi))


def inband_gain_db(h, d=D, band=BAND, rate=RATE, points=4001):
    """Mean power gain of the NTF over the band, in dB."""
    frequency = np.linspace(0, band, points)
    return float(10 * np.log10(np.mean(np.abs(ntf(frequency, h, d, rate)) ** 2)))


# INPUTS
def read_parameters(path):
    """The model's parameters as {name: value}, from lines of 'name value'."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from error
    parameters = {}
    for number, words in enumerate(lines, start=1):
        if len(words) != 2:
            raise PlotError(f"{path}:{number}: expected 'name value'")
        try:
            value = float(words[1])
        except ValueError as error:
            raise PlotError(f"{path}:{number}: {words[1]} is not a number") from error
        if not np.isfinite(value) or words[0] in parameters:
            raise PlotError(f"{path}:{number}: {words[0]} is not finite or given twice")
        parameters[words[0]] = value
    if not parameters:
        raise PlotError(f"{path} holds no parameter")
    return parameters


def ratios(run, corner):
    """Capacitor ratios of the model at the corner, or the nominal ones when the run wrote no parameters."""
    path = os.path.join(run, "model", corner, "model_params.txt")
    if not os.path.exists(path):
        return dict(NOMINAL), "nominal capacitor ratios"
    found = read_parameters(path)
    missing = [name for name in NOMINAL if name not in found]
    if missing:
        raise PlotError(f"{path} gives no {', '.join(missing)}")
    return {name: found[name] for name in NOMINAL}, path


def tone_settings():
    """Options of meas.tone in the top_tone bench and the logic level of each corner, from the sign-off configuration."""
    try:
        with open(CONFIG, "rb") as handle:
            config = tomllib.load(handle)
        with open(LIMITS, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read the sign-off configuration: {error}") from error
    # meas.tone runs as the bench's post script or as its command
    posts = [entry.get("post") or entry.get("command", "") for entry in config.get("bench", [])
             if entry.get("name") == "top_tone"]
    if len(posts) != 1 or "meas.tone" not in posts[0]:
        raise PlotError(f"{CONFIG} has no single top_tone bench that runs meas.tone")
    words = shlex.split(posts[0])
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--first-edge", type=float, required=True)
    parser.add_argument("--settle", type=int, required=True)
    parser.add_argument("--bin", type=int, required=True)
    parser.add_argument("--length", type=int, default=512)
    parser.add_argument("--osr", type=int, default=16)
    settings, _ = parser.parse_known_args(words[words.index("meas.tone") + 1:])
    levels = {corner["name"]: corner["vdd"] for corner in limits.get("corner", [])}
    return settings, levels


# FIGURES
def figure(title, xlabel, ylabel):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", linewidth=0.3, alpha=0.6)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    import matplotlib.pyplot as plt
    plt.close(fig)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def draw_spectrum(record, tone_bin, title, path):
    levels = spectrum_dbfs(record)
    frequency = np.arange(len(levels)) * RATE / len(record)
    fig, axes = figure(title, "frequency (Hz)", "magnitude (dBFS, Hann window)")
    axes.semilogx(frequency[1:], levels[1:], linewidth=0.6, color="tab:blue")
    axes.axvline(BAND, color="tab:red", linewidth=1, linestyle="--", label="band edge, 8 kHz")
    axes.set_xlim(frequency[1], RATE / 2)
    axes.set_ylim(-140, 10)
    axes.legend(loc="lower right", fontsize=8)
    save(fig, path)
    return float(levels[tone_bin]), float(frequency[tone_bin])


# PLOTS
def spectrum_model(run, out, corner):
    path = os.path.join(run, "model", corner, "tone.txt")
    try:
        y1, y2, _, _ = model.read_record(path, model.SETTLE + model.LENGTH)
    except RunError as error:
        raise PlotError(str(error)) from error
    combined = dcf.combine(y1, y2)
    record = combined[model.SETTLE - 1:model.SETTLE - 1 + model.LENGTH]
    sndr = spectrum.sndr_db(record, model.TONE_BIN, model.LENGTH // (2 * model.OSR))
    title = f"Output spectrum, model at {corner}, {model.LENGTH} cycles\n{path}"
    tone_dbfs, tone_hz = draw_spectrum(record, model.TONE_BIN, title, os.path.join(out, "spectrum_model.png"))
    print(f"spectrum_model tone_hz = {tone_hz:.1f}")
    print(f"spectrum_model tone_dbfs = {tone_dbfs:.2f}")
    print(f"spectrum_model sndr_db = {sndr:.3f}")


def spectrum_transistors(run, out, corner):
    path = os.path.join(run, "top_tone", corner, "codes.txt")
    if not os.path.exists(path):
        raise PlotError(f"the transistor record {path} is missing")
    settings, levels = tone_settings()
    if corner not in levels:
        raise PlotError(f"{LIMITS} has no corner {corner}")
    options = argparse.Namespace(record=path, vdd=levels[corner], period=bench.PERIOD,
                                 first_edge=settings.first_edge, settle=settings.settle)
    try:
        output, _ = bench.combined(options)
    except codes.RecordError as error:
        raise PlotError(str(error)) from error
    if len(output) < settings.length:
        raise PlotError(f"{path} holds {len(output)} cycles after settling, {settings.length} are needed")
    record = output[:settings.length]
    sndr = spectrum.sndr_db(record, settings.bin, settings.length // (2 * settings.osr))
    title = f"Output spectrum, transistors (top_tone) at {corner}, {settings.length} cycles\n{path}"
    tone_dbfs, tone_hz = draw_spectrum(record, settings.bin, title, os.path.join(out, "spectrum_transistors.png"))
    print(f"spectrum_transistors tone_hz = {tone_hz:.1f}")
    print(f"spectrum_transistors tone_dbfs = {tone_dbfs:.2f}")
    print(f"spectrum_transistors sndr_db = {sndr:.3f}")


def level_curves(run, corners=LEVEL_CORNERS):
    """{corner: (path, curve)} of the level tables that the model bench wrote at each corner of a run."""
    curves = {}
    for corner in corners:
        path = os.path.join(run, "model", corner, model.LEVEL_TABLE)
        try:
            curves[corner] = path, model.read_level_curve(path)
        except RunError as error:
            raise PlotError(str(error)) from error
    return curves


def sndr_vs_level(run, out, corners=LEVEL_CORNERS):
    curves = level_curves(run, corners)
    figures = {}
    for corner, (path, curve) in curves.items():
        try:
            peak, peak_level = model.peak_sndr(curve["level_dbfs"], curve["sndr_db"])
            span = model.dynamic_range(curve["level_dbfs"], curve["sndr_db"])
        except RunError as error:
            raise PlotError(f"{path}: {error}") from error
        figures[corner] = peak, peak_level, span

    tone_hz = model.TONE_BIN * RATE / model.LENGTH
    fig, axes = figure(f"SNDR against input level, model, {tone_hz / 1e3:.2f} kHz tone, {model.LENGTH} cycles\n"
                       f"{os.path.join(run, 'model', '*', model.LEVEL_TABLE)}", "input level (dBFS)", "SNDR (dB)")
    for (corner, (_, curve)), marker in zip(curves.items(), "os^v"):
        peak, _, span = figures[corner]
        axes.plot(curve["level_dbfs"], curve["sndr_db"], marker=marker, markersize=3,
                  label=f"{corner}: peak {peak:.1f} dB, range {span:.1f} dB")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlim(min(curve["level_dbfs"][0] for _, curve in curves.values()) - 2, 2)
    axes.legend(loc="upper left", fontsize=8)
    save(fig, os.path.join(out, "sndr_vs_level.png"))

    for corner, (path, curve) in curves.items():
        for level, sndr in zip(curve["level_dbfs"], curve["sndr_db"]):
            print(f"sndr_vs_level {corner} {level:+.2f} dBFS: sndr_db = {sndr:.3f}")
        peak, peak_level, span = figures[corner]
        print(f"sndr_vs_level {corner} peak_sndr_db = {peak:.3f} at {peak_level:+.2f} dBFS")
        print(f"sndr_vs_level {corner} dynamic_range_db = {span:.2f}")


def ntf_plot(run, out, corner):
    parameters, source = ratios(run, corner)
    h = resonance(parameters)
    frequency = np.linspace(0, RATE / 2, 4097)
    zoom = np.linspace(0, BAND, 2001)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (wide, narrow) = plt.subplots(1, 2, figsize=(6, 4), dpi=100)
    fig.suptitle(f"NTF of the combined output from its equation, h = {h:.5f}, d = {D:g}\nh from {source}", fontsize=9)
    for axes, points, label in ((wide, frequency, "0 to 128 kHz"), (narrow, zoom, "signal band")):
        axes.plot(points / 1e3, 20 * np.log10(np.maximum(np.abs(ntf(points, h)), 1e-6)), linewidth=1, label="with h")
        axes.plot(points / 1e3, 20 * np.log10(np.maximum(np.abs(ntf(points, 0.0)), 1e-6)), linewidth=1,
                  linestyle="--", label="h = 0")
        axes.set_xlabel("frequency (kHz)")
        axes.set_title(label, fontsize=8)
        axes.grid(True, linewidth=0.3, alpha=0.6)
        axes.set_xlim(points[0] / 1e3, points[-1] / 1e3)
    wide.set_ylabel("|NTF| (dB)")
    wide.axvline(BAND / 1e3, color="tab:red", linewidth=1, linestyle=":", label="band edge")
    wide.legend(loc="lower right", fontsize=8)
    wide.set_ylim(-100, 10)
    narrow.set_ylim(-100, -20)
    save(fig, os.path.join(out, "ntf.png"))

    print(f"ntf h = {h:.5f} from {source}")
    print(f"ntf zero_hz = {zero_frequency(h):.1f}")
    print(f"ntf inband_gain_db = {inband_gain_db(h):.2f}")
    print(f"ntf inband_gain_no_h_db = {inband_gain_db(0.0):.2f}")
    print(f"ntf sqnr_gain_db = {inband_gain_db(0.0) - inband_gain_db(h):.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="spec folder of a sign-off run, one folder per bench and corner")
    parser.add_argument("out", help="folder of the PNG files")
    parser.add_argument("--corner", default="tt", help="corner of the spectra and the NTF (default: tt); the SNDR "
                        "against level is drawn at tt, ss_cold and ff_hot")
    parser.add_argument("--tone-run", help="spec folder that holds top_tone (default: the run folder)")
    parser.add_argument("--only", nargs="+", choices=PLOTS, help="plots to make (default: all)")
    given = parser.parse_args()
    if not os.path.isdir(given.run):
        print(f"error: no run folder {given.run}", file=sys.stderr)
        return 1
    os.makedirs(given.out, exist_ok=True)

    steps = {
        "spectrum_model": lambda: spectrum_model(given.run, given.out, given.corner),
        "spectrum_transistors": lambda: spectrum_transistors(given.tone_run or given.run, given.out, given.corner),
        "sndr_vs_level": lambda: sndr_vs_level(given.run, given.out),
        "ntf": lambda: ntf_plot(given.run, given.out, given.corner),
    }
    failed = []
    for name in given.only or PLOTS:
        try:
            steps[name]()
        except (PlotError, ValueError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"error: no plot for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Difference equations of the ideal MASH 1-1 with global resonance, for known answers in the tests."""

import numpy as np

H = 0.0128
D = 2.0


def quantize(value):
    return 1 if value > 0.5 else -1 if value < -0.5 else 0


def simulate(u, h=H, d=D):
    """y1, y2 and the stage-2 quantization error e2 of each cycle."""
    x1_last = y1_last = x2 = x2_last = 0.0
    y1s, y2s, e2s = [], [], []
    for sample in u:
        x1 = x1_last + sample - y1_last - (h / d) * x2_last
        y1 = quantize(x1)
        s = d * (x1 - y1)
        y2 = quantize(s + x2)
        e2s.append(y2 - (s + x2))
        x2_last, x2 = x2, x2 + s - y2
        x1_last, y1_last = x1, y1
        y1s.append(y1)
        y2s.append(y2)
    return np.array(y1s), np.array(y2s), np.array(e2s)


def expected_output(u, e2, h=H, d=D):
    """Y = U + (1 - 2 z^-1 + (1 + h) z^-2) E2 / d, from the second sample on, as the filter gives it."""
    e2_1 = np.concatenate([[0.0], e2[:-1]])
    e2_2 = np.concatenate([[0.0, 0.0], e2[:-2]])
    return (np.asarray(u) + (e2 - 2 * e2_1 + (1 + h) * e2_2) / d)[1:]


def write_record(path, y1, y2, period, first_edge, vdd, vin=None, garble=None, both_high=()):
    """A wrdata table on the grid of eighths of a period from time 0, as the benches write it.

    Stage 1 decides at rising edge k (first_edge + k period) and stage 2 at the falling edge that follows; each code
    holds from just after its decision up to and including its next decision edge. Before its first decision each
    latch has both outputs high, as at power-up. both_high lists (stage, sample) pairs read with both outputs high.
    """
    count = len(y1)
    step = period / 8
    samples = int(round((first_edge + (count + 0.5) * period) / step))
    names = ["time", "v(y1p)", "v(y1m)", "v(y2p)", "v(y2m)"] + (["vin"] if vin is not None else [])

    def outputs(codes, decision, time, stage, sample):
        k = int(np.ceil((time - decision) / period - 1e-9)) - 1
        if k < 0 or (stage, sample) in both_high:
            return [vdd, vdd]
        code = codes[min(k, len(codes) - 1)]
        return [vdd if code == 1 else 0.0, vdd if code == -1 else 0.0]

    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for sample in range(samples + 1):
            time = sample * step
            row = [time, *outputs(y1, first_edge, time, 1, sample), *outputs(y2, first_edge + period / 2, time, 2, sample)]
            if vin is not None:
                row.append(vin(time) if callable(vin) else vin)
            text = " ".join(f"{value:.10e}" for value in row)
            if garble is not None and sample == garble:
                text = text.replace("e", "x", 1)
            handle.write(text + "\n")

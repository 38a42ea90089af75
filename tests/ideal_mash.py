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


def write_record(path, y1, y2, period, first_edge, vdd, vin=None, garble=None):
    """A wrdata table on the half-period grid, as the benches write it: y1 of cycle k a quarter period after rising
    edge k, y2 of cycle k a quarter period after the falling edge that follows."""
    rows = []
    count = len(y1)
    for j in range(2 * count + 1):
        time = first_edge - period / 4 + j * period / 2
        k1 = (j - 1) // 2 if j % 2 else j // 2 - 1
        code1 = y1[(j - 1) // 2] if j % 2 else (y1[j // 2 - 1] if j else 0)
        code2 = y2[j // 2 - 1] if j % 2 == 0 and j else (y2[k1 - 1] if k1 >= 1 else 0)
        level = lambda code, sign: vdd if code == sign else 0.0
        row = [time, level(code1, 1), level(code1, -1), level(code2, 1), level(code2, -1)]
        if vin is not None:
            row.append(vin(time) if callable(vin) else vin)
        rows.append(row)
    names = ["time", "v(y1p)", "v(y1m)", "v(y2p)", "v(y2m)"] + (["vin"] if vin is not None else [])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for number, row in enumerate(rows):
            text = " ".join(f"{value:.10e}" for value in row)
            if garble is not None and number == garble:
                text = text.replace("e", "x", 1)
            handle.write(text + "\n")

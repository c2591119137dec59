"""Amplitude, phase and offset of a tone of known frequency, by a least-squares fit."""

import cmath
import math
import sys
from dataclasses import dataclass


@dataclass
class Tone:
    amplitude: float
    phase_deg: float
    offset: float
    residual_rms: float

    @property
    def phasor(self) -> complex:
        return cmath.rect(self.amplitude, math.radians(self.phase_deg))


def fit(times, values, frequency):
    """Fits values = amplitude cos(2 pi f t + phase) + offset, times in seconds."""
    times = [float(t) for t in times]
    values = [float(v) for v in values]
    if len(times) != len(values):
        raise ValueError(f"{len(times)} times against {len(values)} values")
    if len(times) < 8:
        raise ValueError(f"{len(times)} samples, at least 8 are needed")
    if not all(math.isfinite(x) for x in times + values):
        raise ValueError("a sample is not a finite number")
    if not frequency > 0:
        raise ValueError(f"frequency {frequency} is not positive")
    if max(times) - min(times) < 1.0 / frequency:
        raise ValueError("the samples span less than one period")

    # normal equations of v = a cos + b sin + c
    omega = 2 * math.pi * frequency
    rows = [(math.cos(omega * t), math.sin(omega * t), 1.0) for t in times]
    matrix = [[sum(r[i] * r[j] for r in rows) for j in range(3)] for i in range(3)]
    vector = [sum(r[i] * v for r, v in zip(rows, values)) for i in range(3)]
    a, b, c = _solve(matrix, vector)

    residual = [v - (a * r[0] + b * r[1] + c) for r, v in zip(rows, values)]
    rms = math.sqrt(sum(x * x for x in residual) / len(residual))
    return Tone(math.hypot(a, b), math.degrees(math.atan2(-b, a)), c, rms)


def rotation(tone_i, tone_q):
    """Amplitudes of the positive and negative frequency parts of out_i + j out_q."""
    positive = abs(tone_i.phasor + 1j * tone_q.phasor) / 2
    negative = abs(tone_i.phasor.conjugate() + 1j * tone_q.phasor.conjugate()) / 2
    return positive, negative


def _solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    scale = max(abs(x) for row in rows for x in row[:size])
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-12 * scale:
            raise ValueError("the samples do not determine the tone")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(size):
            if r != column:
                factor = rows[r][column] / rows[column][column]
                rows[r] = [x - factor * y for x, y in zip(rows[r], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def read_samples(path):
    """Lines of time, I and Q (seconds and volts); # starts a comment."""
    times, i_values, q_values = [], [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.split("#")[0].strip()
            if not line:
                continue
            fields = line.split()
            try:
                if len(fields) != 3:
                    raise ValueError
                t, i, q = (float(x) for x in fields)
            except ValueError:
                raise ValueError(f"{path}:{number}: not a line of time, I and Q: {line!r}") from None
            times.append(t)
            i_values.append(i)
            q_values.append(q)
    return times, i_values, q_values


def main(arguments):
    if len(arguments) != 2:
        print("usage: tone_fit.py FREQUENCY_HZ SAMPLES", file=sys.stderr)
        return 2
    try:
        times, i_values, q_values = read_samples(arguments[1])
        frequency = float(arguments[0])
        tone_i = fit(times, i_values, frequency)
        tone_q = fit(times, q_values, frequency)
    except (OSError, ValueError) as problem:
        print(f"tone_fit: {problem}", file=sys.stderr)
        return 1
    positive, negative = rotation(tone_i, tone_q)
    for name, tone in (("i", tone_i), ("q", tone_q)):
        print(f"amplitude_{name} = {tone.amplitude:.6g}")
        print(f"phase_{name}_deg = {tone.phase_deg:.4f}")
        print(f"offset_{name} = {tone.offset:.6g}")
        print(f"residual_{name} = {tone.residual_rms:.6g}")
    print(f"positive = {positive:.6g}")
    print(f"negative = {negative:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

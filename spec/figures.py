# ----------------------------------------------------------------------------
# figures.py    Spec script: THD, A-weighted noise and dynamic range
# ----------------------------------------------------------------------------

import math
import os
import re
import sys

import numpy
from scipy.integrate import simpson

TONE_HZ       = 1e3
BAND_LOW_HZ   = 20.0
BAND_HIGH_HZ  = 20e3
THD_LIMIT_PCT = 0.2
TOLERANCE     = 1e-6
MIN_SAMPLES   = 16
A_WEIGHT_GAIN = 10 ** (2 / 20)


class Refused(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Refused(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise Refused(f"{where}: '{text}' is not finite")
    return value


def read_text(path):
    if not os.path.isfile(path):
        raise Refused(f"{path}: missing")
    with open(path, errors="replace") as handle:
        text = handle.read()
    if not text.strip():
        raise Refused(f"{path}: empty")
    return text


def read_columns(path, scale_name):
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    header = lines[0].split()
    if len(header) != 2 or header[0] != scale_name:
        raise Refused(f"{path}: header is not '{scale_name} <vector>'")
    rows = []
    for index, line in enumerate(lines[1:], start=2):
        fields = line.split()
        where = f"{path} data line {index}"
        if len(fields) != 2:
            raise Refused(f"{where}: {len(fields)} columns, not 2")
        rows.append([number(field, where) for field in fields])
    if not rows:
        raise Refused(f"{path}: no data")
    table = numpy.array(rows)
    return table[:, 0], table[:, 1]


def read_log(path, names):
    text = read_text(path)
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (.*?)[ \t\r]*$", text, re.MULTILINE)
        if len(found) != 1:
            raise Refused(f"{path}: {name} printed {len(found)} times, not once")
        figures[name] = number(found[0], f"{path} {name}")
    return figures


# ----------------------------------------------------------------------------
# THD of the record
# ----------------------------------------------------------------------------

def thd_pct(path):
    time, current = read_columns(path, "time")
    count = len(time)
    if count < MIN_SAMPLES or count & (count - 1):
        raise Refused(f"{path}: {count} samples, not a power of two of at least {MIN_SAMPLES}")

    # uniform step
    intervals = numpy.diff(time)
    step = (time[-1] - time[0]) / (count - 1)
    if step <= 0 or numpy.any(numpy.abs(intervals - step) > TOLERANCE * step):
        raise Refused(f"{path}: time step is not uniform")

    # whole cycles of the tone
    cycles = count * step * TONE_HZ
    bin_tone = round(cycles)
    if bin_tone < 1 or abs(cycles - bin_tone) > TOLERANCE * cycles:
        raise Refused(f"{path}: record spans {cycles:.6g} cycles of the tone, not a whole number")
    if bin_tone >= count / 2:
        raise Refused(f"{path}: tone at bin {bin_tone} is not below Nyquist")

    # harmonics 2 to H
    spectrum = numpy.abs(numpy.fft.rfft(current))
    if spectrum[bin_tone] == 0:
        raise Refused(f"{path}: no tone in the record")
    harmonics = []
    order = 2
    while order * TONE_HZ <= BAND_HIGH_HZ and order * bin_tone < count / 2:
        harmonics.append(spectrum[order * bin_tone])
        order += 1
    return 100 * math.sqrt(sum(value ** 2 for value in harmonics)) / spectrum[bin_tone]


# ----------------------------------------------------------------------------
# A-weighted input noise
# ----------------------------------------------------------------------------

def a_weight(frequency):
    square = frequency ** 2
    return (A_WEIGHT_GAIN * 12194.0 ** 2 * square ** 2
            / ((square + 20.6 ** 2)
               * numpy.sqrt((square + 107.7 ** 2) * (square + 737.9 ** 2))
               * (square + 12194.0 ** 2)))


def noise_rms(path):
    frequency, density = read_columns(path, "frequency")
    if len(frequency) < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise Refused(f"{path}: frequencies are not strictly ascending")
    if numpy.any(density < 0):
        raise Refused(f"{path}: negative noise density")

    # band edges
    # A file running past the band is refused, not cut, since a cut would
    # need an end point interpolated between the simulated ones.
    if frequency[0] > BAND_LOW_HZ * (1 + TOLERANCE):
        raise Refused(f"{path}: starts at {frequency[0]:.6g} Hz, above {BAND_LOW_HZ:g} Hz")
    if frequency[-1] < BAND_HIGH_HZ * (1 - TOLERANCE):
        raise Refused(f"{path}: stops at {frequency[-1]:.6g} Hz, below {BAND_HIGH_HZ:g} Hz")
    if frequency[0] < BAND_LOW_HZ * (1 - TOLERANCE) or frequency[-1] > BAND_HIGH_HZ * (1 + TOLERANCE):
        raise Refused(f"{path}: spans {frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz, "
                      f"not {BAND_LOW_HZ:g} Hz to {BAND_HIGH_HZ:g} Hz")

    # power over ln f
    integrand = density ** 2 * a_weight(frequency) ** 2 * frequency
    return math.sqrt(simpson(integrand, x=numpy.log(frequency)))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(folder):
    log = read_log(os.path.join(folder, "run.log"), ["thd_pct", "iin_7pct_na", "noise_a_pa"])
    thd = thd_pct(os.path.join(folder, "dr_record.txt"))
    noise = noise_rms(os.path.join(folder, "dr_noise.txt"))

    if abs(thd - log["thd_pct"]) > THD_LIMIT_PCT:
        raise Refused(f"record THD {thd:.4f} % and run.log thd_pct {log['thd_pct']:.4f} % "
                      f"differ by more than {THD_LIMIT_PCT} %")
    if noise <= 0:
        raise Refused("A-weighted noise is zero")
    if log["iin_7pct_na"] <= 0:
        raise Refused(f"iin_7pct_na {log['iin_7pct_na']:g} is not positive")

    dynamic_range = 20 * math.log10(log["iin_7pct_na"] * 1e-9 / noise)
    return thd, noise * 1e12, dynamic_range


def main():
    if len(sys.argv) > 2:
        raise Refused("usage: figures.py [FOLDER]")
    folder = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise Refused("no folder given and SIGNOFF_DIR not set")
    thd, noise_pa, dynamic_range = figures(folder)
    print(f"spec_thd_pct = {thd:.6e}")
    print(f"spec_noise_a_pa = {noise_pa:.6e}")
    print(f"spec_dr_db = {dynamic_range:.6e}")


if __name__ == "__main__":
    # overflow as one refusal line, not a warning
    numpy.seterr(all="raise")
    try:
        main()
    except Refused as reason:
        print(f"figures.py: {reason}", file=sys.stderr)
        sys.exit(1)
    except Exception as error:
        print(f"figures.py: unexpected {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

# ==============================================================================
# spectrum.py
# SNDR, SFDR and ENOB of a coherent record
# ==============================================================================

import argparse
import dataclasses
import math
import sys

import numpy as np

from fulsar import coderecord

SAMPLE_RATE = 100e3
RECORD_LENGTH = 4096
TONE_BIN = 383
FLOOR_DBFS = -200.0


class SpectrumError(Exception):
    """The record can't give a coherent spectrum."""


@dataclasses.dataclass
class Figures:
    sndr_db: float
    sfdr_db: float
    enob_bits: float
    signal_dbfs: float


def power(samples):
    """One-sided power of each bin from DC to Nyquist, in squared sample units."""
    samples = np.asarray(samples, float)
    length = samples.size
    if samples.ndim != 1 or length < 4 or length & (length - 1):
        raise SpectrumError(f"the record length {length} is not a power of two of at least 4")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the record holds a sample that is not finite")
    bins = np.abs(np.fft.rfft(samples)) ** 2 / length ** 2
    bins[1:-1] *= 2
    return bins


def full_scale_power(bits):
    """Power of a sine of amplitude 2**(bits - 1) codes."""
    return (2 ** (bits - 1)) ** 2 / 2


def measure(samples, signal_bin, bits=8):
    """Figures of a coherent record without a window, DC left out."""
    bins = power(samples)
    nyquist = bins.size - 1
    if not 1 <= signal_bin < nyquist:
        raise SpectrumError(f"the signal bin {signal_bin} lies outside 1 to {nyquist - 1}")
    peak = 1 + int(np.argmax(bins[1:nyquist]))
    if peak != signal_bin:
        raise SpectrumError(f"the largest bin is {peak}, not the signal bin {signal_bin}")

    signal = bins[signal_bin]
    others = np.delete(bins[1:], signal_bin - 1)
    if np.sum(others) <= 0:
        raise SpectrumError("the record holds nothing but the signal, so SNDR is unbounded")
    sndr = 10 * math.log10(signal / np.sum(others))
    sfdr = 10 * math.log10(signal / np.max(others))
    return Figures(sndr, sfdr, (sndr - 1.76) / 6.02, 10 * math.log10(signal / full_scale_power(bits)))


def plot(samples, signal_bin, path, sample_rate=SAMPLE_RATE, bits=8, title="Spectrum"):
    """PNG of the spectrum in dBFS against frequency, with the figures in the title."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figures = measure(samples, signal_bin, bits)
    bins = power(samples)
    length = 2 * (bins.size - 1)
    frequency_khz = np.arange(1, bins.size) * sample_rate / length / 1e3
    level_dbfs = 10 * np.log10(np.maximum(bins[1:] / full_scale_power(bits), 10 ** (FLOOR_DBFS / 10)))

    figure = Figure(figsize=(6, 3.5), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.plot(frequency_khz, level_dbfs, linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_xlim(0, sample_rate / 2e3)
    axes.grid(True, linewidth=0.3)
    axes.set_title(
        f"{title}: SNDR {figures.sndr_db:.2f} dB, SFDR {figures.sfdr_db:.2f} dB, "
        f"ENOB {figures.enob_bits:.2f} bits",
        fontsize=9,
    )
    figure.tight_layout()
    figure.savefig(path)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulsar.spectrum", description="SNDR of a coherent code record")
    parser.add_argument("record", help="code record file")
    parser.add_argument("--bin", type=int, required=True, help="signal bin")
    parser.add_argument("--bits", type=int, default=8)
    parser.add_argument("--rate", type=float, default=SAMPLE_RATE, help="sample rate in S/s, for the plot")
    parser.add_argument("--png", help="spectrum plot to write")
    arguments = parser.parse_args(argv)
    try:
        name, codes = coderecord.load(arguments.record, arguments.bits)
        if arguments.png:
            figures = plot(codes, arguments.bin, arguments.png, arguments.rate, arguments.bits, name)
        else:
            figures = measure(codes, arguments.bin, arguments.bits)
    except (OSError, coderecord.RecordError, SpectrumError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for field, value in dataclasses.asdict(figures).items():
        print(f"{field} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# histogram.py
# DNL and INL from the code density of a ramp
# ==============================================================================

import argparse
import dataclasses
import sys

import numpy as np

from fulsar import coderecord

MINIMUM_MEAN_HITS = 100


class HistogramError(Exception):
    """The record can't give a code density."""


@dataclasses.dataclass
class Linearity:
    dnl_lsb: np.ndarray
    inl_lsb: np.ndarray
    dnl_max_lsb: float
    inl_max_lsb: float
    missing_codes: list


def hits(codes, bits=8):
    """Hits of every code 0 .. 2**bits - 1 of a rising ramp that passes the record checks."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise HistogramError("the record is empty")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() >= 2 ** bits:
        raise HistogramError(f"the record holds a code that is not an integer from 0 to {2 ** bits - 1}")
    counts = np.bincount(codes, minlength=2 ** bits)

    # Overrange at both ends
    for end in (0, 2 ** bits - 1):
        if counts[end] == 0:
            raise HistogramError(f"code {end} has no hits, so the ramp does not run past that end of the range")

    # Enough hits
    mean = counts[1:-1].sum() / (2 ** bits - 2)
    if mean < MINIMUM_MEAN_HITS:
        raise HistogramError(f"the record holds {mean:.1f} hits per code on average, fewer than {MINIMUM_MEAN_HITS}")

    # Order along the ramp. Noise near a transition lets neighbouring codes
    # interleave, so only the median sample index of each code must rise with the code.
    order = np.argsort(codes, kind="stable")
    starts = np.concatenate(([0], np.cumsum(counts)))
    present = np.flatnonzero(counts)
    medians = np.array([np.median(order[starts[code]:starts[code + 1]]) for code in present])
    falls = np.flatnonzero(np.diff(medians) <= 0)
    if falls.size:
        first = present[falls[0]]
        following = present[falls[0] + 1]
        raise HistogramError(f"code {following} comes before code {first} in the ramp, so the codes are out of order")
    return counts


def dnl(codes, bits=8):
    """DNL in LSB of codes 1 .. 2**bits - 2, hits over mean hits less one."""
    counts = hits(codes, bits)[1:-1]
    return counts / counts.mean() - 1


def inl(dnl_lsb):
    """INL in LSB at the upper transition of each code, end-point line (running sum of DNL)."""
    return np.cumsum(dnl_lsb)


def measure(codes, bits=8):
    """DNL, INL, their largest magnitudes and the missing codes of a ramp record."""
    dnl_lsb = dnl(codes, bits)
    inl_lsb = inl(dnl_lsb)
    missing = [int(code) + 1 for code in np.flatnonzero(dnl_lsb <= -1)]
    return Linearity(dnl_lsb, inl_lsb, float(np.max(np.abs(dnl_lsb))), float(np.max(np.abs(inl_lsb))), missing)


def plot(records, path, bits=8, labels=None, title="Code density"):
    """PNG of DNL and INL against code, one trace per record."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    results = [measure(codes, bits) for codes in records]
    if not results:
        raise HistogramError("no record to plot")
    labels = labels or [None] * len(results)
    if len(labels) != len(results):
        raise HistogramError(f"{len(labels)} labels for {len(results)} records")
    code = np.arange(1, 2 ** bits - 1)

    figure = Figure(figsize=(6, 4.5), dpi=100)
    FigureCanvasAgg(figure)
    dnl_axes, inl_axes = figure.subplots(2, 1, sharex=True)
    for result, label in zip(results, labels):
        dnl_axes.plot(code, result.dnl_lsb, linewidth=0.6, label=label)
        inl_axes.plot(code, result.inl_lsb, linewidth=0.6, label=label)
    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    inl_axes.set_xlim(0, 2 ** bits - 1)
    for axes in (dnl_axes, inl_axes):
        axes.grid(True, linewidth=0.3)
    if any(labels):
        dnl_axes.legend(fontsize=7)
    dnl_worst = max(result.dnl_max_lsb for result in results)
    inl_worst = max(result.inl_max_lsb for result in results)
    dnl_axes.set_title(f"{title}: |DNL| {dnl_worst:.3f} LSB, |INL| {inl_worst:.3f} LSB", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulsar.histogram", description="DNL and INL of a ramp code record")
    parser.add_argument("record", help="code record file")
    parser.add_argument("--bits", type=int, default=8)
    parser.add_argument("--png", help="DNL and INL plot to write")
    arguments = parser.parse_args(argv)
    try:
        name, codes = coderecord.load(arguments.record, arguments.bits)
        if arguments.png:
            result = plot([codes], arguments.png, arguments.bits, title=name)[0]
        else:
            result = measure(codes, arguments.bits)
    except (OSError, coderecord.RecordError, HistogramError) as error:
        print(f"histogram: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {result.dnl_max_lsb:.6g}")
    print(f"inl_lsb = {result.inl_max_lsb:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# model_fit.py
# Converter model parameters from block simulations
# ==============================================================================

import dataclasses
import re
from pathlib import Path

import numpy as np

from fulsar import decks, noise_bench, spicelog

BENCH = Path(__file__).resolve().parent.parent / "bench"

# The top-plate common mode falls from 0.45 V at d7 through 227, 116 and
# 60 mV to 32, 18, 11 and 8 mV at d3 to d0 (tt_1v80_27). The offset and noise
# are taken at the last four and at two points above, and the model
# interpolates between them.
COMMON_MODES       = (0.45, 0.116, 0.032, 0.018, 0.011, 0.008)
DELAY_COMMON_MODES = (0.45, 0.01)
OVERDRIVES         = (1e-4, 5e-4, 3.5e-3, 2e-2, 1e-1)

# Differential input at the sampling instant (V) and its slope (V/us). The
# fastest slope of the -0.5 dBFS test tone is 0.05 V/us. The levels are
# symmetric, so every bank is grounded four times on each side. Under a
# mismatch sample only the levels are run, because the slopes serve only the
# sampling terms, which mismatch hardly moves.
WARM_UP      = (0.85, 0.0)
LEVELS       = ((-0.85, 0.0), (-0.6, 0.0), (-0.35, 0.0), (-0.12, 0.0),
                (0.12, 0.0), (0.35, 0.0), (0.6, 0.0), (0.85, 0.0))
SLOPES       = ((0.0, 0.05), (0.0, -0.05), (-0.4, 0.05), (0.4, -0.05))
FRAMES       = LEVELS + SLOPES
BANKS        = 7
FRAME_US     = 10.0
FIRST_US     = 1.0
SAMPLE_US    = 2.0
READ_US      = 2.495
DECISIONS    = 8
EDGE_NS      = 0.3
RISE_NS      = 0.2
PLATE_REF    = 0.45


class FitError(Exception):
    """The block simulations can't give the model's parameters."""


@dataclasses.dataclass
class Corner:
    header: str
    netlist: str
    folder: Path
    root: Path
    vdd: float
    vref: float
    mismatch: bool


# ------------------------------------------------------------------------------
# Frames of the DAC run
# ------------------------------------------------------------------------------

def bank_sides(difference, vref):
    """Side ('p' or 'n') that each bank, 6 down to 0, is grounded on in an ideal conversion."""
    sides = []
    for bank in range(BANKS - 1, -1, -1):
        higher = "p" if difference > 0 else "n"
        sides.append(higher)
        step = vref * 2 ** bank / 128
        difference += -step if higher == "p" else step
    return sides


def pwl(name, node, points):
    """A PWL source from (time in s, level) points."""
    body = " ".join(f"{time:.6e} {level:.6g}" for time, level in points)
    return f"{name} {node} 0 pwl({body})"


def steps(events, low, high, end):
    """Points of a logic pin that is high between each (rise, fall) pair of times in s."""
    points = [(0.0, low)]
    for rise, fall in events:
        for time, before, after in ((rise, low, high), (fall, high, low)):
            start = time + EDGE_NS * 1e-9
            points += [(start, before), (start + RISE_NS * 1e-9, after)]
    points.append((end, points[-1][1]))
    return points


def frame_sources(frames, vdd, vref):
    """Inputs, sample and bank bits of every frame, with the run's length."""
    end = (FIRST_US + FRAME_US * len(frames)) * 1e-6
    starts = [(FIRST_US + FRAME_US * index) * 1e-6 for index in range(len(frames))]

    # Sample is high from the start and in cycles 0 and 1 of every frame
    sample = [(0.0, vdd)]
    for start in starts:
        sample += [(start + EDGE_NS * 1e-9, sample[-1][1]), (start + (EDGE_NS + RISE_NS) * 1e-9, vdd)]
        fall = start + SAMPLE_US * 1e-6 + EDGE_NS * 1e-9
        sample += [(fall, vdd), (fall + RISE_NS * 1e-9, 0.0)]
    sample.append((end, 0.0))

    grounded = {(side, bank): [] for side in "pn" for bank in range(BANKS)}
    for start, (difference, _) in zip(starts, frames):
        for order, side in enumerate(bank_sides(difference, vref)):
            rise = start + (SAMPLE_US + 1 + order) * 1e-6
            grounded[side, BANKS - 1 - order].append((rise, start + FRAME_US * 1e-6))

    # Each input holds its frame's line and moves to the next in the last 50 ns
    inputs = {"p": [], "n": []}
    for start, (difference, slope) in zip(starts, frames):
        sampled = start + SAMPLE_US * 1e-6
        for time in (start, start + (FRAME_US - 0.05) * 1e-6):
            level = difference + slope * 1e6 * (time - sampled)
            inputs["p"].append((time, vref / 2 + level / 2))
            inputs["n"].append((time, vref / 2 - level / 2))
    for side in "pn":
        inputs[side][0] = (0.0, inputs[side][0][1])

    lines = [f".csparam frame_count = {len(frames)}", f".csparam frame_end = {end:.6e}",
             pwl("vinp_source", "vinp_drive", inputs["p"]), pwl("vinn_source", "vinn_drive", inputs["n"]),
             pwl("vsample_pin", "sample_pin", sample)]
    for side in "pn":
        for bank in range(BANKS - 1, -1, -1):
            lines.append(pwl(f"vdac{side}{bank}_pin", f"dac{side}{bank}_pin", steps(grounded[side, bank], 0.0, vdd, end)))
    return "\n".join(lines)


def read_plates(text, count):
    """Top plates and inputs before each decision of each frame, as [frame, decision, (topp, topn, vinp, vinn)]."""
    spicelog.read(text, ["plates_read"], "plates_read")
    plates = np.full((count, DECISIONS, 4), np.nan)
    for match in re.finditer(rf"^plates (\d+) (\d+) ((?:{spicelog.NUMBER}\s*){{4}})$", text, re.M):
        frame, decision = int(match[1]), int(match[2])
        if frame >= count or decision >= DECISIONS:
            raise spicelog.LogError(f"plates of frame {frame}, decision {decision} lie outside the run")
        plates[frame, decision] = [float(value) for value in match[3].split()]
    if np.isnan(plates).any():
        raise spicelog.LogError("the log lacks some plate readings")
    if np.any(plates < -1) or np.any(plates > 2):
        raise spicelog.LogError("a plate reading lies outside the supplies, so a measurement failed")
    return plates


# ------------------------------------------------------------------------------
# DAC, sampling and droop
# ------------------------------------------------------------------------------

def fit_dac(plates, frames, vref):
    """Bank steps, coupling to the other plate, sampling terms and droop from the plate readings of the DAC run."""
    interval_ns = 1e3
    still, switched = [], []
    for frame, (difference, _) in enumerate(frames):
        sides = bank_sides(difference, vref)
        for order, side in enumerate(sides):
            moved = "pn".index(side)
            step = plates[frame, order, moved] - plates[frame, order + 1, moved]
            for index, name in enumerate("pn"):
                before = plates[frame, order, index]
                after = plates[frame, order + 1, index]
                if name == side:
                    switched.append((name, BANKS - 1 - order, before, after, frame, order))
                else:
                    inputs = (plates[frame, order, 2 + index] + plates[frame, order + 1, 2 + index]) / 2
                    still.append((after - before, step, inputs - (before + after) / 2))

    # The plate that holds still follows a small share of the other plate's
    # step, through the input pair's gate capacitance to its floating tail,
    # and droops with its input's distance from it.
    changes, steps, distances = map(np.array, zip(*still))
    terms = np.column_stack([-steps, np.full_like(steps, interval_ns), interval_ns * distances])
    (coupling, droop_offset, droop_slope), *_ = np.linalg.lstsq(terms, changes, rcond=None)

    def droop(frame, order, index, length_ns):
        distance = plates[frame, order, 2 + index] - plates[frame, order, index]
        return (droop_offset + droop_slope * distance) * length_ns

    parameters = {"bank_coupling": coupling, "droop_offset": droop_offset, "droop_slope": droop_slope}
    for index, name in enumerate("pn"):
        banks, levels, sizes = [], [], []
        for side, bank, before, after, frame, order in switched:
            if side == name:
                banks.append(bank)
                levels.append(before - PLATE_REF)
                sizes.append(before - after + droop(frame, order, index, interval_ns))
        weights, slope = fit_banks(np.array(banks), np.array(levels), np.array(sizes), name)
        for bank in range(BANKS):
            parameters[f"bank_{name}[{bank}]"] = weights[bank]
        parameters[f"bank_slope_{name}"] = slope

    # Held voltage less the droop up to the reading, against the input
    held, inputs, slopes, commons = [], [], [], []
    for frame, (difference, slope) in enumerate(frames):
        length_ns = (READ_US - SAMPLE_US) * 1e3
        droop_difference = droop(frame, 0, 0, length_ns) - droop(frame, 0, 1, length_ns)
        held.append(plates[frame, 0, 0] - plates[frame, 0, 1] - droop_difference)
        commons.append((plates[frame, 0, 0] + plates[frame, 0, 1]) / 2 - vref / 2)
        inputs.append(difference)
        slopes.append(slope * 1e-3)
    held, inputs, slopes = map(np.array, (held, inputs, slopes))
    terms = np.column_stack([np.ones_like(inputs), inputs, inputs ** 2, inputs ** 3, -slopes])
    solution, *_ = np.linalg.lstsq(terms, held, rcond=None)
    for name, value in zip(("sample_offset", "sample_gain", "sample_square", "sample_cube", "sample_lag_ns"), solution):
        parameters[name] = value
    parameters["sample_common_shift"] = float(np.mean(commons))
    residual = float(np.max(np.abs(terms @ solution - held)))
    return parameters, residual


def fit_banks(banks, levels, sizes, side):
    """Weight of each bank at 0.45 V and one relative slope against the plate voltage, by alternating least squares."""
    for bank in range(BANKS):
        if np.count_nonzero(banks == bank) < 2:
            raise FitError(f"bank {bank} of side {side} was grounded fewer than twice in the DAC run")
    slope = 0.0
    weights = np.zeros(BANKS)
    for _ in range(50):
        shape = 1 + slope * levels
        for bank in range(BANKS):
            chosen = banks == bank
            weights[bank] = np.sum(sizes[chosen] * shape[chosen]) / np.sum(shape[chosen] ** 2)
        scale = weights[banks]
        slope = np.sum(scale * levels * (sizes - scale)) / np.sum((scale * levels) ** 2)
    if np.any(weights <= 0):
        raise FitError(f"a bank of side {side} moves its top plate the wrong way: {weights.tolist()}")
    return weights, slope


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def run_dac(corner, frames):
    deck = decks.compose(BENCH / "model_dac.sp", corner.header, corner.netlist, corner.root,
                         {"FRAME_SOURCES": frame_sources(frames, corner.vdd, corner.vref)}, "fulsar/model_fit.py")
    return read_plates(decks.run(deck, corner.folder, "fit_dac"), len(frames))


def run_offset(corner):
    """Offset in V at each common mode, by the offset bench's own search."""
    levels = " ".join(str(level) for level in COMMON_MODES)
    deck = decks.compose(BENCH / "comparator_offset.sp", corner.header, corner.netlist, corner.root,
                         {"set levels = ( 0.45 0.01 )": f"set levels = ( {levels} )"}, "fulsar/model_fit.py")
    text = decks.run(deck, corner.folder, "fit_offset")
    spicelog.read(text, ["offset_mv", "drift_mv"], "drift_mv")
    found = {float(match[1]): float(match[2]) * 1e-3 for match in
             re.finditer(rf"^offset at common mode ({spicelog.NUMBER}) V: ({spicelog.NUMBER}) mV$", text, re.M)}
    return [(level, lookup(found, level, "offset")) for level in COMMON_MODES]


def run_noise(corner):
    """Input-referred noise estimate in V rms at each common mode, by the noise bench."""
    template_path = BENCH / "comparator_noise.sp"
    template = template_path.read_text()
    mark = "foreach level 0.45 0.05 0.01"
    if template.count(mark) != 1:
        raise FitError(f"{template_path} must hold '{mark}' exactly once")
    template = template.replace(mark, "foreach level " + " ".join(str(level) for level in COMMON_MODES))
    sides = noise_bench.pair_fingers(Path(corner.netlist).read_text())
    deck = noise_bench.build_deck(template, template_path, corner.header, corner.netlist, sides)
    text = decks.run(deck, corner.folder, "fit_noise")
    noise_bench.read_log(text)
    found = {float(match[1]): float(match[2]) * 1e-3 for match in
             re.finditer(rf"^common mode ({spicelog.NUMBER}) V: .*total ({spicelog.NUMBER}) mV rms$", text, re.M)}
    return [(level, lookup(found, level, "noise")) for level in COMMON_MODES]


def run_delay(corner):
    """Decision time base and slope against ln(1 mV / overdrive), in ns, at each delay common mode."""
    deck = decks.compose(BENCH / "comparator_overdrive.sp", corner.header, corner.netlist, corner.root,
                         {"foreach level 0.45 0.01": "foreach level " + " ".join(map(str, DELAY_COMMON_MODES)),
                          "foreach drive 1e-4 5e-4 3.5e-3 2e-2 1e-1": "foreach drive " + " ".join(map(str, OVERDRIVES))},
                         "fulsar/model_fit.py")
    text = decks.run(deck, corner.folder, "fit_delay")
    spicelog.read(text, ["decisions_read"], "decisions_read")
    pattern = rf"^decision at common mode ({spicelog.NUMBER}) V and overdrive ({spicelog.NUMBER}) V: ({spicelog.NUMBER}) s$"
    found = {(float(match[1]), float(match[2])): float(match[3]) for match in re.finditer(pattern, text, re.M)}
    table = []
    for level in DELAY_COMMON_MODES:
        times = np.array([lookup(found, (level, drive), "decision time") for drive in OVERDRIVES]) * 1e9
        if np.any(times <= 0):
            raise FitError(f"the comparator took no decision at some overdrive at common mode {level} V: {times.tolist()} ns")
        tau, base = np.polyfit(np.log(1e-3 / np.array(OVERDRIVES)), times, 1)
        table.append((level, base, tau, times))
    return table


def lookup(found, key, what):
    for known, value in found.items():
        if np.allclose(known, key, rtol=1e-6, atol=1e-12):
            return value
    raise spicelog.LogError(f"the log gives no {what} at {key}")


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def write_parameters(path, parameters, notes):
    """The model's parameter include, one assignment a line."""
    width = max(len(name) for name in parameters)
    lines = ["// " + "=" * 77, "// model_parameters.svh", "// Fitted parameters of the converter model",
             "// " + "=" * 77, "", "// Written by fulsar/model_fit.py from the block runs in this folder."]
    lines += [f"// {note}" for note in notes] + [""]
    for name, value in parameters.items():
        text = str(value) if isinstance(value, int) else f"{float(value):.9g}"
        if isinstance(value, float) and "." not in text and "e" not in text:
            text += ".0"
        lines.append(f"{name:<{width}} = {text};")
    Path(path).write_text("\n".join(lines) + "\n")


def fit(corner):
    """Fit every parameter at the corner; under mismatch only what mismatch moves. Returns parameters and a report."""
    frames = LEVELS if corner.mismatch else FRAMES
    plates = run_dac(corner, (WARM_UP, *frames))
    parameters = {"vref": corner.vref, "half_period_ns": 500.0}
    dac, residual = fit_dac(plates[1:], frames, corner.vref)
    parameters |= dac
    report = [f"DAC run: {len(frames)} frames, largest sampling residual {residual * 1e3:.3f} mV"]

    offsets = run_offset(corner)
    parameters["comparator_points"] = len(COMMON_MODES)
    if corner.mismatch:
        noises = [(level, 0.0) for level in COMMON_MODES]
        delays = [(DELAY_COMMON_MODES[0], 0.0, 0.0, [])]
        report.append("mismatch sample: bank weights, sampling gain and offset refitted from DC levels only; "
                      "noise and decision time not fitted, so the model runs without comparator noise")
    else:
        noises = run_noise(corner)
        delays = run_delay(corner)

    # Tables rise in common mode for the model's interpolation
    for index, ((level, offset), (_, noise)) in enumerate(sorted(zip(offsets, noises))):
        parameters[f"comparator_cm[{index}]"] = level
        parameters[f"offset[{index}]"] = offset
        parameters[f"noise[{index}]"] = noise
    parameters["delay_points"] = len(delays)
    for index, (level, base, tau, _) in enumerate(sorted(delays, key=lambda row: row[0])):
        parameters[f"delay_cm[{index}]"] = level
        parameters[f"delay_base[{index}]"] = base
        parameters[f"delay_tau[{index}]"] = tau

    report += [f"offset at {level} V: {offset * 1e3:.3f} mV" for level, offset in offsets]
    report += [f"noise at {level} V: {noise * 1e3:.4f} mV rms (.noise estimate)" for level, noise in noises if not corner.mismatch]
    for level, base, tau, times in delays:
        if len(times):
            listed = ", ".join(f"{time:.2f}" for time in times)
            report.append(f"decision time at {level} V: {listed} ns at {', '.join(map(str, OVERDRIVES))} V; "
                          f"fit {base:.2f} ns + {tau:.3f} ns * ln(1 mV / overdrive)")
    return parameters, report


def fit_weights(corner):
    """Bank weights alone from one DAC run of the DC levels, every other parameter ideal."""
    plates = run_dac(corner, (WARM_UP, *LEVELS))
    dac, _ = fit_dac(plates[1:], LEVELS, corner.vref)
    parameters = {"vref": corner.vref, "half_period_ns": 500.0}
    parameters |= {name: value for name, value in dac.items() if name.startswith("bank_")}
    parameters |= {"sample_offset": 0.0, "sample_gain": 1.0, "sample_square": 0.0, "sample_cube": 0.0,
                   "sample_lag_ns": 0.0, "sample_common_shift": 0.0, "droop_offset": 0.0, "droop_slope": 0.0,
                   "comparator_points": 1, "comparator_cm[0]": PLATE_REF, "offset[0]": 0.0, "noise[0]": 0.0,
                   "delay_points": 1, "delay_cm[0]": PLATE_REF, "delay_base[0]": 0.0, "delay_tau[0]": 0.0}
    weights = " ".join(f"{parameters[f'bank_p[{bank}]'] * 1e3:.3f}" for bank in range(BANKS - 1, -1, -1))
    report = [f"DAC run: {len(LEVELS)} frames, bank weights only, every other parameter ideal",
              f"positive bank steps, 6 to 0: {weights} mV"]
    return parameters, report

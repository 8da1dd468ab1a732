# ==============================================================================
# model_bench.py
# Converter model: fit, records and agreement
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from fulsar import coderecord, decks, histogram, model_fit, noise_bench, spectrum, spicelog

ROOT         = Path(__file__).resolve().parent.parent
SOURCES      = [ROOT / "model" / "model_testbench.sv", ROOT / "model" / "fulsar_model.sv", ROOT / "logic" / "sar_control.sv"]
CONVERTER    = ROOT / "bench" / "converter.sp"
SINE_FRAMES  = spectrum.RECORD_LENGTH
RAMP_FRAMES  = 32768
SINE_STEP_NS = 50
RAMP_STEP_NS = 250
DC_FRAMES    = 10


class BenchError(Exception):
    """The model bench can't give its figures."""


def environment(name):
    value = os.environ.get(name)
    if value is None or (not value and name != "SIGNOFF_SEED"):
        raise BenchError(f"${name} is not set, so the bench runs only under signoff")
    return value


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def compile_model(folder):
    binary = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode or not binary.exists():
        raise BenchError(f"iverilog failed on the model: {done.stdout}{done.stderr}")
    return binary


def run_model(binary, folder, name, frames, arguments):
    """Codes of one model record; the run must write every frame and take no slow decision unnoticed."""
    record = folder / f"{name}.txt"
    done = subprocess.run(["vvp", "-n", str(binary), f"+frames={frames}", f"+output={record}", *arguments],
                          capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"the model's {name} run exited with {done.returncode}: {done.stdout[-400:]}")
    figures = spicelog.read(done.stdout, ["slow_decisions", "frames_written"], "frames_written")
    if figures["frames_written"] != frames:
        raise BenchError(f"the model's {name} run wrote {figures['frames_written']:.0f} of {frames} frames")
    _, codes = coderecord.load(record)
    return codes, int(figures["slow_decisions"])


# ------------------------------------------------------------------------------
# Transistor converter
# ------------------------------------------------------------------------------

def converter_inputs():
    """Differential inputs of the converter bench in LSB, in the order applied, the discarded frame first."""
    text = CONVERTER.read_text()
    codes = [int(re.search(rf"(?m)^\.param code{index}\s*=\s*(\d+)", text)[1]) for index in range(DC_FRAMES + 1)]
    return [code - 127.5 for code in codes]


def run_transistors(corner):
    """Codes of the converter bench on transistors, in the order applied."""
    deck = decks.compose(CONVERTER, corner.header, corner.netlist, corner.root, None, "fulsar/model_bench.py")
    text = decks.run(deck, corner.folder, "converter")
    names = [f"frame_code_{frame}" for frame in range(DC_FRAMES)]
    values = spicelog.read(text, names, "frames_read")
    codes = [values[name] for name in names]
    if any(code != int(code) or not 0 <= code < 256 for code in codes):
        raise BenchError(f"the transistor run gave a code that is not 0 to 255: {codes}")
    return [int(code) for code in codes]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    # The weights bench fits only the bank weights, from one run of the top
    # level, and runs the sine on an otherwise ideal model
    weights_only = sys.argv[1:] == ["--weights"]
    if sys.argv[1:] and not weights_only:
        print(f"model: unknown arguments {sys.argv[1:]}", file=sys.stderr)
        return 2
    try:
        seed = environment("SIGNOFF_SEED")
        folder = Path(environment("SIGNOFF_DIR"))
        corner = model_fit.Corner(header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
                                  folder=folder, root=ROOT, vdd=float(environment("SIGNOFF_VDD")),
                                  vref=float(environment("SIGNOFF_VREF")), mismatch=bool(seed))
        if weights_only and corner.mismatch:
            raise BenchError("the weights bench gives no figure under mismatch")

        parameters, report = (model_fit.fit_weights if weights_only else model_fit.fit)(corner)
        model_fit.write_parameters(folder / "model_parameters.svh", parameters,
                                   [f"Corner {environment('SIGNOFF_CORNER')}" + (f", mismatch sample seed {seed}" if seed else "")])
        print("\n".join(report))
        binary = compile_model(folder)
        figures = {}

        if not corner.mismatch:
            codes, slow = run_model(binary, folder, "sine", SINE_FRAMES, ["+sine", f"+step_ns={SINE_STEP_NS}"])
            tone = spectrum.plot(codes, spectrum.TONE_BIN, folder / "spectrum.png",
                                 title=f"Model spectrum, {environment('SIGNOFF_CORNER')}")
            print(f"sine record: {SINE_FRAMES} samples, {slow} decisions slower than half a period")
            figures |= {"sndr_db": tone.sndr_db, "sfdr_db": tone.sfdr_db, "enob_bits": tone.enob_bits}

        if weights_only:
            return finish(figures, "Figures from the model with only its bank weights fitted at this corner")

        # A converter that is not monotonic has no code-density DNL. Under a
        # mismatch sample the DNL is the run's only figure, so that fails the
        # run; at a corner the other figures still stand.
        codes, slow = run_model(binary, folder, "ramp", RAMP_FRAMES, ["+ramp", f"+step_ns={RAMP_STEP_NS}"])
        print(f"ramp record: {RAMP_FRAMES} samples, {slow} decisions slower than half a period")
        try:
            linearity = histogram.measure(codes)
        except histogram.HistogramError as error:
            if corner.mismatch:
                raise
            print(f"ramp record gives no DNL or INL: {error}")
        else:
            print(f"ramp record: missing codes {list(linearity.missing_codes)}")
            figures |= {"dnl_lsb": linearity.dnl_max_lsb, "inl_lsb": linearity.inl_max_lsb}

        if corner.mismatch:
            print("transistor converter run skipped under a mismatch sample, because model_agreement is judged at the corners")
        else:
            lsb = 2 * corner.vref / 256
            inputs = converter_inputs()
            (folder / "inputs.txt").write_text("".join(f"{value * lsb:.9g}\n" for value in inputs))
            model_codes, _ = run_model(binary, folder, "dc", DC_FRAMES, [f"+inputs={folder / 'inputs.txt'}", "+noiseless"])
            transistor_codes = run_transistors(corner)
            print("codes on transistors: " + " ".join(map(str, transistor_codes)))
            print("codes on the model:   " + " ".join(map(str, model_codes)))
            figures["agreement_lsb"] = int(np.max(np.abs(np.array(model_codes) - np.array(transistor_codes))))
    except (OSError, ValueError, BenchError, noise_bench.BenchError, model_fit.FitError, decks.DeckError, spicelog.LogError,
            coderecord.RecordError, spectrum.SpectrumError, histogram.HistogramError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    return finish(figures, "Figures from the real-number model fitted at this corner")


def finish(figures, heading):
    print(heading)
    spicelog.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# converter_ripple_post.py
# Input-referred change under supply disturbance
# ==============================================================================

import sys

from fulsar import linearity, spicelog

INPUTS = 10
END_MARK = "inputs_read"

# A working conversion ends within about one LSB of zero, plus the change of
# comparator offset over the conversion, so a larger residue is a fault.
RESIDUE_LIMIT = 4.0     # LSB


class RippleError(Exception):
    """The conversions can't give an input-referred change."""


def input_estimate(code, residue_lsb, step=1.0):
    """Input in LSB, plus 127 times step, rebuilt from the banks that were grounded and the residue left after them.

    step is the size of one unit bank step in LSB. d0 is decided on the
    residue itself, so it is left out. A flip of d1 moves 2*(code >> 1) by two
    and the residue by two steps the other way, so the estimate stays
    continuous.
    """
    return step * 2 * (int(code) >> 1) + residue_lsb


def changes(clean_codes, clean_residues, disturbed_codes, disturbed_residues, step=1.0):
    """Input-referred change of each input, disturbed less clean, in LSB."""
    return [
        input_estimate(disturbed_code, disturbed_residue, step) - input_estimate(clean_code, clean_residue, step)
        for clean_code, clean_residue, disturbed_code, disturbed_residue
        in zip(clean_codes, clean_residues, disturbed_codes, disturbed_residues)
    ]


def measure(text):
    """Figures of one ripple run from its log: the largest input-referred change and the largest code change."""
    halves = ("clean", "disturbed")
    names = [f"input_lsb_{index}" for index in range(INPUTS)]
    for half in halves:
        names += [f"{half}_code_{index}" for index in range(INPUTS)]
        names += [f"{half}_residue_{index}" for index in range(INPUTS)]
    values = spicelog.read(text, names, END_MARK)

    inputs = [values[f"input_lsb_{index}"] for index in range(INPUTS)]
    codes = {half: [values[f"{half}_code_{index}"] for index in range(INPUTS)] for half in halves}
    residues = {half: [values[f"{half}_residue_{index}"] for index in range(INPUTS)] for half in halves}

    # A dead converter gives equal halves and no change, so each half must convert
    fits = {}
    for half in halves:
        fits[half] = linearity.fit(inputs, codes[half])
        for index, residue in enumerate(residues[half]):
            if abs(residue) > RESIDUE_LIMIT:
                raise RippleError(f"the {half} residue of input {index} is {residue:.3f} LSB, beyond {RESIDUE_LIMIT} LSB")

    # The top-plate parasitic shrinks every bank step by the same factor, which
    # the clean half's fitted gain gives. With nominal steps a flip of d1 would
    # leave an error of 2 % of an LSB.
    step = 1 / fits["clean"].gain
    input_changes = changes(codes["clean"], residues["clean"], codes["disturbed"], residues["disturbed"], step)
    code_changes = [abs(disturbed - clean) for clean, disturbed in zip(codes["clean"], codes["disturbed"])]
    return {"ripple_lsb": max(abs(change) for change in input_changes), "ripple_code_change": int(max(code_changes))}


def main():
    return spicelog.post(measure, "converter ripple post", (linearity.LinearityError, RippleError))


if __name__ == "__main__":
    sys.exit(main())

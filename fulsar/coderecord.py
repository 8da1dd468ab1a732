# ==============================================================================
# coderecord.py
# Reader and writer of the model's code record
# ==============================================================================

import re
from pathlib import Path

import numpy as np

# A record is a header line "record NAME COUNT", COUNT lines of one code each,
# and an end line "end NAME COUNT". Lines that begin with # may precede the header.
HEADER = re.compile(r"^record\s+(\S+)\s+(\d+)$")
END = re.compile(r"^end\s+(\S+)\s+(\d+)$")
CODE = re.compile(r"^-?\d+$")


class RecordError(Exception):
    """The code record is missing, cut short or garbled."""


def read(text, bits=8):
    """Name and codes of one code record."""
    lines = [line.strip() for line in text.splitlines()]
    first = 0
    while first < len(lines) and lines[first].startswith("#"):
        first += 1
    if first == len(lines):
        raise RecordError("the record has no 'record NAME COUNT' header")
    header = HEADER.match(lines[first])
    if not header:
        raise RecordError(f"line {first + 1} is not a 'record NAME COUNT' header: {lines[first]!r}")
    name, count = header[1], int(header[2])

    # End line
    last = len(lines) - 1
    while last > first and not lines[last]:
        last -= 1
    end = END.match(lines[last])
    if last == first or not end:
        raise RecordError(f"record {name} has no 'end {name} {count}' line, so it was cut short")
    if (end[1], int(end[2])) != (name, count):
        raise RecordError(f"record {name} {count} closes with 'end {end[1]} {end[2]}'")

    # Codes
    body = lines[first + 1:last]
    if len(body) != count:
        raise RecordError(f"record {name} announces {count} codes but holds {len(body)} lines")
    codes = np.empty(count, dtype=np.int64)
    for index, line in enumerate(body):
        if not CODE.match(line):
            raise RecordError(f"line {first + index + 2} of record {name} is not an integer code: {line!r}")
        code = int(line)
        if not 0 <= code < 2 ** bits:
            raise RecordError(f"line {first + index + 2} of record {name}: code {code} lies outside 0 to {2 ** bits - 1}")
        codes[index] = code
    return name, codes


def load(path, bits=8):
    """Name and codes of the code record in a file."""
    return read(Path(path).read_text(), bits)


def write(name, codes, comments=()):
    """Text of a code record, with optional comment lines ahead of the header."""
    if not re.fullmatch(r"\S+", name):
        raise RecordError(f"a record name is one word, not {name!r}")
    codes = [int(code) for code in codes]
    lines = [f"# {comment}" for comment in comments]
    lines += [f"record {name} {len(codes)}", *map(str, codes), f"end {name} {len(codes)}"]
    return "\n".join(lines) + "\n"

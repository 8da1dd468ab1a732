# ==============================================================================
# converter_post.py
# Linearity figures of the converter bench
# ==============================================================================

import sys

from fulsar import linearity, spicelog

FRAMES = 10
END_MARK = "frames_read"


def measure(text):
    """Figures of one converter run from its log: codes in rising input order, error, gain."""
    names = [f"input_lsb_{frame}" for frame in range(FRAMES)] + [f"frame_code_{frame}" for frame in range(FRAMES)]
    values = spicelog.read(text, names, END_MARK)
    pairs = sorted((values[f"input_lsb_{frame}"], values[f"frame_code_{frame}"]) for frame in range(FRAMES))
    inputs = [pair[0] for pair in pairs]
    codes = [pair[1] for pair in pairs]
    result = linearity.fit(inputs, codes)
    figures = {f"code_{index}": int(code) for index, code in enumerate(codes)}
    figures |= {"code_error_lsb": result.code_error_lsb, "ideal_error_lsb": result.ideal_error_lsb, "gain": result.gain}
    return figures


def main():
    return spicelog.post(measure, "converter post", (linearity.LinearityError,))


if __name__ == "__main__":
    sys.exit(main())

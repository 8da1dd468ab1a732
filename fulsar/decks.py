# ==============================================================================
# decks.py
# Decks of command benches and their runs
# ==============================================================================

import re
import subprocess
from pathlib import Path

INCLUDE = re.compile(r"(?im)^(\.include)\s+['\"]?([^'\"\s]+)['\"]?\s*$")


class DeckError(Exception):
    """A deck can't be composed or its run failed."""


def subcircuit_names(netlist_text):
    """Names of every .subckt in a netlist, in lower case."""
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist_text)}


def compose(template_path, header, netlist, root, marks=None, generator="fulsar"):
    """A runnable deck from a template: header and netlist first, the template's own copies of those cells dropped."""
    template_path = Path(template_path)
    text = template_path.read_text()
    for mark, value in (marks or {}).items():
        if text.count(mark) != 1:
            raise DeckError(f"{template_path} must hold {mark} exactly once")
        text = text.replace(mark, value)

    cells = subcircuit_names(Path(netlist).read_text())
    title, _, body = text.partition("\n")
    body = inline(body, template_path.parent, cells, Path(root).resolve(), {template_path.resolve()})
    return "\n".join([title, f"* Composed by {generator} from {template_path}",
                      f'.include "{header}"', f'.include "{netlist}"', body])


def inline(text, folder, cells, root, seen):
    """Text with every include of the project written in, and $ROOT made the project's path.

    The netlist carries the cells, extracted where they are drawn, so an
    include of a cell's own schematic is dropped rather than written in."""
    def include(match):
        target = (folder / match[2]).resolve()
        if target.stem.lower() in cells:
            return f"* {match[2]} comes from the netlist"
        if target in seen:
            raise DeckError(f"{target} includes itself")
        return inline(target.read_text(), target.parent, cells, root, seen | {target})

    return INCLUDE.sub(include, text).replace("$ROOT", str(root))


def run(deck_text, folder, name):
    """Run a deck in batch in folder and return its log; a non-zero exit raises."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        raise DeckError(f"ngspice exited with {done.returncode} on {deck}, see {log}")
    return log.read_text()

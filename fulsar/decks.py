# ==============================================================================
# decks.py
# Decks of command benches and their runs
# ==============================================================================

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

INCLUDE = re.compile(r"(?im)^(\.include)\s+['\"]?([^'\"\s]+)['\"]?\s*$")


class DeckError(Exception):
    """A deck can't be composed or its run failed."""


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    parameters: dict


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def cards(text):
    """The lines of a netlist in lower case, with continuations joined and comments dropped."""
    joined = []
    for line in text.lower().splitlines():
        line = re.sub(r"\s+(\$|;).*", "", line).strip()
        if not line or line[0] == "*":
            continue
        if line[0] == "+" and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    """Every .subckt of a netlist by name, with its ports and its X instances."""
    found, inside = {}, None
    for card in cards(text):
        card = re.sub(r"\s*=\s*", "=", card).replace(" params:", "")
        words = card.split()
        if words[0] == ".subckt":
            inside = words[1]
            found[inside] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            inside = None
        elif inside and words[0][0] == "x":
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            found[inside][1].append(Element(words[0], plain[:-1], plain[-1], parameters))
    return found


def subcircuit_names(netlist_text):
    """Names of every .subckt in a netlist, in lower case."""
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist_text)}


# ------------------------------------------------------------------------------
# Probes into extracted cells
# ------------------------------------------------------------------------------

def flat_nodes(deck, instance):
    """The probe xcore.xcomparator.latch_p of a schematic, as xcore.xcomparator_latch_p of a flat extraction."""
    pattern = rf"(?i)(?<![\w.@])({re.escape(instance)}\.)((?:x\w*\.)+)"
    return re.sub(pattern, lambda match: match[1] + match[2].replace(".", "_"), deck)


def flat_probes(deck, netlist_text):
    """The deck with every probe through an extracted cell named as the flat netlist names it.

    A cell is taken as extracted when it lacks the instance that a probe
    passes through, so the same deck serves the schematic and the layout."""
    found = subcircuits(netlist_text)
    for card in cards(deck):
        words = [word for word in card.split() if "=" not in word]
        if len(words) < 2 or words[0][0] != "x" or words[-1] not in found:
            continue
        instance, inner = words[0], {element.name for element in found[words[-1]][1]}
        paths = re.findall(rf"(?i)(?<![\w.@]){re.escape(instance)}\.(x\w*)\.", deck)
        if any(path.lower() not in inner for path in paths):
            deck = flat_nodes(deck, instance)
    return deck


def compose(template_path, header, netlist, root, marks=None, generator="fulsar"):
    """A runnable deck from a template: header and netlist first, the template's own copies of those cells dropped."""
    template_path = Path(template_path)
    text = template_path.read_text()
    for mark, value in (marks or {}).items():
        if text.count(mark) != 1:
            raise DeckError(f"{template_path} must hold {mark} exactly once")
        text = text.replace(mark, value)

    netlist_text = Path(netlist).read_text()
    title, _, body = text.partition("\n")
    body = inline(body, template_path.parent, subcircuit_names(netlist_text), Path(root).resolve(),
                  {template_path.resolve()})
    body = flat_probes(body, netlist_text)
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

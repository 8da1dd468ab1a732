# ==============================================================================
# noise_bench.py
# Comparator noise estimate on any core netlist
# ==============================================================================

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from fulsar import decks, spicelog

CELL      = "core"
MODEL     = "sky130_fd_pr__pfet_01v8_lvt"
GATES     = {"p": "topp", "n": "topn"}
TAIL      = "xcomparator_tail"
END_MARK  = "noise_mv"
MARKS     = ("PAIR_SAVES", "PAIR_GM")
LABELS    = ("common mode", "Estimate")


class BenchError(Exception):
    """The bench can't give a noise estimate."""


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    parameters: dict


@dataclass
class Finger:
    path: tuple
    multiplier: int

    def probe(self, instance):
        """The ngspice vector of this finger's gm, with the core placed as instance."""
        return "@m." + ".".join([instance, *self.path, "m" + MODEL]) + "[gm]"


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


def devices(found, cell, nets, path=()):
    """Every kit device under cell as (path, nodes, element), each node named as the flat netlist names it."""
    elements = found[cell][1]

    # Magic writes x1/n as x1_n, and an rc extraction splits a net into NET__* pieces
    def net(node):
        if node in ("0", "gnd"):
            return node
        return nets.get(node) or re.sub(r"__\w*$", "", "_".join([*path, node]))

    for element in elements:
        nodes = [net(node) for node in element.nodes]
        if element.model in found:
            inner = found[element.model][0]
            if len(inner) != len(nodes):
                raise BenchError(f"{element.name} gives {len(nodes)} nodes to {element.model}, which has {len(inner)} ports")
            yield from devices(found, element.model, dict(zip(inner, nodes)), (*path, element.name))
        else:
            yield (*path, element.name), nodes, element


def pair_fingers(text, cell=CELL):
    """The input pair fingers of each side of the comparator in cell, found by their connections."""
    found = subcircuits(text)
    if cell not in found:
        raise BenchError(f"the netlist has no .subckt {cell}")
    ports = found[cell][0]

    sides = {side: [] for side in GATES}
    for path, nodes, element in devices(found, cell, {port: port for port in ports}):
        if element.model != MODEL or len(nodes) != 4:
            continue
        drain, gate, source, _ = nodes

        # Magic keeps no order of drain and source, and a dummy has both on one net
        if TAIL not in (drain, source) or drain == source:
            continue
        for side, net in GATES.items():
            if gate == net:
                sides[side].append(Finger(path, int(float(element.parameters.get("m", 1)))))

    counts = {side: sum(finger.multiplier for finger in fingers) for side, fingers in sides.items()}
    if not all(counts.values()):
        missing = [GATES[side] for side, count in counts.items() if not count]
        raise BenchError(f"no {MODEL} in {cell} has its gate on {' or '.join(missing)} and a diffusion on {TAIL}")
    if len(set(counts.values())) > 1:
        told = ", ".join(f"{count} on {GATES[side]}" for side, count in counts.items())
        raise BenchError(f"the input pair has unequal sides: {told}")
    return sides


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def core_instance(deck, cell=CELL):
    """The name under which the deck places cell."""
    for card in cards(deck):
        words = [word for word in card.split() if "=" not in word]
        if words[0][0] == "x" and words[-1] == cell:
            return words[0]
    raise BenchError(f"the deck places no {cell}")


def flat_nodes(deck, instance):
    """The probe xcore.xcomparator.latch_p of a schematic, as xcore.xcomparator_latch_p of a flat extraction."""
    pattern = rf"(?i)(?<![\w.@])({re.escape(instance)}\.)((?:x\w*\.)+)"
    return re.sub(pattern, lambda match: match[1] + match[2].replace(".", "_"), deck)


def build_deck(template, template_path, header, netlist, sides):
    """The deck to run, with header, netlist and the probes of one side's fingers in place."""
    instance = core_instance(template)
    fingers = sides["p"]
    for mark in MARKS:
        if template.count(mark) != 1:
            raise BenchError(f"{template_path} must hold {mark} exactly once")

    # A hierarchical core keeps its instance names in probes, a flat one joins them
    if all(len(finger.path) == 1 for finger in fingers):
        template = flat_nodes(template, instance)

    probes = [finger.probe(instance) for finger in fingers]
    template = template.replace("PAIR_SAVES", " ".join(probes)).replace("PAIR_GM", " + ".join(probes))

    def absolute(match):
        return f"{match[1]} {(Path(template_path).parent / match[2]).resolve()}"

    title, _, body = template.partition("\n")
    body = decks.INCLUDE.sub(absolute, body)
    lines = [title, f"* Generated by fulsar/noise_bench.py from {template_path}",
             f'.include "{header}"', f'.include "{netlist}"', body]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Run and log
# ------------------------------------------------------------------------------

def read_log(text):
    """The noise figure, which must be the worst common mode's total, and the lines that label it as an estimate."""
    value = spicelog.read(text, [END_MARK], END_MARK)[END_MARK]
    labels = [line.strip() for line in text.splitlines() if line.strip().startswith(LABELS)]
    if not any(line.startswith("Estimate") for line in labels):
        raise spicelog.LogError("the log does not label the figure as an estimate")
    totals = [float(total) for total in re.findall(rf"total ({spicelog.NUMBER}) mV rms", text)]
    if not totals:
        raise spicelog.LogError("the log gives no total at any common mode")
    if value <= 0 or abs(value - max(totals)) > 1e-4 * max(totals):
        raise spicelog.LogError(f"{END_MARK} = {value} is not the worst common mode's total, {max(totals)} mV")
    return value, labels


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set, so the bench runs only under signoff")
    return value


def main():
    template_path = Path(sys.argv[1] if len(sys.argv) > 1 else "bench/comparator_noise.sp")
    try:
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        sides = pair_fingers(Path(netlist).read_text())
        deck = build_deck(template_path.read_text(), template_path, header, netlist, sides)
        value, labels = read_log(decks.run(deck, folder, "noise"))
    except (OSError, ValueError, BenchError, decks.DeckError, spicelog.LogError) as error:
        print(f"comparator_noise: {error}", file=sys.stderr)
        return 1

    count = sum(finger.multiplier for finger in sides["p"])
    print(f"input pair: {count} fingers a side, gm summed over " + ", ".join(".".join(finger.path) for finger in sides["p"]))
    print("\n".join(labels))
    print(f"{END_MARK} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

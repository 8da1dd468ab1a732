#!/usr/bin/env python3
# ==============================================================================
# capm_check.py
# Kit's MIM capacitor rules that signoff's deck omits
# ==============================================================================

import argparse
import html
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT_DECK = "sky130A/libs.tech/klayout/drc/sky130A.lydrc"

# The rules that signoff's deck does not hold. Its deck has the others on the
# plate's own layers (met3, via3), where this older deck names the layers one
# level down (m2, via2), which would flag bank buses run under the plates.
RULES = ["capm.6", "capm.7", "capm.8", "capm.10"]

TIME_LIMIT = 600    # s


class CheckError(Exception):
    """The check could not run to the end."""


# ------------------------------------------------------------------------------
# Deck from the kit's rules
# ------------------------------------------------------------------------------

def deck(kit_text, rules):
    """The kit's layer definitions followed by its lines for the named rules, on one thread."""
    match = re.search(r"<text>(.*)</text>", kit_text, re.DOTALL)
    if not match:
        raise CheckError("the kit's deck has no <text> element")
    lines = html.unescape(match[1]).splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith("# DRC section"))
    except StopIteration:
        raise CheckError("the kit's deck has no '# DRC section' line") from None

    selected = []
    for rule in rules:
        found = [line for line in lines[start:] if f'.output("{rule}"' in line]
        if not found:
            raise CheckError(f"the kit's deck has no rule {rule}")
        selected += found

    # The kit asks for four threads in its prologue, and the last call wins
    return "\n".join(lines[:start] + ["threads(1)", ""] + selected) + "\n"


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def violations(report, rules):
    """Count of markers for each rule; every rule must have its category, so it ran."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"can't read the report {report}: {error}") from error
    categories = {element.findtext("name") for element in root.iter("category")}
    missing = [rule for rule in rules if rule not in categories]
    if missing:
        raise CheckError(f"the report has no category for {', '.join(missing)}")
    counts = dict.fromkeys(rules, 0)
    for item in root.iter("item"):
        category = (item.findtext("category") or "").strip("'")
        if category in counts:
            counts[category] += 1
        else:
            raise CheckError(f"the report holds a marker of an unexpected category '{category}'")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the kit's capm rules that signoff's deck omits on one GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--out", type=Path, required=True, help="folder for the deck, report and log")
    arguments = parser.parse_args(argv)

    print("capm check: the project's own check of kit rules that signoff's DRC deck does not run "
          f"({', '.join(RULES)}) on {arguments.gds}")
    try:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CheckError("PDK_ROOT is not set")
        if not arguments.gds.is_file():
            raise CheckError(f"no layout at {arguments.gds}")
        kit = Path(root) / KIT_DECK
        try:
            kit_text = kit.read_text()
        except OSError as error:
            raise CheckError(f"can't read the kit's deck: {error}") from error

        arguments.out.mkdir(parents=True, exist_ok=True)
        # KLayout takes a relative report path from the layout's folder
        script = arguments.out.resolve() / "capm.drc"
        report = arguments.out.resolve() / "capm.lyrdb"
        log = arguments.out / "capm.log"
        script.write_text(deck(kit_text, RULES))
        report.unlink(missing_ok=True)

        command = ["klayout", "-b", "-r", str(script), "-rd", f"input={arguments.gds.resolve()}", "-rd", f"report={report}"]
        try:
            with log.open("w") as output:
                run = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=TIME_LIMIT)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise CheckError(f"KLayout did not finish: {error}") from error
        if run.returncode != 0:
            raise CheckError(f"KLayout exited with {run.returncode}, see {log}")
        counts = violations(report, RULES)
    except CheckError as error:
        print(f"capm check: FAIL, {error}", file=sys.stderr)
        return 1

    for rule, count in counts.items():
        print(f"{rule} = {count}")
    if any(counts.values()):
        print(f"capm check: FAIL, {sum(counts.values())} violations in {report}", file=sys.stderr)
        return 1
    print("capm check: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())

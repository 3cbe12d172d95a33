"""Device instances of one model inside a cell, through its subcircuits"""

import os
import sys


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Netlist lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line has nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subcircuits(text):
    """Each subcircuit's instance lines, by lower-case name."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} opens inside {current}")
            if len(words) < 2:
                raise NetlistError(".subckt without a name")
            current = words[1].lower()
            subcircuits[current] = []
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and keyword.startswith("x"):
            subcircuits[current].append(words)
    if current is not None:
        raise NetlistError(f".subckt {current} is never closed")
    return subcircuits


def instance_target(words):
    """The subcircuit or model an instance line calls: the last word before its parameters."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise NetlistError(f"instance {words[0]} names no subcircuit")
    return names[-1].lower()


def count(subcircuits, cell, model, path=()):
    """Instances of model in cell, each subcircuit call expanded; a multiplier m counts once."""
    cell = cell.lower()
    if cell not in subcircuits:
        raise NetlistError(f"no subcircuit {cell}")
    if cell in path:
        raise NetlistError(f"subcircuit {cell} calls itself")
    total = 0
    for words in subcircuits[cell]:
        target = instance_target(words)
        if target == model.lower():
            total += 1
        elif target in subcircuits:
            total += count(subcircuits, target, model, path + (cell,))
    return total


def main(arguments):
    # Read the run's cells when no netlist is named, as a bench's post script
    if len(arguments) == 2 and os.environ.get("SIGNOFF_DIR"):
        arguments = arguments + [os.path.join(os.environ["SIGNOFF_DIR"], "cells.spice")]
    if len(arguments) != 3:
        print("usage: count_instances.py CELL MODEL [NETLIST]", file=sys.stderr)
        return 2
    cell, model, netlist = arguments
    if not os.path.isfile(netlist):
        print(f"error: {netlist} is missing", file=sys.stderr)
        return 1
    print(f"counting {model} in {cell} from {netlist}")
    try:
        with open(netlist) as handle:
            found = count(read_subcircuits(handle.read()), cell, model)
    except NetlistError as error:
        print(f"error: {netlist}: {error}", file=sys.stderr)
        return 1
    print(f"{model}_instances = {found}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

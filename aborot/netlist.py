"""SPICE netlist reading: subcircuits, instances and the MOSFET count of a flattened deck."""

import re
from pathlib import Path

MOSFET_MODEL = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_\w+$", re.IGNORECASE)


class NetlistError(RuntimeError):
    pass


def logical_lines(text):
    """Lines with '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse(text):
    """Subcircuits of a netlist: name -> list of (instance name, cell or model name)."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"unnamed subcircuit: {line}")
            current = words[1].lower()
            if current in subckts:
                raise NetlistError(f"subcircuit {current} defined twice")
            subckts[current] = []
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and keyword[0] in "xm":
            subckts[current].append((words[0], instance_cell(words)))
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subckts


def instance_cell(words):
    """The cell or model of an X or M instance: the last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise NetlistError(f"instance without nodes or cell: {' '.join(words)}")
    return names[-1].lower()


def count_mosfets(top, subckts):
    """MOSFET instances under `top`, each simulated device counted once (m= is not expanded)."""
    memo = {}

    def count(name, trail):
        if name in trail:
            raise NetlistError(f"subcircuit {name} instantiates itself")
        if name in memo:
            return memo[name]
        if name not in subckts:
            raise NetlistError(f"subcircuit {name} is not defined")
        total = 0
        for instance, cell in subckts[name]:
            if instance[0].lower() == "m" or MOSFET_MODEL.match(cell):
                total += 1
            elif cell.startswith("sky130_fd_pr__"):
                continue
            else:
                total += count(cell, trail | {name})
        memo[name] = total
        return total

    return count(top.lower(), frozenset())


def read_files(paths):
    return "\n".join(Path(path).read_text() for path in paths)

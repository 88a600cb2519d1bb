# ------------------------------------------------------------------------------
# netlist.py    Transistor count of a SPICE hierarchy
# ------------------------------------------------------------------------------

import re

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PASSIVES = ("cap_cmim", "cap_rfcmim", "rppd", "rhigh", "rsil", "ptap1", "ntap1")


class NetlistError(ValueError):
    pass


def subcircuits(text):
    """{name: [instance model names]} of every .subckt in the text, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    current = None
    for line in text.splitlines():
        words = re.split(r"[$;]", line, maxsplit=1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            model = [w for w in words[1:] if "=" not in w][-1].lower()
            found[current].append(model)
    return found


def count_transistors(text, top):
    cells = subcircuits(text)
    memo = {}

    def count(name, stack):
        if name in TRANSISTORS:
            return 1
        if name in PASSIVES:
            return 0
        if name not in cells:
            raise NetlistError(f"subcircuit {name} is not defined")
        if name in stack:
            raise NetlistError(f"subcircuit {name} contains itself")
        if name not in memo:
            memo[name] = sum(count(child, stack | {name}) for child in cells[name])
        return memo[name]

    return count(top.lower(), frozenset())

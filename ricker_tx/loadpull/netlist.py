"""Output stage wiring read from the top level, and the hash of the circuits."""

import hashlib
from pathlib import Path

from ricker_tx.loadpull.errors import LoadPullError


TOP = Path("circuits/ricker_tx.spice")
CORE = Path("circuits/pa_core.spice")


# CORE WIRING FROM THE TOP LEVEL

def _logical_lines(text):
    """Netlist lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise LoadPullError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _subckt(text, name):
    """Ports and body lines of one subcircuit."""
    found = []
    body = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            body = None
            if len(words) > 1 and words[1].lower() == name:
                body = []
                found.append(([word.lower() for word in words[2:] if "=" not in word], body))
        elif keyword == ".ends":
            body = None
        elif body is not None:
            body.append(line)
    if len(found) != 1:
        raise LoadPullError(f"{len(found)} definitions of subcircuit {name}, not one")
    return found[0]


def _instance(words):
    """Nets and cell of an x instance, parameters left out."""
    plain = [word for word in words[1:] if "=" not in word]
    return [net.lower() for net in plain[:-1]], plain[-1].lower()


def core_wiring(top_text, core_text):
    """Collector, base and ground wiring of the output stage, from the top level.

    The collector wiring is the instance named xwire_out_c, and it must join pa_core's out_c
    net to pa_match_out's c net. The base wiring joins pa_match_23's b net to pa_core's
    out_b net, and the ground wiring pa_core's vss net to vss; each is the one two-terminal
    element between the two nets, or a short where the nets are one. Returns a dict with 'c'
    (array side first), 'b' (match side first) and 'vss' (core side first), each an element
    description for wiring_element, or None for a short.
    """
    core_ports, _ = _subckt(core_text, "pa_core")
    top_ports, body = _subckt(top_text, "ricker_tx")
    if "vss" not in top_ports:
        raise LoadPullError(f"ricker_tx in {TOP} has no vss port")
    elements = [line.split() for line in body if not line.startswith(".")]

    def single_of_cell(cell):
        found = [words for words in elements
                 if words[0].lower().startswith("x") and _instance(words)[1] == cell]
        if len(found) != 1:
            raise LoadPullError(f"{TOP} has {len(found)} instances of {cell}, not one")
        return _instance(found[0])[0]

    core_nets = dict(zip(core_ports, single_of_cell("pa_core")))
    match_out = single_of_cell("pa_match_out")
    match_23 = single_of_cell("pa_match_23")
    for port in ("out_b", "out_c", "vss"):
        if port not in core_nets:
            raise LoadPullError(f"pa_core in {CORE} has no port {port}")

    def two_terminal(words):
        """Nets and the rest of a two-terminal element, or None."""
        if words[0].lower().startswith("x"):
            nets, _ = _instance(words)
            if len(nets) != 2:
                return None
            plain = [word for word in words[1:] if "=" not in word]
            rest = [plain[-1]] + [word for word in words[1:] if "=" in word]
        elif words[0][0].lower() in "rlc" and len(words) >= 4:
            nets, rest = [net.lower() for net in words[1:3]], words[3:]
        else:
            return None
        return nets, words[0][0].lower(), " ".join(rest)

    def oriented(words, first, second, name):
        found = two_terminal(words)
        if found is None:
            raise LoadPullError(f"{name} in {TOP} is not a two-terminal element")
        nets, kind, rest = found
        if sorted(nets) != sorted([first, second]):
            raise LoadPullError(f"{name} in {TOP} joins {nets[0]} and {nets[1]}, "
                                f"not {first} and {second}")
        return kind, rest, nets != [first, second]

    wiring = {}
    named = [words for words in elements if words[0].lower() == "xwire_out_c"]
    if len(named) != 1:
        raise LoadPullError(f"{TOP} has {len(named)} instances named xwire_out_c, not one")
    wiring["c"] = oriented(named[0], core_nets["out_c"], match_out[0], "xwire_out_c")

    for key, first, second in (("b", match_23[1], core_nets["out_b"]),
                               ("vss", core_nets["vss"], "vss")):
        if first == second:
            wiring[key] = None
            continue
        between = [words for words in elements if (two_terminal(words) or ([],))[0]
                   and sorted(two_terminal(words)[0]) == sorted([first, second])]
        if len(between) != 1:
            raise LoadPullError(f"{TOP} has {len(between)} elements between {first} and "
                                f"{second}, not one")
        wiring[key] = oriented(between[0], first, second, between[0][0])
    return wiring


def wiring_element(wiring, first, second):
    """The wiring as an element between two nodes of a wrapper subcircuit."""
    if wiring is None:
        return f"vw {first} {second} dc 0"
    kind, rest, turned = wiring
    nodes = (second, first) if turned else (first, second)
    return f"{kind}w {nodes[0]} {nodes[1]} {rest}"


def circuits_hash(*texts):
    """Short hash of the netlists a table was made from, comments and spacing left out, so
    that tables made from different circuits are never combined."""
    digest = hashlib.sha1()
    for text in texts:
        for line in _logical_lines(text):
            digest.update(" ".join(line.lower().split()).encode() + b"\n")
        digest.update(b"\0")
    return digest.hexdigest()[:12]

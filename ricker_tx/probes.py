"""Zero-volt probes spliced into a copy of the top level."""


class ProbeError(Exception):
    pass


def split(lines, net, instance):
    """Move one pin of an instance from net onto net__right and return the probe line.

    The probe's current is positive from net into the instance.
    """
    hits = [index for index, line in enumerate(lines)
            if line.split() and line.split()[0].lower() == instance]
    if len(hits) != 1:
        raise ProbeError(f"instance {instance} not found once in the top level")
    tokens = lines[hits[0]].split()
    if tokens[1:].count(net) != 1:
        raise ProbeError(f"net {net} not found once on {instance}")
    tokens[tokens.index(net, 1)] = f"{net}__right"
    lines[hits[0]] = " ".join(tokens)
    return f"vprobe_{net} {net} {net}__right dc 0"


def probed(text, pairs, extra=None):
    """Copy of a subcircuit file with a probe on each (net, instance) pair, placed before .ends."""
    lines = text.splitlines()
    added = []
    for net, instance in pairs:
        added.append(split(lines, net, instance))
        if extra:
            added += extra(net)
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not ends:
        raise ProbeError("no .ends in the top level")
    end = ends[-1]
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"

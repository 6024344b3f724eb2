"""Subcircuit instances of a SPICE netlist, for checking a bench's device list against an extraction."""
import dataclasses


class NetlistError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str


def logical_lines(text):
    """Lines of a netlist, lower case, with continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_lines(text, subckt):
    """Logical lines of one subcircuit's body."""
    body = None
    inside = False
    for line in logical_lines(text):
        words = line.split()
        if words[:2] == [".subckt", subckt.lower()]:
            if body is not None:
                raise NetlistError(f"subcircuit {subckt} defined twice")
            body = []
            inside = True
        elif inside and words[0] == ".ends":
            inside = False
        elif inside:
            body.append(" ".join(words))
    if body is None:
        raise NetlistError(f"no subcircuit {subckt}")
    if inside:
        raise NetlistError(f"subcircuit {subckt} has no .ends")
    return body


def instances(text, subckt):
    """Every X instance of a subcircuit as Instance, its model the last word that is not key=value."""
    found = []
    for line in subckt_lines(text, subckt):
        words = line.split()
        if not words[0].startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise NetlistError(f"instance line without nodes and model: {line!r}")
        found.append(Instance(words[0], tuple(positional[:-1]), positional[-1]))
    return found


def ports(text, subckt):
    """Port names of a subcircuit, in order."""
    found = [line.split() for line in logical_lines(text) if line.split()[:2] == [".subckt", subckt.lower()]]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} definitions of subcircuit {subckt}, one expected")
    return [word for word in found[0][2:] if "=" not in word]

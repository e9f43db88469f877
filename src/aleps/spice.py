"""Reading SPICE text: logical lines and the subcircuits of a netlist."""


def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation before any line: {line}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckts(text):
    """Ports and body lines (as words) of each .subckt, by lower-case name."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise ValueError(f".subckt inside a .subckt: {line}")
            if len(words) < 3 or any("=" in word for word in words[2:]):
                raise ValueError(f"unreadable .subckt line: {line}")
            name = words[1].lower()
            if name in found:
                raise ValueError(f"two .subckt {name}")
            current = found[name] = {"ports": [word.lower() for word in words[2:]], "lines": []}
        elif head == ".ends":
            if current is None:
                raise ValueError(f".ends outside a .subckt: {line}")
            current = None
        elif head == ".end" and current is None:
            continue
        elif current is None:
            raise ValueError(f"line outside any .subckt: {line}")
        else:
            current["lines"].append(words)
    if current is not None:
        raise ValueError("a .subckt without .ends")
    return found

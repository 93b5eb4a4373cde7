# ==============================================================================
# netlist.py  Subcircuits of a SPICE netlist, for comparison
# ==============================================================================

def subckt_lines(path, name):
    """Instance lines of one subcircuit, joined and lower-cased, sorted."""
    lines = []
    inside = False
    with open(path, encoding="utf-8") as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            lines.append(" ".join(words))
        elif inside and words[0] == ".ends":
            return sorted(lines)
        elif inside:
            lines.append(" ".join(words))
    return None

"""Schematic variants for the LVS name check (tests/test_lvs_pin_names.py, tests/test_layout_tile.py; issue 28, case
c-lvs-pin-names): two net names exchanged inside one subcircuit of an LVS schematic, as the case makes them."""


def exchange(text: str, subckt: str, a: str, b: str) -> str:
    """The CDL with net names a and b exchanged inside subckt `subckt` only: its .SUBCKT line and every element line
    up to its .ENDS (whole tokens, parameters untouched); everything else as written."""
    swap = {a.lower(): b, b.lower(): a}

    def nets(toks):
        return [swap.get(t.lower(), t) if "=" not in t else t for t in toks]
    out, inside = [], False
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0].upper() == ".SUBCKT" and len(t) > 1 and t[1].lower() == subckt.lower():
            inside = True
            out.append(" ".join(t[:2] + nets(t[2:])))
        elif inside and t and t[0].upper().startswith(".ENDS"):
            inside = False
            out.append(ln)
        elif inside and t and not t[0].startswith("*"):
            out.append(" ".join(t[:1] + nets(t[1:])))
        else:
            out.append(ln)
    return "\n".join(out) + "\n"

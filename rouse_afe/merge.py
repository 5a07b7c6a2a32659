# ------------------------------------------------------------------
# merge.py -- parallel transistor fingers of an extracted netlist
# ------------------------------------------------------------------
# Magic writes every finger of a drawn transistor as a device of its
# own, so the drawn core holds about 3000 BSIM4 instances where its
# schematic has 60, and a transient bench runs fifty times slower.
# Fingers whose four terminals, model, width and length agree are
# joined here into one instance of one finger's size with m and mult
# the finger count, so each still sees the kit's process corner and
# mismatch as a device of its own drawn width. Joining them into one
# wide device with nf instead moves the corner currents, because the
# kit's corner shifts follow an instance's whole W. Junction areas are
# the fingers' mean. Parasitic capacitors and every other device pass
# through unchanged.

import argparse
import re
import sys

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
PARAMETER  = re.compile(r"^([a-z]+)=(\S+)$")
SUMMED     = ("ad", "as", "pd", "ps")
NUMBER     = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.I)
SCALE      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
              "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NetlistError(ValueError):
    pass


def spice_number(text, line_number):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"line {line_number}: {text!r} is not a number")
    value = float(match.group(1))
    return value * SCALE[match.group(2).lower()] if match.group(2) else value


def parse_transistor(fields, line_number):
    """Name, nets (d g s b), model and parameters of one X line."""
    name, drain, gate, source, body, model, *rest = fields
    params = {}
    for field in rest:
        match = PARAMETER.match(field)
        if not match:
            raise NetlistError(f"line {line_number}: cannot read {field!r}")
        params[match.group(1)] = spice_number(match.group(2), line_number)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"line {line_number}: {name} has no {key}")
    return name, (drain, gate, source, body), model, params


def merge_lines(lines):
    """The netlist's lines with parallel fingers joined."""
    merged = {}
    order = []
    out = []
    inside = False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = True
        if fields and fields[0].lower() == ".ends":
            if not inside:
                raise NetlistError(f"line {number}: .ends without .subckt")
            for key in order:
                out.append(format_transistor(*merged[key]))
            merged, order, inside = {}, [], False
            out.append(line)
            continue
        if (inside and len(fields) >= 6 and fields[0][0] in "Xx"
                and TRANSISTOR.match(fields[5])):
            name, (drain, gate, source, body), model, params = parse_transistor(fields, number)

            # drain and source are interchangeable, so the pair is sorted
            if source < drain:
                drain, source = source, drain
                params["ad"], params["as"] = params.get("as", 0.0), params.get("ad", 0.0)
                params["pd"], params["ps"] = params.get("ps", 0.0), params.get("pd", 0.0)
            if params.get("nf", 1.0) != 1.0 or params.get("m", 1.0) != 1.0:
                raise NetlistError(f"line {number}: {name} is not a single finger")
            key = (drain, gate, source, body, model, params["w"], params["l"])
            if key not in merged:
                total = {item: 0.0 for item in SUMMED}
                total["w"], total["l"] = params["w"], params["l"]
                merged[key] = [name, (drain, gate, source, body), model, total, 0]
                order.append(key)
            entry = merged[key]
            for item in SUMMED:
                entry[3][item] += params.get(item, 0.0)
            entry[4] += 1
            continue
        out.append(line)
    if inside:
        raise NetlistError("the netlist ends inside a .subckt")
    return out


def format_transistor(name, nets, model, params, fingers):
    values = " ".join(f"{item}={params[item] / fingers:.6g}" for item in ("ad", "pd", "as", "ps"))
    return (f"{name} {' '.join(nets)} {model} {values} "
            f"w={params['w']:.6g} l={params['l']:.6g} mult={fingers} m={fingers}")


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m rouse_afe.merge",
                                  description="Join parallel transistor fingers.")
    top.add_argument("source", help="netlist written by Magic")
    top.add_argument("target", help="netlist to write")
    options = top.parse_args(argv)
    try:
        with open(options.source) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{options.source} holds no .subckt")
        result = merge_lines(lines)
    except (OSError, NetlistError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    with open(options.target, "w") as handle:
        handle.write("\n".join(result) + "\n")
    before = sum(1 for line in lines if line[:1] in "Xx")
    after = sum(1 for line in result if line[:1] in "Xx")
    print(f"merge: {before} devices into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

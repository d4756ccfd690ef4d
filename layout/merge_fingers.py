"""Merge identical MOS fingers of an extracted netlist into one device with m = N.

    python3 layout/merge_fingers.py EXTRACTED.spice SCHEMATIC.sp OUT.spice

Magic lists every finger as its own device (about 1,400 in bank_inj). Fingers with the same model,
the same four nets, the same w and l and every other parameter alike but for their junction sizes
(as/ad/ps/pd: a group's end fingers have a wider outer diffusion) are one device, with m their
total (only m multiplies: never ng) and, at each of its two diffusion nets, the m-weighted mean of
their areas and perimeters. The kit's MOS model takes as, ad, ps and pd as given and its junctions
are linear in them, so each net keeps the fingers' total junction area and perimeter, and with it
the junctions' charge and current. A finger drawn source-for-drain (d and s exchanged together with
ad/as and pd/ps) is the same device, since the kit's MOS model is symmetric in drain and source;
every device is written with the lesser of its diffusion nets' names as drain. Fingers that differ
in any other size stay apart. Every other line (capacitors, resistors, MIM caps, comments) is kept
as it is. The subcircuit's ports are written in the schematic's order (the same set, or an error).
The simulator then evaluates as many devices as the schematic has (a tank transient's device load
is most of its time): notes/bank-inj-extracted-cost.md.

A line that can't be read (a MOS line without its four nets and model, a parameter without a
value, m that is not a positive integer) is an error: exit 1 and no output.
"""
import re
import sys

MOS_MODELS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.I)


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with SPICE '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not out:
                raise NetlistError("a continuation line with nothing before it")
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def parse_mos(line):
    """(name, [d, g, s, b], model, {param: value}) of a MOS subcircuit line, or None for another line."""
    words = line.split()
    if not words or not words[0][0] in "xX":
        return None
    positional = [w for w in words[1:] if "=" not in w]
    if not positional or not MOS_MODELS.match(positional[-1]):
        return None
    if len(positional) != 5:
        raise NetlistError(f"a MOS line without four nets and a model: {line!r}")
    params = {}
    for word in words[1 + len(positional):]:
        key, sep, value = word.partition("=")
        if not sep or not key or not value:
            raise NetlistError(f"unreadable parameter {word!r} in {line!r}")
        params[key.lower()] = value
    if any("=" not in w for w in words[1 + len(positional):]) or words[1:1 + len(positional)] != positional:
        raise NetlistError(f"nets after parameters in {line!r}")
    return words[0], positional[:4], positional[4], params


def multiplicity(params):
    """The finger's m (1 when not given); an error unless a positive integer."""
    m_text = params.get("m", "1")
    try:
        m = int(m_text)
    except ValueError:
        raise NetlistError(f"m={m_text} is not an integer") from None
    if m < 1:
        raise NetlistError(f"m={m_text} is not positive")
    return m


JUNCTION = ("ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    """A SPICE number (2.38u, 0.38p, 1e-6)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not found:
        raise NetlistError(f"{text!r} is not a number")
    return float(found[1]) * SUFFIX[found[2]]


def oriented(nets, params):
    """nets and params with drain and source in a fixed order (the lesser net name as drain)."""
    d, g, s, b = nets
    if s < d:
        params = dict(params)
        for one, other in (("ad", "as"), ("pd", "ps")):
            params[one], params[other] = params.get(other), params.get(one)
        params = {k: v for k, v in params.items() if v is not None}
        return [s, g, d, b], params
    return list(nets), dict(params)


def by_junctions(fingers):
    """The fingers (name, nets, model, params, m) gathered into sets alike but for junction sizes,
    each drawn with the lesser of its diffusion nets as drain, in the order first met."""
    sets, order = {}, []
    for name, nets, model, params, m in fingers:
        nets, params = oriented(nets, params)
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION and k != "m"))
        key = (tuple(nets), model.lower(), rest)
        if key not in sets:
            sets[key] = []
            order.append(key)
        sets[key].append((name, nets, model, params, m))
    return [sets[key] for key in order]


def junction_merged(members):
    """One device line for members (name, nets, model, params, m) alike but for their junctions."""
    name, nets, model, params, _ = members[0]
    total = sum(m for *_, m in members)
    params = {k: v for k, v in params.items() if k != "m"}
    for size in JUNCTION:
        if any(size in p for _, _, _, p, _ in members):
            if not all(size in p for _, _, _, p, _ in members):
                raise NetlistError(f"{size} given for some fingers of {name} and not for others")
            mean = sum(number(p[size]) * m for _, _, _, p, m in members) / total
            params[size] = f"{mean:.6g}"
    text_params = " ".join(f"{k}={v}" for k, v in params.items())
    return f"{name} {' '.join(nets)} {model} {text_params} m={total}"


def schematic_ports(text, cell):
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return words[2:]
    raise NetlistError(f"the schematic has no .subckt {cell}")


def merge(text, ports=None):
    """The merged netlist text and (fingers in, devices out)."""
    lines = logical_lines(text)
    out, found, fingers = [], [], 0
    subckt_at = ends_at = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if subckt_at is not None:
                raise NetlistError("more than one .subckt")
            if ports is not None:
                if sorted(p.lower() for p in ports) != sorted(p.lower() for p in words[2:]):
                    raise NetlistError(f"ports {words[2:]} are not the schematic's {ports}")
                words = words[:2] + list(ports)
            subckt_at = len(out)
            out.append(" ".join(words))
            continue
        if words and words[0].lower() == ".ends":
            ends_at = len(out)
            out.append(line)
            continue
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        name, nets, model, params = mos
        m = multiplicity(params)
        fingers += m
        found.append((name, nets, model, params, m))
    if subckt_at is None or ends_at is None:
        raise NetlistError("no .subckt ... .ends")
    devices = [junction_merged(members) for members in by_junctions(found)]
    merged = out[:ends_at] + devices + out[ends_at:]
    return "\n".join(merged) + "\n", (fingers, len(devices))


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        with open(argv[2]) as handle:
            schematic = handle.read()
        cell = re.search(r"(?im)^\.subckt\s+(\S+)", text)
        if not cell:
            raise NetlistError("no .subckt in the extracted netlist")
        merged, (fingers, devices) = merge(text, schematic_ports(schematic, cell[1]))
    except (OSError, NetlistError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    with open(argv[3], "w") as handle:
        handle.write(f"* {cell[1]}: {argv[1]} with identical MOS fingers merged by layout/merge_fingers.py "
                     f"({fingers} fingers as {devices} devices)\n")
        handle.write(merged)
    print(f"merge_fingers.py: {fingers} fingers as {devices} devices -> {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# ------------------------------------------------------------------------------------------------
# terminals.py: largest voltage across two terminals of a device
# ------------------------------------------------------------------------------------------------
import os
import re

import numpy as np

# kit device types of each class
CLASSES = {
    "thin":  re.compile(r"^[np]fet_01v8(_lvt|_hvt)?$"),
    "thick": re.compile(r"^([np]fet_g5v0d10v5|diode_pw2nd_05v5|diode_pd2nw_05v5)$"),
}
# kit types with terminals that no class covers: resistors, capacitors
PASSIVE = re.compile(r"^(res_|cap_)")
KIT = "sky130_fd_pr__"


class TerminalError(ValueError):
    pass


def device_class(kit_type):
    for name, pattern in CLASSES.items():
        if pattern.match(kit_type):
            return name
    return None


def cards(text):
    """Logical lines of a netlist: continuations joined, comments dropped, lower case."""
    out = []
    for line in text.splitlines():
        s = line.split("$")[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+"):
            if not out:
                raise TerminalError(f"continuation with nothing to continue: {line.strip()}")
            out[-1] += " " + s.lstrip()[1:]
        else:
            out.append(s.strip())
    return [c.lower() for c in out]


def subckts(paths):
    """{name: (ports, default parameters, body cards)} of the subcircuits in the files."""
    defs, cur = {}, None
    for path in paths:
        with open(path) as fh:
            text = fh.read()
        for c in cards(text):
            tok = c.split()
            if tok[0] == ".subckt":
                ports = [t for t in tok[2:] if "=" not in t]
                params = dict(t.split("=", 1) for t in tok[2:] if "=" in t)
                cur = tok[1]
                defs[cur] = (ports, params, [])
            elif tok[0] == ".ends":
                cur = None
            elif cur is not None:
                defs[cur][2].append(c)
    return defs


def instance(card):
    """(name, nodes, target, parameters) of an X line."""
    tok = card.split()
    names = [t for t in tok[1:] if "=" not in t]
    if not names:
        raise TerminalError(f"an X line without a target: {card}")
    params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
    return tok[0], names[:-1], names[-1], params


def flatten(defs, name, nodes, path):
    """{device: (class, kit type, nodes)} of the kit's MOSFETs and diodes inside one instance of
    subcircuit `name`, its ports on `nodes`, named as ngspice names them (path 'xdac' gives
    'xdac.xs3.xma' and internal nodes 'xdac.s3'). A kit device of a type in no class is an error,
    so none is left unchecked."""
    if name not in defs:
        raise TerminalError(f"no subcircuit {name} in the netlists read")
    ports, _, body = defs[name]
    if len(ports) != len(nodes):
        raise TerminalError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {name}")
    local = dict(zip(ports, nodes))

    def node(n):
        return "0" if n in ("0", "gnd") else local.get(n, f"{path}.{n}")

    found = {}
    for c in body:
        if c[0] != "x":
            continue
        inst, inodes, target, _ = instance(c)
        mapped = [node(n) for n in inodes]
        if target.startswith(KIT):
            kit_type = target[len(KIT):]
            if PASSIVE.match(kit_type):
                continue
            cls = device_class(kit_type)
            if cls is None:
                raise TerminalError(f"{path}.{inst}: {kit_type} is of no device class "
                                    f"({', '.join(CLASSES)})")
            count = 2 if kit_type.startswith("diode") else 4
            if len(mapped) != count:
                raise TerminalError(f"{path}.{inst}: {len(mapped)} terminals, {count} expected")
            found[f"{path}.{inst}"] = (cls, kit_type, mapped)
        else:
            found.update(flatten(defs, target, mapped, f"{path}.{inst}"))
    return found


def deck_devices(deck, instances, netlists):
    """Devices of the deck's top-level `instances` (such as ['xdac', 'xpad']), from the subcircuits
    in `netlists` (the blocks' files, as the run was given them)."""
    defs = subckts(netlists)
    with open(deck) as fh:
        top, inside = {}, False
        for c in cards(fh.read()):
            word = c.split()[0]
            inside = (inside or word == ".subckt") and word != ".ends"
            if c[0] == "x" and not inside:
                top[instance(c)[0]] = instance(c)
    found = {}
    for name in instances:
        if name not in top:
            raise TerminalError(f"{os.path.basename(deck)} has no instance {name}")
        _, nodes, target, _ = top[name]
        found.update(flatten(defs, target, ["0" if n == "gnd" else n for n in nodes], name))
    if not found:
        raise TerminalError(f"no device in {', '.join(instances)}")
    return found


def read_raw(path):
    """(names, data) of an ngspice raw file of real vectors, binary or ASCII: the lower-case vector
    names and an array of points by vectors."""
    with open(path, "rb") as fh:
        blob = fh.read()
    names, nvars, npoints, flags, key = [], None, None, "", None
    lines = blob.split(b"\n")
    offset, k = 0, 0
    while k < len(lines):
        raw = lines[k]
        offset += len(raw) + 1
        k += 1
        field, _, value = raw.decode("latin-1").strip().partition(":")
        if field == "Flags":
            flags = value.strip()
        elif field == "No. Variables":
            nvars = int(value)
        elif field == "No. Points":
            npoints = int(value)
        elif field == "Variables":
            if nvars is None:
                raise TerminalError(f"{path}: no variable count before the variable list")
            for _ in range(nvars):
                if k >= len(lines):
                    raise TerminalError(f"{path}: the variable list is cut short")
                fields = lines[k].decode("latin-1").split()
                offset += len(lines[k]) + 1
                k += 1
                if len(fields) < 2:
                    raise TerminalError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
        elif field in ("Binary", "Values"):
            key = field
            break
    if key is None:
        raise TerminalError(f"{path}: no data section")
    if "complex" in flags:
        raise TerminalError(f"{path}: complex data, a transient or operating point is needed")
    if not npoints or len(names) != nvars:
        raise TerminalError(f"{path}: garbled header")
    if key == "Binary":
        need = npoints * nvars * 8
        if len(blob) - offset < need:
            raise TerminalError(f"{path}: {len(blob) - offset} bytes of data, {need} expected")
        data = np.frombuffer(blob, dtype="<f8", count=npoints * nvars, offset=offset)
    else:
        words = blob[offset:].decode("latin-1").split()
        if len(words) < npoints * (nvars + 1):
            raise TerminalError(f"{path}: {len(words)} values, {npoints * (nvars + 1)} expected")
        try:
            data = np.array(words[:npoints * (nvars + 1)], dtype=float)
        except ValueError:
            raise TerminalError(f"{path}: a value that is not a number") from None
        data = data.reshape(npoints, nvars + 1)[:, 1:]
    data = data.reshape(npoints, nvars)
    if not np.all(np.isfinite(data)):
        raise TerminalError(f"{path}: a value that is not a number")
    return names, data


def node_voltages(names, data):
    """{node: column} of the node voltages among a raw file's vectors; ground reads 0 V."""
    volts = {"0": np.zeros(data.shape[0])}
    for k, name in enumerate(names):
        m = re.match(r"^v\((.+)\)$", name)
        if m:
            volts[m.group(1)] = data[:, k]
        elif name != "time" and not re.match(r"^i\(.+\)$|.*#branch$", name):
            volts[name] = data[:, k]
    return volts


def largest(found, volts, cls):
    """(volts, device, nodes): the largest voltage across any two terminals of any device of class
    `cls` at any point given, |V(a) - V(b)| over every pair a, b."""
    worst = None
    for name, (c, _, nodes) in sorted(found.items()):
        if c != cls:
            continue
        missing = [n for n in nodes if n not in volts]
        if missing:
            raise TerminalError(f"{name}: no voltage for node {', '.join(missing)}")
        v = np.vstack([np.atleast_1d(volts[n]) for n in nodes])
        span = float(np.max(v.max(axis=0) - v.min(axis=0)))
        if worst is None or span > worst[0]:
            worst = (span, name, nodes)
    if worst is None:
        raise TerminalError(f"no {cls} device among the {len(found)} read")
    return worst

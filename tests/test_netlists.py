# ------------------------------------------------------------------------------------------------
# test_netlists.py: kit transistor netlists and the lane's MOSFET budget
# ------------------------------------------------------------------------------------------------
import glob
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE = os.path.join(ROOT, "spice")
MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt)?$")


def cards(path):
    """Logical lines (continuations joined), comments dropped, lower case."""
    out = []
    for ln in open(path).read().splitlines():
        s = ln.split("$")[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return [c.lower() for c in out]


def subckts():
    defs = {}
    for f in sorted(glob.glob(os.path.join(SPICE, "*.sp"))):
        cur = None
        for c in cards(f):
            tok = c.split()
            if tok[0] == ".subckt":
                cur = tok[1]
                defs[cur] = {"file": os.path.basename(f), "ports": [t for t in tok[2:] if "=" not in t],
                             "body": []}
            elif tok[0] == ".ends":
                cur = None
            elif cur:
                defs[cur]["body"].append(c)
    return defs


def x_target(tok):
    names = [t for t in tok[1:] if "=" not in t]
    return names[-1]


def mosfets(defs, name, memo=None):
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    n = 0
    for c in defs[name]["body"]:
        tok = c.split()
        if tok[0][0] == "x":
            t = x_target(tok)
            if MOSFET.match(t):
                n += 1
            elif t in defs:
                n += mosfets(defs, t, memo)
    memo[name] = n
    return n


def test_only_kit_devices_and_documented_elements():
    bad = []
    for f in sorted(glob.glob(os.path.join(SPICE, "*.sp"))):
        base = os.path.basename(f)
        for c in cards(f):
            tok = c.split()
            k = tok[0][0]
            if k in ".x":
                continue
            if k == "r" and any(t.startswith("sky130_fd_pr__res_") for t in tok[3:]):
                continue
            # wire loads: estimated capacitance on long nets, marked 'wire load'
            if k == "c" and tok[0].startswith("cw"):
                continue
            # the pads' 200 fF ideal capacitors, as no pad is drawn
            if k == "c" and base in ("pad_esd.sp", "pad_hv.sp") and tok[0] == "cpad":
                continue
            bad.append(f"{base}: {c}")
    assert not bad, "elements that are not the kit's devices:\n" + "\n".join(bad)


def test_wire_loads_are_marked():
    for f in sorted(glob.glob(os.path.join(SPICE, "*.sp"))):
        text = open(f).read().lower()
        if re.search(r"^cw", text, re.M):
            assert "wire load" in text, os.path.basename(f)


def test_every_x_resolves():
    defs = subckts()
    missing = []
    for name, d in defs.items():
        for c in d["body"]:
            tok = c.split()
            if tok[0][0] == "x":
                t = x_target(tok)
                if not t.startswith("sky130_fd_pr__") and t not in defs:
                    missing.append(f"{name}: {t}")
    assert not missing, missing


def test_blocks_end_with_supplies():
    defs = subckts()
    for name, d in defs.items():
        if d["ports"] == ["vss"]:       # a dummy (tail_dac's dac_dummy): every terminal on vss
            continue
        assert d["ports"][-1] == "vss", name
        assert d["ports"][-2] in ("vdd", "avdd"), name


def test_lane_mosfet_budget_r8():
    defs = subckts()
    n = mosfets(defs, "lane")
    print(f"lane: {n} MOSFETs")
    assert 0 < n <= 1800

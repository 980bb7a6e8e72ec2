# ------------------------------------------------------------------------------------------------
# test_netlists.py: kit transistor netlists and the lane decks' MOSFET budgets
# ------------------------------------------------------------------------------------------------
import glob
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE = os.path.join(ROOT, "spice")
MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt)?$")
ANY_MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_")          # thick oxide too


def cards(path):
    """Logical lines (continuations joined), comments dropped, lower case."""
    return text_cards(open(path).read())


def text_cards(text):
    out = []
    for ln in text.splitlines():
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
        defs.update(split_subckts(cards(f), os.path.basename(f))[0])
    return defs


def split_subckts(cs, name):
    """({subckt: definition}, top-level cards) of a list of cards."""
    defs, top, cur = {}, [], None
    for c in cs:
        tok = c.split()
        if tok[0] == ".subckt":
            cur = tok[1]
            defs[cur] = {"file": name, "ports": [t for t in tok[2:] if "=" not in t], "body": []}
        elif tok[0] == ".ends":
            cur = None
        elif cur:
            defs[cur]["body"].append(c)
        else:
            top.append(c)
    return defs, top


def x_target(tok):
    names = [t for t in tok[1:] if "=" not in t]
    return names[-1]


def mosfets(defs, name, memo=None, kind=MOSFET):
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    n = 0
    for c in defs[name]["body"]:
        tok = c.split()
        if tok[0][0] == "x":
            t = x_target(tok)
            if kind.match(t):
                n += 1
            elif t in defs:
                n += mosfets(defs, t, memo, kind)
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


def test_lane_bias_deck_mosfet_budget_r39():
    # lane_loop's deck: the lane, the sink behind the BIAS pad and the deck's own devices. The
    # standard cells that drive the words and clocks are the bench's sources, outside the count as
    # in the lane's own budget.
    import sys
    sys.path.insert(0, ROOT)
    from bench.common import spicerun
    text = "\n".join(spicerun.inline(os.path.join(ROOT, "bench", "lane_bias.sp"), expand_under=ROOT)[1:])
    defs, top = split_subckts(text_cards(text), "lane_bias.sp")
    defs = {**subckts(), **defs}
    n, cells, unknown, memo = 0, 0, [], {}
    for c in top:
        tok = c.split()
        if tok[0][0] != "x":
            continue
        t = x_target(tok)
        if ANY_MOSFET.match(t):
            n += 1
        elif t in defs:
            n += mosfets(defs, t, memo, ANY_MOSFET)
        elif t.startswith("sky130_fd_sc_hd__"):
            cells += 1
        else:
            unknown.append(t)
    lane = mosfets(defs, "lane")
    print(f"lane_bias.sp: {n} MOSFETs ({lane} in the lane), besides {cells} standard cells driving it")
    assert not unknown, unknown
    assert lane + 400 < n <= 2000

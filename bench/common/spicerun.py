# ------------------------------------------------------------------------------------------------
# spicerun.py: one deck at one corner, outside signoff
# ------------------------------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
from bench.common import corner as _corner
from bench.common.paths import ROOT

# leaf blocks in load order; a missing file is skipped
BLOCKS = ["dff_tg", "ser16to4", "cml_mux4", "cml_buf", "predrv_deg", "tail_dac",
          "ostage", "ostage_pair", "pad_esd", "bias", "decap", "bias_dac", "pad_hv", "md_sense"]


# drawn blocks: the extracted netlist that make layout writes, in the schematic's port order
EXTRACTED = {"ostage_pair": os.path.join(ROOT, "build", "layout", "ostage_pair.ext.spice")}


class NoExtraction(FileNotFoundError):
    pass


def block_files(extracted=False):
    """The blocks' netlists, with each drawn block's extracted netlist when `extracted`."""
    out = []
    for b in BLOCKS:
        f = os.path.join(ROOT, "spice", b + ".sp")
        if extracted and b in EXTRACTED:
            f = EXTRACTED[b]
            if not os.path.exists(f):
                raise NoExtraction(f"{os.path.relpath(f, ROOT)} is missing: run `make layout`")
        if os.path.exists(f):
            out.append(f)
    return out


def sources(extracted=False):
    """What each block is simulated from, for the reports: 'schematic' or 'extracted layout'."""
    return {b: ("extracted layout" if extracted and b in EXTRACTED else "schematic")
            for b in BLOCKS if os.path.exists(os.path.join(ROOT, "spice", b + ".sp"))}


def results(log):
    """{name: value} of the 'result NAME VALUE' lines of a log; a value that is not a number is left
    out, so a figure the run could not make is missing."""
    out = {}
    with open(log, errors="replace") as fh:
        for ln in fh:
            m = re.match(r"^result\s+(\S+)\s+(\S+)\s*$", ln)
            if m:
                try:
                    out[m.group(1)] = float(m.group(2))
                except ValueError:
                    pass
    return out


def inline(deck_path, expand_under=None, _seen=()):
    """The deck's lines with its .include files made absolute.

    The files under folder expand_under are inlined recursively, so the deck runs from any folder
    (as a command bench's decks run in $SIGNOFF_DIR)."""
    base = os.path.dirname(os.path.abspath(deck_path))
    out = []
    with open(deck_path) as fh:
        lines = fh.read().splitlines()
    for ln in lines:
        m = re.match(r"^\s*\.include\s+(\S+)", ln, re.I)
        if m:
            f = m.group(1).strip("'\"")
            if not os.path.isabs(f):
                f = os.path.normpath(os.path.join(base, f))
            if not os.path.exists(f):
                raise FileNotFoundError(f"{deck_path}: .include {m.group(1)}: no such file")
            if expand_under and f.startswith(expand_under + os.sep) and f not in _seen:
                out.append(f"* --- {os.path.relpath(f, expand_under)} ---")
                out += inline(f, expand_under, _seen + (f,))
                continue
            ln = f".include {f}"
        out.append(ln)
    return out


def build(deck_path, corner, params=None, temp=None, vdd=None, blocks=None, res=None, cap=None,
          extracted=False):
    # corner header and blocks right below the title line
    lines = inline(deck_path)
    title, body = lines[0], lines[1:]
    head = _corner.header(corner, temp=temp, vdd=vdd, params=params, res=res, cap=cap)
    inc = "".join(f".include {f}\n" for f in (block_files(extracted) if blocks is None
                                               else blocks))
    return f"{title}\n{head}{inc}" + "\n".join(body) + "\n"


def run(deck_path, corner, out, params=None, temp=None, vdd=None, blocks=None, env=None,
        res=None, cap=None, extracted=False):
    os.makedirs(out, exist_ok=True)
    text = build(deck_path, corner, params, temp, vdd, blocks, res=res, cap=cap,
                 extracted=extracted)
    return run_text(text, out, "run", env)


def run_text(text, out, name="run", env=None):
    """Run `text` as out/NAME.sp in batch on one thread; (exit status, path of the log)."""
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, name + ".sp"), "w") as fh:
        fh.write(text)
    with open(os.path.join(out, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    # Point TMPDIR, TMP and TEMP at the run folder, because Make can export a command-line TEMP
    # (the lane's temperature) to its recipes, and tools take it as their temporary folder.
    e = dict(os.environ, TMPDIR=os.path.abspath(out), TMP=os.path.abspath(out),
             TEMP=os.path.abspath(out))
    e.update(env or {})
    e["SPICE_USERINIT_DIR"] = out
    log = os.path.join(out, name + ".log")
    with open(log, "w") as fh:
        p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=out, stdout=fh,
                           stderr=subprocess.STDOUT, env=e)
    return p.returncode, log


def main():
    ap = argparse.ArgumentParser(description="Run one ngspice deck at one corner, outside signoff.")
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--param", action="append", default=[])
    ap.add_argument("--out")
    a = ap.parse_args()
    params = dict(p.split("=", 1) for p in a.param)
    out = a.out or os.path.join(ROOT, "build", "runs",
                                os.path.splitext(os.path.basename(a.deck))[0], a.corner)
    try:
        rc, log = run(a.deck, a.corner, out, params, a.temp, a.vdd)
    except (_corner.CornerError, FileNotFoundError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
    sys.stdout.write(open(log).read())
    sys.exit(rc)


if __name__ == "__main__":
    main()

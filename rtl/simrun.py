# ------------------------------------------------------------------------------------------------
# simrun.py: compile and run a small Icarus testbench
# ------------------------------------------------------------------------------------------------
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

RTL = Path(__file__).resolve().parent
# the product logic's sources in compile order, for every tool that reads them
VCSEL_CTRL = ["prbs_pkg.sv", "prbs_gen.sv", "gearbox.sv", "prbs_chk.sv", "tick.sv", "therm.sv",
              "bringup.sv", "interp.sv", "modloop.sv", "apcloop.sv", "regs.sv", "vcsel_ctrl.sv"]
ROOT = RTL.parent


class SimError(RuntimeError):
    pass


def tool_env(folder):
    """The environment for Icarus, with `folder` as its temporary folder."""
    # iverilog writes its temporary files into $TMP, $TMPDIR or $TEMP, and Make exports
    # command-line variables to its recipes, so `make lane TEMP=85` would send them into a
    # folder named 85.
    env = dict(os.environ)
    for k in ("TMPDIR", "TMP", "TEMP"):
        env[k] = str(folder)
    return env


def build_root():
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl")
    base.mkdir(parents=True, exist_ok=True)
    return base


def run(top, sources, plusargs, files=None, keep=False, compile_args=()):
    """Compile `sources` (under rtl/ or absolute) with top `top`, run, return its stdout lines."""
    # `files` are written into the run folder first, and a plusarg value "@name" becomes that
    # file's path. A run that fails, calls $fatal or does not end with $finish raises SimError.
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimError(f"{tool} not found")
    work = Path(tempfile.mkdtemp(prefix=top + "_", dir=build_root()))
    try:
        for name, text in (files or {}).items():
            (work / name).write_text(text)
        srcs = [str(RTL / s) for s in sources]
        comp = subprocess.run(
            ["iverilog", "-g2012", "-Wall", "-I", str(RTL), "-s", top, "-o", str(work / "sim.vvp")]
            + list(compile_args) + srcs,
            cwd=work, capture_output=True, text=True, env=tool_env(work))
        if comp.returncode != 0:
            raise SimError(f"iverilog failed ({comp.returncode}):\n{comp.stdout}{comp.stderr}")
        args = [a.replace("@", str(work) + "/", 1) if "=@" in a else a for a in plusargs]
        sim = subprocess.run(["vvp", "-N", str(work / "sim.vvp")] + args,
                             cwd=work, capture_output=True, text=True, env=tool_env(work))
        out = sim.stdout + sim.stderr
        if sim.returncode != 0 or "FATAL" in out or "$finish called" not in out:
            raise SimError(f"vvp failed ({sim.returncode}):\n{out}")
        return sim.stdout.splitlines()
    finally:
        if not keep:
            shutil.rmtree(work, ignore_errors=True)

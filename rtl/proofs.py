#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# proofs.py: the bias loop's safety proofs in SymbiYosys
# ------------------------------------------------------------------------------------------------
import argparse
import os
import resource
import shutil
import signal
import subprocess
import sys
from pathlib import Path

RTL = Path(__file__).resolve().parent
SBY_FILE = "formal/apc_safety.sby"
TOOLS = ["sby", "yosys", "yosys-smtbmc", "yices-smt2"]
JOBS = 4                 # tasks at once
HANG_LIMIT = 600         # s, a safety net, because the induction depth bounds every proof

# (sby task, rule)
RULES = [
    ("step", "rule 1, the bias code moves one code a tick, to 0 only with bias_on low"),
    ("max", "rule 2, the bias code never above BIAS_MAX"),
    ("fault", "rule 3, every fault takes bias_on and drv_en low and clears th"),
    ("laser", "rule 4, 64 ticks at BIAS_MAX with mon_hi low give LASER_FAULT"),
    ("clamp", "rule 5, the modulation code never above clamp(bias code)"),
]


def task_status(folder):
    """First word of a task's status file: PASS, FAIL, UNKNOWN, ERROR, TIMEOUT, or None."""
    path = folder / "status"
    if not path.is_file():
        return None
    words = path.read_text().split()
    return words[0] if words else None


def run_sby(rtl, work, tasks):
    """Run the tasks of the .sby file from `rtl`, return {task: status or None}."""
    # A task that the safety net stops before it ends gets TIMEOUT.
    prefix = work / "apc_safety"
    cmd = ["sby", "-f", "-j", str(JOBS), "--prefix", str(prefix), SBY_FILE] + tasks
    log = work / "sby.log"
    # sby starts yosys, yosys-smtbmc and the solver under it, so a hang ends the whole group.
    timed_out = False
    with open(log, "w") as out:
        proc = subprocess.Popen(cmd, cwd=rtl, stdout=out, stderr=subprocess.STDOUT,
                                start_new_session=True)
        try:
            proc.wait(timeout=HANG_LIMIT)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
            timed_out = True
            print(f"proofs.py: sby stopped after {HANG_LIMIT} s; see {log}", file=sys.stderr)
    status = {t: task_status(Path(f"{prefix}_{t}")) for t in tasks}
    if timed_out:
        status = {t: s or "TIMEOUT" for t, s in status.items()}
    return status


# Prints only "proved = N" and "failed = N" on stdout and exits 0 whatever they say. A missing tool
# or a run that leaves no task's status exits 2 with no figures.
def main(argv=None):
    parser = argparse.ArgumentParser(prog="proofs.py")
    parser.add_argument("--rtl", type=Path, default=RTL, help="rtl folder to prove (a copy)")
    parser.add_argument("tasks", nargs="*", help="only these tasks, while working")
    args = parser.parse_args(argv)

    known = [t for t, _ in RULES]
    unknown = sorted(set(args.tasks) - set(known))
    if unknown:
        print(f"proofs.py: no task {unknown}", file=sys.stderr)
        return 2
    tasks = [t for t in known if not args.tasks or t in args.tasks]
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        print(f"proofs.py: not found on PATH: {' '.join(missing)}", file=sys.stderr)
        return 2
    rtl = args.rtl.resolve()
    if not (rtl / SBY_FILE).is_file():
        print(f"proofs.py: no {SBY_FILE} in {rtl}", file=sys.stderr)
        return 2

    # fresh run folder
    base = Path(os.environ.get("SIGNOFF_DIR") or RTL.parent / "build")
    work = (base / "proofs").resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # proofs
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    status = run_sby(rtl, work, tasks)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # verdicts
    if all(s is None for s in status.values()):
        print(f"proofs.py: no task left a status; see {work / 'sby.log'}", file=sys.stderr)
        return 2
    rules = dict(RULES)
    proved = failed = 0
    for task in tasks:
        s = status[task]
        if s == "PASS":
            proved += 1
        else:
            failed += 1
        shown = s if s else "no status"
        print(f"proofs.py: {task} ({rules[task]}): {shown}", file=sys.stderr)
        if s != "PASS":
            print(f"proofs.py:   see {work / ('apc_safety_' + task)}", file=sys.stderr)
    print(f"proofs.py: {cpu:.1f} CPU-s in sby and its tools", file=sys.stderr)
    print(f"proved = {proved}")
    print(f"failed = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

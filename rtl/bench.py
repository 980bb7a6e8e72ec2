#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# bench.py: the logic bench, every cocotb suite on Icarus
# ------------------------------------------------------------------------------------------------
import os
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

RTL = Path(__file__).resolve().parent
TESTS = RTL / "tests"
from rtl.simrun import VCSEL_CTRL, tool_env
SEED = 20240601          # fixed cocotb seed

# vcsel_ctrl and its harness
CTRL_SOURCES = VCSEL_CTRL + ["tb/th_watch.sv", "tb/tb_vcsel_ctrl.sv"]

# (name, HDL sources relative to rtl/, HDL top, cocotb module[, HDL top's parameters])
SUITES = [
    ("prbs_gen", ["prbs_pkg.sv", "prbs_gen.sv"], "prbs_gen", "rtl.tests.cocotb_prbs_gen"),
    ("gearbox", ["gearbox.sv", "tb/tb_gearbox.sv"], "tb_gearbox", "rtl.tests.cocotb_gearbox"),
    ("prbs_chk", ["prbs_pkg.sv", "prbs_chk.sv"], "prbs_chk", "rtl.tests.cocotb_prbs_chk"),
    ("therm", ["tick.sv", "therm.sv", "interp.sv", "modloop.sv", "tb/th_watch.sv", "tb/tb_loop.sv"], "tb_loop",
     "rtl.tests.cocotb_therm"),
    ("bringup", CTRL_SOURCES, "tb_vcsel_ctrl", "rtl.tests.cocotb_bringup", {"CHK": 0}),
    ("regs", CTRL_SOURCES, "tb_vcsel_ctrl", "rtl.tests.cocotb_regs", {"CHK": 0}),
    ("modloop", CTRL_SOURCES, "tb_vcsel_ctrl", "rtl.tests.cocotb_modloop", {"CHK": 0}),
    ("vcsel_ctrl", CTRL_SOURCES, "tb_vcsel_ctrl", "rtl.tests.cocotb_vcsel_ctrl", {"CHK": 1}),
    ("apc", CTRL_SOURCES, "tb_vcsel_ctrl", "rtl.tests.cocotb_apc", {"CHK": 0}),
]


class CannotRun(Exception):
    pass


def defined_tests(module):
    return len(re.findall(r"^@cocotb\.test\(", (TESTS / f"{module.rsplit('.', 1)[-1]}.py").read_text(), re.M))


def parse_results(path):
    if not path.is_file():
        raise CannotRun(f"no results file {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise CannotRun(f"unreadable results file {path}: {e}")
    cases = list(root.iter("testcase"))
    failed = [c for c in cases if c.find("failure") is not None or c.find("error") is not None]
    return len(cases), len(failed)


def run_suite(runner_cls, base, name, sources, top, module, params=None, extra_env=None):
    """Build and run one cocotb module on Icarus in base/cocotb/NAME, return (results, failed)."""
    # also used by model/tracking.py
    if str(RTL.parent) not in sys.path:
        sys.path.insert(0, str(RTL.parent))   # the runner passes sys.path as PYTHONPATH
    work = base / "cocotb" / name
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results.xml"
    if results.exists():
        results.unlink()
    # cocotb's runner exits on a failing test when it sees PYTEST_CURRENT_TEST, which a signoff run
    # started from a test inherits. Hide it for the run, so that failures are counted here.
    under_pytest = os.environ.pop("PYTEST_CURRENT_TEST", None)
    runner = runner_cls()
    try:
        runner.build(sources=[RTL / s for s in sources], hdl_toplevel=top, includes=[RTL],
                     build_dir=work, timescale=("1ns", "1ps"), always=True, parameters=params or {},
                     build_args=["-Wall"], log_file=work / "build.log")
        runner.test(test_module=module, hdl_toplevel=top, build_dir=work, test_dir=work,
                    results_xml=str(results), seed=SEED, extra_env=extra_env or {},
                    log_file=work / "sim.log")
    except (Exception, SystemExit) as e:   # noqa: BLE001 - any failure to run is fatal
        raise CannotRun(f"{name}: simulator failed ({e!r}); see {work}/build.log, sim.log")
    finally:
        if under_pytest is not None:
            os.environ["PYTEST_CURRENT_TEST"] = under_pytest
    n, failed = parse_results(results)
    want = defined_tests(module)
    if n < want:
        raise CannotRun(f"{name}: {n} results for {want} tests defined")
    return n, failed


# Prints only "failures = N" and "tests = N" on stdout, and exits 0 whatever they say. A suite that
# cannot build or run, or reports fewer tests than it defines, exits 2 with no figures.
def main():
    base = Path(os.environ.get("SIGNOFF_DIR") or RTL.parent / "build" / "rtl").resolve()
    base.mkdir(parents=True, exist_ok=True)
    # Icarus takes TMPDIR, TMP or TEMP as its temporary folder, and Make exports command-line
    # variables such as TEMP to its recipes, so the build folder stands in for all three.
    os.environ.update(tool_env(base))
    try:
        from cocotb_tools.runner import get_runner
        runner_cls = type(get_runner("icarus"))
    except Exception as e:   # noqa: BLE001
        print(f"bench.py: cocotb runner unavailable: {e!r}", file=sys.stderr)
        return 2
    names = sys.argv[1:]               # only these suites, while working
    unknown = set(names) - {s[0] for s in SUITES}
    if unknown:
        print(f"bench.py: no suite {sorted(unknown)}", file=sys.stderr)
        return 2
    total = failures = 0
    try:
        for suite in SUITES:
            if names and suite[0] not in names:
                continue
            n, f = run_suite(runner_cls, base, *suite)
            print(f"bench.py: {suite[0]}: {n} tests, {f} failed", file=sys.stderr)
            total += n
            failures += f
    except CannotRun as e:
        print(f"bench.py: {e}", file=sys.stderr)
        return 2
    if total == 0:
        print("bench.py: no tests ran", file=sys.stderr)
        return 2
    print(f"failures = {failures}")
    print(f"tests = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Run a bench script and read its figures (lines 'name value'), for the block tests."""
import subprocess
import sys


def run(script, *args):
    """(exit status, {name: value}, stderr) of `python3 script args...`."""
    p = subprocess.run([sys.executable, script, *args], capture_output=True, text=True)
    figs = {}
    for ln in p.stdout.splitlines():
        k, _, v = ln.partition(" ")
        try:
            figs[k] = float(v)
        except ValueError:
            pass
    return p.returncode, figs, p.stderr

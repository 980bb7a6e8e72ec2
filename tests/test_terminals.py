# ------------------------------------------------------------------------------------------------
# test_terminals.py: the device terminal reader
# ------------------------------------------------------------------------------------------------
import os

import numpy as np
import pytest

from bench.common import terminals

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BLOCK = os.path.join(CASES, "terminals_block.sp")
DECK = os.path.join(CASES, "terminals_deck.sp")
RAW = os.path.join(CASES, "terminals_op.txt")   # an ASCII raw file


def found():
    return terminals.deck_devices(DECK, ["xtoy"], [BLOCK])


def write_binary(path, names, rows):
    rows = np.asarray(rows, float)
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {rows.shape[0]}", "Variables:"]
    head += [f"\t{k}\t{n}\tvoltage" for k, n in enumerate(names)] + ["Binary:"]
    with open(path, "wb") as fh:
        fh.write(("\n".join(head) + "\n").encode())
        fh.write(rows.astype("<f8").tobytes())


# flattening
def test_devices_named_and_classed_as_ngspice_names_them():
    f = found()
    assert sorted(f) == ["xtoy.xdn", "xtoy.xh.xmb", "xtoy.xma", "xtoy.xmt"]
    assert f["xtoy.xh.xmb"] == ("thin", "nfet_01v8", ["xtoy.n3", "xtoy.n4", "0", "xtoy.n4"])
    assert f["xtoy.xmt"] == ("thick", "nfet_g5v0d10v5", ["pad", "avdd", "core", "0"])
    assert f["xtoy.xdn"][0] == "thick"


# known answer
def test_known_answer_from_an_operating_point():
    names, data = terminals.read_raw(RAW)
    volts = terminals.node_voltages(names, data)
    assert volts["xtoy.n2"][0] == pytest.approx(1.5)
    thin = terminals.largest(found(), volts, "thin")
    thick = terminals.largest(found(), volts, "thick")
    assert thin[0] == pytest.approx(1.3) and thin[1] == "xtoy.xma"
    assert thick[0] == pytest.approx(3.0) and thick[1] == "xtoy.xmt"


# both orders of a pair, unequal
@pytest.mark.parametrize("n2, worst, name", [(1.5, 1.3, "xtoy.xma"), (0.9, 1.0, "xtoy.xh.xmb")])
def test_both_orders_of_a_terminal_pair(n2, worst, name):
    names, data = terminals.read_raw(RAW)
    volts = terminals.node_voltages(names, data)
    volts["xtoy.n2"] = np.array([n2])
    got = terminals.largest(found(), volts, "thin")
    assert got[0] == pytest.approx(worst) and got[1] == name


# over time, the worst instant of each device
def test_transient_worst_point_binary_file(tmp_path):
    names = ["time", "v(avdd)", "v(pad)", "v(core)", "v(xtoy.n1)", "v(xtoy.n2)", "v(xtoy.n3)",
             "v(xtoy.n4)"]
    rows = [[0, 1.8, 3.0, 1.0, 0.2, 0.3, 1.0, 0.8],
            [1e-9, 1.8, 5.0, 1.0, 0.2, 1.7, 0.2, 0.8],
            [2e-9, 1.8, 3.0, 1.0, 0.2, 0.3, 1.0, 0.8]]
    path = tmp_path / "case.raw"
    write_binary(path, names, rows)
    n, d = terminals.read_raw(str(path))
    volts = terminals.node_voltages(n, d)
    assert "time" not in volts
    assert terminals.largest(found(), volts, "thin")[0] == pytest.approx(1.5)
    assert terminals.largest(found(), volts, "thick")[0] == pytest.approx(5.0)


# failures
def test_missing_device_class_fails():
    thick_only = {k: v for k, v in found().items() if v[0] == "thick"}
    names, data = terminals.read_raw(RAW)
    with pytest.raises(terminals.TerminalError, match="no thin device"):
        terminals.largest(thick_only, terminals.node_voltages(names, data), "thin")


def test_missing_node_voltage_fails():
    names, data = terminals.read_raw(RAW)
    volts = terminals.node_voltages(names, data)
    del volts["xtoy.n4"]
    with pytest.raises(terminals.TerminalError, match="xtoy.n4"):
        terminals.largest(found(), volts, "thin")


def test_device_of_no_class_fails(tmp_path):
    block = tmp_path / "odd.sp"
    block.write_text(open(BLOCK).read().replace("nfet_01v8_lvt", "nfet_03v3_nvt"))
    with pytest.raises(terminals.TerminalError, match="no device class"):
        terminals.deck_devices(DECK, ["xtoy"], [str(block)])


def test_missing_instance_fails():
    with pytest.raises(terminals.TerminalError, match="no instance xdac"):
        terminals.deck_devices(DECK, ["xdac"], [BLOCK])


def test_cut_short_binary_file_fails(tmp_path):
    path = tmp_path / "short.raw"
    write_binary(path, ["time", "v(a)"], [[0, 1], [1, 2]])
    blob = path.read_bytes()
    path.write_bytes(blob[:-8])
    with pytest.raises(terminals.TerminalError, match="expected"):
        terminals.read_raw(str(path))


def test_garbled_ascii_file_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text(open(RAW).read().replace("1.500000000000000e+00", "one-point-five"))
    with pytest.raises(terminals.TerminalError, match="not a number"):
        terminals.read_raw(str(path))


def test_missing_file_fails():
    with pytest.raises(OSError):
        terminals.read_raw(os.path.join(CASES, "terminals_absent.raw"))

# ------------------------------------------------------------------------------------------------
# cocotb_bringup.py: bring-up sequencer tests through vcsel_ctrl
# ------------------------------------------------------------------------------------------------
import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, ReadOnly, Timer

from rtl.tests.vctl import *  # noqa: F403


def quiet_th(dut, steps=None):
    w = watch(dut)
    assert w["th_multi"] == 0 and w["th_offtick"] == 0 and w["th_notherm"] == 0, w
    if steps is not None:
        assert w["th_steps"] == steps, w


@cocotb.test()
async def sequence_and_timing(dut):
    """Bring-up to code 12: drv_en after 16 word16, the ramp 4 us later, a code a tick."""
    await start(dut)
    assert (int(dut.bias_en.value), int(dut.drv_en.value), th(dut)) == (0, 0, 0)
    slog = StateLog(dut)
    await write(dut, CTRL, ctrl(enable=1, man=12))
    await RisingEdge(dut.bias_en)
    t_bias = now()
    assert state(dut) == BIAS and int(dut.drv_en.value) == 0
    words = 0
    while int(dut.drv_en.value) == 0:                 # word16 leaving the gearbox before drv_en
        await RisingEdge(dut.clk200)
        await ReadOnly()
        words += int(dut.u_dut.word16_valid.value)
    t_drv = now()
    assert words >= 16, f"only {words} word16 before drv_en"
    assert int(dut.bias_ok.value) == 1
    t_ramp = await wait_state(dut, RAMP, 10)
    assert t_ramp - t_drv == 4000, f"DRIVE lasted {t_ramp - t_drv} ns, not 4 us"
    assert code(dut) == 0
    t_run = await wait_state(dut, RUN, 20)
    assert code(dut) == 12 and is_therm(th(dut), 12)
    assert 11000 <= t_run - t_ramp <= 13000, f"12 codes in {t_run - t_ramp} ns"
    await Timer(5, unit="us")                          # RUN holds the code
    assert code(dut) == 12 and state(dut) == RUN
    slog.stop()
    assert slog.names() == ["OFF", "BIAS", "APC", "DATA", "DRIVE", "RAMP", "RUN"], slog.names()
    dut._log.info(f"bias_en to drv_en {t_drv - t_bias:.0f} ns ({words} word16), "
                  f"drv_en to RAMP {t_ramp - t_drv:.0f} ns")
    quiet_th(dut, 12)
    assert int(dut.irq.value) == 0 and await read(dut, FLAGS) == 0


@cocotb.test()
async def bias_timeout(dut):
    """No bias_ok: BIAS_TIMEOUT after 4 us, and no restart until the host clears it."""
    await start(dut, bias_kill=1)
    drv_rises = 0

    async def count_drv():
        nonlocal drv_rises
        while True:
            await RisingEdge(dut.drv_en)
            drv_rises += 1
    mon = cocotb.start_soon(count_drv())
    await write(dut, CTRL, ctrl(enable=1, man=3))
    await RisingEdge(dut.bias_en)
    t_bias = now()
    t_fault = await wait_state(dut, FAULT, 10)
    assert t_fault - t_bias == 4000, f"time-out after {t_fault - t_bias} ns, not 4 us"
    await ReadOnly()
    assert int(dut.bias_en.value) == 0 and int(dut.drv_en.value) == 0
    await Timer(10, unit="us")
    assert state(dut) == FAULT and int(dut.bias_en.value) == 0 and int(dut.irq.value) == 1
    assert await read(dut, FLAGS) == BIAS_TIMEOUT
    dut.bias_kill.value = 0
    await Timer(5, unit="us")
    assert state(dut) == FAULT, "restarted before the host cleared BIAS_TIMEOUT"
    slog = StateLog(dut)
    await write(dut, FLAGS, BIAS_TIMEOUT)
    await wait_state(dut, RUN, 20)
    slog.stop()
    assert slog.names() == ["FAULT", "OFF", "BIAS", "APC", "DATA", "DRIVE", "RAMP", "RUN"], slog.names()
    assert code(dut) == 3 and drv_rises == 1
    assert await read(dut, FLAGS) == 0 and int(dut.irq.value) == 0
    mon.cancel()
    quiet_th(dut, 3)


async def lose_bias(dut, in_state, man, after_ticks):
    """Take bias_ok away in `in_state` and check that drv_en and th fall together."""
    await start(dut)
    await write(dut, CTRL, ctrl(enable=1, man=man))
    await wait_state(dut, in_state, 60)
    for _ in range(after_ticks):
        await RisingEdge(dut.u_dut.stb)
    await Timer(1, unit="us")
    await FallingEdge(dut.clk100)
    had = code(dut)
    assert had >= 2 and int(dut.drv_en.value) == 1 and state(dut) == in_state
    dut.bias_kill.value = 1
    for edge in range(1, 5):
        await RisingEdge(dut.clk100)
        await ReadOnly()
        d, t = int(dut.drv_en.value), th(dut)
        # drv_en falls within three edges (two of synchroniser), th on the same edge
        assert (d == 1 and t != 0) or (d == 0 and t == 0), \
            f"edge {edge}: drv_en {d} with th {t:x} (not cleared in the same cycle)"
        if d == 0:
            break
    assert d == 0 and edge <= 3, f"drv_en still high {edge} edges after bias_ok fell"
    await FallingEdge(dut.clk100)
    assert state(dut) == FAULT and int(dut.bias_en.value) == 0
    assert await read(dut, FLAGS) == BIAS_LOST and int(dut.irq.value) == 1
    return had


async def restart_after_lost(dut, man):
    """The bias returns: no restart until BIAS_LOST is cleared, then the whole sequence."""
    dut.bias_kill.value = 0
    await Timer(10, unit="us")
    assert state(dut) == FAULT and int(dut.bias_en.value) == 0 and int(dut.drv_en.value) == 0
    assert th(dut) == 0
    slog = StateLog(dut)
    await write(dut, FLAGS, BIAS_LOST)
    await wait_state(dut, RUN, 60)
    slog.stop()
    assert slog.names() == ["FAULT", "OFF", "BIAS", "APC", "DATA", "DRIVE", "RAMP", "RUN"], slog.names()
    assert code(dut) == man


@cocotb.test()
async def bias_lost_in_ramp(dut):
    """bias_ok lost in RAMP: BIAS_LOST, and a restart only after the flag is cleared."""
    had = await lose_bias(dut, RAMP, 30, 4)
    assert 3 <= had < 30
    await restart_after_lost(dut, 30)
    quiet_th(dut)
    assert watch(dut)["th_clears"] == 1


@cocotb.test()
async def bias_lost_in_run(dut):
    """bias_ok lost in RUN at code 6: BIAS_LOST, and a restart only after it is cleared."""
    had = await lose_bias(dut, RUN, 6, 2)
    assert had == 6
    await restart_after_lost(dut, 6)
    quiet_th(dut)
    assert watch(dut)["th_clears"] == 1


@cocotb.test()
async def disable_ramps_down(dut):
    """Disable at code 8: down a code a tick, then drv_en falls, then bias_en a tick later."""
    await start(dut)
    await bring_up(dut, ctrl(man=8))
    times = {}

    async def fall(sig, key):
        await FallingEdge(sig)
        times[key] = now()
    cocotb.start_soon(fall(dut.drv_en, "drv"))
    cocotb.start_soon(fall(dut.bias_en, "bias"))
    t0 = now()
    await write(dut, CTRL, ctrl(man=8))
    await wait_state(dut, DOWN, 1)
    t_zero = None
    for _ in range(12):
        await RisingEdge(dut.u_dut.stb)
        await FallingEdge(dut.clk100)
        await FallingEdge(dut.clk100)
        if t_zero is None and code(dut) == 0:
            t_zero = now()
        if code(dut):
            assert int(dut.drv_en.value) == 1, f"drv_en fell at code {code(dut)}"
    await wait_state(dut, OFF, 3)
    await Timer(1, unit="us")
    assert t_zero is not None and "drv" in times and "bias" in times, times
    assert t_zero - 20 <= times["drv"] <= t_zero + 20, \
        f"drv_en fell at {times['drv']} ns, the code reached 0 by {t_zero} ns"
    assert 0 < times["bias"] - times["drv"] <= 1010, f"bias_en fell {times['bias'] - times['drv']} ns after drv_en"
    assert 7000 <= t_zero - t0 <= 9100, f"8 codes down in {t_zero - t0} ns"
    assert th(dut) == 0 and state(dut) == OFF
    quiet_th(dut, 16)
    slog = StateLog(dut)                                # enabled again: the whole sequence
    await bring_up(dut, ctrl(man=3))
    slog.stop()
    assert slog.names() == ["OFF", "BIAS", "APC", "DATA", "DRIVE", "RAMP", "RUN"], slog.names()
    assert code(dut) == 3


@cocotb.test()
async def reset_without_clock(dut):
    """Reset with the clocks stopped clears th, bias_en and drv_en at once."""
    await start(dut)
    await bring_up(dut, ctrl(man=7))
    assert code(dut) == 7 and int(dut.drv_en.value) == 1 and int(dut.bias_en.value) == 1
    await FallingEdge(dut.clk200)
    dut.clk_stop.value = 1
    edges = 0

    async def count(sig):
        nonlocal edges
        while True:
            await RisingEdge(sig)
            edges += 1
    m1 = cocotb.start_soon(count(dut.clk100))
    m2 = cocotb.start_soon(count(dut.clk200))
    await Timer(20, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    assert unknown_outputs(dut) == [], f"unknown outputs in reset: {unknown_outputs(dut)}"
    assert th(dut) == 0, "th not cleared by reset alone"
    assert int(dut.bias_en.value) == 0 and int(dut.drv_en.value) == 0
    assert int(dut.bias_on.value) == 0 and int(dut.apc_on.value) == 0
    assert dut.bias_code.value.to_unsigned() == 0
    assert state(dut) == OFF
    await Timer(50, unit="ns")
    assert edges == 0, "a clock edge came while the clocks were stopped"
    m1.cancel()
    m2.cancel()
    dut.clk_stop.value = 0
    await FallingEdge(dut.clk100)
    await FallingEdge(dut.clk100)
    dut.rst_n.value = 1
    await Timer(10, unit="us")
    assert state(dut) == OFF and th(dut) == 0 and int(dut.bias_en.value) == 0
    assert unknown_outputs(dut) == [], f"unknown outputs after reset: {unknown_outputs(dut)}"
    assert int(dut.bias_on.value) == 0 and dut.bias_code.value.to_unsigned() == 0


@cocotb.test()
async def bias_lost_in_drive(dut):
    """bias_ok lost in DRIVE: drv_en falls within three edges, BIAS_LOST, no restart."""
    await start(dut)
    await write(dut, CTRL, ctrl(enable=1, man=4))
    await wait_state(dut, DRIVE, 10)
    await Timer(1, unit="us")
    await FallingEdge(dut.clk100)
    assert int(dut.drv_en.value) == 1 and th(dut) == 0
    dut.bias_kill.value = 1
    for _ in range(3):
        await RisingEdge(dut.clk100)
    await FallingEdge(dut.clk100)
    assert int(dut.drv_en.value) == 0 and int(dut.bias_en.value) == 0 and state(dut) == FAULT
    assert await read(dut, FLAGS) == BIAS_LOST
    await restart_after_lost(dut, 4)
    quiet_th(dut, 4)

# ------------------------------------------------------------------------------------------------
# tracking_loop.py: cocotb side of the tracking run
# ------------------------------------------------------------------------------------------------
import os

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import apc, tracking
from rtl.tests.mpd_loop import MpdLoop
from rtl.tests.vctl import (CODE, CTRL, FLAGS, STATE, TABLE0, TEMP, ctrl, now, read, start, watch,  # noqa: F401
                  write)


# Built and run by model/tracking.py, not by the logic bench. The figures are judged from the
# record, so the test fails only if the harness cannot run.
@cocotb.test()
async def tracking_run(dut):
    """Bring-up at TSTART, convergence, the ramp to TEND at 125 C/ms and the hold."""
    # The bias loop runs on an ideal MPD (model/apc.py) with the registers' flat set-point table,
    # so that APC locks and the clamp follows the bias as in the product.
    assert tracking.MONITOR_US == tracking.TICK_US, "the monitor writes once a tick"
    tstart = float(os.environ["TRACKING_TSTART"])
    tend = float(os.environ["TRACKING_TEND"])
    laser = tracking.Laser(tstart, tend)
    monitor = tracking.Monitor(laser)
    lines = []
    await start(dut)
    mpd = MpdLoop(dut, apc.Sense(), laser.temp, now)
    table = [(await read(dut, TABLE0 + k)) & 0xFFF for k in range(tracking.N_ENTRIES)]
    lines.append("table " + " ".join(str(q) for q in table))
    temp8 = monitor.reading(now())
    await write(dut, TEMP, temp8 & 0xFFF)
    await write(dut, CTRL, ctrl(enable=1, loop=1))
    stb = dut.u_dut.stb
    ticks = 0
    t_stop = None
    while True:
        await RisingEdge(stb)                  # the edge before the tick edge
        t_tick = now() + tracking.CLK_NS       # the edge on which therm steps
        await FallingEdge(dut.clk100)
        rd = await read(dut, CODE)             # lands on the edge after the step
        mpd.sample()
        st = (await read(dut, STATE)) & 0xF
        code, goal = rd & 0xFF, rd >> 8
        ticks += 1
        lines.append(f"tick {t_tick:.1f} {laser.temp(t_tick)!r} {temp8} {goal} {code} {st}")
        lines.append(f"bias {t_tick:.1f} {dut.bias_code.value.to_unsigned()} "
                     f"{dut.s_code.value.to_unsigned()}")
        # the laser holds TSTART until the first tick in RUN at the goal, then ramps
        if t_stop is None:
            if st == tracking.STATE_RUN and code == goal:
                laser.start_ramp(t_tick)
                lines.append(f"converged {t_tick:.1f} {ticks}")
                t_stop = laser.ramp_end_ns() + tracking.HOLD_END_US * 1e3
            elif ticks >= tracking.CONVERGE_TICKS:
                lines.append(f"noconverge {ticks}")
                break
        elif t_tick >= t_stop - 1e-6:
            break
        # The next reading lands WRITE_BEFORE edges before the next tick edge. Its goal is ready
        # one edge too late for that step, so the loop moves on it a tick later (107 cycles, the
        # worst phase of the monitor against the tick). write() starts on the falling edge after
        # this wait and lands on the rising edge after that.
        t_mon = t_tick + (tracking.TICK_CYCLES - tracking.MON_BEFORE) * tracking.CLK_NS
        await Timer(t_mon - tracking.CLK_NS * 0.5 - now(), unit="ns")
        mpd.drive()
        t_land = t_tick + (tracking.TICK_CYCLES - tracking.WRITE_BEFORE) * tracking.CLK_NS
        await Timer(t_land - tracking.CLK_NS * 0.8 - now(), unit="ns")
        temp8 = monitor.reading(t_land)
        await write(dut, TEMP, temp8 & 0xFFF)
        assert now() == t_land + tracking.CLK_NS / 2, f"TEMP landed off its edge ({now()} ns)"
    flags = await read(dut, FLAGS)
    w = watch(dut)
    lines.append(f"end {flags} {w['th_multi']} {w['th_offtick']} {w['th_notherm']} {w['th_steps']}")
    with open(os.environ["TRACKING_RECORD"], "w") as fh:
        fh.write("\n".join(lines) + "\n")

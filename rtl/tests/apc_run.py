# ------------------------------------------------------------------------------------------------
# apc_run.py: cocotb side of the bias loop's tracking run
# ------------------------------------------------------------------------------------------------
import os

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import apc, tracking
from model import apc_tracking as run
from rtl.tests.mpd_loop import MpdLoop
from rtl.tests.vctl import (APC_TABLE0, CTRL, FLAGS, TEMP, ctrl, now, read, start, write)


def codes(dut):
    """The logic's outputs after a tick edge, as the record writes them."""
    u = dut.u_dut
    return (int(u.u_bringup.state.value), dut.bias_code.value.to_unsigned(), int(dut.bias_on.value),
            u.code.value.to_unsigned(), u.goal.value.to_unsigned(), dut.s_code.value.to_unsigned(),
            int(dut.drv_en.value), int(dut.th.value.to_unsigned() == 0), int(u.mon_s.value))


# Built and run by model/apc_tracking.py, not by the logic bench. The figures are judged from the
# record, so the test fails only if the harness cannot run.
@cocotb.test()
async def apc_run(dut):
    """Lock at TSTART, the modulation ramp, a hold, the ramp to TEND and a hold."""
    case = os.environ["APC_CASE"]
    tstart = float(os.environ["APC_TSTART"])
    tend = float(os.environ["APC_TEND"])
    laser = tracking.Laser(tstart, tend)
    monitor = tracking.Monitor(laser)
    sense = apc.Sense(skewed=(case == "skewed"))
    lines = [f"case {case} {tstart!r} {tend!r}"]
    await start(dut)
    mpd = MpdLoop(dut, sense, laser.temp, now)

    # bias_on's falls, for the fault's time
    async def watch_off():
        while True:
            await FallingEdge(dut.bias_on)
            lines.append(f"biasoff {now():.1f}")
    cocotb.start_soon(watch_off())

    # set-point table: the module's calibration of its MPD
    if case == "skewed":
        for k, q in enumerate(apc.set_table(skewed=True)):
            await write(dut, APC_TABLE0 + k, q)
    temp8 = monitor.reading(now())
    await write(dut, TEMP, temp8 & 0xFFF)
    await write(dut, CTRL, ctrl(enable=1, loop=1))
    lines.append(f"enable {now() - tracking.CLK_NS / 2:.1f}")

    stb = dut.u_dut.stb
    t_event = t_stop = t_fault = None
    ticks = 0
    while True:
        await RisingEdge(stb)                  # the edge before the tick edge
        t_tick = now() + tracking.CLK_NS
        await FallingEdge(dut.clk100)
        await FallingEdge(dut.clk100)          # just after the tick edge
        mpd.sample()
        state, bias, on, mod, goal, s_code, drv, th0, mon = codes(dut)
        ticks += 1
        lines.append(f"tick {t_tick:.1f} {laser.temp(t_tick)!r} {temp8} {state} {bias} {on} {mod} "
                     f"{goal} {s_code} {drv} {th0} {mon}")

        # the run's events: the ramp after a hold in RUN, the case's fault in the ramp
        if laser.t_r is None:
            if state == run.STATE_RUN and t_event is None:
                t_event = t_tick + run.HOLD_US * 1e3
            if t_event is not None and t_tick >= t_event - 1e-6:
                laser.start_ramp(t_tick)
                lines.append(f"ramp {t_tick:.1f}")
                t_event = t_tick + run.EVENT_AFTER_US * 1e3
                t_stop = laser.ramp_end_ns() + run.HOLD_US * 1e3
        elif t_event is not None and t_tick >= t_event - 1e-6:
            if case == "setdrop":
                for k in range(tracking.N_ENTRIES):
                    await write(dut, APC_TABLE0 + k, 0)
            if case == "open":
                sense.lost = True
            lines.append(f"event {case} {t_tick:.1f}")
            t_event = None
        if ticks >= run.MAX_TICKS or (t_stop is not None and t_tick >= t_stop - 1e-6):
            break
        if state == run.STATE_FAULT and t_fault is None:
            t_fault = ticks
        if t_fault is not None and ticks - t_fault >= run.FAULT_AFTER_TICKS:
            break

        # mon_hi before the next tick, then TEMP as the monitor writes it
        t_mon = t_tick + (tracking.TICK_CYCLES - run.MON_BEFORE) * tracking.CLK_NS
        await Timer(t_mon - tracking.CLK_NS * 0.5 - now(), unit="ns")
        mpd.drive()
        t_land = t_tick + (tracking.TICK_CYCLES - tracking.WRITE_BEFORE) * tracking.CLK_NS
        await Timer(t_land - tracking.CLK_NS * 0.8 - now(), unit="ns")
        temp8 = monitor.reading(t_land)
        await write(dut, TEMP, temp8 & 0xFFF)
    flags = await read(dut, FLAGS)
    lines.append(f"end {ticks} {flags}")
    with open(os.environ["APC_RECORD"], "w") as fh:
        fh.write("\n".join(lines) + "\n")

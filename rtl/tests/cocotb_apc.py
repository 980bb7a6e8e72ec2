# ------------------------------------------------------------------------------------------------
# cocotb_apc.py: bias loop tests through vcsel_ctrl
# ------------------------------------------------------------------------------------------------
import random

import cocotb
from cocotb.handle import Force, Release
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import apc as model
from model import optics
from rtl.tests.mpd_loop import MpdLoop
from rtl.tests.vctl import *  # noqa: F403

INIT_RESET, MIN_RESET, MAX_RESET = 64, 32, 240
SET_RESET = 1808                    # APC_TABLE entries after reset, s_code 113
SETTLE_TICKS = 4
FAULT_TICKS = 64
APC_TICKS = 400
MON_BEFORE = 12                     # clk100 edges from the model's mon_hi to the tick edge


# ---- helpers ------------------------------------------------------------------------------------
def bias(dut):
    return dut.bias_code.value.to_unsigned()


def bias_on(dut):
    return int(dut.bias_on.value)


async def setup(dut, init=None, low=None, high=None, open_loop=None, mpd=MPD_DEFAULT):
    """Reset, then the bias loop's settings, written in OFF."""
    await start(dut, mpd=mpd)
    for addr, value in ((BIAS_INIT, init), (BIAS_MIN, low), (BIAS_MAX, high), (APC_CTRL, open_loop)):
        if value is not None:
            await write(dut, addr, value)


async def after_tick(dut):
    """Return just after the next tick edge, at the falling edge that follows it."""
    await RisingEdge(dut.u_dut.stb)
    await FallingEdge(dut.clk100)
    await FallingEdge(dut.clk100)


class Trace:
    """Every clk100 cycle at the falling edge: stb, state, bias, bias_on, th and drv_en."""

    def __init__(self, dut):
        self.dut = dut
        self.rows = []
        self.task = cocotb.start_soon(self._run())

    async def _run(self):
        u = self.dut.u_dut
        while True:
            await FallingEdge(self.dut.clk100)
            self.rows.append((int(u.stb.value), state(self.dut), bias(self.dut), bias_on(self.dut),
                              th(self.dut), int(self.dut.drv_en.value)))

    def stop(self):
        self.task.cancel()


def lock_code(t_c, s_code, mod):
    """The least bias code whose settled MPD current, with no wander, is above the set current."""
    for b in range(256):
        mean = optics.levels(model.bias_current(b), mod, t_c)[2]
        if optics.rho(t_c) * mean > model.set_current(s_code):
            return b
    raise AssertionError("no lock code below 256")


def set_code(table, temp8):
    """s_code from APC_TABLE at TEMP, nearest with halves up, saturated at 255."""
    offset = min(max(temp8, -320), 680) + 320
    k, f = offset >> 5, offset & 31
    value = (table[k] * (32 - f) + table[k + 1] * f + 256) >> 9
    return min(value, 255)


# ---- 1. lock and tracking on the model ----------------------------------------------------------
@cocotb.test()
async def lock_on_model(dut):
    """The MPD model at 25 C: APC climbs to the lock code, and RUN holds the bias about it."""
    temp_c, mod, init = 25.0, 10, 150
    want = lock_code(temp_c, model.SET_CODE, mod)
    assert want == 167, f"the model's lock code at 25 C is {want}"
    await setup(dut, init=init)
    mpd = MpdLoop(dut, model.Sense(), lambda t_ns: temp_c, now)
    await write(dut, TEMP, int(temp_c * 8))
    await write(dut, CTRL, ctrl(enable=1, man=mod))
    codes, states = [], []
    for _ in range(80):
        await after_tick(dut)
        mpd.sample()
        codes.append(bias(dut))
        states.append(state(dut))
        await Timer((100 - MON_BEFORE) * 10 - 10, unit="ns")
        mpd.drive()

    assert dut.s_code.value.to_unsigned() == model.SET_CODE
    assert all(abs(b - a) <= 1 for a, b in zip(codes, codes[1:])), f"a step over one code: {codes}"
    assert RUN in states, f"no RUN in 80 ticks: {[STATE_NAMES[s] for s in states]}"
    first_run = states.index(RUN)
    assert all(s == RUN for s in states[first_run:])
    locked = states.index(DATA)
    assert codes[:SETTLE_TICKS - 1] == [init] * (SETTLE_TICKS - 1)
    assert abs(codes[locked] - want) <= 2, f"locked at {codes[locked]}, the model's code {want}"
    held = codes[first_run:]
    mean = sum(held) / len(held)
    assert len(held) >= 30, f"RUN held for {len(held)} ticks only"
    assert max(abs(b - want) for b in held) <= 4, f"RUN left the lock code {want}: {held}"
    assert abs(mean - want) <= 2, f"RUN's mean {mean:.2f}, the model's code {want}"
    assert code(dut) == mod and await read(dut, FLAGS) == 0
    dut._log.info(f"lock code {want}, locked at {codes[locked]} on tick {locked + 1}, "
                  f"RUN {min(held)} to {max(held)}, mean {mean:.2f}")


# ---- 2. APC's settling ticks --------------------------------------------------------------------
async def toggle(dut):
    while True:
        await FallingEdge(dut.clk100)
        dut.mon_in.value = 1 - int(dut.mon_in.value)


async def settle_run(dut, mon):
    """mon_hi held at `mon` or toggled every cycle: the trace and APC's tick edges."""
    await setup(dut, init=100)
    dut.mon_sel.value = 1
    dut.mon_in.value = 0 if mon == "toggle" else mon
    toggler = cocotb.start_soon(toggle(dut)) if mon == "toggle" else None
    trace = Trace(dut)
    await write(dut, CTRL, ctrl(enable=1, man=2))
    await wait_state(dut, APC, 10)
    for _ in range(SETTLE_TICKS + 2):
        await after_tick(dut)
    trace.stop()
    if toggler:
        toggler.cancel()
    rows = trace.rows
    entry = next(i for i, r in enumerate(rows) if r[1] == APC)
    ticks = [i + 1 for i in range(entry, len(rows) - 1) if rows[i][0] == 1]
    assert rows[entry][2] == 100 and rows[entry][3] == 1, "no bias_on and BIAS_INIT on APC's entry"
    return rows, ticks


@cocotb.test()
async def settle_ignores_mon(dut):
    """For four ticks in APC the code stays at BIAS_INIT with mon_hi high, low or toggling."""
    for mon in (1, 0, "toggle"):
        rows, ticks = await settle_run(dut, mon)
        for n, i in enumerate(ticks[:SETTLE_TICKS], 1):
            assert rows[i][1] == APC and rows[i][2] == 100, \
                f"mon_hi {mon}, tick {n}: state {STATE_NAMES[rows[i][1]]}, bias {rows[i][2]}"
        fifth = rows[ticks[SETTLE_TICKS]]
        if mon == "toggle":
            assert (fifth[1], fifth[2]) in ((DATA, 100), (APC, 101)), f"mon_hi toggling, tick 5: {fifth}"
        elif mon:
            assert fifth[1] == DATA and fifth[2] == 100, f"mon_hi high, tick 5: {fifth}"
        else:
            assert fifth[1] == APC and fifth[2] == 101, f"mon_hi low, tick 5: {fifth}"
        assert await read(dut, FLAGS) == 0


# ---- 3. the reference lost ----------------------------------------------------------------------
@cocotb.test()
async def reference_lost(dut):
    """bias_kill in APC, DATA and RUN: BIAS_LOST, and bias_on, the code and th fall on one edge."""
    for where in (APC, DATA, RUN):
        await setup(dut, mpd=MPD_OPEN if where == APC else MPD_DEFAULT)
        trace = Trace(dut)
        await write(dut, CTRL, ctrl(enable=1, man=6))
        await wait_state(dut, where, 60)
        if where == APC:
            for _ in range(2):
                await after_tick(dut)
        elif where == RUN:
            await after_tick(dut)
        await FallingEdge(dut.clk100)
        assert state(dut) == where and bias_on(dut) == 1
        first = len(trace.rows) - 1
        dut.bias_kill.value = 1
        for _ in range(6):
            await FallingEdge(dut.clk100)
        trace.stop()

        # the edge where bias_on falls
        rows = trace.rows[first:]
        fall = next((i for i in range(1, len(rows)) if rows[i - 1][3] == 1 and rows[i][3] == 0), None)
        assert fall is not None and fall <= 3, f"bias_on fell {fall} edges after bias_kill"
        before, after = rows[fall - 1], rows[fall]
        assert before[1] == where and before[2] != 0
        if where == RUN:
            assert is_therm(before[4], 6) and before[5] == 1, f"th {before[4]:x} before the fault"
        assert after[1] == FAULT and after[2] == 0 and after[4] == 0 and after[5] == 0, \
            f"bias_on's falling edge: state {STATE_NAMES[after[1]]}, bias {after[2]}, th {after[4]:x}"
        assert await read(dut, FLAGS) == BIAS_LOST and int(dut.irq.value) == 1
        assert int(dut.apc_on.value) == 0 and int(dut.bias_en.value) == 0


# ---- 4. the MPD open ----------------------------------------------------------------------------
async def open_fault(dut, limit_ticks):
    """Ticks to FAULT, the codes before it and the tick on which BIAS_MAX was reached."""
    codes, at_max = [], None
    for n in range(1, limit_ticks + 1):
        await after_tick(dut)
        if state(dut) == FAULT:
            return n, codes, at_max
        b = bias(dut)
        if codes:
            assert 0 <= b - codes[-1] <= 1, f"code {codes[-1]} to {b} with mon_hi low"
        if b == MAX_RESET and at_max is None:
            at_max = n
        codes.append(b)
    raise AssertionError(f"no FAULT in {limit_ticks} ticks, code {codes[-1]}")


async def check_dark(dut):
    assert await read(dut, FLAGS) == LASER_FAULT
    assert bias_on(dut) == 0 and bias(dut) == 0 and th(dut) == 0 and int(dut.drv_en.value) == 0


@cocotb.test()
async def mpd_open(dut):
    """An open MPD in APC and in RUN: LASER_FAULT 64 ticks after the code reaches BIAS_MAX."""
    await setup(dut, mpd=MPD_OPEN)
    await write(dut, CTRL, ctrl(enable=1, man=3))
    await wait_state(dut, APC, 10)
    ticks, codes, at_max = await open_fault(dut, 300)
    assert codes[0] == INIT_RESET and at_max == SETTLE_TICKS + MAX_RESET - INIT_RESET, codes[:8]
    assert ticks - at_max in (FAULT_TICKS, FAULT_TICKS + 1), f"fault {ticks - at_max} ticks at BIAS_MAX"
    assert ticks < APC_TICKS
    await check_dark(dut)

    await setup(dut, init=230, mpd=230)
    await bring_up(dut, ctrl(man=3))
    await after_tick(dut)
    assert 228 <= bias(dut) <= 231 and code(dut) == 3
    dut.mpd_code.value = MPD_OPEN
    ticks, codes, at_max = await open_fault(dut, 120)
    assert at_max is not None and ticks - at_max in (FAULT_TICKS, FAULT_TICKS + 1), \
        f"fault {ticks} ticks after the MPD opened, at BIAS_MAX from tick {at_max}"
    await check_dark(dut)


# ---- 5. a disable at BIAS_MAX (R40) -------------------------------------------------------------
@cocotb.test()
async def disable_at_max(dut):
    """A disable on code 240 with mon_hi low: DOWN holds the bias, ramps 70 codes, no LASER_FAULT."""
    mod = 70
    await setup(dut, init=236, mpd=MAX_RESET)
    await bring_up(dut, ctrl(man=mod), limit_us=100)
    seen = set()
    for _ in range(6):
        await after_tick(dut)
        seen.add(bias(dut))
    assert seen == {MAX_RESET - 1, MAX_RESET}, f"RUN's codes {sorted(seen)}, not a dither at 239, 240"
    while bias(dut) != MAX_RESET:
        await after_tick(dut)

    # disable, with mon_hi low from here on
    slog = StateLog(dut)
    dut.mpd_code.value = MPD_OPEN
    await write(dut, CTRL, ctrl(man=mod))
    await wait_state(dut, DOWN, 1)
    assert bias(dut) == MAX_RESET
    mods = []
    while state(dut) == DOWN:
        await after_tick(dut)
        mods.append(code(dut))
        if state(dut) == DOWN:
            assert bias(dut) == MAX_RESET and bias_on(dut) == 1, f"bias {bias(dut)} in DOWN"
    assert mods[:mod] == list(range(mod - 1, -1, -1)) and set(mods[mod:]) <= {0}, f"DOWN's codes {mods}"
    assert mod > FAULT_TICKS
    await wait_state(dut, OFF, 3)
    slog.stop()
    assert slog.names() == ["RUN", "DOWN", "STOP", "OFF"], slog.names()
    assert bias_on(dut) == 0 and bias(dut) == 0
    assert await read(dut, FLAGS) == 0


# ---- 6. the clamp leads a falling bias (R36) ----------------------------------------------------
@cocotb.test()
async def clamp_leads_fall(dut):
    """The bias falls to BIAS_MIN under modulation 20: each down step waits for clamp(b - 1)."""
    mod = 20
    await setup(dut, init=52, mpd=52)
    await bring_up(dut, ctrl(man=mod))
    for _ in range(3):
        await after_tick(dut)
    assert 50 <= bias(dut) <= 53 and code(dut) == mod
    assert await read(dut, FLAGS) == 0

    # mon_hi high: the bias walks down
    dut.mpd_code.value = 0
    falls = holds = 0
    last = (bias(dut), code(dut))
    top = last[0]
    for _ in range(60):
        await after_tick(dut)
        b0, m0 = last
        b1, m1 = last = (bias(dut), code(dut))
        assert m1 <= clamp(b1), f"modulation {m1} above clamp({b1}) = {clamp(b1)}"
        if b1 == b0 - 1:
            assert m0 <= clamp(b1), f"bias {b0} to {b1} with the modulation at {m0} > {clamp(b1)}"
            falls += 1
        elif b1 == b0 and b0 > MIN_RESET:
            assert m0 > clamp(b0 - 1) and m1 == m0 - 1, f"bias held at {b0} with the modulation {m0}"
            holds += 1
        else:
            assert b1 == b0, f"bias {b0} to {b1}"
    assert last == (MIN_RESET, 0), f"bias and modulation at {last}, not BIAS_MIN and 0"
    assert falls == top - MIN_RESET and holds > 0, f"{falls} down steps, {holds} ticks held"

    # MOD_CLAMP on every tick the clamp bites, and no more once it does not
    assert await read(dut, FLAGS) == MOD_CLAMP and int(dut.irq.value) == 1
    await write(dut, FLAGS, MOD_CLAMP)
    await after_tick(dut)
    assert await read(dut, FLAGS) == MOD_CLAMP
    dut.mpd_code.value = 52
    await wait_code(dut, mod, 40)
    await after_tick(dut)
    assert bias(dut) >= 50
    await write(dut, FLAGS, MOD_CLAMP)
    await after_tick(dut)
    assert await read(dut, FLAGS) == 0 and int(dut.irq.value) == 0


# ---- 7. open loop -------------------------------------------------------------------------------
@cocotb.test()
async def open_loop_holds(dut):
    """APC_CTRL.open_loop: BIAS_INIT through APC's four ticks, DATA on the fifth, held in RUN."""
    await setup(dut, init=100, open_loop=OPEN_LOOP, mpd=MPD_OPEN)
    assert await read(dut, APC_CTRL) == OPEN_LOOP
    await write(dut, CTRL, ctrl(enable=1, man=3))
    await wait_state(dut, APC, 10)
    for n in range(SETTLE_TICKS):
        await after_tick(dut)
        assert state(dut) == APC and bias(dut) == 100, f"tick {n + 1}"
    await after_tick(dut)
    assert state(dut) == DATA and bias(dut) == 100
    await wait_state(dut, RUN, 20)
    for mpd in (0, MPD_OPEN, 100):
        dut.mpd_code.value = mpd
        for _ in range(5):
            await after_tick(dut)
            assert bias(dut) == 100 and state(dut) == RUN, f"mpd_code {mpd}: bias {bias(dut)}"
    assert await read(dut, FLAGS) == 0


# ---- 8. host clears -----------------------------------------------------------------------------
async def held_then_cleared(dut, flag):
    """The flag holds FAULT, other flags' clears do not start OFF, its own clear does."""
    assert await read(dut, FLAGS) == flag
    await Timer(3, unit="us")
    assert state(dut) == FAULT and bias_on(dut) == 0
    dut.bias_kill.value = 0
    dut.mpd_code.value = MPD_DEFAULT
    await write(dut, FLAGS, 0xFF & ~flag)
    await Timer(2, unit="us")
    assert state(dut) == FAULT and await read(dut, FLAGS) == flag
    slog = StateLog(dut)
    await write(dut, FLAGS, flag)
    await wait_state(dut, DATA, 20)
    slog.stop()
    assert slog.names() == ["FAULT", "OFF", "BIAS", "APC", "DATA"], slog.names()
    assert await read(dut, FLAGS) == 0


@cocotb.test()
async def flag_clears_restart(dut):
    """APC_TIMEOUT, LASER_FAULT and BIAS_LOST each hold FAULT until the host clears that flag."""
    # APC_TIMEOUT
    # LASER_FAULT comes first from the inputs (4 + 176 + 64 ticks), so APC's tick counter is
    # forced to 397 for one cycle and then counts on by itself.
    await setup(dut, mpd=MPD_OPEN)
    await write(dut, CTRL, ctrl(enable=1, man=2))
    await wait_state(dut, APC, 10)
    await after_tick(dut)
    counter = dut.u_dut.u_apcloop.apc_ticks
    counter.value = Force(APC_TICKS - 3)
    await FallingEdge(dut.clk100)
    counter.value = Release()
    for n in range(1, 7):
        await after_tick(dut)
        if state(dut) == FAULT:
            break
    assert state(dut) == FAULT and n <= 4, f"no APC_TIMEOUT {n} ticks after the counter at 397"
    assert bias(dut) == 0 and th(dut) == 0
    await held_then_cleared(dut, APC_TIMEOUT)

    # LASER_FAULT, from the inputs with BIAS_INIT at BIAS_MAX
    await setup(dut, init=MAX_RESET, mpd=MPD_OPEN)
    await write(dut, CTRL, ctrl(enable=1, man=2))
    await wait_state(dut, FAULT, FAULT_TICKS + 5)
    await held_then_cleared(dut, LASER_FAULT)

    # BIAS_LOST
    await setup(dut)
    await write(dut, CTRL, ctrl(enable=1, man=2))
    await wait_state(dut, RUN, 20)
    dut.bias_kill.value = 1
    await wait_state(dut, FAULT, 1)
    await held_then_cleared(dut, BIAS_LOST)


# ---- 9. limits at their ends --------------------------------------------------------------------
@cocotb.test()
async def limits_at_ends(dut):
    """BIAS_MIN 0 and BIAS_MAX 255: the code stops at both ends, and BIAS_INIT above BIAS_MAX."""
    await setup(dut, init=4, low=0, high=255, mpd=0)
    await bring_up(dut, ctrl(man=0))
    codes = [bias(dut)]
    for _ in range(8):
        await after_tick(dut)
        codes.append(bias(dut))
    assert codes[-4:] == [0, 0, 0, 0] and bias_on(dut) == 1, f"codes at BIAS_MIN 0: {codes}"
    assert all(0 <= a - b <= 1 for a, b in zip(codes, codes[1:])), codes

    await setup(dut, init=250, low=0, high=255, mpd=253)
    await bring_up(dut, ctrl(man=2))
    dut.mpd_code.value = MPD_OPEN
    codes = [bias(dut)]
    for _ in range(8):
        await after_tick(dut)
        codes.append(bias(dut))
    assert codes[-4:] == [255, 255, 255, 255] and state(dut) == RUN, f"codes at BIAS_MAX 255: {codes}"
    assert all(0 <= b - a <= 1 for a, b in zip(codes, codes[1:])), codes

    await setup(dut, init=255, high=200, mpd=MPD_OPEN)
    await write(dut, CTRL, ctrl(enable=1, man=2))
    await wait_state(dut, APC, 10)
    await FallingEdge(dut.clk100)
    assert bias(dut) == 200, f"BIAS_INIT 255 over BIAS_MAX 200 gave {bias(dut)}"


# ---- 10. registers ------------------------------------------------------------------------------
LIMITS = {APC_CTRL: "APC_CTRL", BIAS_INIT: "BIAS_INIT", BIAS_MIN: "BIAS_MIN", BIAS_MAX: "BIAS_MAX"}


async def limits_writable(dut, writable):
    """Writes to APC_CTRL and the limits: taken, or refused with BAD_ADDR."""
    before = {a: await read(dut, a) for a in LIMITS}
    for a, name in LIMITS.items():
        value = 0xFFFF if a == APC_CTRL else 0xFFA5
        taken = 0x0001 if a == APC_CTRL else 0x00A5
        await write(dut, a, value)
        got = await read(dut, a)
        flags = await read(dut, FLAGS)
        where = STATE_NAMES[state(dut)]
        if writable:
            assert got == taken and flags & BAD_ADDR == 0, f"{name} in {where}: read {got:#06x}"
            await write(dut, a, before[a])
        else:
            assert got == before[a] and flags & BAD_ADDR, \
                f"{name} in {where}: read {got:#06x}, flags {flags:#04x}"
            await write(dut, FLAGS, BAD_ADDR)


@cocotb.test()
async def registers(dut):
    """Reset values, the limits read-only outside OFF and FAULT, s_code from APC_TABLE at TEMP."""
    await start(dut)
    await Timer(100, unit="ns")
    assert await read(dut, APC_CTRL) == 0
    assert await read(dut, BIAS_INIT) == INIT_RESET
    assert await read(dut, BIAS_MIN) == MIN_RESET
    assert await read(dut, BIAS_MAX) == MAX_RESET
    assert await read(dut, BIAS_CODE) == model.SET_CODE << 8
    assert [await read(dut, APC_TABLE0 + k) for k in range(33)] == [SET_RESET] * 33
    assert int(dut.apc_on.value) == 0 and bias_on(dut) == 0

    # limits by state
    await limits_writable(dut, True)
    dut.mpd_code.value = MPD_OPEN
    await write(dut, CTRL, ctrl(enable=1, man=30))
    await wait_state(dut, APC, 10)
    await limits_writable(dut, False)
    dut.mpd_code.value = 70
    await wait_state(dut, RUN, 80)
    await limits_writable(dut, False)
    assert await read(dut, BIAS_CODE) == (model.SET_CODE << 8) | bias(dut)
    await write(dut, CTRL, ctrl(man=30))
    await wait_state(dut, DOWN, 1)
    await limits_writable(dut, False)
    dut.bias_kill.value = 1
    await wait_state(dut, FAULT, 1)
    await limits_writable(dut, True)
    dut.bias_kill.value = 0
    await write(dut, FLAGS, BIAS_LOST)
    await wait_state(dut, OFF, 1)
    await limits_writable(dut, True)

    # s_code at TEMP
    rng = random.Random(11)
    table = [rng.randrange(0x1000) for _ in range(33)]
    table[20:23] = [0xFFF, 0xFF0, 0x0F0]
    for k, q in enumerate(table):
        await write(dut, APC_TABLE0 + k, q)
    readings = [-400, -320, -319, 0, 200, 311, 320, 335, 352, 680, 681, 2047, -2048]
    readings += [rng.randrange(-320, 681) for _ in range(8)]
    for t in readings:
        await write(dut, TEMP, t & 0xFFF)
        await Timer(100, unit="ns")
        await FallingEdge(dut.clk100)
        want = set_code(table, t)
        got = dut.s_code.value.to_unsigned()
        assert got == want, f"TEMP {t}: s_code {got}, not {want}"
        assert await read(dut, BIAS_CODE) >> 8 == want
    assert set_code(table, 320) == 255

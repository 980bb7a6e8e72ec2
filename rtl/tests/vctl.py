# ------------------------------------------------------------------------------------------------
# vctl.py: shared helpers of the vcsel_ctrl cocotb tests
# ------------------------------------------------------------------------------------------------
import cocotb
from cocotb.triggers import FallingEdge, First, RisingEdge, ReadOnly, Timer

# register map
ID, CTRL, TEMP, CODE, STATE, FLAGS = 0x00, 0x01, 0x02, 0x03, 0x04, 0x05
CHK_ERR_LO, CHK_ERR_HI, CHK_BITS_LO, CHK_BITS_HI = 0x06, 0x07, 0x08, 0x09
APC_CTRL, BIAS_CODE, BIAS_INIT, BIAS_MIN, BIAS_MAX = 0x0A, 0x0B, 0x0C, 0x0D, 0x0E
TABLE0, TABLE32 = 0x20, 0x40
APC_TABLE0, APC_TABLE32 = 0x60, 0x80
ID_VALUE = 0xBC01
UNMAPPED = 0xDEAD
# CTRL fields
EN, LOOP_EN, CHK_EN = 0x0001, 0x0008, 0x0010
# APC_CTRL fields
OPEN_LOOP = 0x0001
# FLAGS bits
TEMP_RANGE, CODE_SAT, BIAS_TIMEOUT, BIAS_LOST, BAD_ADDR = 1, 2, 4, 8, 16
APC_TIMEOUT, LASER_FAULT, MOD_CLAMP = 32, 64, 128
# STATE codes (bringup)
OFF, BIAS, DATA, DRIVE, RAMP, RUN, DOWN, STOP, FAULT, APC = range(10)
STATE_NAMES = ["OFF", "BIAS", "DATA", "DRIVE", "RAMP", "RUN", "DOWN", "STOP", "FAULT", "APC"]
# the harness's MPD stand-in: mon_hi from this bias code up, so APC locks on its first free tick
MPD_DEFAULT = 64
MPD_OPEN = 511
# the bias loop's clamp on the modulation
def clamp(b):
    return max(0, ((b * 291) >> 8) - 37)


# vcsel_ctrl's outputs as the harness shows them
OUTPUTS = ("reg_rdata", "word16", "th", "bias_en", "drv_en", "bias_code", "bias_on", "apc_on",
           "s_code", "irq")


def unknown_outputs(dut):
    """Names of the outputs holding an X or Z bit."""
    return [n for n in OUTPUTS if not getattr(dut, n).value.is_resolvable]


def ctrl(enable=0, sel=0, loop=0, chk=0, man=0):
    return (man << 8) | (chk << 4) | (loop << 3) | (sel << 1) | enable


async def start(dut, bias_kill=0, mpd=MPD_DEFAULT):
    """Reset asserted between edges, released just after a clk100 falling edge."""
    dut.clk_stop.value = 0
    dut.mpd_code.value = mpd
    dut.mon_sel.value = 0
    dut.mon_in.value = 0
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    dut.reg_re.value = 0
    dut.bias_kill.value = bias_kill
    dut.flip.value = 0
    dut.loopback.value = 0
    await Timer(23, unit="ns")
    await FallingEdge(dut.clk100)
    dut.rst_n.value = 1
    dut._watch0 = _counts(dut)          # the watch's counters run on across the tests of a run


async def write(dut, addr, data):
    await FallingEdge(dut.clk100)
    dut.reg_addr.value = addr
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await FallingEdge(dut.clk100)
    dut.reg_we.value = 0


async def read(dut, addr):
    await FallingEdge(dut.clk100)
    dut.reg_addr.value = addr
    dut.reg_re.value = 1
    await FallingEdge(dut.clk100)
    dut.reg_re.value = 0
    return dut.reg_rdata.value.to_unsigned()


def state(dut):
    return int(dut.u_dut.u_bringup.state.value)


def code(dut):
    return dut.u_dut.code.value.to_unsigned()


def th(dut):
    return dut.th.value.to_unsigned()


def is_therm(v, n):
    return v == (1 << n) - 1


def now():
    return cocotb.utils.get_sim_time("ns")


async def wait_state(dut, want, limit_us):
    """Wait until bringup is in state `want` and return the time in ns, failing after limit_us."""
    sig = dut.u_dut.u_bringup.state
    deadline = now() + limit_us * 1000
    while state(dut) != want:
        left = deadline - now()
        assert left > 0, (f"state {STATE_NAMES[want]} not reached in {limit_us} us "
                          f"(in {STATE_NAMES[state(dut)]}, code {code(dut)})")
        await First(sig.value_change, Timer(left, unit="ns"))
    return now()


async def bring_up(dut, ctrl_value, limit_us=60):
    """Write CTRL (with enable) and wait for RUN."""
    await write(dut, CTRL, ctrl_value | EN)
    return await wait_state(dut, RUN, limit_us)


class StateLog:
    """Records every state bringup enters, with its time."""

    def __init__(self, dut):
        self.dut = dut
        self.log = [(now(), state(dut))]
        self.task = cocotb.start_soon(self._run())

    async def _run(self):
        sig = self.dut.u_dut.u_bringup.state
        while True:
            await sig.value_change
            self.log.append((now(), state(self.dut)))

    def names(self):
        return [STATE_NAMES[s] for _, s in self.log]

    def stop(self):
        self.task.cancel()


async def wait_code(dut, want, limit_us):
    """Wait, a microsecond at a time, until the code is `want`."""
    for _ in range(limit_us):
        if code(dut) == want:
            return
        await Timer(1, unit="us")
    assert code(dut) == want, f"code {code(dut)} after {limit_us} us, not {want}"


def _counts(dut):
    return {k: int(getattr(dut, k).value) for k in
            ("th_multi", "th_offtick", "th_notherm", "th_clears", "th_steps")}


def watch(dut):
    """The harness's thermometer counters since this test's reset release."""
    base = getattr(dut, "_watch0", None) or {}
    return {k: v - base.get(k, 0) for k, v in _counts(dut).items()}

# ------------------------------------------------------------------------------------------------
# cocotb_regs.py: register block tests through vcsel_ctrl
# ------------------------------------------------------------------------------------------------
import random

import cocotb
from cocotb.triggers import FallingEdge, Timer

from rtl import gen_table
from rtl.tests.vctl import *  # noqa: F403

TABLE_INIT = [q for _, _, q in gen_table.entries()]
RO = {ID: "ID", CODE: "CODE", STATE: "STATE", CHK_ERR_LO: "CHK_ERR_LO", CHK_ERR_HI: "CHK_ERR_HI",
      CHK_BITS_LO: "CHK_BITS_LO", CHK_BITS_HI: "CHK_BITS_HI", BIAS_CODE: "BIAS_CODE"}
UNMAPPED_ADDRS = (0x0F, 0x10, 0x1F, 0x41, 0x42, 0x5F, 0x81, 0xC3, 0xFF)


@cocotb.test()
async def reset_values(dut):
    """After reset: ID 0xBC01, the table's generated contents, every other register 0."""
    await start(dut)
    assert await read(dut, ID) == ID_VALUE
    for a in (CTRL, TEMP, CODE, STATE, FLAGS, CHK_ERR_LO, CHK_ERR_HI, CHK_BITS_LO, CHK_BITS_HI):
        assert await read(dut, a) == 0, f"register {a:#04x} not 0 after reset"
    got = [await read(dut, TABLE0 + k) for k in range(33)]
    assert got == TABLE_INIT, f"table after reset {got}"
    assert TABLE_INIT[31] * 24 + TABLE_INIT[32] * 8 + 256 >> 9 == 160   # 85 C holds code 160
    assert await read(dut, FLAGS) == 0 and int(dut.irq.value) == 0


@cocotb.test()
async def read_write(dut):
    """CTRL, TEMP and every table entry read back as written, and restored by reset."""
    await start(dut)
    await write(dut, CTRL, 0xABFE)              # enable 0, sel 3, loop_en, chk_en, manual 0xAB
    assert await read(dut, CTRL) == 0xAB1E
    await write(dut, CTRL, 0x5A06)
    assert await read(dut, CTRL) == 0x5A06
    for w, r in ((0x0123, 0x0123), (0xF123, 0x0123), (0x0FFF, 0xFFFF), (0x02A8, 0x02A8),
                 (0x0D80, 0xFD80)):
        await write(dut, TEMP, w)
        assert await read(dut, TEMP) == r, f"TEMP written {w:#06x}"
    rng = random.Random(7)
    vals = [rng.randrange(0x10000) for _ in range(33)]
    for k, v in enumerate(vals):
        await write(dut, TABLE0 + k, v)
    for k, v in enumerate(vals):
        assert await read(dut, TABLE0 + k) == v & 0xFFF, f"TABLE{k}"
    for k, v in enumerate(vals):
        await write(dut, APC_TABLE0 + k, v ^ 0x0F0F)
    for k, v in enumerate(vals):
        assert await read(dut, APC_TABLE0 + k) == (v ^ 0x0F0F) & 0xFFF, f"APC_TABLE{k}"
    assert await read(dut, FLAGS) & BAD_ADDR == 0
    await start(dut)
    assert [await read(dut, TABLE0 + k) for k in (0, 16, 32)] == [TABLE_INIT[k] for k in (0, 16, 32)]
    assert await read(dut, CTRL) == 0 and await read(dut, TEMP) == 0


@cocotb.test()
async def read_only_writes(dut):
    """A write to a read-only register is ignored and sets BAD_ADDR, cleared by writing 1."""
    await start(dut)
    await write(dut, CTRL, ctrl(man=21))        # goal 21 shows in CODE[15:8]
    await Timer(100, unit="ns")
    before = {a: await read(dut, a) for a in RO}
    assert before[CODE] == 21 << 8
    for a, name in RO.items():
        await write(dut, a, 0x5555)
        assert await read(dut, a) == before[a], f"{name} changed by a write"
        assert await read(dut, FLAGS) == BAD_ADDR, f"write to {name}: BAD_ADDR not set"
        assert int(dut.irq.value) == 1
        await write(dut, FLAGS, 0)
        assert await read(dut, FLAGS) == BAD_ADDR, "FLAGS cleared by writing 0"
        await write(dut, FLAGS, 0xFFEF)         # every bit but BAD_ADDR's
        assert await read(dut, FLAGS) == BAD_ADDR
        await write(dut, FLAGS, BAD_ADDR)
        assert await read(dut, FLAGS) == 0 and int(dut.irq.value) == 0
    assert await read(dut, CTRL) == ctrl(man=21)


@cocotb.test()
async def unmapped(dut):
    """An unmapped address reads 0xDEAD, ignores writes and sets BAD_ADDR."""
    await start(dut)
    await write(dut, CTRL, ctrl(man=5))
    for a in UNMAPPED_ADDRS:
        assert await read(dut, a) == UNMAPPED, f"address {a:#04x}"
        assert await read(dut, FLAGS) == BAD_ADDR, f"read of {a:#04x}: BAD_ADDR not set"
        await write(dut, FLAGS, BAD_ADDR)
        assert await read(dut, FLAGS) == 0
        await write(dut, a, 0x1234)
        assert await read(dut, FLAGS) == BAD_ADDR, f"write to {a:#04x}: BAD_ADDR not set"
        await write(dut, FLAGS, BAD_ADDR)
    assert await read(dut, CTRL) == ctrl(man=5)
    assert [await read(dut, TABLE0 + k) for k in range(33)] == TABLE_INIT
    assert await read(dut, FLAGS) == 0


@cocotb.test()
async def flags_sticky(dut):
    """TEMP_RANGE and CODE_SAT are sticky, and a set wins over a clear while the cause stays."""
    await start(dut)
    await write(dut, TEMP, 681)                 # 85.125 C
    await Timer(100, unit="ns")
    assert await read(dut, FLAGS) == TEMP_RANGE and int(dut.irq.value) == 1
    await write(dut, FLAGS, TEMP_RANGE)         # cause still there
    assert await read(dut, FLAGS) == TEMP_RANGE
    await write(dut, TEMP, 200)
    await Timer(100, unit="ns")
    assert await read(dut, FLAGS) == TEMP_RANGE  # sticky
    await write(dut, FLAGS, TEMP_RANGE)
    assert await read(dut, FLAGS) == 0 and int(dut.irq.value) == 0
    await write(dut, CTRL, ctrl(man=190))
    await Timer(100, unit="ns")
    assert await read(dut, FLAGS) == CODE_SAT
    assert await read(dut, CODE) >> 8 == 189
    await write(dut, CTRL, ctrl(man=189))
    await Timer(100, unit="ns")
    assert await read(dut, FLAGS) == CODE_SAT
    await write(dut, FLAGS, 0x1F)
    assert await read(dut, FLAGS) == 0 and int(dut.irq.value) == 0

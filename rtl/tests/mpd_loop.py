# ------------------------------------------------------------------------------------------------
# mpd_loop.py: the monitor photodiode's model driving mon_hi
# ------------------------------------------------------------------------------------------------
from model import apc


class MpdLoop:
    """model/apc.py's sense on vcsel_ctrl's DAC codes, read after each tick and driven before it."""

    def __init__(self, dut, sense, temp_of, now):
        self.dut = dut
        self.sense = sense
        self.temp_of = temp_of              # the laser's temperature (C) at a time (ns)
        self.now = now
        self.t_ns = now()
        self.i_bias = 0.0
        self.mod = 0
        dut.mon_in.value = 0
        dut.mon_sel.value = 1

    def _advance(self):
        t = self.now()
        if t > self.t_ns:
            self.sense.advance((t - self.t_ns) * 1e-9, self.i_bias, self.mod, self.temp_of(self.t_ns))
            self.t_ns = t

    def sample(self):
        """After a tick edge: the model moves on with the codes held so far, then takes the new ones."""
        self._advance()
        self.i_bias = apc.bias_current(self.dut.bias_code.value.to_unsigned(),
                                       int(self.dut.bias_on.value) == 1)
        self.mod = self.dut.u_dut.code.value.to_unsigned()

    def drive(self):
        """Before a tick edge: mon_hi from the model now, against the logic's set code."""
        self._advance()
        self.dut.mon_in.value = int(self.sense.mon_hi(self.dut.s_code.value.to_unsigned()))

"""Sequencer reference model"""

IDLE = None
READ = "read"
WRITE = "write"

CONTROLS = ("pre_n", "rwlen", "wwlen", "wen", "len", "rdy")
OUTPUTS = CONTROLS + ("aq", "dq")


class Sequencer:
    """One access a cycle at the block's own ports: clk is the gated clock, ret the asynchronous reset.

    aq holds the row of the current access and dq the word of the current write. Outside those cycles
    their value is not defined here (None), but it must still be a known level.
    """

    def __init__(self):
        self.ret = None
        self.clk = None
        self.awake = False
        self.access = IDLE
        self.row = None
        self.word = None

    # reset
    def set_ret(self, level):
        self.ret = level
        if level:
            self.awake = False
            self.access = IDLE
            self.row = None
            self.word = None

    # clock
    def set_clk(self, level, we, re, a, d):
        rising = self.clk == 0 and level == 1
        self.clk = level
        if rising and not self.ret:
            self.rising_edge(we, re, a, d)

    def rising_edge(self, we, re, a, d):
        # The wake edge only makes the block ready.
        if not self.awake:
            self.awake = True
            self.access = IDLE
            self.row = None
            self.word = None
            return

        # Write wins over read.
        if we:
            self.access, self.row, self.word = WRITE, a, d
        elif re:
            self.access, self.row, self.word = READ, a, None
        else:
            self.access, self.row, self.word = IDLE, None, None

    # outputs
    def expected(self):
        """Expected level of every output; None where any known level is accepted."""
        low_half = self.clk == 0 and not self.ret
        reading = low_half and self.access == READ
        writing = low_half and self.access == WRITE
        return {
            "pre_n": int(reading),
            "rwlen": int(reading),
            "len": int(reading),
            "wwlen": int(writing),
            "wen": int(writing),
            "rdy": int(self.awake and not self.ret),
            "aq": None if self.ret else self.row,
            "dq": None if self.ret else self.word,
        }


class ClockGate:
    """The gate in front of the sequencer: stopped at once by RET, enabled again only while CLK is low
    with ISO low, so it never passes a shortened first pulse."""

    def __init__(self):
        self.enable = 0

    def output(self, clk, ret, iso):
        if ret:
            self.enable = 0
        elif clk == 0 and iso == 0:
            self.enable = 1
        return clk & self.enable

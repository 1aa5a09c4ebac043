"""Reference model of the tsense phase sequencer."""

CHOP_ORDER = "+--+"
NORMAL_GROUPS = ("offset", "vbe", "delta")
TEST_GROUPS = ("offset", "zero", "delta")
GROUP_CODES = {"offset": "00", "vbe": "01", "delta": "10", "zero": "11"}
SEL_CODE = "111111110"
UNITS = len(SEL_CODE)

HALVES = 24
SUBCYCLES = HALVES // 2
HALVES_PER_GROUP = 8
PARK_FIRST_SUBCYCLE = 2
START_CLOCKS = 32
WATCHDOG_CLOCKS = 32

OUTPUTS = ("ph", "chop", "chop1", "grp", "park", "sel", "rst_int", "tout", "frame")


def sign(subcycle):
    """Chop sign ('+' or '-') of a sub-cycle."""
    return CHOP_ORDER[subcycle % len(CHOP_ORDER)]


def sel_code(unit):
    """sel, MSB first, with the given unit on e1 and the others on e2."""
    return "".join("0" if bit == unit else "1" for bit in reversed(range(UNITS)))


def group_of(subcycle, test_frame):
    groups = TEST_GROUPS if test_frame else NORMAL_GROUPS
    return groups[subcycle // 4]


class SequencerModel:
    """Cycle model of both clock domains, stepped by clk edges and cmp rising edges.

    clock() takes the input levels just before a clk rising edge, event() is
    called at each cmp rising edge, and outputs() gives the levels after either.
    """

    def __init__(self):
        self.power_on()

    # Reset

    def power_on(self):
        self.reset_stages = [0, 0]
        self.tout = 0
        self._clear_supervisor()

    def _clear_supervisor(self):
        self.en_sync = [0, 0]
        self.oe_sync = [0, 0]
        self.test_sync = [0, 0]
        self.dem_sync = [0, 0]
        self.ph_sync = [0, 0, 0]
        self.rst_int = 1
        self.clocks = 0
        self.hold = 1
        self.type_held = 0
        self._hold_events()

    def _hold_events(self):
        self.half = 0
        self.output_on = self.oe_sync[1]
        self.frame_timed = 0
        self.test_frame = self.type_held
        self.dem_frame = 0
        self.unit = 0

    # Supervisor

    def clock(self, rst_n, en, oe, zero_test, dem=0):
        if not rst_n:
            self.power_on()
            return
        running = self.reset_stages[1]
        self.reset_stages = [1, self.reset_stages[0]]
        if not running:
            return

        en_now = self.en_sync[1]
        ph_changed = self.ph_sync[1] != self.ph_sync[2]
        self.en_sync = [en, self.en_sync[0]]
        self.oe_sync = [oe, self.oe_sync[0]]
        self.test_sync = [zero_test, self.test_sync[0]]
        self.dem_sync = [dem, self.dem_sync[0]]
        self.ph_sync = [self.ph, self.ph_sync[0], self.ph_sync[1]]

        # Start sequence and watchdog
        was_reset = self.rst_int
        if not en_now:
            self.rst_int = 1
            self.clocks = 0
        elif self.rst_int:
            self.clocks += 1
            if self.clocks == START_CLOCKS:
                self.rst_int = 0
                self.clocks = 0
        else:
            self.clocks = 0 if ph_changed else self.clocks + 1
            if self.clocks == WATCHDOG_CLOCKS:
                self.rst_int = 1
                self.clocks = 0

        # Hold the event domain one clock longer than rst_int, and take oe and
        # the frame type from its last clock, as the hold release starts a frame
        self.hold = self.rst_int or was_reset
        if self.hold:
            self.type_held = self.test_sync[1]
            self._hold_events()

    # Event domain

    def event(self):
        if self.hold:
            return
        self.half = (self.half + 1) % HALVES
        if self.half == 0:
            was_on = self.output_on
            self.test_frame = self.test_sync[1]
            self.output_on = self.oe_sync[1]
            self.frame_timed = self.output_on
            self.dem_frame = self.dem_sync[1]
            if was_on or self.output_on:
                self.tout ^= 1
        elif self.half % HALVES_PER_GROUP == 0 and self.output_on:
            self.tout ^= 1

        # Move the unit on e1 after the frame start, once C_S has left the emitters
        if self.half == 1:
            self.unit = (self.unit + 1) % UNITS if self.dem_frame else 0

    # Outputs

    @property
    def subcycle(self):
        return self.half // 2

    @property
    def ph(self):
        return self.half % 2

    @property
    def group(self):
        return group_of(self.subcycle, self.test_frame)

    @property
    def subcycle_sign(self):
        return sign(self.subcycle)

    def outputs(self):
        chop = sign(self.subcycle) == "-"
        if self.ph == 0:
            chop1 = chop
        else:
            chop1 = sign((self.subcycle + 1) % SUBCYCLES) == "-"
        offset_group = self.group == "offset"
        parked = bool(self.test_frame) and offset_group and self.subcycle >= PARK_FIRST_SUBCYCLE
        return {
            "ph": str(self.ph),
            "chop": str(int(chop)),
            "chop1": str(int(chop1)),
            "grp": GROUP_CODES[self.group],
            "park": str(int(parked)),
            "sel": sel_code(self.unit),
            "rst_int": str(self.rst_int),
            "tout": str(self.tout),
            "frame": str(int(bool(self.frame_timed) and offset_group)),
        }

"""Behavioural sampler and integrator of the charge-balancing loop."""

VDD = 1.8
SOURCES = {"vdd": VDD, "vss": 0.0, "e1": 0.646, "e2": 0.700}
UNIT_F = 0.25e-12
I_INT = 0.17e-6
C_INT = 16 * UNIT_F

CAPACITORS = {"coff1": 2 * UNIT_F, "coff2": 1 * UNIT_F, "c_be": 2 * UNIT_F, "c_s": 40 * UNIT_F}
GROUP_NAMES = {"00": "offset", "01": "vbe", "10": "delta", "11": "zero"}

# Below this the dump is taken as no charge
CHARGE_FLOOR = 1e-15


def source_pair(capacitor, group):
    """(first, second) source of a capacitor: sampled first in '+', transferred first in '-'."""
    if capacitor in ("coff1", "coff2"):
        return ("vdd", "vss")
    if capacitor == "c_be":
        return ("e2", "vss") if group == "vbe" else ("vss", "vss")
    return {"offset": ("vss", "vss"), "vbe": ("vss", "vss"),
            "delta": ("e2", "e1"), "zero": ("e2", "e2")}[group]


def sample_source(capacitor, group, minus):
    first, second = source_pair(capacitor, group)
    return second if minus else first


def transfer_source(capacitor, group, minus):
    first, second = source_pair(capacitor, group)
    return first if minus else second


def charge_sign(charge):
    if charge > CHARGE_FLOOR:
        return "+"
    if charge < -CHARGE_FLOOR:
        return "-"
    return "0"


class Sampler:
    """Bottom-plate state of each capacitor, driven by the sequencer outputs.

    apply() takes the output levels after an event or a change of rst_int and
    returns the charge each capacitor dumps into the summing node then
    (positive for a '+' dump). A capacitor that does not transfer is absent.
    """

    def __init__(self):
        self.plate = {name: "vss" for name in CAPACITORS}

    def apply(self, outputs):
        group = GROUP_NAMES[outputs["grp"]]
        chop = outputs["chop"] == "1"
        chop1 = outputs["chop1"] == "1"
        park = outputs["park"] == "1"
        dumps = {}

        # Hold every capacitor in its sampling state during reset
        if outputs["rst_int"] == "1":
            self.plate["coff1"] = sample_source("coff1", group, chop1)
            for name in ("coff2", "c_be", "c_s"):
                self.plate[name] = sample_source(name, group, chop)
            return dumps

        if outputs["ph"] == "0":
            dumps["coff1"] = self._transfer("coff1", group, chop1)
            for name in ("coff2", "c_be", "c_s"):
                if not (name == "c_s" and park):
                    self.plate[name] = sample_source(name, group, chop)
        else:
            self.plate["coff1"] = sample_source("coff1", group, chop1)
            for name in ("coff2", "c_be", "c_s"):
                if not (name == "c_s" and park):
                    dumps[name] = self._transfer(name, group, chop)
        return dumps

    def _transfer(self, name, group, minus):
        target = transfer_source(name, group, minus)
        charge = CAPACITORS[name] * (SOURCES[self.plate[name]] - SOURCES[target])
        self.plate[name] = target
        return charge


def expected_dump_signs(ph, group, subcycle_sign, park):
    """Dump sign of every capacitor in a half-period, from the sequencing rules."""
    expected = {name: "0" for name in CAPACITORS}
    if ph == 0:
        expected["coff1"] = subcycle_sign
    else:
        expected["coff2"] = subcycle_sign
        if group == "vbe":
            expected["c_be"] = subcycle_sign
        if group == "delta" and not park:
            expected["c_s"] = subcycle_sign
    return expected


def half_period_s(dumps, chop, start_offset_v=0.0):
    """Time for I_int to return the integrator to the threshold, or None if it never does.

    start_offset_v is how far beyond the threshold the integrator starts, in
    the direction of the ramp (the comparator offset at start-up).
    """
    direction = -1.0 if chop == "1" else 1.0
    charge = direction * sum(dumps.values()) - C_INT * start_offset_v
    if charge <= CHARGE_FLOOR:
        return None
    return charge / I_INT

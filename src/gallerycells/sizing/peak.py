"""Switch and buffer sizing of gc_peak_compare"""

import dataclasses
import math

from gallerycells.sizing import budgets
from gallerycells.sizing.design import (C_HOLD, F0, I_RECT_LEAST, K_RECT, SHIFT_CURRENT, TABLES,
                                        tagged)
from gallerycells.sizing.tables import SwitchTable

# Precharge pulse that the sequencer gives RST, and the reservoir on VPRE (row C2)
PRECHARGE_TIME = 250e-9
VPRE_RESERVOIR = 10e-12

# Compare phase, half the resonator period
COMPARE_TIME = 1 / (2 * F0)

# Error left at OTA N by the latch instant, of a step as large as VDD
LATCH_ERROR_MV = 1e-3

# Room that OUT keeps below VDD at the largest rectifier current: at ss, 125 C, 3.0 V the
# OTA's output capacitance doubles above 2 V, where its PMOS cascodes lose their boosters' gain
OUT_HEADROOM = 1.0


def switch_widths(design, part):
    """NMOS and PMOS width of one switch of a part, um."""
    widths = {"nfet": 0.0, "pfet": 0.0}
    for group in design.rectifier.values():
        if group.part == part and group.primitive == "Switch":
            widths[group.device] += group.width
    if not any(widths.values()):
        raise budgets.BudgetError(f"no switch groups of part {part!r}")
    return widths["nfet"], widths["pfet"]


class PeakCompare:
    """Checks of the switches and the buffer of gc_peak_compare, over every condition."""

    def __init__(self, design, switches=None):
        self.design = design
        self.switches = switches if switches is not None else \
            SwitchTable(TABLES / "switch_g5v0d10v5.csv")

    def resistance(self, part, condition, level):
        """On-resistance of one switch of a part with its channel at level, ohm."""
        n_width, p_width = switch_widths(self.design, part)
        conductance = sum(width * self.switches.conductance(device, *condition, level)
                          for device, width in (("nfet", n_width), ("pfet", p_width)) if width)
        if conductance <= 0:
            raise budgets.BudgetError(f"switch {part} does not conduct at {level} V, {condition}")
        return 1 / conductance

    def input_capacitance(self, condition):
        """Capacitance at OTA N: one side of the input pair, and S_in's and S_ref's B sides.

        Each switch has its drain there and both terminals of its half-size
        dummy, as much again.
        """
        pair = self.design.point("pair_in", condition)["cgg"]
        switches = 2 * 2 * (self.design.drain_capacitance("offset_n", condition)
                            + self.design.drain_capacitance("offset_p", condition))
        return pair + switches

    def crossover(self, condition):
        """Crossover of the track loop, k gm / C_H, rad/s."""
        return K_RECT * self.design.gm(condition) / C_HOLD

    def track_switch_check(self):
        """S_in at each trough level, and the switch from OUT to the mirror input.

        Each switch's pole in the track loop stays ten times above the loop's
        crossover, so that it costs less than 6 degrees of the loop margin.
        """
        found = []
        for condition in self.design.conditions:
            vdd = condition[2]
            crossover = self.crossover(condition)
            for level in budgets.thresholds(vdd):
                verdict = budgets.pole_ratio_check(
                    self.resistance("offset_switch", condition, level),
                    self.input_capacitance(condition), crossover)
                found.append((verdict.figure, f"S_in at {level:.3f} V, {condition}", verdict))
            level = self.design.mirror_level(condition, I_RECT_LEAST)
            node = self.design.gate_capacitance(condition, I_RECT_LEAST)
            verdict = budgets.pole_ratio_check(self.resistance("track", condition, level), node,
                                               crossover)
            found.append((verdict.figure, f"track switch at {level:.3f} V, {condition}",
                          verdict))
        _, where, verdict = min(found, key=lambda item: item[0])
        return tagged("B2", verdict, f", {where}")

    def reference_check(self):
        """In compare OTA N settles to the reference through the select switch and S_ref.

        The error at the PHI edge is bounded by VDD (the step from VIN to the
        reference) and by the channel and overlap charge of both switches,
        with no credit for their dummies; by the latch instant it must have
        decayed below LATCH_ERROR_MV.
        """
        found = []
        for condition in self.design.conditions:
            vdd = condition[2]
            node = self.input_capacitance(condition)
            charge = 2 * (self.design.strong_cgg("offset_n", condition)
                          + self.design.strong_cgg("offset_p", condition)) * vdd / 2
            step = vdd + charge / node
            count = math.log(step / (LATCH_ERROR_MV * 1e-3))
            for level in budgets.thresholds(vdd):
                tau = 2 * self.resistance("offset_switch", condition, level) * node
                verdict = budgets.settle_check(COMPARE_TIME, tau, count)
                found.append((verdict.figure / count, f"at {level:.3f} V, {condition}, "
                              f"edge charge {charge / node * 1e3:.1f} mV at N", verdict))
        _, where, verdict = min(found, key=lambda item: item[0])
        return dataclasses.replace(verdict, name="OTA N at the latch",
                                   about=f"{verdict.about}, {where}")

    def precharge_check(self):
        """The precharge pulse settles HOLD onto VPRE's reservoir through the switch."""
        found = []
        series = C_HOLD * VPRE_RESERVOIR / (C_HOLD + VPRE_RESERVOIR)
        for condition in self.design.conditions:
            level = condition[2] / 2
            tau = self.resistance("precharge", condition, level) * series
            verdict = budgets.settle_check(PRECHARGE_TIME, tau)
            found.append((verdict.figure, f"at {level:.2f} V, {condition}", verdict))
        _, where, verdict = min(found, key=lambda item: item[0])
        return tagged("C2", verdict, f", {where}")

    def trip_check(self):
        """B3: the built buffer trips near the level that ota_ac holds the OTA's gain at."""
        found = []
        for condition in self.design.conditions:
            verdict = budgets.trip_check(self.design.buffer_trip(condition),
                                         self.design.trip_target(condition))
            found.append((abs(verdict.figure), condition, verdict))
        _, condition, verdict = max(found, key=lambda item: item[0])
        return tagged("B3", verdict, f", at {condition}")

    def middle_level(self, condition, input_current):
        """XIN, the mirror input's middle node.

        It is VC less the input cascode's VGS while the cascode is saturated,
        and no higher than the mirror input, where the cascode is in triode.
        """
        gate = self.design.point("cascode_bias", condition)["vgs"]
        return min(self.design.point("mirror_in", condition, input_current)["vgs"],
                   gate - self.design.point("cascode_in", condition, input_current)["vgs"])

    def out_level(self, condition, input_current):
        """OUT with input_current into the mirror.

        The shift is a common-gate PMOS from OUT with its gate on XIN, carrying
        its standing current and the mirror's: OUT sits its VSG above XIN, or,
        once the shift leaves saturation at large currents, just above the
        mirror input.
        """
        shift = self.design.point("shift", condition, input_current + SHIFT_CURRENT)["vgs"]
        common_gate = self.middle_level(condition, input_current) + shift
        return max(common_gate, self.design.point("mirror_in", condition, input_current)["vgs"])

    def turn_off_check(self):
        """B1: OUT where the rectifier current is a hundredfold below its least track current.

        There the mirror's and the input cascode's VGS are lower by ln(100)
        over their gm/Id (weak inversion), XIN is the lower of the mirror input
        and VC less the cascode's VGS, and the shift carries its standing
        current alone: OUT = XIN + the shift's VSG at that current.
        """
        found = []
        current = I_RECT_LEAST / K_RECT
        for condition in self.design.conditions:
            cascode = self.design.point("cascode_in", condition, current)
            mirror = self.design.point("mirror_in", condition, current)
            gate = self.design.point("cascode_bias", condition)["vgs"]
            middle = min(budgets.turn_off_level(mirror["vgs"], mirror["gm_id"]),
                         gate - budgets.turn_off_level(cascode["vgs"], cascode["gm_id"]))
            level = middle + self.design.point("shift", condition, SHIFT_CURRENT)["vgs"]
            floor = self.design.refn(condition) + self.design.point("cascode_n", condition)["vdsat"]
            verdict = budgets.turn_off_check(level, floor)
            found.append((verdict.figure, condition, middle, verdict))
        _, condition, middle, verdict = min(found, key=lambda item: item[0])
        return tagged("B1", verdict, f", XIN at {middle:.3f} V, at {condition}")

    def out_ceiling_check(self):
        """OUT at the largest rectifier current stays OUT_HEADROOM below VDD."""
        found = []
        largest = self.design.largest_rectifier_current() / K_RECT
        for condition in self.design.conditions:
            vdd = condition[2]
            level = self.out_level(condition, largest)
            figure = vdd - OUT_HEADROOM - level
            found.append((figure, condition, budgets.Verdict(
                "OUT below its ceiling", figure, 0.0, "V", figure >= 0,
                f"OUT at {level:.3f} V with {largest * 1e6:.1f} uA into the mirror, ceiling "
                f"{vdd - OUT_HEADROOM:.2f} V")))
        _, condition, verdict = min(found, key=lambda item: item[0])
        return dataclasses.replace(verdict, about=f"{verdict.about}, at {condition}")

    def checks(self):
        return [self.track_switch_check(), self.reference_check(), self.precharge_check(),
                self.trip_check(), self.turn_off_check(), self.out_ceiling_check()]

    def open_checks(self):
        """Checks that are not met yet and stand in signoff/pending, by pending key."""
        return {}

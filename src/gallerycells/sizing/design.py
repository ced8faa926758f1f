"""First sizes of the OTA and the rectifier"""

import dataclasses
import math
from dataclasses import dataclass
from functools import cached_property

from gallerycells.kit import SizeError, check_transistor, kit as find_kit
from gallerycells.sizing import budgets
from gallerycells.sizing.budgets import BudgetError, Verdict
from gallerycells.sizing.tables import NFET_BODY, DeviceTable

TABLES = budgets.ROOT / "tables"
C_LOAD = 2e-12
C_HOLD = 2e-12
F0 = 200e3
IBIAS = 10e-6
GM_PLANNED = 350e-6
K_RECT = 0.2
I_RECT_LEAST = 0.12e-6
HEADROOM = 0.05
POLE_SPREAD = 3.0

# OUT sits at its floor (0 to 36 mV) when compare starts; count the move from 0 V
OUT_FLOOR = 0.0


@dataclass(frozen=True)
class Group:
    """Devices of one size and current: a row of an instance table.

    primitive names the library primitive that draws the row, and part the
    instance of that primitive that it belongs to. count is the number of
    devices of the row in the block, or of pair instances for a DiffPair.
    """

    name: str
    device: str
    l: float
    w: float
    fingers: int
    current: float
    about: str
    primitive: str = "CascodeMirror"
    part: str = ""
    count: int = 1

    def __post_init__(self):
        check_transistor(f"group {self.name}", {"w": self.w}, {"l": self.l}, find_kit("sky130"))
        if self.device not in ("nfet", "pfet"):
            raise SizeError(f"group {self.name}: device {self.device!r} must be nfet or pfet")
        if not isinstance(self.fingers, int) or self.fingers < 1 or not isinstance(self.count, int) \
                or self.count < 1:
            raise SizeError(f"group {self.name}: fingers and count must be whole numbers of at least 1")

    @property
    def width(self):
        return self.w * self.fingers

    @property
    def gate_area(self):
        sides = 2 if self.primitive == "DiffPair" else 1
        return self.count * sides * self.width * self.l

    def density(self, current=None):
        return (self.current if current is None else current) / self.width * 1e6

    def point(self, tables, condition, current=None, vsb=0.0):
        """Operating point of one device at a condition (process, temp, vdd)."""
        values = tables[self.device].lookup(*condition, self.l, self.density(current), vsb=vsb)
        used = self.current if current is None else current
        return {**values, "gm": values["gm_id"] * used, "gds": values["gds_id"] * used,
                "cgg": values["cgg_w"] * self.width * 1e-15,
                "cgd": values["cgd_w"] * self.width * 1e-15,
                "cdd": values["cdd_w"] * self.width * 1e-15}


def tagged(finding, verdict, where):
    """A check of the budgets named after the review finding that it covers."""
    return dataclasses.replace(verdict, name=f"{finding} {verdict.name}",
                               about=verdict.about + where)


def load_tables(folder=TABLES):
    return {device: DeviceTable(folder / f"{device}_g5v0d10v5.csv") for device in ("nfet", "pfet")}


# Currents of the folded cascode (A per device)
PAIR_CURRENT = 35e-6
CASCODE_CURRENT = 35e-6
BOOSTER_PAIR = 2.5e-6
BOOSTER_BRANCH = 2.5e-6
SHIELD_BIAS = 5e-6


def booster(side, tail_part):
    """Groups of the two boosters of one cascode kind, each a folded cascode.

    The boosters of the NMOS cascodes (side n) have a PMOS input and fold into
    NMOS, and those of the PMOS cascodes the other way round. Their tails are
    branches of the reference of the other kind.
    """
    other = "p" if side == "n" else "n"
    title = f"{side.upper()}MOS-cascode booster"
    name = f"boost_{side}"
    return (
        Group(f"{name}_pair", f"{other}fet", 1.0, 2.5, 2, BOOSTER_PAIR,
              f"{title}: {other.upper()}MOS input pair, each side, one pair in each of two "
              f"boosters", "DiffPair", count=2),
        Group(f"{name}_tail", f"{other}fet", 2.0, 5.0, 1, 2 * BOOSTER_PAIR,
              f"{title}: tail, a branch of the reference", part=tail_part, count=2),
        Group(f"{name}_tail_cascode", f"{other}fet", 1.0, 5.0, 1, 2 * BOOSTER_PAIR,
              f"{title}: cascode of the tail", part=tail_part, count=2),
        Group(f"{name}_fold", f"{side}fet", 2.0, 2.5, 2, BOOSTER_PAIR + BOOSTER_BRANCH,
              f"{title}: folding {'sinks' if side == 'n' else 'sources'}", part=f"{name}_fold",
              count=4),
        Group(f"{name}_cascode_{side}", f"{side}fet", 1.0, 2.5, 1, BOOSTER_BRANCH,
              f"{title}: {side.upper()}MOS cascodes", part=f"{name}_fold", count=4),
        Group(f"{name}_cascode_{other}", f"{other}fet", 1.0, 2.5, 1, BOOSTER_BRANCH,
              f"{title}: {other.upper()}MOS cascodes", part=f"{name}_load", count=4),
        Group(f"{name}_mirror", f"{other}fet", 2.0, 2.5, 1, BOOSTER_BRANCH,
              f"{title}: {other.upper()}MOS mirror", part=f"{name}_load", count=4),
    )


OTA = (
    Group("pair_in", "pfet", 1.0, 5.0, 14, PAIR_CURRENT, "input pair, each side", "DiffPair"),
    Group("tail", "pfet", 4.0, 5.0, 28, 2 * PAIR_CURRENT, "tail source, gate on IBIAS",
          part="tail"),
    Group("bias_p", "pfet", 4.0, 5.0, 4, IBIAS, "IBIAS diode", part="bias_p"),
    Group("feed_vcn", "pfet", 4.0, 5.0, 4, IBIAS, "feed of the VCN diode", part="bias_p"),
    Group("feed_vbn", "pfet", 4.0, 5.0, 4, IBIAS, "feed of the NMOS reference", part="bias_p"),
    Group("feed_diode", "pfet", 1.0, 5.0, 4, IBIAS,
          "diode in series with the feed of the NMOS reference, which takes a VSG of its drop",
          part="feed"),
    Group("vcn", "nfet", 2.0, 2.0, 1, IBIAS, "VCN diode", part="vcn"),
    Group("vcp", "pfet", 2.0, 1.5, 1, IBIAS, "VCP diode, fed from the NMOS reference",
          part="vcp"),
    Group("bias_n", "nfet", 2.0, 5.0, 2, IBIAS,
          "NMOS reference VBN, the feed of the PMOS reference and the feed of the VCP diode",
          part="bias_n", count=3),
    Group("feed_vsh", "nfet", 2.0, 5.0, 1, SHIELD_BIAS, "feed of the VSH diode stack",
          part="bias_n"),
    Group("feed_vsh_cascode", "nfet", 1.0, 5.0, 1, SHIELD_BIAS, "cascode of the VSH feed",
          part="bias_n"),
    Group("vsh", "pfet", 1.0, 2.5, 1, SHIELD_BIAS,
          "VSH diodes, three in series from VDD, each in its own well", part="vsh", count=3),
    Group("bias_n_cascode", "nfet", 1.0, 5.0, 2, IBIAS,
          "cascodes of the NMOS reference; REFN at the source of the first", part="bias_n",
          count=3),
    Group("bias_pc", "pfet", 2.0, 5.0, 2, IBIAS, "PMOS reference VBP", part="bias_pc"),
    Group("bias_pc_cascode", "pfet", 1.0, 5.0, 2, IBIAS,
          "cascode of the PMOS reference; REFP at its source", part="bias_pc"),
    Group("sink", "nfet", 2.0, 5.0, 14, PAIR_CURRENT + CASCODE_CURRENT, "folding sinks, each",
          part="fold_n", count=2),
    Group("cascode_n", "nfet", 1.0, 5.0, 8, CASCODE_CURRENT, "NMOS cascodes, each", part="fold_n", count=2),
    Group("cascode_p", "pfet", 1.0, 5.0, 7, CASCODE_CURRENT, "PMOS cascodes, each", part="load_p", count=2),
    Group("shield", "pfet", 1.0, 5.0, 7, CASCODE_CURRENT,
          "PMOS shield cascode under the output's boosted cascode, gate on VSH", part="shield"),
    Group("source_p", "pfet", 1.0, 5.0, 14, CASCODE_CURRENT, "PMOS output mirror, each",
          part="load_p", count=2),
    *booster("n", tail_part="bias_pc"),
    *booster("p", tail_part="bias_n"),
    Group("boost_p_comp", "pfet", 4.0, 4.0, 2, 0.0,
          "PMOS-cascode booster: MOS capacitor from the output to VDD", part="boost_p_comp",
          count=2),
)

# The least unit that the wide mirror's four cascode-row tracks allow: less gate capacitance
# on the mirror node, which a bench of the turn-off (row B1) showed to shorten the tail
RECTIFIER_UNIT = 1.63
RECTIFIER_BIAS_CURRENT = 5e-6
RECTIFIER = (
    Group("mirror_in", "nfet", 1.0, RECTIFIER_UNIT, 5, I_RECT_LEAST / K_RECT,
          "mirror input, 5 units", part="rectifier"),
    Group("mirror_out", "nfet", 1.0, RECTIFIER_UNIT, 1, I_RECT_LEAST, "mirror output, 1 unit",
          part="rectifier"),
    Group("cascode_in", "nfet", 0.5, RECTIFIER_UNIT, 5, I_RECT_LEAST / K_RECT, "input cascode",
          part="rectifier"),
    Group("cascode_out", "nfet", 0.5, RECTIFIER_UNIT, 1, I_RECT_LEAST,
          "output cascode, drain on HOLD", part="rectifier"),
    Group("cascode_bias", "nfet", 4.0, 1.0, 1, RECTIFIER_BIAS_CURRENT,
          "diode that sets the cascode gates, fed from the IBR reference", part="rect_bias"),
    Group("clamp", "nfet", 0.5, 1.66, 1, 0.0, "clamp of the mirror input in compare", "Switch",
          part="clamp"),
)

# The switches, the output buffer and the bias of gc_peak_compare
BUFFER_CURRENT = 2.5e-6
BIAS_REFERENCE = 5e-6
# The standing current of the level shift and the trip replica's feed, one finger of the IBR
# reference each
SHIFT_CURRENT = 1.25e-6
REPLICA_CURRENT = 1.25e-6
PEAK = (
    Group("offset_n", "nfet", 0.5, 2.0, 1, 0.0,
          "offset and select switches (S_in, S_ref, VTH1, VTH2), the buffer switch (OUT to "
          "the buffer input in compare) and the two preset switches in series, NMOS side",
          "Switch", part="offset_switch", count=7),
    Group("offset_p", "pfet", 0.5, 4.0, 1, 0.0,
          "offset, select, buffer and preset switches, PMOS side", "Switch",
          part="offset_switch", count=7),
    Group("precharge_n", "nfet", 0.5, 2.0, 2, 0.0, "precharge switch, NMOS side", "Switch",
          part="precharge"),
    Group("precharge_p", "pfet", 0.5, 4.0, 2, 0.0, "precharge switch, PMOS side", "Switch",
          part="precharge"),
    Group("track", "nfet", 0.5, 2.0, 1, 0.0, "switch from OUT to the mirror input in track",
          "Switch", part="track"),
    Group("buffer_in", "nfet", 1.0, 0.83, 1, BUFFER_CURRENT,
          "output buffer input: trips where it sinks the load current; small, so that the "
          "reset of its gate kicks its drain little; the same cell is the preset delay's "
          "first stage", "Inverter", part="buffer", count=2),
    Group("buffer_load", "pfet", 4.0, 2.5, 2, BUFFER_CURRENT,
          "output buffer load, a branch of the IBR reference; in the delay's first stage it "
          "charges the delay node", "Inverter", part="buffer", count=2),
    Group("reset", "nfet", 4.0, 1.66, 1, 0.0,
          "reset of the buffer input to VSS in track, long, so that the buffer's gate falls "
          "slowly", "Switch", part="reset"),
    Group("bin_clamp", "pfet", 1.0, 5.0, 2, 0.0,
          "clamp of the buffer input, and through the buffer switch of OUT, in compare: it "
          "conducts above VC plus a PMOS threshold, so the OTA never rails", part="bin_clamp"),
    Group("logic_n", "nfet", 0.5, 1.0, 1, 0.0,
          "inverters for PHI_B, SEL_B, RST_B, CMP and the preset delay's D and DB, NMOS",
          "Inverter", part="inverter", count=6),
    Group("logic_p", "pfet", 0.5, 2.0, 1, 0.0, "inverters, PMOS", "Inverter", part="inverter",
          count=6),
    Group("bias_ref", "pfet", 4.0, 2.5, 4, BIAS_REFERENCE, "IBR diode", part="bias_p"),
    Group("feed_vc", "pfet", 4.0, 2.5, 4, RECTIFIER_BIAS_CURRENT,
          "feed of the cascode-bias diode", part="bias_p"),
    Group("shift", "pfet", 0.5, 10.0, 10, SHIFT_CURRENT,
          "level shift from OUT to the track switch: a common-gate PMOS with its gate on the "
          "mirror input's middle node XIN and its well on OUT, so that OUT sits a VSG above "
          "XIN; the OTA sources its standing current in both phases", part="shift"),
    Group("shift_ref", "nfet", 4.0, 5.0, 1, SHIFT_CURRENT,
          "diode of the shift's sink, fed from the IBR reference", part="shift_sink"),
    Group("shift_sink", "nfet", 4.0, 5.0, 1, SHIFT_CURRENT,
          "sink of the shift's standing current below the shift, wide so that it works in "
          "weak inversion, where it needs the least drain voltage", part="shift_sink"),
    Group("feed_shift", "pfet", 4.0, 2.5, 1, SHIFT_CURRENT,
          "feed of the shift's sink diode, a branch of the IBR reference", part="feed_p"),
    Group("feed_replica", "pfet", 4.0, 2.5, 1, REPLICA_CURRENT,
          "feed of the trip replica, a branch of the IBR reference", part="feed_p"),
    Group("replica", "nfet", 1.0, 0.83, 2, REPLICA_CURRENT,
          "trip replica: two of the buffer's input device as a diode at half its current, so "
          "that the preset puts OUT a little below the buffer's trip", part="replica"),
    Group("delay_cap", "nfet", 4.0, 5.0, 2, 0.0,
          "MOS capacitor on the preset delay's node DS, which the first stage's load current "
          "charges after PHI falls", part="delay_cap"),
)


class Design:
    """The OTA and rectifier sizes evaluated against the device tables."""

    def __init__(self, tables=None, ota=OTA, rectifier=RECTIFIER, wiring=None, peak=PEAK):
        self.tables = tables if tables is not None else load_tables()
        self.ota = {item.name: item for item in ota}

        # every group of gc_peak_compare: the rectifier, the switches and the buffer
        self.rectifier = {item.name: item for item in rectifier + peak}

        # wiring capacitance of the layout by net (F), the larger of each pair's sides
        self.wiring = dict(wiring or {})

    @cached_property
    def conditions(self):
        found = [set(self.tables[device].conditions()) for device in ("nfet", "pfet")]
        return sorted(found[0] & found[1])

    def point(self, name, condition, current=None, vsb=0.0):
        item = self.ota.get(name) or self.rectifier.get(name)
        if item is None:
            raise BudgetError(f"no device group {name!r}")
        return item.point(self.tables, condition, current, vsb)

    # OTA small-signal figures

    def gm(self, condition):
        return self.point("pair_in", condition)["gm"]

    def ugf(self, condition):
        """OTA unity-gain frequency into the bench load and its own output, rad/s."""
        return self.gm(condition) / (C_LOAD + self.output_capacitance(condition))

    def output_capacitance(self, condition):
        """Own capacitance of the OTA output: the drains of the NMOS cascode and the shield."""
        return self.point("cascode_n", condition)["cdd"] + self.point("shield", condition)["cdd"] \
            + self.wiring.get("OUT", 0.0)

    def booster_gain(self, condition, side):
        """Folded-cascode booster, not boosted itself."""
        other = "p" if side == "n" else "n"
        pair, fold = self.point(f"boost_{side}_pair", condition), self.point(f"boost_{side}_fold", condition)
        near = self.point(f"boost_{side}_cascode_{side}", condition)
        far = self.point(f"boost_{side}_cascode_{other}", condition)
        mirror = self.point(f"boost_{side}_mirror", condition)
        folded = near["gm"] / near["gds"] / (pair["gds"] + fold["gds"])
        mirrored = far["gm"] / far["gds"] / mirror["gds"]
        return pair["gm"] * folded * mirrored / (folded + mirrored)

    def dc_gain_db(self, condition):
        """Gain-boosted folded cascode: gm times the two boosted output resistances."""
        pair, sink = self.point("pair_in", condition), self.point("sink", condition)
        cascode_n, cascode_p = self.point("cascode_n", condition), self.point("cascode_p", condition)
        source_p = self.point("source_p", condition)
        down = (1 + self.booster_gain(condition, "n")) * cascode_n["gm"] / cascode_n["gds"] \
            / (pair["gds"] + sink["gds"])
        up = (1 + self.booster_gain(condition, "p")) * cascode_p["gm"] / cascode_p["gds"] \
            / source_p["gds"]
        return 20 * math.log10(pair["gm"] * down * up / (down + up))

    def folding_pole(self, condition):
        """Non-dominant pole at the folding node, rad/s."""
        pair, sink = self.point("pair_in", condition), self.point("sink", condition)
        cascode = self.point("cascode_n", condition)
        booster = self.point("boost_n_pair", condition)
        capacitance = pair["cdd"] + sink["cdd"] + cascode["cgg"] + booster["cgg"] \
            + self.wiring.get("FA", 0.0)
        return cascode["gm"] / capacitance

    def booster_ugf(self, condition, side):
        """Unity-gain frequency of one booster into its cascode gate, rad/s."""
        other = "p" if side == "n" else "n"
        pair = self.point(f"boost_{side}_pair", condition)
        output = self.point(f"boost_{side}_cascode_{side}", condition)["cdd"] \
            + self.point(f"boost_{side}_cascode_{other}", condition)["cdd"] \
            + self.compensation(condition, side) + self.wiring.get(f"G{side.upper()}A", 0.0)
        return pair["gm"] / (self.point(f"cascode_{side}", condition)["cgg"] + output)

    def compensation(self, condition, side):
        """MOS capacitor on a booster's output, in inversion, F."""
        group = self.ota.get(f"boost_{side}_comp")
        if group is None:
            return 0.0
        strong = self.tables[group.device].lookup(*condition, group.l, 1.0)["cgg_w"]
        return strong * group.width * 1e-15

    def supply_current(self):
        """Static current of the OTA from VDD, with both boosters of each kind."""
        tail = self.ota["tail"].current
        cascodes = 2 * self.ota["cascode_p"].current
        bias = self.ota["bias_p"].current + self.ota["feed_vcn"].current \
            + self.ota["feed_vbn"].current + self.ota["vcp"].current + self.ota["bias_pc"].current \
            + self.ota["vsh"].current
        boosters = 2 * (self.ota["boost_n_tail"].current + 2 * self.ota["boost_n_mirror"].current
                        + 2 * self.ota["boost_p_fold"].current)
        return tail + cascodes + bias + boosters

    # rectifier levels

    def mirror_level(self, condition, rectifier_current):
        """Level of the mirror input, which is the OTA output in track."""
        return self.point("mirror_in", condition, rectifier_current / K_RECT)["vgs"]

    def gate_capacitance(self, condition, rectifier_current):
        """Capacitance on the mirror node in track (row B2).

        The mirror gates and the input cascodes' drains, the OTA output, the
        clamp's drain, both sides of the closed track switch and the OUT side
        of the open buffer switch. The buffer's gate is not on the node.
        """
        current = rectifier_current / K_RECT
        mirror_in = self.point("mirror_in", condition, current)
        mirror_out = self.point("mirror_out", condition, rectifier_current)
        cascode_in = self.point("cascode_in", condition, current)
        clamp = self.rectifier["clamp"]
        clamp_drain = self.tables["nfet"].lookup(*condition, clamp.l, 0.01)["cdd_w"] * clamp.width
        switches = 2 * self.drain_capacitance("track", condition) \
            + self.drain_capacitance("offset_n", condition) \
            + self.drain_capacitance("offset_p", condition)
        return mirror_in["cgg"] + mirror_out["cgg"] + cascode_in["cdd"] \
            + self.output_capacitance(condition) + clamp_drain * 1e-15 + switches

    def strong_cgg(self, name, condition):
        """Gate capacitance of a group's devices when on (in strong inversion), F."""
        group = self.rectifier[name]
        return self.tables[group.device].lookup(*condition, group.l, 1.0)["cgg_w"] \
            * group.width * 1e-15

    def drain_capacitance(self, name, condition):
        """Drain capacitance of a group's devices, F."""
        group = self.rectifier[name]
        return self.tables[group.device].lookup(*condition, group.l, 1.0)["cdd_w"] \
            * group.width * 1e-15

    def compare_capacitance(self, condition):
        """Load on OUT in compare: OTA output, the buffer path and the open track switch.

        The closed buffer switch adds its channel, and the buffer's input its
        gate. Its drain overlap takes the charge of the stage's whole output
        swing, VDD, as OUT moves from its floor to the trip, which counts as
        that overlap times VDD over the move. The open track switch, the
        buffer-input reset and the buffer-input clamp add their drains or
        sources.
        """
        buffer = self.point("buffer_in", condition)
        move = self.buffer_trip(condition) - OUT_FLOOR
        gate = buffer["cgg"] + buffer["cgd"] * (1 + condition[2] / move)
        switch = self.strong_cgg("offset_n", condition) + self.strong_cgg("offset_p", condition)
        return self.output_capacitance(condition) + switch \
            + gate + self.drain_capacitance("track", condition) \
            + self.drain_capacitance("reset", condition) \
            + self.drain_capacitance("bin_clamp", condition)

    # checks

    def ugf_check(self):
        row = budgets.spec_row("ota_ugf")
        least = min(self.conditions, key=self.gm)
        gm = self.gm(least)
        needed = 2 * math.pi * row["min"] * 1e6 * (C_LOAD + self.output_capacitance(least))
        planned = max(needed, GM_PLANNED)
        return Verdict("OTA gm", gm * 1e6, planned * 1e6, "uS", gm >= planned,
                       f"least at {least}; {needed * 1e6:.0f} uS gives {row['min']} MHz into "
                       f"2 pF and the output's own capacitance")

    def gain_check(self):
        row = budgets.spec_row("ota_dc_gain")
        least = min(self.conditions, key=self.dc_gain_db)
        gain = self.dc_gain_db(least)
        return Verdict("OTA DC gain estimate", gain, row["min"], "dB", gain >= row["min"],
                       f"least at {least}, gds at VDS = VDD/2")

    def refn(self, condition):
        """Level of REFN and the folding nodes: the VCN diode less the reference's cascode.

        The cascode's source sits at REFN, so its VGS is taken with that body bias,
        interpolated between the table's two NMOS body biases.
        """
        vcn = self.point("vcn", condition)["vgs"]
        flat = self.point("bias_n_cascode", condition)["vgs"]
        slope = (self.point("bias_n_cascode", condition, vsb=NFET_BODY)["vgs"] - flat) / NFET_BODY
        return (vcn - flat) / (1 + slope)

    def refp_drop(self, condition):
        """Drop of REFP and the load's middle nodes below VDD.

        The PMOS table holds no body bias at 5.5 V, so the cascode's body effect
        is left out and the drop is a few tens of mV high.
        """
        return self.point("vcp", condition)["vgs"] - self.point("bias_pc_cascode", condition)["vgs"]

    def headroom_check(self, condition=("ss", -40, 3.0)):
        """Input common mode reached by the PMOS pair against VTH2 at 3.0 V."""
        vdd = condition[2]
        pair = self.point("pair_in", condition, vsb=0.6)
        tail = self.point("tail", condition)
        highest = vdd - pair["vgs"] - tail["vdsat"] - HEADROOM
        vth2 = budgets.thresholds(vdd)[1]
        return Verdict("input common mode", highest, vth2, "V", highest >= vth2,
                       f"at {condition}, body 0.6 V above the source")

    def booster_level_check(self):
        """Each booster's output window holds the gate level of its cascode."""
        margins = []
        for condition in self.conditions:
            vdd = condition[2]
            for side, other in (("n", "p"), ("p", "n")):
                fold = self.point(f"boost_{side}_fold", condition)["vdsat"]
                mirror = self.point(f"boost_{side}_mirror", condition)["vdsat"]
                near = self.point(f"boost_{side}_cascode_{side}", condition)["vdsat"]
                far = self.point(f"boost_{side}_cascode_{other}", condition)["vdsat"]
                level = self.refn(condition) if side == "n" else self.refp_drop(condition)
                gate = self.point(f"cascode_{side}", condition)["vgs"] + level
                if side == "n":
                    low, high = fold + near + HEADROOM, vdd - mirror - far - HEADROOM
                else:
                    gate = vdd - gate
                    low, high = mirror + far + HEADROOM, vdd - fold - near - HEADROOM
                margins.append((min(gate - low, high - gate), condition, side))
        margin, condition, side = min(margins)
        return Verdict("booster output level", margin, 0.0, "V", margin >= 0,
                       f"least at {condition}, {side} booster")

    def fold_level_check(self):
        """Sinks and top sources stay saturated at the levels that the boosters hold."""
        margins = []
        for condition in self.conditions:
            for name, level in (("sink", self.refn(condition)),
                                ("source_p", self.refp_drop(condition))):
                vdsat = self.point(name, condition)["vdsat"]
                margins.append((level - vdsat - HEADROOM, condition, name))
        margin, condition, name = min(margins)
        return Verdict("saturation at REFN, REFP", margin, 0.0, "V", margin >= 0,
                       f"least at {condition}, {name}")

    def folding_pole_check(self):
        spreads = []
        for condition in self.conditions:
            spreads.append((self.folding_pole(condition) / self.ugf(condition), condition))
        spread, condition = min(spreads)
        return Verdict("folding pole over UGF", spread, POLE_SPREAD, "", spread >= POLE_SPREAD,
                       f"least at {condition}")

    def booster_window_check(self):
        """Each booster's UGF lies above the OTA's UGF and below the folding pole."""
        margins = []
        for condition in self.conditions:
            ugf = self.ugf(condition)
            pole = self.folding_pole(condition)
            for side in ("n", "p"):
                booster = self.booster_ugf(condition, side)
                margins.append((min(booster / ugf, pole / booster), condition, side))
        margin, condition, side = min(margins)
        return Verdict("booster UGF window", margin, 1.0, "", margin >= 1.0,
                       f"least ratio at {condition}, {side} booster")

    def swing_check(self, low_margin=False):
        """R1 at every condition: the track levels and the buffer trip.

        With low_margin, the level 100 mV below the lowest track level (A3) is
        held to the same window.
        """
        found = [self.swing_at(condition, low_margin) for condition in self.conditions]
        return min(found, key=lambda verdict: verdict.figure)

    def swing_at(self, condition, low_margin=False):
        vdd = condition[2]
        most = self.largest_rectifier_current()
        least_level = self.mirror_level(condition, I_RECT_LEAST)
        levels = {"rectifier input at 0.12 uA": least_level,
                  f"rectifier input at {most * 1e6:.2f} uA": self.mirror_level(condition, most),
                  "buffer trip": self.buffer_trip(condition)}
        if low_margin:
            levels["100 mV below the lowest track level"] = least_level - budgets.LOW_MARGIN
        cascode_n = self.point("cascode_n", condition)
        cascode_p = self.point("cascode_p", condition)
        verdict = budgets.swing_check(levels, vdd, cascode_n["vdsat"], cascode_p["vdsat"],
                                      self.refn(condition), self.refp_drop(condition))
        return tagged("R1", verdict, f", at {condition}")

    def mirror_pole_check(self):
        """R3 at 0.12 uA over every condition: the condition of least margin."""
        found = []
        for condition in self.conditions:
            gm_id = self.point("mirror_in", condition, I_RECT_LEAST / K_RECT)["gm_id"]
            verdict = budgets.mirror_pole_check(I_RECT_LEAST, K_RECT,
                                                self.gate_capacitance(condition, I_RECT_LEAST),
                                                self.gm(condition), C_HOLD, gm_id)
            found.append((verdict.figure / verdict.limit, condition, verdict))
        _, condition, verdict = min(found, key=lambda item: item[0])
        return tagged("R3", verdict, f", at {condition}")

    def hold_charge_check(self):
        """R4: couplings onto HOLD when the clamp pulls the mirror gates to VSS."""
        found = []
        for condition in self.conditions:
            level = self.mirror_level(condition, I_RECT_LEAST)
            cascode = self.point("cascode_out", condition)
            mirror = self.point("mirror_out", condition)
            couplings = {"output cascode gate (fixed bias)": (cascode["cgd"], 0.0),
                         "mirror output gate to VSS": (mirror["cgd"], level)}
            verdict = budgets.hold_charge_check(couplings, C_HOLD)
            found.append((verdict.figure, condition, verdict))
        _, condition, verdict = max(found, key=lambda item: item[0])
        return tagged("R4", verdict, f", at {condition}")

    def trip_target(self, condition):
        """Level at which the output buffer should trip: the rectifier input at 0.12 uA plus 0.3 V."""
        return self.mirror_level(condition, I_RECT_LEAST) + budgets.TRIP_STEP

    def buffer_trip(self, condition):
        """Absolute trip level of the built buffer: its input device sinks the load current."""
        return self.point("buffer_in", condition)["vgs"]

    def compare_speed_check(self, capacitance=None):
        """R9, R10 and B3: OUT moves from its floor to the buffer trip within the compare phase.

        The condition of the largest overdrive is reported, with the estimated
        or a given compare-phase load on OUT.
        """
        found = []
        for condition in self.conditions:
            c_out = self.compare_capacitance(condition) if capacitance is None else capacitance
            move = self.buffer_trip(condition) - OUT_FLOOR
            verdict = budgets.compare_speed_check(c_out, self.gm(condition), 1 / (2 * F0), move)
            found.append((verdict.figure, condition, verdict))
        _, condition, verdict = max(found, key=lambda item: item[0])
        return tagged("R9", verdict, f", at {condition}")

    def compare_load_bound(self):
        """Largest compare-phase load on OUT that the overdrive allowance lets through, F."""
        bounds = []
        for condition in self.conditions:
            move = self.buffer_trip(condition) - OUT_FLOOR
            bounds.append((budgets.COMPARE_OVERDRIVE_MV * 1e-3 * self.gm(condition) / (2 * F0)
                           / move, condition))
        return min(bounds)

    def rectifier_bias_check(self):
        """The cascode gate keeps the output mirror saturated at the largest current."""
        most = self.largest_rectifier_current()
        margins = []
        for condition in self.conditions:
            gate = self.point("cascode_bias", condition)["vgs"]
            cascode = self.point("cascode_out", condition, most)
            mirror = self.point("mirror_out", condition, most)
            margins.append((gate - cascode["vgs"] - mirror["vdsat"] - HEADROOM, condition))
        margin, condition = min(margins)
        return Verdict("rectifier cascode bias", margin, 0.0, "V", margin >= 0,
                       f"least at {condition}, {most * 1e6:.2f} uA")

    @staticmethod
    def largest_rectifier_current():
        """C_H times the steepest slope of the input, at V1 and 5.5 V."""
        v1 = budgets.amplitudes(max(budgets.SUPPLY_RANGE))[0]
        return C_HOLD * 2 * math.pi * F0 * v1

    @staticmethod
    def trough_current_share(temp, offset=0.1):
        """Share of the weak-inversion output current left with HOLD at its lowest.

        HOLD reaches VTH1 at 3.0 V less the planted offset, and the output
        device then works at VDS = HOLD: I/I_sat = 1 - exp(-VDS/Vt).
        """
        lowest = budgets.thresholds(min(budgets.SUPPLY_RANGE))[0] - offset
        thermal = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
        return lowest, 1 - math.exp(-lowest / thermal)

    def checks(self):
        return [self.ugf_check(), self.gain_check(), self.headroom_check(),
                self.booster_level_check(), self.fold_level_check(), self.folding_pole_check(),
                self.booster_window_check(), self.swing_check(), self.mirror_pole_check(),
                self.rectifier_bias_check(), self.hold_charge_check(), self.compare_speed_check()]


def instance_rows(groups):
    """Rows of an instance table as the sizes give them, by group name."""
    rows = {}
    for item in groups:
        row = {"primitive": item.primitive, "kind": item.device[0], "w": item.w, "l": item.l,
               "fingers": item.fingers}
        if item.primitive != "DiffPair":
            row["part"] = item.part
            row["count"] = item.count
        rows[item.name] = row
    return rows

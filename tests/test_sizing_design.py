"""First sizes of the OTA and the rectifier"""

import dataclasses
import tomllib
from pathlib import Path

import pytest

from gallerycells.kit import SizeError
from gallerycells.mimarray import MimArray
from gallerycells.sizing import design as d
from gallerycells.sizing.budgets import BudgetError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def design():
    return d.Design()


def instance_table(block):
    with open(ROOT / "blocks" / block / "instances.toml", "rb") as handle:
        return tomllib.load(handle)


@pytest.mark.parametrize("block, groups", [("gc_ota", d.OTA),
                                           ("gc_peak_compare", d.RECTIFIER + d.PEAK)])
def test_instance_tables_hold_the_computed_sizes(block, groups):
    sized = {}
    for name, entry in instance_table(block).items():
        if "part" in entry or entry["primitive"] == "DiffPair":
            entry.pop("cell", None)
            sized[name] = entry
    assert sized == d.instance_rows(groups)


MIRROR_CELLS = [
    ("gc_peak_compare", "rectifier", ("mirror_in", "mirror_out"), ("cascode_in", "cascode_out")),
    ("gc_peak_compare", "rect_bias_cell", ("cascode_bias",), None),
    ("gc_peak_compare", "bias_p_cell", ("bias_ref", "feed_vc"), None),
    ("gc_peak_compare", "bin_clamp_cell", ("bin_clamp",), None),
    ("gc_peak_compare", "shift_cell", ("shift",), None),
    ("gc_peak_compare", "shift_sink_cell", ("shift_ref", "shift_sink"), None),
    ("gc_peak_compare", "feed_p_cell", ("feed_shift", "feed_replica"), None),
    ("gc_peak_compare", "replica_cell", ("replica",), None),
    ("gc_peak_compare", "delay_cap_cell", ("delay_cap",), None),
    ("gc_ota", "load", ("source_p", "source_p"), ("cascode_p", "cascode_p")),
    ("gc_ota", "tail_cell", ("tail",), None),
    ("gc_ota", "bias_p_cell", ("bias_p", "feed_vcn", "feed_vbn"), None),
    ("gc_ota", "feed_cell", ("feed_diode",), None),
    ("gc_ota", "vcn_cell", ("vcn",), None),
    ("gc_ota", "vcp_cell", ("vcp",), None),
    ("gc_ota", "bias_n_cell", ("bias_n", "boost_p_tail", "boost_p_tail", "bias_n", "feed_vsh",
                               "bias_n"),
     ("bias_n_cascode", "boost_p_tail_cascode", "boost_p_tail_cascode", "bias_n_cascode",
      "feed_vsh_cascode", "bias_n_cascode")),
    ("gc_ota", "shield_cell", ("shield",), None),
    ("gc_ota", "vsh_cell", ("vsh",), None),
    ("gc_ota", "bias_pc_cell", ("bias_pc", "boost_n_tail", "boost_n_tail"),
     ("bias_pc_cascode", "boost_n_tail_cascode", "boost_n_tail_cascode")),
    ("gc_ota", "fold_cell", ("sink", "sink"), ("cascode_n", "cascode_n")),
    ("gc_ota", "boost_n_fold_cell", ("boost_n_fold", "boost_n_fold"),
     ("boost_n_cascode_n", "boost_n_cascode_n")),
    ("gc_ota", "boost_n_load_cell", ("boost_n_mirror", "boost_n_mirror"),
     ("boost_n_cascode_p", "boost_n_cascode_p")),
    ("gc_ota", "boost_p_fold_cell", ("boost_p_fold", "boost_p_fold"),
     ("boost_p_cascode_p", "boost_p_cascode_p")),
    ("gc_ota", "boost_p_load_cell", ("boost_p_mirror", "boost_p_mirror"),
     ("boost_p_cascode_n", "boost_p_cascode_n")),
    ("gc_ota", "boost_p_comp_cell", ("boost_p_comp",), None),
]


@pytest.mark.parametrize("block, cell, mirror, cascode", MIRROR_CELLS)
def test_mirror_cells_draw_the_sized_groups(block, cell, mirror, cascode):
    entry = instance_table(block)[cell]
    groups = {group.name: group for group in d.OTA + d.RECTIFIER + d.PEAK}
    print(f"{block} {cell}: {entry}")
    assert entry["kind"] == groups[mirror[0]].device[0]
    assert entry["w"] == groups[mirror[0]].w
    assert entry["l"] == groups[mirror[0]].l
    assert entry["branches"] == [groups[name].fingers for name in mirror]
    assert {groups[name].part for name in mirror + (cascode or ())} == {groups[mirror[0]].part}
    if cascode is None:
        assert entry["variant"] == "simple"
        return
    assert entry["w"] == groups[cascode[0]].w
    assert entry["cascode_l"] == groups[cascode[0]].l
    assert entry.get("cascode_fingers", entry["branches"]) == [groups[name].fingers
                                                              for name in cascode]


# Switch and inverter cells of gc_peak_compare and the groups that they draw (NMOS, PMOS)
ROW_CELLS = [
    ("offset_switch", ("offset_n", "offset_p")),
    ("precharge", ("precharge_n", "precharge_p")),
    ("track_cell", ("track", None)),
    ("clamp_cell", ("clamp", None)),
    ("reset_cell", ("reset", None)),
    ("inverter_cell", ("logic_n", "logic_p")),
    ("buffer_cell", ("buffer_in", "buffer_load")),
]


@pytest.mark.parametrize("cell, names", ROW_CELLS)
def test_switch_and_inverter_cells_draw_the_sized_groups(cell, names):
    entry = instance_table("gc_peak_compare")[cell]
    groups = {group.name: group for group in d.RECTIFIER + d.PEAK}
    n, p = (groups.get(name) for name in names)
    print(f"{cell}: {entry}")
    if entry["primitive"] == "Switch":
        assert (entry["w"], entry["l"], entry.get("fingers", 1)) == (n.w, n.l, n.fingers)
        assert entry.get("p_w", 0.0) == (p.w if p else 0.0)
        assert p is None or p.fingers == entry.get("fingers", 1) and p.l == entry["l"]
    else:
        assert (entry["w_n"], entry["l_n"], entry["w_p"], entry["l_p"]) == (n.w, n.l, p.w, p.l)
        assert (entry.get("fingers_n", 1), entry.get("fingers_p", 1)) == (n.fingers, p.fingers)
        assert entry.get("load", "inverter") == ("bias" if p.current else "inverter")


def test_every_part_of_peak_compare_is_drawn_by_a_cell():
    table = instance_table("gc_peak_compare")
    groups = {group.name: group for group in d.RECTIFIER + d.PEAK}
    parts = {entry["part"] for entry in table.values() if "part" in entry}
    drawn = {groups[name].part for cell, mirror, cascode in
             [(cell, mirror, cascode) for block, cell, mirror, cascode in MIRROR_CELLS
              if block == "gc_peak_compare"] for name in mirror + (cascode or ())}
    drawn |= {groups[name].part for _, names in ROW_CELLS for name in names if name}
    print(f"parts {sorted(parts)}, drawn {sorted(drawn)}")
    assert parts == drawn


def test_every_part_of_the_ota_is_drawn_by_a_cell():
    table = instance_table("gc_ota")
    groups = {group.name: group for group in d.OTA}
    parts = {entry["part"] for entry in table.values() if "part" in entry}
    checked = {cell for block, cell, _, _ in MIRROR_CELLS if block == "gc_ota"}
    drawn = {groups[name].part for block, _, mirror, cascode in MIRROR_CELLS if block == "gc_ota"
             for name in mirror + (cascode or ())}
    print(f"parts {sorted(parts)}, drawn {sorted(drawn)}")
    assert parts == drawn
    mirrors = {name for name, entry in table.items()
               if "cell" in entry and entry["primitive"] == "CascodeMirror"}
    assert mirrors == checked
    pairs = [entry for entry in table.values() if entry["primitive"] == "DiffPair"]
    assert all("cell" in entry for entry in pairs)


def test_hold_capacitor_row_gives_the_planned_capacitance():
    rows = [{key: value for key, value in entry.items() if key not in ("primitive", "cell")}
            for entry in instance_table("gc_peak_compare").values()
            if entry["primitive"] == "MimArray"]
    assert len(rows) == 1
    farads = MimArray(**rows[0]).capacitance * 1e-15
    print(f"hold row {rows[0]}: {farads * 1e12:.4f} pF against {d.C_HOLD * 1e12:g} pF planned")
    assert farads == pytest.approx(d.C_HOLD, rel=0.02)


def test_every_check_is_met(design):
    for verdict in design.checks():
        print(verdict.line())
        assert verdict.ok, verdict.line()


def test_quarter_pair_current_misses_the_gm(design):
    pair = dataclasses.replace(d.OTA[0], current=d.PAIR_CURRENT / 4)
    weak = d.Design(design.tables, ota=(pair,) + d.OTA[1:])
    verdict = weak.ugf_check()
    print(verdict.line())
    assert not verdict.ok


def test_gm_at_the_slowest_condition_by_hand(design):
    """gm of the pair at ss, 125 C, 3.0 V is the table's gm/Id times 35 uA."""
    point = design.tables["pfet"].lookup("ss", 125, 3.0, 1.0, 0.5)
    assert design.gm(("ss", 125, 3.0)) == pytest.approx(point["gm_id"] * 35e-6)
    assert design.gm(("ss", 125, 3.0)) == min(design.gm(c) for c in design.conditions)


def test_largest_rectifier_current_by_hand(design):
    # 2 pF x 2 pi x 200 kHz x 2.475 V is 6.22 uA, so the OTA sources 31.1 uA
    assert design.largest_rectifier_current() == pytest.approx(6.22e-6, rel=1e-3)


def test_wide_bias_diode_breaks_the_cascode_bias(design):
    thin = dataclasses.replace(design.rectifier["cascode_bias"], w=5.0)
    rectifier = tuple(thin if item.name == "cascode_bias" else item for item in d.RECTIFIER)
    assert not d.Design(design.tables, rectifier=rectifier).rectifier_bias_check().ok


def test_unknown_group_fails(design):
    with pytest.raises(BudgetError):
        design.point("nokit_group", ("tt", 27, 5.0))


@pytest.mark.parametrize("change, says", [
    ({"l": 0.49}, "poly.13"),
    ({"w": 0.41}, "diff/tap.2"),
    ({"w": 1.255}, "grid"),
    ({"fingers": 0}, "whole numbers"),
    ({"count": 1.5}, "whole numbers"),
    ({"device": "nokit"}, "nfet or pfet"),
])
def test_illegal_group_size_fails(change, says):
    dataclasses.replace(d.OTA[1], l=0.5, w=0.42)
    with pytest.raises(SizeError, match=says):
        dataclasses.replace(d.OTA[1], **change)


def test_compare_load_bound_by_hand(design):
    """The bound is the allowance times gm t over the move from the floor to the trip."""
    bound, condition = design.compare_load_bound()
    move = design.point("buffer_in", condition)["vgs"]
    by_hand = 0.3e-3 * design.gm(condition) * 2.5e-6 / move
    print(f"bound {bound * 1e12:.3f} pF at {condition}, move {move:.3f} V, by hand "
          f"{by_hand * 1e12:.3f} pF")
    assert bound == pytest.approx(by_hand, rel=1e-6)
    assert 0.2e-12 < bound < 0.45e-12


def test_compare_load_just_past_the_bound_fails(design):
    bound, _ = design.compare_load_bound()
    assert design.compare_speed_check(bound * 0.999).ok
    assert not design.compare_speed_check(bound * 1.001).ok


def extracted(tmp_path, caps):
    lines = [".subckt gc_ota VDD VSS IBIAS INP INN OUT"]
    lines += [f"C{index} {name.lower()}__l{index} VSS {farads}f"
              for index, (name, farads) in enumerate(caps.items())]
    path = tmp_path / "gc_ota.spice"
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    return str(path)


WIRES = {"OUT": 60.0, "FA": 100.0, "FB": 110.0, "GCA": 40.0, "GCB": 45.0, "GPA": 47.0, "GPB": 46.0}


@pytest.mark.parametrize("swap", [False, True])
def test_wiring_takes_the_heavier_side_of_each_pair(tmp_path, swap):
    from gallerycells.sizing.__main__ import extracted_wiring
    caps = dict(WIRES)
    if swap:
        caps["FA"], caps["FB"] = caps["FB"], caps["FA"]
    found = extracted_wiring(extracted(tmp_path, caps))
    assert found["FA"] == pytest.approx(110e-15) and found["GNA"] == pytest.approx(45e-15)
    assert found["OUT"] == pytest.approx(60e-15) and found["GPA"] == pytest.approx(47e-15)


def test_wiring_without_a_node_fails(tmp_path):
    from gallerycells.sizing.__main__ import extracted_wiring
    caps = {name: value for name, value in WIRES.items() if name != "GCB"}
    with pytest.raises(BudgetError, match="no net GCB"):
        extracted_wiring(extracted(tmp_path, caps))


def test_wiring_on_the_output_lowers_the_ugf(design):
    heavy = d.Design(design.tables, wiring={"OUT": 1e-12})
    condition = ("tt", 27, 5.0)
    ratio = design.ugf(condition) / heavy.ugf(condition)
    by_hand = (d.C_LOAD + design.output_capacitance(condition) + 1e-12) / (
        d.C_LOAD + design.output_capacitance(condition))
    assert ratio == pytest.approx(by_hand)

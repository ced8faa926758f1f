"""Budgets of the Q-meter"""

import math

import pytest

from gallerycells.sizing import budgets as b
from gallerycells.sizing.budgets import BudgetError

V1_3V0, V2_3V0 = b.amplitudes(3.0)
RATIO = math.log(b.V1_SHARE / b.V2_SHARE)


def test_gain_floor_matches_the_plan():
    print("gain floor at Q = 200 and 2000 over the supply range")
    for vdd in (3.0, 5.0, 5.5):
        v2 = b.amplitudes(vdd)[1]
        assert b.gain_floor_db(200, vdd, v2) == pytest.approx(56.87, abs=0.01)
        assert b.gain_floor_db(2000, vdd, v2) == pytest.approx(76.81, abs=0.01)
    assert b.gain_floor_db(2000, 5.0, 0.5) == pytest.approx(76.08, abs=0.01)


def test_gain_floor_by_hand():
    # 5 V over 0.5 V (1 - exp(-pi/2000)) = 6371, which is 76.08 dB
    step = 0.5 * (1 - math.exp(-math.pi / 2000))
    assert step == pytest.approx(0.7848e-3, rel=1e-3)
    assert b.gain_floor_db(2000, 5.0, 0.5) == pytest.approx(20 * math.log10(5.0 / step))


def test_count_and_quantisation():
    assert b.ideal_count(200, V1_3V0, V2_3V0) == pytest.approx(101.06, abs=0.005)
    assert b.quantisation_pct(200, V1_3V0, V2_3V0) == pytest.approx(0.99, abs=0.005)
    assert b.quantisation_pct(2000, V1_3V0, V2_3V0) == pytest.approx(0.099, abs=0.0005)


def test_thresholds_at_3v0():
    vth1, vth2 = b.thresholds(3.0)
    assert vth1 == pytest.approx(0.15)
    assert vth2 == pytest.approx(1.224)


def test_error_per_mv_against_a_finite_step():
    """Move both amplitudes by 1 mV and count again; the symbolic slope must agree."""
    for vdd, expected in ((3.0, 0.182), (5.5, 0.099)):
        v1, v2 = b.amplitudes(vdd)
        moved = b.ideal_count(200, v1 + 1e-3, v2 + 1e-3) / b.ideal_count(200, v1, v2) - 1
        print(f"{vdd} V: finite step {abs(moved) * 100:.4f} %/mV, slope {b.error_per_mv_pct(v1, v2):.4f}")
        assert b.error_per_mv_pct(v1, v2) == pytest.approx(expected, abs=0.0005)
        assert abs(moved) * 100 == pytest.approx(b.error_per_mv_pct(v1, v2), rel=0.01)
        assert moved < 0


def test_split_leaves_the_plan_share():
    split = b.error_split(200, 3.0, 2.0, 2.0)
    assert split.quantisation_pct == pytest.approx(0.99, abs=0.005)
    assert split.residual_pct == pytest.approx(0.363, abs=0.001)
    assert split.rest_pct == pytest.approx(0.647, abs=0.001)


def test_split_just_past_the_limit_fails():
    quantum = b.quantisation_pct(200, V1_3V0, V2_3V0)
    edge = (2.0 - quantum) / b.error_per_mv_pct(V1_3V0, V2_3V0)
    b.error_split(200, 3.0, 2.0, edge * 0.999)
    with pytest.raises(BudgetError, match="leave nothing"):
        b.error_split(200, 3.0, 2.0, edge * 1.001)


def test_stretch_residual():
    share = 0.3 - b.quantisation_pct(2000, V1_3V0, V2_3V0)
    assert b.residual_for_share(share, V1_3V0, V2_3V0) == pytest.approx(1.107, abs=0.001)


@pytest.mark.parametrize("call", [
    lambda: b.amplitudes(-3.0),
    lambda: b.amplitudes("3.0"),
    lambda: b.amplitudes(None),
    lambda: b.ideal_count(200, 0.2, 0.5),
    lambda: b.ideal_count(200, 0.5, 0.5),
    lambda: b.ideal_count(200, None, 0.5),
    lambda: b.ideal_count(float("nan"), 1.0, 0.5),
    lambda: b.gain_floor_db(0, 5.0, 0.5),
    lambda: b.q_from_count(True, 1.0, 0.5),
])
def test_garbled_input_fails(call):
    with pytest.raises(BudgetError):
        call()


def amplitudes_for(n_eff, q):
    """Effective amplitudes whose ideal count is n_eff at Q = q."""
    return V2_3V0 * math.exp(math.pi * n_eff / q), V2_3V0


def q_for_count_error(count, error):
    """The true Q for which a count reads the given relative error."""
    return math.pi * count / RATIO / (1 + error)


@pytest.mark.parametrize("error, inside", [(-0.0199, True), (-0.0201, False)])
def test_worst_count_either_side_of_the_limit(error, inside):
    q = q_for_count_error(100, error)
    v1_eff, v2_eff = amplitudes_for(100.5, q)
    worst = b.worst_count_error(q, v1_eff, v2_eff, V1_3V0, V2_3V0)
    print(f"Q = {q:.3f}: worst {worst:+.3f} %")
    assert worst == pytest.approx(error * 100, abs=1e-6)
    assert b.within(worst, b.spec_row("q_error")) is inside


def test_worst_count_picks_ceil_when_larger():
    # n_eff = 101.5: floor 101 reads -0.06 %, ceil 102 reads +0.93 %
    worst = b.worst_count_error(200, *amplitudes_for(101.5, 200), V1_3V0, V2_3V0)
    assert worst == pytest.approx(100 * (102 / b.ideal_count(200, V1_3V0, V2_3V0) - 1))
    assert worst > 0


def test_worst_count_picks_floor_when_larger():
    # n_eff = 100.5: floor 100 reads -1.05 %, ceil 101 reads -0.06 %
    worst = b.worst_count_error(200, *amplitudes_for(100.5, 200), V1_3V0, V2_3V0)
    assert worst == pytest.approx(-1.05, abs=0.01)


def test_worst_count_of_the_plan_case():
    assert b.worst_count_error(200, *amplitudes_for(99.6, 200), V1_3V0, V2_3V0) == \
        pytest.approx(-2.04, abs=0.01)


def test_worst_count_with_swapped_amplitudes_fails():
    v1_eff, v2_eff = amplitudes_for(100.5, 200)
    with pytest.raises(BudgetError, match="must exceed"):
        b.worst_count_error(200, v2_eff, v1_eff, V1_3V0, V2_3V0)


def test_worst_count_with_a_missing_amplitude_fails():
    with pytest.raises(BudgetError, match="not a number"):
        b.worst_count_error(200, None, V2_3V0, V1_3V0, V2_3V0)


def test_published_q_does_not_recompute():
    rows = {model: (recomputed, difference) for model, _, _, recomputed, difference in
            b.published_comparison()}
    assert rows["typical"][0] == pytest.approx(1939.4, abs=0.05)
    assert all(difference > 1 for _, difference in rows.values())


def test_spec_rows_come_from_the_copy():
    assert b.spec_row("ota_ugf")["min"] == 20
    assert b.spec_row("q_error_q2000", b.STRETCH_LIMITS)["max"] == 0.3


def test_missing_or_garbled_specification_fails(tmp_path):
    with pytest.raises(BudgetError, match="not found"):
        b.spec_row("q_error", tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = 'q_error'\n")
    with pytest.raises(BudgetError):
        b.spec_row("q_error", garbled)
    with pytest.raises(BudgetError, match="expected one row"):
        b.spec_row("nokit_row")


# checks of the review's fixes

def test_swing_just_inside_and_just_past():
    floor = 0.3 + 0.12
    inside = b.swing_check({"level": floor + 0.001}, 3.0, 0.12, 0.2)
    past = b.swing_check({"level": floor - 0.001}, 3.0, 0.12, 0.2)
    assert inside.ok and not past.ok
    ceiling = 3.0 - 0.3 - 0.2
    assert not b.swing_check({"level": ceiling + 0.001}, 3.0, 0.12, 0.2).ok


def test_swing_picks_the_closest_level_in_both_orders():
    low, high = ("low", 0.45), ("high", 2.0)
    for levels in ({**dict([low]), **dict([high])}, {**dict([high]), **dict([low])}):
        verdict = b.swing_check(levels, 3.0, 0.12, 0.2)
        assert verdict.figure == pytest.approx(0.03)
        assert "closest level low" in verdict.about


@pytest.mark.parametrize("levels", [{}, {"level": "0.8"}, {"level": None}])
def test_swing_garbled_fails(levels):
    with pytest.raises(BudgetError):
        b.swing_check(levels, 3.0, 0.12, 0.2)


def test_mirror_pole_by_hand():
    # 2.4 k^2 C_g gm / (C_H gm/Id) with 100 fF, 350 uS, gm/Id = 20
    least = 2.4 * 0.2 ** 2 * 100e-15 * 350e-6 / (2e-12 * 20)
    assert least == pytest.approx(84e-9)
    assert b.mirror_pole_check(least * 1.001, 0.2, 100e-15, 350e-6, 2e-12, 20).ok
    assert not b.mirror_pole_check(least * 0.999, 0.2, 100e-15, 350e-6, 2e-12, 20).ok


def test_mirror_pole_in_weak_inversion_is_the_plan_formula():
    n, vt = 1.4, 0.0343
    verdict = b.mirror_pole_check(0.12e-6, 0.2, 100e-15, 350e-6, 2e-12, 1 / (n * vt))
    assert verdict.limit * 1e-6 == pytest.approx(2.4 * 0.2 ** 2 * n * vt * 100e-15 * 350e-6 / 2e-12)


@pytest.mark.parametrize("arguments", [
    (0.12e-6, 1.5, 100e-15, 350e-6, 2e-12, 20),
    (0.12e-6, 0.2, -100e-15, 350e-6, 2e-12, 20),
    (None, 0.2, 100e-15, 350e-6, 2e-12, 20),
])
def test_mirror_pole_garbled_fails(arguments):
    with pytest.raises(BudgetError):
        b.mirror_pole_check(*arguments)


def test_hold_charge_just_below_and_just_past():
    # 1 fF of coupling moved by 1 V into 2 pF is 0.5 mV
    assert b.hold_charge_check({"gate": (0.999e-15, 1.0)}, 2e-12).ok
    assert not b.hold_charge_check({"gate": (1.001e-15, 1.0)}, 2e-12).ok
    assert not b.hold_charge_check({"gate": (1.001e-15, -1.0)}, 2e-12).ok


def test_hold_charge_adds_signed_couplings():
    verdict = b.hold_charge_check({"up": (1e-15, 1.0), "down": (0.5e-15, -1.0)}, 2e-12)
    assert verdict.figure == pytest.approx(0.25)


@pytest.mark.parametrize("couplings", [{}, {"gate": 1e-15}, {"gate": (1e-15, "1")},
                                       {"gate": (-1e-15, 1.0)}])
def test_hold_charge_garbled_fails(couplings):
    with pytest.raises(BudgetError):
        b.hold_charge_check(couplings, 2e-12)


def test_compare_speed_of_the_plan():
    verdict = b.compare_speed_check(0.8e-12, 350e-6, 2.5e-6)
    assert verdict.figure == pytest.approx(0.274, abs=0.001)
    assert verdict.ok


def test_compare_speed_just_past():
    edge = 0.3e-3 * 350e-6 * 2.5e-6 / 0.3
    assert b.compare_speed_check(edge * 0.999, 350e-6, 2.5e-6).ok
    assert not b.compare_speed_check(edge * 1.001, 350e-6, 2.5e-6).ok


def test_compare_speed_of_the_old_ramp_case_fails():
    # 2.75 V of swing on 0.8 pF at 350 uS needs about 2.5 mV (review case C4)
    verdict = b.compare_speed_check(0.8e-12, 350e-6, 2.5e-6, step=2.75)
    assert verdict.figure == pytest.approx(2.51, abs=0.01)
    assert not verdict.ok


def test_compare_speed_garbled_fails():
    with pytest.raises(BudgetError):
        b.compare_speed_check(0.8e-12, 0, 2.5e-6)


def test_switch_pole_by_hand_and_just_past():
    # 10 kohm into 100 fF is 1e9 rad/s, ten times a crossover of 1e8 rad/s
    assert b.pole_ratio_check(10e3, 100e-15, 1e8).figure == pytest.approx(10.0)
    assert b.pole_ratio_check(10e3 * 0.999, 100e-15, 1e8).ok
    assert not b.pole_ratio_check(10e3 * 1.001, 100e-15, 1e8).ok


def test_settle_just_inside_and_just_past():
    assert b.settle_check(250e-9, 50e-9 * 0.999).ok
    assert not b.settle_check(250e-9, 50e-9 * 1.001).ok
    assert b.settle_check(1e-6, 1e-7, count=10).figure == pytest.approx(10.0)


@pytest.mark.parametrize("trip, ok", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_trip_either_side_of_the_tolerance(trip, ok):
    verdict = b.trip_check(trip, 1.0)
    print(verdict.line())
    assert verdict.ok is ok
    assert verdict.figure == pytest.approx(trip - 1.0)


def test_turn_off_level_by_hand():
    # a hundredfold at gm/Id = 20 /V is ln(100) / 20 = 0.230 V below the level
    assert b.turn_off_level(0.7, 20.0) == pytest.approx(0.7 - math.log(100) / 20)
    assert b.turn_off_level(0.7, 20.0, cut=10) == pytest.approx(0.7 - math.log(10) / 20)


def test_turn_off_just_inside_and_just_past():
    off = b.turn_off_level(0.8, 20.0)
    assert b.turn_off_check(off, off - 0.0501).ok
    assert not b.turn_off_check(off, off - 0.0499).ok


@pytest.mark.parametrize("call", [
    lambda: b.pole_ratio_check(0.0, 1e-13, 1e8),
    lambda: b.pole_ratio_check(1e4, None, 1e8),
    lambda: b.settle_check(1e-6, -1e-9),
    lambda: b.settle_check("long", 1e-9),
    lambda: b.trip_check(float("nan"), 1.0),
    lambda: b.turn_off_level(0.7, 20.0, cut=1.0),
    lambda: b.turn_off_check(0.0, 0.4),
    lambda: b.turn_off_check(0.7, None),
])
def test_switch_budgets_garbled_fail(call):
    with pytest.raises(BudgetError):
        call()

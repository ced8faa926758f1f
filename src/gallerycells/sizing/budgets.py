"""Q-meter budgets"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import sympy

ROOT = Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff" / "gc_qmeter.limits.toml"
STRETCH_LIMITS = ROOT / "signoff" / "gc_qmeter_q2000.limits.toml"

# Threshold amplitudes as fractions of VDD (2.25 V and 0.46 V at 5 V)
V1_SHARE = 0.45
V2_SHARE = 0.092
SUPPLY_RANGE = (3.0, 5.5)
Q_BINDING = 200
Q_STRETCH = 2000
RESIDUAL_MV = 2.0

# Published design point and results (time-domain Q-measurement paper, tables 1 and 4)
PUBLISHED_VDD = 5.0
PUBLISHED_V1 = 2.25
PUBLISHED_V2 = 0.46
PUBLISHED_Q = 1963.5
PUBLISHED_COUNTS = {"typical": (980, 1967.3), "fast": (981, 1969.3), "slow": (981, 1969.3),
                    "fast NMOS, slow PMOS": (980, 1967.3), "slow NMOS, fast PMOS": (975, 1957.7)}
PUBLISHED_GAIN_DB = 75
PUBLISHED_GAIN_V2 = 0.5


class BudgetError(ValueError):
    pass


def spec_row(name, path=LIMITS):
    """One row of the specification copy, by name."""
    if not Path(path).is_file():
        raise BudgetError(f"specification {path} not found")
    with open(path, "rb") as handle:
        try:
            limits = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise BudgetError(f"{path}: {error}") from None
    rows = [row for row in limits.get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise BudgetError(f"{path}: expected one row {name!r}, found {len(rows)}")
    return rows[0]


def positive(name, value):
    """Refuse a value that is missing, not a number, or not above zero."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{name} = {value!r} is not a number")
    if value <= 0:
        raise BudgetError(f"{name} = {value} must be above zero")
    return float(value)


def amplitudes(vdd):
    """Threshold amplitudes V1 and V2 at one supply."""
    vdd = positive("vdd", vdd)
    return V1_SHARE * vdd, V2_SHARE * vdd


def thresholds(vdd):
    """Comparison levels VTH1 and VTH2 seen by the OTA (VCM minus each amplitude)."""
    v1, v2 = amplitudes(vdd)
    return vdd / 2 - v1, vdd / 2 - v2


def amplitude_pair(v1, v2):
    v1, v2 = positive("v1", v1), positive("v2", v2)
    if v1 <= v2:
        raise BudgetError(f"v1 = {v1} V must exceed v2 = {v2} V")
    return v1, v2


def ideal_count(q, v1, v2):
    """Periods counted while the envelope falls from V1 to V2."""
    v1, v2 = amplitude_pair(v1, v2)
    return positive("q", q) * math.log(v1 / v2) / math.pi


def q_from_count(n, v1, v2):
    v1, v2 = amplitude_pair(v1, v2)
    return math.pi * positive("n", n) / math.log(v1 / v2)


def step_at_v2(q, v2):
    """Fall of the envelope over the last period before V2."""
    return positive("v2", v2) * (1 - math.exp(-math.pi / positive("q", q)))


def gain_floor_db(q, vdd, v2):
    """Least comparator gain for a resolution VDD/A below the last step."""
    return 20 * math.log10(positive("vdd", vdd) / step_at_v2(q, v2))


def quantisation_pct(q, v1, v2):
    """Error of one count, in percent."""
    return 100 / ideal_count(q, v1, v2)


# Threshold error e moves both amplitudes by e; the count follows ln((V1+e)/(V2+e))
_e, _v1, _v2 = sympy.symbols("e v1 v2", positive=True)
_RELATIVE = sympy.log((_v1 + _e) / (_v2 + _e)) / sympy.log(_v1 / _v2) - 1
SENSITIVITY = sympy.simplify(sympy.diff(_RELATIVE, _e).subs(_e, 0))
_sensitivity = sympy.lambdify((_v1, _v2), SENSITIVITY)


def error_per_mv_pct(v1, v2):
    """Magnitude of the Q error for 1 mV of threshold error, in percent."""
    v1, v2 = amplitude_pair(v1, v2)
    return abs(_sensitivity(v1, v2)) * 1e-3 * 100


def residual_for_share(share_pct, v1, v2):
    """Largest threshold residual, in mV, that keeps the Q error within share_pct."""
    return positive("share_pct", share_pct) / error_per_mv_pct(v1, v2)


@dataclass(frozen=True)
class Split:
    limit_pct: float
    quantisation_pct: float
    residual_mv: float
    residual_pct: float

    @property
    def rest_pct(self):
        return self.limit_pct - self.quantisation_pct - self.residual_pct


def error_split(q, vdd, limit_pct, residual_mv):
    """Split of the Q error limit at one supply: quantisation, residual and the rest."""
    v1, v2 = amplitudes(vdd)
    quantum = quantisation_pct(q, v1, v2)
    residual = float(positive("residual_mv", residual_mv) * error_per_mv_pct(v1, v2))
    split = Split(positive("limit_pct", limit_pct), quantum, residual_mv, residual)
    if split.rest_pct <= 0:
        raise BudgetError(f"Q = {q} at {vdd} V: quantisation {quantum:.2f} % and residual "
                          f"{residual:.2f} % leave nothing of {limit_pct} %")
    return split


def worst_count_error(q, v1_eff, v2_eff, v1, v2):
    """Signed Q error (%) of larger magnitude among floor and ceil of n_eff.

    v1_eff and v2_eff are the amplitudes at which the cell really trips; the
    meter reports Q from the count with the nominal v1 and v2.
    """
    n_eff = ideal_count(q, v1_eff, v2_eff)
    errors = [100 * (q_from_count(count, v1, v2) / q - 1)
              for count in (math.floor(n_eff), math.ceil(n_eff)) if count > 0]
    if not errors:
        raise BudgetError(f"n_eff = {n_eff:.3f} gives no count")
    return max(errors, key=abs)


def within(value, row):
    """True when value lies within the row's min and max."""
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    return low <= value <= high


def published_comparison():
    """Q recomputed from each printed count against the printed Q."""
    found = []
    for model, (count, printed) in PUBLISHED_COUNTS.items():
        recomputed = q_from_count(count, PUBLISHED_V1, PUBLISHED_V2)
        found.append((model, count, printed, recomputed, 100 * (printed / recomputed - 1)))
    return found


# Design checks of the review's fixes

BOOST_LEVEL = 0.3
LOW_MARGIN = 0.1
POLE_RATIO = 2.4
HOLD_BOUND_MV = 0.5
COMPARE_OVERDRIVE_MV = 0.3
TRIP_STEP = 0.3
TRIP_TOLERANCE = 0.15
SWITCH_POLE_RATIO = 10.0
SETTLE_COUNT = 5.0
TURN_OFF_CUT = 100.0
TURN_OFF_MARGIN = 0.05


@dataclass(frozen=True)
class Verdict:
    name: str
    figure: float
    limit: float
    unit: str
    ok: bool
    about: str = ""

    def line(self):
        mark = "met" if self.ok else "NOT MET"
        return f"{self.name:<28} {self.figure:12.4g} {self.unit:<4} limit {self.limit:.4g}  {mark}  {self.about}"


def swing_check(levels, vdd, vdsat_n, vdsat_p, low_level=BOOST_LEVEL, high_drop=BOOST_LEVEL):
    """R1: every output level lies between the cascode floor and ceiling.

    low_level is the folding node's level above VSS and high_drop the load's
    middle node below VDD, both held by the boosters. The figure is the least
    margin over all levels, in V; negative fails.
    """
    vdd = positive("vdd", vdd)
    vdsat_n, vdsat_p = positive("vdsat_n", vdsat_n), positive("vdsat_p", vdsat_p)
    low_level, high_drop = positive("low_level", low_level), positive("high_drop", high_drop)
    if not levels:
        raise BudgetError("no output levels to check")
    floor = low_level + vdsat_n
    ceiling = vdd - high_drop - vdsat_p
    margins = []
    for name, level in dict(levels).items():
        level = positive(f"level {name}", level)
        margins.append((min(level - floor, ceiling - level), name))
    margin, worst = min(margins)
    return Verdict("output swing", margin, 0.0, "V", margin >= 0,
                   f"window {floor:.3f} to {ceiling:.3f} V, closest level {worst}")


_i, _k, _cg, _gm, _ch, _gmid, _ratio = sympy.symbols("I k C_g g_m C_H g_mid r", positive=True)
# mirror input pole (g_m/I_D times I/k over C_g) held r times above the loop crossover k g_m/C_H
LEAST_RECTIFIER_CURRENT = sympy.solve(sympy.Eq(_gmid * (_i / _k) / _cg, _ratio * _k * _gm / _ch), _i)[0]
_least_current = sympy.lambdify((_k, _cg, _gm, _ch, _gmid, _ratio), LEAST_RECTIFIER_CURRENT)


def mirror_pole_check(i_rect, k, c_gate, gm_ota, c_hold, gm_id_mirror, ratio=POLE_RATIO):
    """R3: the rectifier current keeps the mirror pole ratio times above the crossover.

    gm_id_mirror is the input device's gm/Id at i_rect/k; in weak inversion
    it is 1/(n Vt), which gives I >= ratio k^2 n Vt C_g gm / C_H.
    """
    values = [positive(name, value) for name, value in
              (("i_rect", i_rect), ("k", k), ("c_gate", c_gate), ("gm_ota", gm_ota),
               ("c_hold", c_hold), ("gm_id_mirror", gm_id_mirror), ("ratio", ratio))]
    if values[1] > 1:
        raise BudgetError(f"k = {k} must divide (at most 1)")
    least = float(_least_current(*values[1:]))
    crossover = k * gm_ota / c_hold
    pole = gm_id_mirror * i_rect / k / c_gate
    cost = math.degrees(math.atan(crossover / pole))
    return Verdict("mirror pole", i_rect * 1e6, least * 1e6, "uA", i_rect >= least,
                   f"least current {least * 1e6:.3f} uA, mirror pole costs {cost:.1f} deg")


def hold_charge_check(couplings, c_hold, bound_mv=HOLD_BOUND_MV):
    """R4: charge coupled onto HOLD after the sample, over C_H, below the bound.

    couplings maps a name to (capacitance in F, swing of its far node in V).
    """
    c_hold = positive("c_hold", c_hold)
    if not couplings:
        raise BudgetError("no couplings given")
    total = 0.0
    for name, pair in dict(couplings).items():
        try:
            capacitance, swing = pair
        except (TypeError, ValueError):
            raise BudgetError(f"coupling {name}: {pair!r} is not (capacitance, swing)") from None
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in (capacitance, swing)):
            raise BudgetError(f"coupling {name}: {pair!r} is not a pair of numbers")
        if capacitance < 0:
            raise BudgetError(f"coupling {name}: capacitance {capacitance} is negative")
        total += capacitance * swing
    step = abs(total) / c_hold * 1e3
    return Verdict("charge on HOLD", step, bound_mv, "mV", step < bound_mv,
                   f"{abs(total) * 1e15:.3f} fC into {c_hold * 1e12:.3g} pF")


def compare_speed_check(c_out, gm, t_compare, step=TRIP_STEP, allowance_mv=COMPARE_OVERDRIVE_MV):
    """R9 with R10: overdrive that moves the output by step within the compare phase.

    The reference is constant, so the output ramps at gm v / C and the least
    overdrive is C step / (gm t). After B3 the step is the whole move from the
    output's floor to the buffer's trip level.
    """
    c_out, gm = positive("c_out", c_out), positive("gm", gm)
    t_compare, step = positive("t_compare", t_compare), positive("step", step)
    overdrive = c_out * step / (gm * t_compare) * 1e3
    return Verdict("compare overdrive", overdrive, allowance_mv, "mV", overdrive <= allowance_mv,
                   f"{c_out * 1e12:.3g} pF, {gm * 1e6:.0f} uS, {step:.3f} V in {t_compare * 1e6:.3g} us")


def pole_ratio_check(resistance, capacitance, crossover, ratio=SWITCH_POLE_RATIO):
    """A switch's pole, 1/(R C), at least ratio times above a loop crossover (rad/s)."""
    resistance, capacitance = positive("resistance", resistance), positive("capacitance", capacitance)
    crossover, ratio = positive("crossover", crossover), positive("ratio", ratio)
    figure = 1 / (resistance * capacitance) / crossover
    cost = math.degrees(math.atan(1 / figure))
    return Verdict("switch pole over crossover", figure, ratio, "", figure >= ratio,
                   f"{resistance / 1e3:.3g} kohm into {capacitance * 1e15:.3g} fF, costs "
                   f"{cost:.1f} deg")


def settle_check(time, tau, count=SETTLE_COUNT):
    """A node settles through a switch: the time holds at least count time constants."""
    time, tau, count = positive("time", time), positive("tau", tau), positive("count", count)
    figure = time / tau
    return Verdict("time constants to settle", figure, count, "", figure >= count,
                   f"tau {tau * 1e9:.3g} ns in {time * 1e9:.4g} ns")


def trip_check(trip, target, tolerance=TRIP_TOLERANCE):
    """B3: the built buffer trips within tolerance of the level that the sizing sets."""
    trip, target, tolerance = (positive(name, value) for name, value in
                               (("trip", trip), ("target", target), ("tolerance", tolerance)))
    off = trip - target
    return Verdict("buffer trip off its level", off, tolerance, "V", abs(off) <= tolerance,
                   f"trips at {trip:.3f} V, level {target:.3f} V")


def turn_off_level(level, gm_id, cut=TURN_OFF_CUT):
    """Mirror input level at which its current has fallen cut times below that at level.

    gm_id is the input device's gm/Id at level, 1/(n Vt) in weak inversion.
    """
    level, gm_id, cut = positive("level", level), positive("gm_id", gm_id), positive("cut", cut)
    if cut <= 1:
        raise BudgetError(f"cut = {cut} must be more than 1")
    return level - math.log(cut) / gm_id


def turn_off_check(level, floor, margin=TURN_OFF_MARGIN):
    """B1: OUT where the rectifier has turned off (a cut below its least track current) lies
    margin or more over the OTA's output floor."""
    level, floor = positive("level", level), positive("floor", floor)
    margin = positive("margin", margin)
    figure = level - floor
    return Verdict("rectifier turn-off over floor", figure, margin, "V", figure >= margin,
                   f"OUT at {level:.3f} V, floor {floor:.3f} V")

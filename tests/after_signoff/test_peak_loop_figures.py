"""The peak_loop testbench of the last sign-off against a closed-loop run and the sizing"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gallerycells import loop
from gallerycells.sizing import budgets as b
from gallerycells.sizing import design as d
from signoff_runs import figures, finish, header, run_folder, start

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "peak_loop.spice"
CLOSED = ROOT / "tests" / "cases" / "peak_loop_closed.spice"
REVERSED = ROOT / "tests" / "faults" / "probe_reversed.patch"
POINT = ("tt", 27, 5.0)
# the point of least margin over the 45 of the row, on the commit that added the bench
HOT = ("sf", 125, 5.5)
# signoff's run folders of these points in the short form
FOLDERS = {POINT: "tt", HOT: "sf_5v5_hot"}
# the bench's cases: VIN over VDD, SEL, rectifier current
CASES = {"v1_low": (0.05, 0, 0.12e-6), "v1_high": (0.05, 0, 6e-6),
         "v2_low": (0.408, 1, 0.12e-6), "v2_high": (0.408, 1, 6e-6)}
# the closed loop and the probe agree within this (0.7 deg on the commit that added it)
AGREE_DEG = 2.0


# the bench's loops over thresholds and currents, and narrower ones for runs that need fewer
LEVELS = "set index = 1\nforeach lev 0.05 0.408\n"
CURRENTS = "  foreach cur 0.12e-6 6e-6\n"


def narrowed(body, levels=LEVELS, currents=CURRENTS):
    """The bench searching only the cases that a run needs."""
    for old, new in ((LEVELS, levels), (CURRENTS, currents)):
        assert old in body, f"the bench has no line {old!r}"
        body = body.replace(old, new)
    return body


def without_cells(text):
    """A netlisted bench without its own subcircuits, as signoff runs it."""
    return re.sub(r"^\.subckt .*?^\.ends\n", "", text.split("\n", 1)[1], flags=re.S | re.M)


def reversed_body(top):
    """The bench with the reversed-probe patch applied to a copy of it."""
    if shutil.which("patch") is None:
        pytest.fail("patch must be on PATH")
    copy = top / "reversed" / "benches"
    copy.mkdir(parents=True)
    shutil.copy(BENCH, copy / BENCH.name)
    subprocess.run(["patch", "-p1", "-s", "-i", str(REVERSED)], cwd=top / "reversed", check=True)
    body = without_cells((copy / BENCH.name).read_text())
    assert body != without_cells(BENCH.read_text()), "the reversed-probe patch changed nothing"
    return body


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """signoff's runs at tt and at the hot point, the bench with its probe reversed at tt on
    the same cells, and the closed loop in the bench's case of least margin."""
    top = tmp_path_factory.mktemp("peak_loop")
    folder = run_folder("peak_loop", FOLDERS[POINT])
    found = {"bench": {"output": (folder / "run.log").read_text()},
             "hot": {"output": (run_folder("peak_loop", FOLDERS[HOT]) / "run.log").read_text()}}
    for run in found.values():
        run["figures"] = figures(run["output"])
    worst = re.search(r"^lowest margin in case (\w+)$", found["bench"]["output"], re.M)
    assert worst, f"the bench named no worst case\n{found['bench']['output'][-3000:]}"
    lev, sel, irect = CASES[worst.group(1)]

    # the reversed copy runs the case of least margin at tt alone
    index = 1 if lev == 0.05 else 2
    body = narrowed(reversed_body(top), f"set index = {index}\nforeach lev {lev}\n",
                    f"  foreach cur {irect:g}\n")
    started = {"reversed": start(folder, top / "reversed_run", header(folder) + body),
               "closed": start(folder, top / "closed",
                               header(folder) + f".param lev={lev} sel={sel} irect={irect}\n"
                               f".include {CLOSED}\n.end\n")}
    for name, process in started.items():
        found[name] = finish(top / ("reversed_run" if name == "reversed" else name), process)
    found["worst"] = worst.group(1)
    return found


def figure(runs, run, name):
    got = runs[run]["figures"]
    assert name in got, f"{run} printed no {name}\n{runs[run]['output'][-3000:]}"
    return got[name]


def test_bench_prints_its_figures(runs):
    for case in CASES:
        for name in ("pm_deg", "loop_ugf_mhz", "loop_gain_db"):
            figure(runs, "bench", f"{name}_{case}")
    lowest = min(figure(runs, "bench", f"pm_deg_{case}") for case in CASES)
    assert figure(runs, "bench", "pm_deg") == lowest
    assert figure(runs, "bench", "loop_ugf_mhz") == figure(runs, "bench",
                                                          f"loop_ugf_mhz_{runs['worst']}")


def worst(runs):
    """The bench's case of least margin at tt, and that margin."""
    return runs["worst"], figure(runs, "bench", f"pm_deg_{runs['worst']}")


def test_margin_agrees_with_the_closed_loop(runs):
    """T = H/(1 - H) of the unbroken loop gives the probe's margin and crossover."""
    case, probe = worst(runs)
    closed = figure(runs, "closed", "closed_pm_deg")
    print(f"{case}: margin {probe:.2f} deg by the probe, {closed:.2f} deg from the closed loop; "
          f"crossover {figure(runs, 'bench', f'loop_ugf_mhz_{case}'):.3f} and "
          f"{figure(runs, 'closed', 'closed_ugf_mhz'):.3f} MHz")
    assert probe == pytest.approx(closed, abs=AGREE_DEG)
    assert figure(runs, "bench", f"loop_ugf_mhz_{case}") == pytest.approx(
        figure(runs, "closed", "closed_ugf_mhz"), rel=0.05)


def test_a_reversed_probe_disagrees_with_the_closed_loop(runs):
    """The same comparison fails on a copy of the bench whose probe is wired the wrong way."""
    case, _ = worst(runs)
    closed = figure(runs, "closed", "closed_pm_deg")
    got = runs["reversed"]["figures"]
    margin = got.get(f"pm_deg_{case}")
    print(f"{case}: reversed probe gives {margin} deg, the closed loop {closed:.2f} deg")
    assert margin is not None, f"the reversed copy ran no case {case}"
    assert abs(margin - closed) > AGREE_DEG


def sizing_pole(point):
    """The sizing's mirror-node pole and loop crossover at 0.12 uA, in MHz, and its verdict."""
    design = d.Design()
    gm_id = design.point("mirror_in", point, d.I_RECT_LEAST / d.K_RECT)["gm_id"]
    c_gate = design.gate_capacitance(point, d.I_RECT_LEAST)
    verdict = b.mirror_pole_check(d.I_RECT_LEAST, d.K_RECT, c_gate, design.gm(point), d.C_HOLD,
                                  gm_id)
    pole = gm_id * d.I_RECT_LEAST / d.K_RECT / c_gate / (2e6 * math.pi)
    crossover = d.K_RECT * design.gm(point) / d.C_HOLD / (2e6 * math.pi)
    return pole, crossover, verdict


def pole_against_sizing(runs, run, point):
    pole_mhz, crossover_mhz, verdict = sizing_pole(point)
    for case in ("v1_low", "v2_low"):
        node = figure(runs, run, f"node_pole_mhz_{case}")
        cost = figure(runs, run, f"node_cost_deg_{case}")
        ugf = figure(runs, run, f"loop_ugf_mhz_{case}")
        print(f"{point} {case}: node pole {node:.2f} MHz, crossover {ugf:.2f} MHz, cost "
              f"{cost:.1f} deg; sizing {pole_mhz:.2f} MHz, {crossover_mhz:.2f} MHz "
              f"({verdict.about})")
        assert node == pytest.approx(pole_mhz, rel=0.35)
        assert ugf == pytest.approx(crossover_mhz, rel=0.2)


# Listed miss (doc/gc_peak_compare.rst, review case C1): with the level shift (review row D2)
# the OTA's output no longer loads the mirror node, which the sizing still counts, so at tt,
# 27 C, 5 V the bench's mirror-node pole is 48.5 MHz against the sizing's 23.4 MHz (commit
# 214bbbf); the sizing's pole check is conservative there.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="the sizing counts the OTA's "
                   "output on the mirror node, which the level shift has taken off it")
def test_mirror_pole_against_the_sizing(runs):
    """Review case C1: the mirror-node pole at 0.12 uA and its cost, bench against sizing."""
    pole_against_sizing(runs, "bench", POINT)


def test_mirror_pole_against_the_sizing_where_the_margin_is_least(runs):
    """At sf, 125 C, 5.5 V the bench's pole (14.7 to 16.2 MHz) is within 35 % of the sizing's."""
    pole_against_sizing(runs, "hot", HOT)


def test_step_is_followed(runs):
    """HOLD follows a 0.1 mV step of VIN in track, so the step runs in the loop's linear range."""
    moved = figure(runs, "closed", "step_moved")
    print(f"HOLD moved {moved:.4f} of the step")
    assert moved == pytest.approx(1.0, abs=0.01)


# Listed miss (doc/gc_peak_compare.rst, the second look): the step's overshoot does not give
# the probe's margin as a second-order loop would (before the level shift 0.58 % against
# 2.6 % at tt, 68 deg), because the loop has more than two poles near its crossover.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="the loop is not second order: "
                   "its step overshoot maps to a margin away from the probe's")
def test_step_overshoot_as_a_second_order_loop(runs):
    case, probe = worst(runs)
    overshoot = figure(runs, "closed", "step_overshoot")
    print(f"{case}: step overshoot {overshoot * 100:.2f} %, probe margin {probe:.1f} deg")
    assert loop.margin_from_overshoot(overshoot) == pytest.approx(probe, abs=3.0)

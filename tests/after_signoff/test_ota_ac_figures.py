"""ota_ac and ota_booster of the last sign-off against second methods at tt"""

import importlib.util
import re
from pathlib import Path

import pytest

from gallerycells.sizing import design as d
from signoff_runs import figures, finish, header, run_folder, start

ROOT = Path(__file__).resolve().parents[2]
POST = ROOT / "benches" / "ota_booster.py"
GAIN_CASE = ROOT / "tests" / "cases" / "ota_gain_point.spice"
POINT = "tt"
SUPPLY = 5.0

SPEC = importlib.util.spec_from_file_location("ota_booster", POST)
booster = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(booster)


@pytest.fixture(scope="module")
def bench():
    """signoff's runs of ota_ac and ota_booster at tt, on the extracted gc_ota."""
    folder = run_folder("ota_ac", POINT)
    output = (folder / "run.log").read_text()
    points = {(float(a), float(b), float(c)): float(g) for a, b, c, g in re.findall(
        r"^threshold (\S+) V, rectifier (\S+) A, step (\S+) V: gain (\S+) dB", output, re.M)}
    log = (run_folder("ota_booster", POINT, ("command.log",)) / "command.log").read_text()
    loops = {net.upper(): float(margin) for net, margin in
             re.findall(r"on (\w+), threshold \S+ VDD: (\S+) deg", log)}
    print(f"ota_ac gains {points}, booster loops {loops}")
    return {"folder": folder, "figures": figures(output), "points": points, "loops": loops}


@pytest.mark.parametrize("fraction, current, step", [(0.408, 31.1e-6, 0.0), (0.05, 0.6e-6, -0.1)])
def test_gain_against_gm_over_gout(bench, tmp_path, fraction, current, step):
    """The bench's gain at a high-gain point and at the low margin, against Gm/Gout."""
    key = (round(fraction * SUPPLY, 4), current, step)
    assert key in bench["points"], f"ota_ac printed no gain at {key}"
    read = bench["points"][key]
    deck = (f"* gc_ota gain from Gm and Gout\n{header(bench['folder']).split(chr(10), 1)[1]}"
            f".param fraction={fraction} current={current} step={step}\n"
            f".include {GAIN_CASE}\n.end\n")
    found = finish(tmp_path, start(bench["folder"], tmp_path, deck))["figures"]
    assert "gm_gout_db" in found, "the Gm/Gout case printed no gm_gout_db"
    held = found["gm_gout_db"]
    print(f"VTH {fraction} VDD, {current * 1e6:g} uA, step {step} V (OUT "
          f"{found.get('out_level', float('nan')):.3f} V): ota_ac {read:.2f} dB, "
          f"Gm/Gout {held:.2f} dB")
    assert read > 125
    assert read == pytest.approx(held, abs=1.0)


def test_supply_current_against_the_sizing(bench):
    assert "idd_ua" in bench["figures"], "ota_ac printed no idd_ua"
    idd = bench["figures"]["idd_ua"]
    sized = d.Design().supply_current() * 1e6
    print(f"ota_ac {idd:.1f} uA, sized {sized:.1f} uA")
    assert idd == pytest.approx(sized, rel=0.1)


def reference_deck(run_deck):
    """The run's deck with REFN and REFP forced at AC and the bias nodes held still.

    Each booster compares its node with REFN or REFP, so the closed-loop response
    H = v(node)/v(ref) gives the loop gain L = H/(1 - H).
    """
    lines = run_deck.splitlines()
    start_line, end_line = lines.index(".control"), lines.index(".endc")
    elements = ["crefn xdut.refn rn 1", "vrefn rn 0 ac 0", "crefp xdut.refp rp 1",
                "vrefp rp 0 ac 0"] + [f"c{node} xdut.{node} 0 1" for node in
                                      ("vbn", "vcn", "vbp", "vcp")]
    control = [".control", "set num_threads=1", "alter vinp ac = 0"]
    for ref, nodes in (("n", ("fa", "fb")), ("p", ("pa", "pb"))):
        control += [f"alter vref{ref} ac = 1", "ac dec 20 1 1e10"]
        for node in nodes:
            control += [f"let loop = v(xdut.{node}) / (v(xdut.ref{ref}) - v(xdut.{node}))",
                        f"wrdata reference_{node}.txt loop"]
        control += [f"alter vref{ref} ac = 0"]
    control += ["quit", ".endc"]
    return "\n".join(lines[:start_line] + elements + control + lines[end_line + 1:]) + "\n"


def test_booster_margins_against_the_reference_method(bench, tmp_path):
    """The PMOS-cascode loops within 3 degrees of a closed-loop method.

    REFN feeds both NMOS-cascode boosters, so this method drives their two loops
    together and reads their common mode, which the break does not. Its NMOS
    figures are printed and held to the row only.
    """
    deck = reference_deck((bench["folder"] / "run.sp").read_text())
    finish(tmp_path, start(bench["folder"], tmp_path, deck))
    found = {}
    for node in ("fa", "fb", "pa", "pb"):
        found[node.upper()], _ = booster.phase_margin(
            booster.read_loop(tmp_path / f"reference_{node}.txt"))
    print(f"break {bench['loops']}, reference {found}")
    for node in ("PA", "PB"):
        assert node in bench["loops"], f"ota_booster printed no loop on {node}"
        assert found[node] == pytest.approx(bench["loops"][node], abs=3)
    for node in ("FA", "FB"):
        assert found[node] >= 45

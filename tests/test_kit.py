"""Kit lookup"""

import pytest

from gallerycells.kit import KitError, kit


def test_known_kit():
    assert kit("sky130").nfet == "sky130_fd_pr__nfet_g5v0d10v5"


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="'nokit' is not supported"):
        kit("nokit")


def test_missing_magic_setup_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(KitError, match="not found"):
        kit("sky130").magicrc()


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit("sky130").magicrc()

"""Reading Magic layouts"""

import pytest

from gallerycells.magic import MagicError, read_capacitor, read_device, read_mag


def test_missing_layout_fails(tmp_path):
    with pytest.raises(MagicError, match="not found"):
        read_mag(tmp_path / "none.mag")


def test_garbled_rect_fails(tmp_path):
    path = tmp_path / "bad.mag"
    path.write_text("magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 ten 10\n<< end >>\n")
    with pytest.raises(MagicError, match=r"bad.mag:5"):
        read_mag(path)


def test_other_file_fails(tmp_path):
    path = tmp_path / "other.mag"
    path.write_text("GDSII is not a mag file\n")
    with pytest.raises(MagicError, match="not a Magic layout"):
        read_mag(path)


def test_scale_is_read(tmp_path):
    path = tmp_path / "scaled.mag"
    path.write_text("magic\nmagscale 1 2\n<< metal1 >>\nrect 0 0 100 200\n<< end >>\n")
    layers, _ = read_mag(path)
    assert layers["metal1"][0].width == 500 and layers["metal1"][0].height == 1000


def test_probe_without_device_fails(tmp_path):
    (tmp_path / "probe0.mag").write_text("magic\ntech sky130A\n<< end >>\n")
    with pytest.raises(MagicError, match="expected one placed device"):
        read_device(tmp_path, "probe0")


def test_capacitor_probe_without_device_fails(tmp_path):
    (tmp_path / "probe0.mag").write_text("magic\ntech sky130A\n<< end >>\n")
    with pytest.raises(MagicError, match="expected one placed device"):
        read_capacitor(tmp_path, "probe0")


def test_capacitor_probe_without_cap_fails(tmp_path):
    (tmp_path / "probe0.mag").write_text(
        "magic\ntech sky130A\nuse unit device\ntransform 1 0 0 0 1 0\n<< end >>\n")
    (tmp_path / "unit.mag").write_text("magic\ntech sky130A\n<< metal3 >>\nrect 0 0 10 10\n<< end >>\n")
    with pytest.raises(MagicError, match="found 0 MiM caps"):
        read_capacitor(tmp_path, "probe0")

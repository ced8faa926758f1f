"""Shared fixtures"""

import re

import pytest

from gallerycells import SizeError
from gallerycells.build import build


@pytest.fixture(scope="session")
def build_cell(tmp_path_factory):
    """Return a function that builds a cell with Magic once and gives its output folder."""
    done = {}

    def make(cell, primitive):
        if cell not in done:
            out = tmp_path_factory.mktemp("build")
            print(f"building {cell} with Magic")
            build(cell, primitive, str(out))
            done[cell] = out
        return done[cell]

    return make


@pytest.fixture
def limit():
    """Return a function that holds one size limit: legal is taken, illegal refused with the rule."""

    def check(make, name, legal, illegal, says):
        print(f"{name}: {legal} legal, {illegal} refused")
        make(**{name: legal})
        with pytest.raises(SizeError, match=f"{name} = {illegal}.*{re.escape(says)}"):
            make(**{name: illegal})

    return check

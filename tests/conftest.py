"""Shared test fixtures and helpers"""

import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def project(tmp_path):
    """A copy of the design files and templates, to damage freely."""
    for folder in ("design", "templates", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def with_extra_output_unit(text):
    """The mirror with one more M2 unit than M1."""
    first = re.search(r"(?m)^XM2_1 .*$", text)[0]
    units = len(re.findall(r"(?m)^XM2_\d+ ", text))
    return text.replace(first, first + "\n" + first.replace("XM2_1", f"XM2_{units + 1}", 1), 1), units

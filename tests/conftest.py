"""Shared test fixtures"""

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

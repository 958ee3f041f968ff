"""Shared fixtures"""

from pathlib import Path

import pytest

from jabsizer import lut, record

REPO = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def rec():
    return record.load(REPO / "designs" / "classab_amp.toml")


@pytest.fixture(scope="session")
def coarse(rec):
    print("building or reusing the coarse tables")
    report = lut.build(rec, lut.COARSE, REPO / lut.LUT_DIR)
    return lut.Tables(report.folders)

import sys
from pathlib import Path

import pytest

GENERATORS = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(GENERATORS))

import make_cases  # noqa: E402


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """The raw files of tests/cases/make_cases.py, written afresh for each test session."""
    folder = tmp_path_factory.mktemp("cases")
    make_cases.main(folder)
    return folder

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_records", ROOT / "sim" / "model_records.py")
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)

VALUES = """row,where,value,unit,netlist
thd,tt v1_shift=0.0,0.332583,%,schematic
thd_stretch,tt v1_shift=0.0,0.332583,%,schematic
thd,ff_hot v1_shift=0.0,0.41,%,schematic
"""


def test_read_figure_known(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert records.read_figure(path, "thd", "tt v1_shift=0.0") == pytest.approx(0.332583)
    assert records.read_figure(path, "thd", "ff_hot v1_shift=0.0") == pytest.approx(0.41)


@pytest.mark.parametrize("text, message", [
    (VALUES.replace("thd,tt", "thd_v1_shifted,tt"), "0 thd rows"),
    (VALUES + "thd,tt v1_shift=0.0,0.5,%,schematic\n", "2 thd rows"),
    (VALUES.replace("0.332583,%", "n/a,%", 1), "not a number"),
    (VALUES.replace("0.332583,%", "-0.3,%", 1), "is -0.3"),
    ("", "0 thd rows"),
])
def test_read_figure_garbled(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(records.RecordError, match=message):
        records.read_figure(path, "thd", "tt v1_shift=0.0")


def test_read_figure_missing_file(tmp_path):
    with pytest.raises(records.RecordError, match="cannot read"):
        records.read_figure(tmp_path / "values.csv", "thd", "tt v1_shift=0.0")

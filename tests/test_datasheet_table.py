# ----------------------------------------------------------------------------
# test_datasheet_table.py  Table of characteristics from a sign-off run
# ----------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parents[1] / "tools" / "datasheet_table.py"
SPEC = importlib.util.spec_from_file_location("datasheet_table", TOOL)
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)


def run_folder(tmp_path, lines):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "PASS"}))
    return tmp_path


def test_typical_prefers_the_typical_corner_at_27_c():
    entries = [("slow temp=-40", 1.0), ("typical temp=27", 2.0), ("typical temp=125", 3.0)]
    assert table.typical(entries) == 2.0


def test_typical_of_samples_is_their_median():
    entries = [("typical sample 1", 0.1), ("typical sample 2", 0.3), ("typical sample 3", 0.2),
               ("fast sample 1", 0.9)]
    assert table.typical(entries) == pytest.approx(0.2)


def test_limits_read_as_the_specification_writes_them():
    assert table.limit({"max": 1.0, "unit": "dB"}) == "at most 1 dB"
    assert table.limit({"min": 0, "max": 5.0, "unit": "dB"}) == "at most 5 dB"
    assert table.limit({"min": 12, "unit": "dB", "stretch": True}) == "at least 12 dB (stretch)"


def test_unparsed_value_stops_the_table(tmp_path):
    folder = run_folder(tmp_path, ["gain_band,typical temp=27,n/a,dB,configured"])
    with pytest.raises(SystemExit):
        table.values_of(folder)


def test_missing_run_stops_the_table(tmp_path):
    with pytest.raises(SystemExit):
        table.values_of(tmp_path)

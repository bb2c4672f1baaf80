import importlib.util
import json
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "results_table", Path(__file__).resolve().parent.parent / "scripts" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)

LIMITS = '''
[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 72
unit = "dB"

[[spec]]
name = "sndr_typ"
figure = "model.sndr_db"
min = 76
unit = "dB"
stretch = true
corners = ["tt"]

[[spec]]
name = "offset_mismatch"
figure = "model.offset_mv"
max = 3
unit = "mV"
samples = 2

[[spec]]
name = "ota2_pm"
figure = "ota2.pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
'''

VALUES = '''row,where,value,unit,netlist
sndr,tt,73.8,dB,schematic
sndr,ss_cold,73.95,dB,schematic
sndr,ss_hot,72.67,dB,schematic
sndr,ff_hot,72.77,dB,schematic
sndr_typ,tt,73.8,dB,schematic
offset_mismatch,tt sample 1,2.1,mV,schematic
offset_mismatch,tt sample 2,2.25,mV,schematic
ota2_pm,tt,64.9,deg,schematic
'''

REPORT = {
    "verdict": "OPEN",
    "checks": {"spec": {
        "items": [
            {"name": "sndr", "status": "pass", "text": ""},
            {"name": "offset_mismatch", "status": "pass", "text": ""},
            {"name": "ota2_pm", "status": "pass", "text": ""},
            {"name": "flow_setup", "status": "fail", "text": "no bench", "pending": "not built"},
        ],
        "notes": ["stretch row sndr_typ, missed on the schematic: 73.8 dB (at least 76) at tt"],
    }},
}


@pytest.fixture
def run(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(VALUES)
    (tmp_path / "report.json").write_text(json.dumps(REPORT))
    return tmp_path


def table_lines(run):
    items, verdict = results_table.statuses(run / "report.json")
    rows = results_table.rows([run / "limits.toml"])
    figures = results_table.values(run / "spec" / "values.csv")
    return results_table.table(rows, figures, items, "test run"), verdict


def test_rows_take_min_typ_max_and_signoff_status(run):
    lines, verdict = table_lines(run)
    assert verdict == "OPEN"
    assert "| sndr | ≥ 72 dB | 72.67 | 73.8 | 73.95 | 4 corners | model | met |" in lines
    assert "| sndr_typ | ≥ 76 dB | 73.8 | 73.8 | 73.8 | tt | model | stretch, missed |" in lines
    assert "| offset_mismatch | ≤ 3 mV | 2.1 |  | 2.25 | 2 samples at tt | model | met |" in lines
    assert "| ota2_pm | ≥ 60 deg | 64.9 | 64.9 | 64.9 | tt | schematic | met |" in lines
    assert "| flow_setup | ≥ 0 ns | | | | | routed logic | no figure in the run |" in lines


def test_marked_table_is_replaced(run):
    document = run / "sheet.md"
    document.write_text(f"head\n{results_table.BEGIN}\nold\n{results_table.END}\ntail\n")
    arguments = [str(run), "test run", "--config", str(run / "limits.toml"), "--into", str(document)]
    assert results_table.main(arguments) == 0
    text = document.read_text()
    assert text.startswith("head\n") and text.endswith("tail\n")
    assert "old" not in text and "| sndr |" in text


def test_report_without_spec_check_fails(run):
    (run / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {}}))
    with pytest.raises(ValueError, match="no spec check"):
        results_table.statuses(run / "report.json")


def test_unreadable_value_fails(run):
    (run / "spec" / "values.csv").write_text(VALUES + "sndr,tt,high,dB,schematic\n")
    with pytest.raises(ValueError, match="cannot read"):
        results_table.values(run / "spec" / "values.csv")

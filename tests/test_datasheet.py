"""Sign-off records and the datasheet generator"""

import os

import pytest

from coblin import datasheet, records

SPEC = os.path.join(os.path.dirname(__file__), "cases", "signoff", "coblin", "spec")
MODEL_LOG = os.path.join(SPEC, "model", "tt", "command.log")
TABLE = os.path.join(SPEC, "table.md")
VALUES = os.path.join(SPEC, "values.csv")


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_model_log_figures():
    print("records: model log of tt")
    figures = records.read_figures(MODEL_LOG)
    assert figures["param_temp_c"] == 27
    assert figures["run_onset_fs"] == pytest.approx(0.825)
    assert figures["model_phase_worst_deg"] == pytest.approx(-3.83082)
    assert "blocks" not in figures


def test_model_log_gives_the_parameters():
    params = records.model_parameters(records.read_figures(MODEL_LOG))
    assert params.ref_v == 0.5
    assert params.lna_hp_hz == pytest.approx(2439.85)


def test_model_log_without_a_parameter_names_it(tmp_path):
    lines = [line for line in open(MODEL_LOG) if not line.startswith("param_cs1_f")]
    path = write(tmp_path, "command.log", "".join(lines))
    with pytest.raises(ValueError, match="cs1_f"):
        records.model_parameters(records.read_figures(path), path)


@pytest.mark.parametrize("text, message", [
    ("sndr_db = high\n", "sndr_db is not a number"),
    ("sndr_db = 75\nsndr_db = 76\n", "printed twice"),
    ("sndr_db = nan\n", "not finite"),
    ("sndr_db = 75 dB\n", "garbled figure line"),
    ("# nothing here\n", "no `name = value`"),
])
def test_garbled_model_log_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        records.read_figures(write(tmp_path, "command.log", text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="can't be read"):
        records.read_figures(str(tmp_path / "command.log"))


def test_values_csv():
    print("records: values.csv")
    values = records.read_values(VALUES)
    assert records.values_of(values, "noise")[2] == ("slow_hot", pytest.approx(16.3204))
    assert [where for where, _ in records.values_of(values, "atten_step1")] == ["tt sample 1", "tt sample 2"]
    with pytest.raises(ValueError, match="no row cin_spread"):
        records.values_of(values, "cin_spread")


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\nnoise,tt,14.4,nV/rtHz\n", "header"),
    ("row,where,value,unit,netlist\nnoise,tt,low,nV/rtHz,schematic\n", "is not a number"),
    ("row,where,value,unit,netlist\nnoise,tt,14.4,nV/rtHz\n", "4 fields"),
    ("row,where,value,unit,netlist\n", "no rows"),
    ("", "empty file"),
])
def test_garbled_values_csv_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        records.read_values(write(tmp_path, "values.csv", text))


def test_table_md():
    print("records: table.md")
    rows = records.read_table(TABLE)
    assert len(rows) == 3
    assert rows[0]["Worst"] == "16.32"
    assert rows[0]["Where"] == "slow_hot"
    assert rows[1]["Status"] == "missed on the schematic (stretch)"
    assert rows[2]["Worst"] == ""


def test_garbled_table_md_fails(tmp_path):
    lines = open(TABLE).read().splitlines()
    with pytest.raises(ValueError, match="header"):
        records.read_table(write(tmp_path, "a.md", "\n".join(["| Row | Limit |"] + lines[1:])))
    with pytest.raises(ValueError, match="rule"):
        records.read_table(write(tmp_path, "b.md", "\n".join([lines[0], lines[2]])))
    with pytest.raises(ValueError, match=":3: not a row of 8 cells"):
        records.read_table(write(tmp_path, "c.md", "\n".join(lines[:2] + ["| noise | at most 22 |"])))


def test_sndr_curve_from_the_model_log():
    curve = datasheet.sndr_curve(MODEL_LOG)
    assert curve.shape == (4, 4)
    assert list(curve[0]) == [0.3, 70.23, 71.71, 72.17]


def test_garbled_sndr_curve_fails(tmp_path):
    text = open(MODEL_LOG).read().replace("# 0.325 71.13", "# 0.325 7l.13")
    with pytest.raises(ValueError, match="garbled SNDR sweep line"):
        datasheet.sndr_curve(write(tmp_path, "command.log", text))
    text = open(MODEL_LOG).read().replace("# level (FS)", "# levels")
    with pytest.raises(ValueError, match="one SNDR sweep table"):
        datasheet.sndr_curve(write(tmp_path, "command.log", text))


def test_fill_replaces_every_placeholder_and_refuses_a_missing_one():
    assert datasheet.fill("{{a}} and {{b}}", {"a": 1, "b": "x"}) == "1 and x"
    with pytest.raises(ValueError, match="placeholder b"):
        datasheet.fill("{{a}} and {{b}}", {"a": 1})


def test_reason_is_cut_before_its_figures():
    assert datasheet.short_reason("out of reach (simulation time): in the run of ...") == "out of reach (simulation time)"
    assert datasheet.short_reason("not built yet") == "not built yet"
    assert datasheet.short_reason("tool: the label is wrong; figures") == "tool: the label is wrong"


def test_characteristics_name_the_source_and_the_open_rows():
    print("datasheet: characteristics of the test table")
    pending = {"sndr_goal": "stretch, out of reach: 74.87 dB", "logic_bench": "not built yet"}
    text, open_rows, names = datasheet.characteristics(records.read_table(TABLE), datasheet.read_limits(), pending)
    assert "| `noise` |" in text and "16.32 (slow_hot)" in text
    assert "| `sndr_goal` |" in text and "| model |" in text
    assert [row[0] for row in open_rows] == ["`sndr_goal`", "`logic_bench`"]
    assert open_rows[0][3] == "stretch, out of reach"
    assert names == {"noise", "sndr_goal", "logic_bench"}


def test_open_row_missing_from_the_pending_list_fails():
    with pytest.raises(ValueError, match="sndr_goal .* not in"):
        datasheet.characteristics(records.read_table(TABLE), datasheet.read_limits(), {"logic_bench": "x"})


def test_unknown_table_row_fails(tmp_path):
    text = open(TABLE).read().replace("input noise at 60 kHz", "input noise at 61 kHz")
    with pytest.raises(ValueError, match="matches no row"):
        datasheet.characteristics(records.read_table(write(tmp_path, "t.md", text)), datasheet.read_limits(), {})

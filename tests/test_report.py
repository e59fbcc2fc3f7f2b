import json

from ptrx import report

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]


def test_table_cells_and_states_from_the_report(tmp_path):
    csv_path = tmp_path / "values.csv"
    csv_path.write_text("row,where,value,unit,netlist\n"
                        "a,typ,1.5,mV,schematic\n"
                        "a,slow_hot,0.5,mV,schematic\n"
                        "b,typ,-9,dB,schematic\n")
    rows = [{"name": "a", "figure": "x.a_mv", "min": 1, "unit": "mV"}, {"name": "b", "max": -8, "unit": "dB"},
            {"name": "c", "max": 0}]
    states = {"a": "missed, pending", "b": "met"}
    text = report.table(rows, report.read_values(csv_path), states, CORNERS).splitlines()
    assert text[2] == "| a | x.a_mv | >= 1 mV | 1.5 | 0.5 |  |  |  | missed, pending |"
    assert text[3] == "| b |  | <= -8 dB | -9 |  |  |  |  | met |"
    assert text[4] == "| c |  | <= 0 |  |  |  |  |  | not in the report |"


def test_unparsed_value_shows_as_none(tmp_path):
    csv_path = tmp_path / "values.csv"
    csv_path.write_text("row,where,value,unit,netlist\n" "a,typ,,mV,schematic\n")
    text = report.table([{"name": "a", "max": 1}], report.read_values(csv_path), {}, CORNERS).splitlines()
    assert text[2] == "| a |  | <= 1 | none |  |  |  |  | not in the report |"


def test_samples_and_statistics_show_their_span_and_name(tmp_path):
    csv_path = tmp_path / "values.csv"
    csv_path.write_text("row,where,value,unit,netlist\n"
                        "a,typ sample 1,40,ns,schematic\n"
                        "a,typ sample 2,44,ns,schematic\n"
                        'b,"typ, sigma of 30 samples",0.5,mV,schematic\n')
    rows = [{"name": "a", "max": 50, "unit": "ns"}, {"name": "b", "max": 1, "unit": "mV"}]
    text = report.table(rows, report.read_values(csv_path), {}, CORNERS).splitlines()
    assert text[2].startswith("| a |  | <= 50 ns | 40 to 44, 2 samples |")
    assert text[3].startswith("| b |  | <= 1 mV | 0.5 (sigma of 30 samples) |")


def test_states_are_read_from_the_spec_check(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"spec": {"items": [
        {"name": "a", "status": "pass"}, {"name": "b", "status": "open"}, {"name": "c", "status": "fail"}]}}}))
    assert report.read_states(path) == {"a": "met", "b": "missed, pending", "c": "missed"}


def test_corners_come_from_the_configuration():
    rows, corners = report.load_config()
    assert corners == CORNERS
    assert any(r["name"] == "decode_lp" for r in rows)


def test_a_note_follows_the_state(tmp_path):
    csv_path = tmp_path / "values.csv"
    csv_path.write_text("row,where,value,unit,netlist\n" "a,typ,0,bits,schematic\n")
    notes_path = tmp_path / "notes.toml"
    notes_path.write_text('[a]\nnote = "only without noise"\n')
    text = report.table([{"name": "a", "max": 0}], report.read_values(csv_path), {"a": "met"}, CORNERS,
                        report.read_notes(notes_path)).splitlines()
    assert text[2] == "| a |  | <= 0 | 0 |  |  |  |  | met; only without noise |"


def test_the_notes_file_names_rows_of_the_configuration():
    names = {r["name"] for r in report.load_rows()}
    assert set(report.read_notes()) <= names

from ptrx import report


def test_table_states_and_cells(tmp_path):
    csv_path = tmp_path / "values.csv"
    csv_path.write_text("row,where,value,unit,netlist\n"
                        "a,typ,1.5,mV,schematic\n"
                        "a,slow_hot,0.5,mV,schematic\n"
                        "b,typ,-9,dB,schematic\n")
    rows = [{"name": "a", "min": 1, "unit": "mV"}, {"name": "b", "max": -8, "unit": "dB"},
            {"name": "c", "max": 0}]
    text = report.table(rows, report.read_values(csv_path)).splitlines()
    assert text[2] == "| a | >= 1 mV | 1.5 | 0.5 |  |  |  | missed |"
    assert text[3] == "| b | <= -8 dB | -9 |  |  |  |  | met |"
    assert text[4] == "| c | <= 0 |  |  |  |  |  | no figure |"


def test_unparsed_value_is_never_met(tmp_path):
    csv_path = tmp_path / "values.csv"
    csv_path.write_text("row,where,value,unit,netlist\n" "a,typ,,mV,schematic\n")
    text = report.table([{"name": "a", "max": 1}], report.read_values(csv_path)).splitlines()
    assert text[2] == "| a | <= 1 | none |  |  |  |  | missed |"

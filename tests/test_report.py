from ptrx import report


def test_table_states_and_cells(tmp_path):
    csv_path = tmp_path / "values.csv"
    csv_path.write_text("row,where,value,unit,netlist\n"
                        "a,typ,1.5,mV,schematic\n"
                        "a,slow_hot,0.5,mV,schematic\n"
                        "b,typ,-9,dB,schematic\n")
    rows = [{"name": "a", "figure": "x.a_mv", "min": 1, "unit": "mV"}, {"name": "b", "max": -8, "unit": "dB"},
            {"name": "c", "max": 0}]
    text = report.table(rows, report.read_values(csv_path)).splitlines()
    assert text[2] == "| a | x.a_mv | >= 1 mV | 1.5 | 0.5 |  |  |  | missed |"
    assert text[3] == "| b |  | <= -8 dB | -9 |  |  |  |  | met |"
    assert text[4] == "| c |  | <= 0 |  |  |  |  |  | no figure |"


def test_unparsed_value_is_never_met(tmp_path):
    csv_path = tmp_path / "values.csv"
    csv_path.write_text("row,where,value,unit,netlist\n" "a,typ,,mV,schematic\n")
    text = report.table([{"name": "a", "max": 1}], report.read_values(csv_path)).splitlines()
    assert text[2] == "| a |  | <= 1 | none |  |  |  |  | missed |"


def test_samples_and_statistics_show_their_span_and_name(tmp_path):
    csv_path = tmp_path / "values.csv"
    csv_path.write_text("row,where,value,unit,netlist\n"
                        "a,typ sample 1,40,ns,schematic\n"
                        "a,typ sample 2,44,ns,schematic\n"
                        'b,"typ, sigma of 30 samples",0.5,mV,schematic\n')
    rows = [{"name": "a", "max": 50, "unit": "ns"}, {"name": "b", "max": 1, "unit": "mV"}]
    text = report.table(rows, report.read_values(csv_path)).splitlines()
    assert text[2] == "| a |  | <= 50 ns | 40 to 44, 2 samples |  |  |  |  | met |"
    assert text[3] == "| b |  | <= 1 mV | 0.5 (sigma of 30 samples) |  |  |  |  | met |"

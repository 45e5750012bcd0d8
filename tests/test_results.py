"""Results table tests"""

import pytest

from marten.results import ResultsError, parse_sources, read_values, table, worst


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_worst_of_a_minimum_is_the_lowest(values):
    assert worst(values, low=0.5) == 1.0


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 2.0, 1.0]])
def test_worst_of_a_maximum_is_the_highest(values):
    assert worst(values, high=5.0) == 3.0


@pytest.mark.parametrize("values", [[31.0, 32.0, 34.0], [34.0, 32.0, 31.0]])
def test_worst_of_an_exact_value_is_the_furthest(values):
    assert worst(values, low=32.0, high=32.0) == 34.0


def test_worst_needs_values_and_limits():
    with pytest.raises(ResultsError):
        worst([], low=1.0)
    with pytest.raises(ResultsError):
        worst([1.0])


def test_table_from_a_run(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "gain,tt,70.0,dB,schematic\ngain,ss temp=-40,63.0,dB,schematic\ngain,ss temp=105,65.0,dB,schematic\n"
                    "margin,tt,60.0,deg,schematic\nmargin,ff,58.0,deg,schematic\n")
    rows = {"gain": {"name": "gain", "figure": "ota.gain_db", "min": 62, "unit": "dB"},
            "snr": {"name": "snr", "figure": "model.snr_db", "min": 52, "unit": "dB"},
            "margin": {"name": "margin", "figure": "loop.pm_deg", "min": 55, "unit": "deg"}}
    text = table(rows, read_values(path), "R1", extracted=("ota", "tone"))
    assert "| gain | >= 62 | dB | 70 | 63 |  | extracted layout | R1 |" in text
    assert "| snr | >= 52 | dB |  |  |  | not built |  |" in text
    assert "| margin | >= 55 | deg | 60 |  | 58 | schematic | R1 |" in text


def test_table_at_other_corners(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,ss_cold,66.0,dB,schematic\ngain,ff_hot,71.0,dB,schematic\n")
    rows = {"gain": {"name": "gain", "figure": "ota.gain_db", "min": 62, "unit": "dB"}}
    text = table(rows, read_values(path, ("ff_hot", "ss_cold")), "X1", ("ff_hot", "ss_cold"))
    assert text.splitlines()[0] == "| Row | Limit | Unit | ff_hot | ss_cold | Source | Run |"
    assert "| gain | >= 62 | dB | 71 | 66 | schematic | X1 |" in text


def test_model_rows_and_named_sources(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsnr,tt,53.1,dB,schematic\nsnr,ff,52.4,dB,schematic\n"
                    "agree,tt,0.2,dB,schematic\n")
    rows = {"snr": {"name": "snr", "figure": "model.snr_db", "min": 52, "unit": "dB"},
            "agree": {"name": "agree", "figure": "tone.model_difference_db", "max": 0.5, "unit": "dB"}}
    text = table(rows, read_values(path), "R2", extracted=("tone",), modelled=("model",),
                 sources={"agree": "model against extracted layout"})
    assert "| snr | >= 52 | dB | 53.1 |  | 52.4 | model | R2 |" in text
    assert "| agree | <= 0.5 | dB | 0.2 |  |  | model against extracted layout | R2 |" in text


def test_rst_table(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,70.0,dB,schematic\n")
    rows = {"gain": {"name": "gain", "figure": "ota.gain_db", "min": 62, "unit": "dB"}}
    lines = table(rows, read_values(path), "R3", form="rst").splitlines()
    assert lines[:4] == [".. list-table::", "   :header-rows: 1", "", "   * - Row"]
    assert lines[lines.index("   * - gain") + 3] == "     - 70"


@pytest.mark.parametrize("pairs", [["agree"], ["=model"], ["agree="]])
def test_garbled_sources_fail(pairs):
    with pytest.raises(ResultsError):
        parse_sources(pairs)


@pytest.mark.parametrize("body", ["row,where\ngain,tt\n", "row,where,value\ngain,xx,1\n", "row,where,value\ngain,tt,abc\n"])
def test_garbled_values_fail(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(body)
    with pytest.raises(ResultsError):
        read_values(path)

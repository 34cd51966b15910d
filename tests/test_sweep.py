import pytest

from thrax import sweep
from thrax.measure import MeasureError

CONFIG = """include = "limits.toml"

[[spec]]
name = "offset_untrimmed"
figure = "chan_cal.offset_before_mv"
unit = "mV"
"""

LIMITS = """[[spec]]
name = "offset_trimmed"
figure = "chan_cal.offset_after_mv"
max = 15
unit = "mV"

[[spec]]
name = "cal_time"
figure = "chan_cal.cal_us"
unit = "us"
"""

VALUES = """row,where,value,unit,netlist
offset_trimmed,ss_hot sample 1,3,mV,schematic
offset_trimmed,ss_hot sample 2,4,mV,schematic
offset_trimmed,ss_hot sample 3,0,mV,schematic
offset_untrimmed,ss_hot sample 1,10,mV,schematic
offset_untrimmed,ss_hot sample 2,20,mV,schematic
offset_untrimmed,ss_hot sample 3,-30,mV,schematic
cal_time,ss_hot,3.15,us,schematic
"""


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "thrax.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text(VALUES)
    return tmp_path


def test_rms_and_worst_sample(run, capsys):
    assert sweep.main(["thrax.toml", "values.csv", "offset_after_mv", "chan_cal.offset_before_mv", "--samples", "3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "chan_cal.offset_after_mv (offset_trimmed): 3 samples, rms 2.89 mV, worst 4 mV at ss_hot sample 2"
    assert lines[1] == "chan_cal.offset_before_mv (offset_untrimmed): 3 samples, rms 21.6 mV, worst 30 mV at ss_hot sample 3"


def test_rows_without_samples_are_not_counted(run):
    with pytest.raises(MeasureError, match="no samples"):
        sweep.sample_values(run / "values.csv", "cal_time")


def test_missing_and_garbled_files_fail(run):
    assert sweep.main(["thrax.toml", "no_such.csv", "offset_after_mv"]) == 1
    (run / "values.csv").write_text(VALUES.replace(",4,", ",four,"))
    assert sweep.main(["thrax.toml", "values.csv", "offset_after_mv"]) == 1
    (run / "values.csv").write_text(VALUES.replace(",4,", ",nan,"))
    assert sweep.main(["thrax.toml", "values.csv", "offset_after_mv"]) == 1
    (run / "values.csv").write_text("offset_trimmed,ss_hot sample 1,3\n")
    assert sweep.main(["thrax.toml", "values.csv", "offset_after_mv"]) == 1
    (run / "values.csv").write_text("")
    assert sweep.main(["thrax.toml", "values.csv", "offset_after_mv"]) == 1


def test_short_sweeps_and_unknown_figures_fail(run):
    assert sweep.main(["thrax.toml", "values.csv", "offset_after_mv", "--samples", "100"]) == 1
    assert sweep.main(["thrax.toml", "values.csv", "no_such_mv"]) == 1

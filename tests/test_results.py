import math
from pathlib import Path

import numpy as np
import pytest

from thrax import post
from thrax.deck import deck_parameters, spice_number
from thrax.measure import MeasureError
from thrax.results import analysis_seconds, column, printed_figures, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_complex_columns_of_an_ac_run():
    columns = read_wrdata(CASES / "rc_lowpass_ac.txt")
    freq = columns["frequency"]
    expected = 1 / (1 + 2j * math.pi * freq * 1e3 * 1e-9)
    assert np.allclose(columns["v(b)"], expected, rtol=1e-6)
    assert np.allclose(columns["v(a)"], 1.0)


def test_garbled_and_empty_files_fail():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "garbled_rows.txt")
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "header_only.txt")
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "no_such_file.txt")


def test_missing_column_names_what_is_there():
    columns = read_wrdata(CASES / "rc_lowpass_ac.txt")
    with pytest.raises(MeasureError, match="v\\(b\\)"):
        column(columns, "v(out)")


def test_cpu_time_is_the_last_report():
    log = (CASES / "run_tail.log").read_text()
    assert analysis_seconds(log) == pytest.approx(1.75)
    assert printed_figures(log)["s11_max_db"] == pytest.approx(-12.345)
    with pytest.raises(MeasureError):
        analysis_seconds("no report here\n")


def test_spice_numbers_and_params():
    assert spice_number("2.45g") == pytest.approx(2.45e9)
    assert spice_number("350n") == pytest.approx(350e-9)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("5m") == pytest.approx(5e-3)
    assert spice_number("-50") == -50.0
    with pytest.raises(MeasureError):
        spice_number("abc")
    found = deck_parameters(".param frf=2.45g flo=2.44g\n.param gain={2*frf}\n.PARAM prf_dbm=-50\n")
    assert found == {"frf": 2.45e9, "flo": 2.44e9, "prf_dbm": -50.0}


def write_run(folder, deck, data_name, header, rows, log="Total analysis time (seconds) = 3.5\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / "run.log").write_text(log)
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / data_name).write_text("\n".join(lines) + "\n")


def test_chan_rx_figures_from_a_made_up_run(tmp_path, monkeypatch, capsys):
    # 20 mV at 10 MHz for 1 mV available gives 26.02 dB; 3 mV of offset
    time = np.linspace(0, 350e-9, 350 * 200 + 1)
    outd = -3e-3 + 20e-3 * np.cos(2 * math.pi * 10e6 * time) + 5e-3 * np.sin(2 * math.pi * 2.44e9 * time)
    lna = 1.8 + 10e-3 * np.cos(2 * math.pi * 2.45e9 * time)
    deck = ".param prf_dbm=-50 frf=2.45g flo=2.44g tstop=350n twindow=200n\n"
    write_run(tmp_path, deck, "chan_rx.txt", ["time", "outd", "lna"], zip(time, outd, lna))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["chan_rx"]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(20), abs=0.02)
    assert figures["lna_gain_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["offset_rx_mv"] == pytest.approx(3.0, abs=0.02)
    assert figures["cpu_s"] == pytest.approx(3.5)


def test_lna_sp_figures_from_a_made_up_sweep(tmp_path, monkeypatch, capsys):
    freq = np.linspace(2.3e9, 2.6e9, 301)
    z_in = 50 * (1 + 0.8j * (freq / 2.44e9 - 2.44e9 / freq) * 4)
    v_port = 2.0 * z_in / (z_in + 50)
    lna = 10.0 / (1 + 1j * 10 * (freq / 2.45e9 - 2.45e9 / freq))
    header = ["frequency", "port", "port", "lna", "lna"]
    rows = zip(freq, v_port.real, v_port.imag, lna.real, lna.imag)
    write_run(tmp_path, ".param esource=2\n", "lna_sp.txt", header, rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["lna_sp"]) == 0
    figures = printed_figures(capsys.readouterr().out)
    edge = 50 * (1 + 0.8j * (2.40e9 / 2.44e9 - 2.44e9 / 2.40e9) * 4)
    worst = 20 * math.log10(abs((edge - 50) / (edge + 50)))
    assert figures["s11_max_db"] == pytest.approx(worst, abs=0.01)
    assert figures["gain_peak_ghz"] == pytest.approx(2.45, abs=0.001)
    assert figures["lna_gain_db"] == pytest.approx(20 * math.log10(abs(lna[140]) / 1.0), abs=0.01)


def test_post_fails_on_a_missing_data_file(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, ".param esource=2\n", "other.txt", ["frequency"], [[1.0]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["lna_sp"]) == 1
    assert "lna_sp.txt is missing" in capsys.readouterr().err


def test_post_refuses_an_unknown_bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["no_such_bench"]) == 2

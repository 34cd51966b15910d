"""Figures of a bench run, computed from what its deck left in $SIGNOFF_DIR.

Called by signoff as `python3 -m thrax.post BENCH` after each run. It prints
`name = number` lines and exits non-zero when a figure can't be made.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .deck import deck_parameters, parameter
from .measure import MeasureError
from .results import analysis_seconds, column, read_wrdata


class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise MeasureError(f"run folder {self.folder} is missing")
        self.log = self._text("run.log")
        self.parameters = deck_parameters(self._text("run.sp"))

    def _text(self, name):
        path = self.folder / name
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        return path.read_text(errors="replace")

    def data(self, name):
        path = self.folder / name
        return path, read_wrdata(path)

    def param(self, name):
        return parameter(self.parameters, name)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def cpu(run):
    figure("cpu_s", analysis_seconds(run.log))


def lna_sp(run):
    path, columns = run.data("lna_sp.txt")
    freq = column(columns, "frequency", path)
    s11 = measure.s11_from_port(column(columns, "port", path), run.param("esource"))
    gain = column(columns, "lna", path) / (run.param("esource") / 2.0)
    figure("s11_max_db", measure.worst_s11_db(freq, s11, 2.40e9, 2.48e9))
    figure("gain_peak_ghz", measure.peak_frequency(freq, gain) / 1e9)
    at = int(np.argmin(np.abs(freq - 2.44e9)))
    figure("lna_gain_db", float(measure.db20(gain[at])))
    cpu(run)


def chan_rx(run):
    path, columns = run.data("chan_rx.txt")
    time = column(columns, "time", path)
    stop = run.param("tstop")
    start = stop - run.param("twindow")
    f_rf, f_lo = run.param("frf"), run.param("flo")
    source = measure.available_amplitude(run.param("prf_dbm"))

    baseband = measure.tone_amplitude(time, column(columns, "outd", path), abs(f_rf - f_lo), start, stop)
    figure("gain_db", measure.conversion_gain_db(baseband, source))

    tank = measure.tone_amplitude(time, column(columns, "lna", path), f_rf, start, stop, points_per_period=24)
    figure("lna_gain_db", measure.conversion_gain_db(tank, source))

    periods = measure.whole_periods(f_lo, start, stop)
    offset = measure.windowed_mean(time, column(columns, "outd", path), start, 1.0 / f_lo, periods)
    figure("offset_rx_mv", abs(offset) * 1e3)
    cpu(run)


def chan_cal(run):
    path, columns = run.data("chan_cal.txt")
    time = column(columns, "time", path)
    outd = column(columns, "outd", path)
    done = column(columns, "done", path)
    cmp_clock = column(columns, "cmpclk", path)
    threshold = run.param("vddd_level") / 2.0

    release = run.param("trelease")
    rising = np.flatnonzero((done[:-1] < threshold) & (done[1:] >= threshold))
    if rising.size == 0:
        raise MeasureError("done never rises")
    t_done = float(time[rising[0] + 1])
    figure("cal_us", (t_done - release) * 1e6)

    f_lo = run.param("flo")
    lo_start = run.param("tlo")
    before_start = run.param("tbefore")
    before_stop = run.param("tbefore_end")
    figure("offset_before_mv", abs(measure.windowed_mean(time, outd, before_start, before_stop - before_start, 1)) * 1e3)
    periods = int(round(run.param("tafter") * f_lo))
    after = measure.windowed_mean(time, outd, lo_start + run.param("tsettle"), 1.0 / f_lo, periods)
    figure("offset_after_mv", abs(after) * 1e3)

    fires = time[1:][(cmp_clock[:-1] < threshold) & (cmp_clock[1:] >= threshold)]
    fires = fires[fires < t_done]
    if fires.size != 6:
        raise MeasureError(f"the comparator fired {fires.size} times before done, not 6")
    half = 0.5 / run.param("fclk")
    errors = [abs(np.interp(t, time, outd) - np.interp(t + half - 1e-9, time, outd)) for t in fires]
    figure("settle_mv", max(errors) * 1e3)
    cpu(run)


HANDLERS = {"cpu": cpu, "lna_sp": lna_sp, "chan_rx": chan_rx, "chan_cal": chan_cal}


def main(argv):
    if len(argv) != 1 or argv[0] not in HANDLERS:
        print(f"usage: python3 -m thrax.post {{{'|'.join(HANDLERS)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        HANDLERS[argv[0]](Run(folder))
    except MeasureError as error:
        print(f"thrax.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

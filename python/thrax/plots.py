"""The datasheet's curves, from signoff's values.csv and the model's records in doc/model.

    python3 -m thrax.plots VALUES_CSV RECORDS_DIR OUT_DIR
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 110


def records(path):
    with open(path) as text:
        rows = [line for line in text if not line.startswith("#")]
    table = list(csv.DictReader(rows))
    if not table:
        raise SystemExit(f"{path} has no rows")
    return {name: [float(row[name]) for row in table] for name in table[0]}


def values(path):
    with open(path) as text:
        return list(csv.DictReader(text))


def lna(records_dir, out_dir):
    sweep = records(records_dir / "lna_sweep.csv")
    figure, s11_axis = plt.subplots(figsize=SIZE)
    gain_axis = s11_axis.twinx()
    s11_axis.axvspan(2.40, 2.48, color="0.92")
    s11_axis.plot(sweep["frequency_ghz"], sweep["s11_db"], color="tab:blue")
    gain_axis.plot(sweep["frequency_ghz"], sweep["lna_gain_db"], color="tab:red")
    s11_axis.set_xlabel("frequency (GHz)")
    s11_axis.set_ylabel("S11 (dB)", color="tab:blue")
    gain_axis.set_ylabel("gain to the tank (dB)", color="tab:red")
    gain_axis.set_ylim(max(sweep["lna_gain_db"]) - 6, max(sweep["lna_gain_db"]) + 1)
    s11_axis.grid(True, color="0.85")
    figure.tight_layout()
    figure.savefig(out_dir / "lna_s11_gain.png", dpi=DPI)


def compression(records_dir, values_csv, out_dir):
    model = records(records_dir / "compression.csv")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(model["input_dbm"], model["gain_db"], marker=".", label="model, tt")
    measured = [row for row in values(values_csv) if row["row"] == "conv_gain"]
    for row in measured:
        axis.plot([-50], [float(row["value"])], marker="o", linestyle="none", label=f"transistors, {row['where']}")
    axis.set_xlabel("input power (dBm)")
    axis.set_ylabel("conversion gain (dB)")
    axis.grid(True, color="0.85")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out_dir / "conversion_gain.png", dpi=DPI)


def calibration(records_dir, out_dir):
    trace = records(records_dir / "calibration_trace.csv")
    figure, code_axis = plt.subplots(figsize=SIZE)
    output_axis = code_axis.twinx()
    code_axis.step(trace["time_us"], trace["code"], where="post", color="tab:blue")
    output_axis.plot(trace["time_us"], trace["output_mv"], color="tab:red")
    code_axis.set_xlabel("time after power-up (us)")
    code_axis.set_ylabel("trim code", color="tab:blue")
    output_axis.set_ylabel("out_p - out_n (mV)", color="tab:red")
    code_axis.grid(True, color="0.85")
    figure.tight_layout()
    figure.savefig(out_dir / "calibration.png", dpi=DPI)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    values_csv, records_dir, out_dir = (Path(arg) for arg in argv)
    out_dir.mkdir(parents=True, exist_ok=True)
    lna(records_dir, out_dir)
    compression(records_dir, values_csv, out_dir)
    calibration(records_dir, out_dir)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

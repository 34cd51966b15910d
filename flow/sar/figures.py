import json
import math
import re
import shlex
import sys
from pathlib import Path

DESIGN = "sky130hd/thrax_sar/base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a finite number")
    if abs(value) >= 1e29:
        raise FlowError(f"{path}: {key} is {value}, so nothing was timed")
    return value


def route_violations(logs):
    path = logs / "5_2_route.json"
    metrics = read_metrics(path)
    markers = metric(metrics, "detailedroute__route__drc_errors", path)
    antennas = metric(metrics, "detailedroute__antenna__violating__nets", path)
    return int(markers) + int(antennas)


def final_session(logs, results):
    log = read_text(logs / "6_report.log")
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+", log, re.M):
            raise FlowError(f"6_report.log loads no Liberty for the {corner} corner")
    sdc = re.search(r"^read_sdc (\S+)", log, re.M)
    if not sdc:
        raise FlowError("6_report.log reads no SDC")
    if Path(sdc.group(1)).resolve() != (results / "6_1_fill.sdc").resolve():
        raise FlowError(f"6_report.log reads {sdc.group(1)}, not 6_1_fill.sdc")
    return results / "6_1_fill.sdc"


def slacks(logs):
    path = logs / "6_report.json"
    metrics = read_metrics(path)
    setup = metric(metrics, "finish__timing__setup__ws", path)
    hold = metric(metrics, "finish__timing__hold__ws", path)
    return setup, hold


def derate_pct(sdc_path):
    factors = {}
    found = False
    text = re.sub(r"\\\n\s*", " ", read_text(sdc_path))
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        found = True
        words = shlex.split(line)[1:]
        kinds, sides, paths, edges, values, objects = [], [], [], [], [], []
        for word in words:
            if word in ("-cell_delay", "-net_delay", "-cell_check"):
                kinds.append(word[1:])
            elif word in ("-early", "-late"):
                sides.append(word[1:])
            elif word in ("-clock", "-data"):
                paths.append(word[1:])
            elif word in ("-rise", "-fall"):
                edges.append(word[1:])
            elif re.fullmatch(r"-?\d+(\.\d*)?([eE][-+]?\d+)?", word) and not values:
                values.append(float(word))
            else:
                objects.append(word)
        if len(values) != 1 or len(sides) != 1:
            raise FlowError(f"{sdc_path}: can't read '{line}'")
        if objects:
            continue
        for kind in kinds or ["cell_delay", "net_delay"]:
            for path in paths or ["clock", "data"]:
                for edge in edges or ["rise", "fall"]:
                    factors[(kind, sides[0], path, edge)] = values[0]
    if not found:
        raise FlowError(f"{sdc_path} sets no timing derate")

    margins = []
    for kind in ("cell_delay", "net_delay"):
        for path in ("clock", "data"):
            for edge in ("rise", "fall"):
                early = factors.get((kind, "early", path, edge), 1.0)
                late = factors.get((kind, "late", path, edge), 1.0)
                margins.append(min(1.0 - early, late - 1.0))
    return 100.0 * min(margins)


def main():
    if len(sys.argv) != 2:
        raise FlowError("usage: figures.py WORK_HOME")
    work = Path(sys.argv[1])
    logs = work / "logs" / DESIGN
    results = work / "results" / DESIGN

    if not (results / "6_final.gds").is_file():
        raise FlowError(f"{results / '6_final.gds'} is missing")

    violations = route_violations(logs)
    sdc_path = final_session(logs, results)
    setup, hold = slacks(logs)
    derate = derate_pct(sdc_path)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"derate_pct = {derate:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        sys.exit(1)

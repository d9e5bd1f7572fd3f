import json
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

DESIGN = "wardscan_seq"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
THREADS = 1


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def required_path(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return Path(value).resolve()


def read_metrics(path):
    if not path.is_file():
        fail(f"missing {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"unreadable {path}: {error}")


def metric(metrics, key, path):
    value = metrics.get(key)
    # OpenSTA gives about 1e30 for a corner with no timed path
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or abs(value) > 1e20:
        fail(f"{key} missing or unparsed in {path}: {value!r}")
    return float(value)


def run_flow(root, flow_home, work):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # a parent make's jobserver would let the stages run side by side
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"FLOW_HOME={flow_home}",
        f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
        "finish",
    ]
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-40:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"ORFS stopped with exit code {result.returncode}, log in {log_path}")


def route_violations(logs, reports):
    path = logs / "5_2_route.json"
    counted = metric(read_metrics(path), "detailedroute__route__drc_errors", path)
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        fail(f"missing {report}")
    listed = sum(1 for line in report.read_text(errors="replace").splitlines()
                 if line.strip().startswith("violation type"))
    return max(int(counted), listed)


def corner_slacks(logs):
    path = logs / "6_report.json"
    metrics = read_metrics(path)
    slacks = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            key = f"finish__timing__{check}__ws__corner:{corner}"
            slacks[check, corner] = metric(metrics, key, path)

        # the corners must account for the flow's own worst slack
        overall = metric(metrics, f"finish__timing__{check}__ws", path)
        worst = min(slacks[check, corner] for corner in CORNERS)
        if abs(worst - overall) > 1e-3:
            fail(f"{check} slack over the corners ({worst} ns) differs from the flow's ({overall} ns)")
    cells = metric(metrics, "finish__design__instance__count__stdcell", path)
    return slacks, int(cells)


def main():
    root = Path.cwd()
    flow_home = required_path("FLOW_HOME")
    work = required_path("SIGNOFF_DIR") / "orfs"
    if not (root / "flow" / "config.mk").is_file():
        fail("flow/config.mk not found, run from the project's root")

    run_flow(root, flow_home, work)

    # final stage
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            fail(f"missing {results / name}")
    violations = route_violations(logs, reports)
    slacks, cells = corner_slacks(logs)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner in CORNERS:
        print(f"{corner} corner: setup slack {slacks['setup', corner]:.4f} ns, "
              f"hold slack {slacks['hold', corner]:.4f} ns", file=sys.stderr)
    print(f"{cells} standard cells without fillers, "
          f"{usage.ru_utime + usage.ru_stime:.0f} core-seconds", file=sys.stderr)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(slacks['setup', corner] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slacks['hold', corner] for corner in CORNERS):.4f}")


if __name__ == "__main__":
    main()

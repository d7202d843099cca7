#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from waitune_meas.flow_reports import (corner_figures, layout_violations,  # noqa: E402
                                       route_violations)
from waitune_meas.command_bench import run as run_command  # noqa: E402
from waitune_meas.waveform import MeasurementError  # noqa: E402

FLOW = ROOT / "flow"
RC_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
CORNERS = {"slow": ("SLOW_LIB_FILES", "max"), "fast": ("FAST_LIB_FILES", "min")}
MAKE_VARIABLES = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [lib for lib, _ in CORNERS.values()]


def folder_variable(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise MeasurementError(f"{name} does not name a folder")
    return Path(value)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise MeasurementError(f"{path}: unreadable ({err})") from err


def run(command, log, env):
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=env).returncode
    if status != 0:
        raise MeasurementError(f"{Path(command[0]).name} exit status {status}, see {log}")


def make_variables(make, env):
    output = subprocess.run(make + ["-s"] + [f"print-{name}" for name in MAKE_VARIABLES],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, env=env, text=True)
    values = {}
    for line in output.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in MAKE_VARIABLES:
            values[name] = value.strip()
    if output.returncode or sorted(values) != sorted(MAKE_VARIABLES) or not all(values.values()):
        raise MeasurementError(f"the flow's variables could not be read:\n{output.stdout}")
    return values


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) == 2 else None)
    if not folder:
        print("usage: flow/run.py FOLDER (or SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    work = Path(folder).resolve()
    flow_home = folder_variable("FLOW_HOME")
    pdk_root = folder_variable("PDK_ROOT")
    if work == flow_home.resolve() or flow_home.resolve() in work.parents:
        raise MeasurementError(f"{work} lies in FLOW_HOME; the flow must run outside it")

    # The flow only rebuilds what it thinks stale, and a change to the config
    # is not one of those, so every run starts from an empty folder.
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)

    # A caller's make would hand its job server down to the flow.
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={orfs}", "NUM_CORES=1"]

    # STOCK FLOW
    run(make + ["all", "drc"], work / "flow.log", env)
    paths = make_variables(make, env)
    results, reports, logs = (Path(paths[name]) for name in MAKE_VARIABLES[:3])

    # CORNERS
    corners = {}
    for corner, (libraries, rules) in CORNERS.items():
        session = dict(env, FLOW_ODB=str(results / "6_final.odb"), FLOW_LIBERTY=paths[libraries],
                       FLOW_SDC=str(FLOW / "waitune_logic.sdc"),
                       FLOW_RC_RULES=str(pdk_root / RC_RULES.format(rules)),
                       FLOW_SPEF=str(work / f"{corner}.spef"),
                       FLOW_REPORT=str(work / f"timing_{corner}.rpt"),
                       FLOW_FIGURES=str(work / f"timing_{corner}.txt"))
        run(["openroad", "-no_init", "-exit", "-threads", "1", str(FLOW / "corner_timing.tcl")],
            work / f"timing_{corner}.log", session)
        corners[corner] = corner_figures(read(session["FLOW_FIGURES"]))

    # VIOLATIONS
    counts = {
        "route DRC": route_violations(read(reports / "5_route_drc.rpt"),
                                      read(logs / "5_2_route.log")),
        "KLayout DRC": layout_violations(read(reports / "6_drc.lyrdb")),
        "antenna": max(figures["antenna_violations"] for figures in corners.values()),
        "unrouted nets": max(figures["unrouted_nets"] for figures in corners.values()),
    }
    for corner, figures in corners.items():
        counts[f"max slew, {corner}"] = figures["slew_violations"]
        counts[f"max capacitance, {corner}"] = figures["capacitance_violations"]

    summary = [f"{corner}: setup {figures['setup_slack_ns']:.3f} ns, "
               f"hold {figures['hold_slack_ns']:.3f} ns" for corner, figures in corners.items()]
    summary += [f"{name}: {count}" for name, count in counts.items()]
    (work / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary), file=sys.stderr)

    print(f"setup_slack_ns = {min(figures['setup_slack_ns'] for figures in corners.values()):.3f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_ns'] for figures in corners.values()):.3f}")
    print(f"violations = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(run_command("flow", main, sys.argv))

#!/usr/bin/env python3
import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rx16 import flow  # noqa: E402

DESIGN = "rx16_logic"
TOOLS = ("make", "yosys", "openroad", "klayout", "sta")
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime


def run(cmd, cwd, log, env):
    with open(log, "w") as out:
        done = subprocess.run(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        fail(f"`{' '.join(cmd[:6])} ...` exited {done.returncode}; {log} ends:\n" + "\n".join(tail))


def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text(errors="replace")


def main(argv=None):
    # no options: the flow's settings live in flow/config.mk; --help says so and starts nothing
    argparse.ArgumentParser(description="rx16_logic through the stock OpenROAD flow at 1 GHz, its DRC and timing (doc/flow.md)").parse_args(argv)
    for tool in TOOLS:
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the stock OpenROAD flow")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for part in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / part, ignore_errors=True)

    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={work}"]
    run(make + ["finish"], work, work / "flow.log", env)
    flow_cpu = cpu_seconds()
    run(make + ["drc"], work, work / "drc.log", env)
    drc_cpu = cpu_seconds() - flow_cpu

    sub = f"asap7/{DESIGN}/base"
    results, reports, logs = work / "results" / sub, work / "reports" / sub, work / "logs" / sub
    try:
        lyrdb = read(reports / "6_drc.lyrdb")
        drc = flow.drc_errors(lyrdb)
        by_rule = flow.drc_by_rule(lyrdb)
        route = flow.route_violations(read(logs / "5_2_route.json"))
    except ValueError as err:
        fail(str(err))

    printed = subprocess.run(make + ["-s"] + [f"print-{key}" for key in CORNERS.values()], cwd=work, env=env,
                             capture_output=True, text=True)
    if printed.returncode != 0:
        fail("the flow's corner libraries could not be read: " + printed.stderr[-500:])
    libs = {}
    for line in printed.stdout.splitlines():
        key, _, value = line.partition(":")
        libs[key.strip()] = value.split()
    figures, derates = {}, []
    for corner, key in CORNERS.items():
        if not libs.get(key):
            fail(f"no {key} in the flow's configuration")
        sta_env = dict(env, LIBS=" ".join(libs[key]), NETLIST=str(results / "6_final.v"),
                       SDC=str(results / "6_final.sdc"), SPEF=str(results / "6_final.spef"))
        for name in ("NETLIST", "SDC", "SPEF"):
            read(Path(sta_env[name]))
        log = work / f"sta_{corner}.log"
        run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")], work, log, sta_env)
        try:
            found = flow.sta_figures(read(log))
            derates.append(flow.derate_pct(found["derate_late"], found["derate_early"]))
        except ValueError as err:
            fail(f"{corner}: {err}")
        figures[f"setup_slack_{corner}_ps"] = found["setup_slack_ps"]
        figures[f"hold_slack_{corner}_ps"] = found["hold_slack_ps"]

    print(f"drc_errors = {drc}")
    names = [flow.figure_name(rule) for rule in by_rule]
    if len(set(names)) != len(names) or sum(by_rule.values()) != drc:
        fail(f"the DRC report's rules do not name their markers apart: {by_rule}")
    for name, count in zip(names, by_rule.values()):
        print(f"{name} = {count}")
    print(f"route_violations = {route}")
    print(f"derate_pct = {min(derates):g}")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    print(f"flow_cpu_s = {flow_cpu:.0f}")
    print(f"drc_cpu_s = {drc_cpu:.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rx16 import drc_split, flow  # noqa: E402

DESIGN = "rx16_logic"
TOOLS = ("make", "yosys", "openroad", "klayout", "sta")
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
# the platform's deck in four processes: each latch-up rule alone, the via-1 enclosure rules, the rest
DRC_GROUPS = [["ACTIVE.LUP.1#0"], ["ACTIVE.LUP.1#1"], ["V1.M1.EN.1", "V1.M2.AUX.2"]]
CTS_SAYS = "hold slack at the clock tree is negative"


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


def make_print(make, names, work, env):
    printed = subprocess.run(make + ["-s"] + [f"print-{name}" for name in names], cwd=work, env=env,
                             capture_output=True, text=True)
    if printed.returncode != 0:
        fail("the flow's settings could not be read: " + printed.stderr[-500:])
    values = {}
    for line in printed.stdout.splitlines():
        key, _, value = line.partition(":")
        values[key.strip()] = value.strip()
    for name in names:
        if not values.get(name):
            fail(f"no {name} in the flow's configuration")
    return values


def drc(klayout, deck_file, gds, folder, rules=None):
    """The deck's groups side by side, one KLayout process each; their reports checked and merged.
    With rules, one process runs only those rules (a design run's check of a few rules)."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        groups = drc_split.split(read(Path(deck_file)), [rules] if rules else DRC_GROUPS)
    except ValueError as err:
        fail(str(err))
    if rules:
        groups = groups[:1]
    running = {}
    start = time.time()
    for g, group in enumerate(groups):
        script, report, log = folder / f"group{g}.lydrc", folder / f"group{g}.lyrdb", folder / f"group{g}.log"
        script.write_text(group.text)
        report.unlink(missing_ok=True)
        with open(log, "w") as out:
            proc = subprocess.Popen([klayout, "-zz", "-rd", f"in_gds={Path(gds).resolve()}", "-rd", f"report_file={report}", "-r", str(script)],
                                    cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        running[proc.pid] = (g, group, report, log)
    peak_mb, cpu = 0.0, {}
    while running:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        g, group, report, log = running.pop(pid)
        peak_mb = max(peak_mb, usage.ru_maxrss / 1024.0)
        cpu[g] = usage.ru_utime + usage.ru_stime
        text = read(log)
        if os.waitstatus_to_exitcode(status) != 0 or re.search(r"^ERROR", text, re.M):
            fail(f"DRC group {g} failed; {log} ends:\n" + "\n".join(text.splitlines()[-10:]))
        try:
            drc_split.check_group(read(report), group)
        except ValueError as err:
            fail(f"DRC group {g}: {err}")
    reports = [read(folder / f"group{g}.lyrdb") for g in range(len(groups))]
    try:
        merged = drc_split.merge(reports)
    except ValueError as err:
        fail(str(err))
    (folder / "6_drc_merged.lyrdb").write_text(merged)
    return merged, peak_mb, time.time() - start, cpu


def cts_hold(make, work, env):
    """The fault's check: the flow through its clock tree and repair, then hold at each corner."""
    run(make + ["cts"], work, work / "flow.log", env)
    log = work / "cts_hold.log"
    run(make + ["run", f"RUN_SCRIPT={ROOT / 'flow' / 'cts_hold.tcl'}", "RUN_LOG_NAME_STEM=cts_hold"], work, log, env)
    try:
        found = flow.cts_hold_figures(read(log), CORNERS)
    except ValueError as err:
        fail(f"{log}: {err}")
    for name, value in found.items():
        print(f"cts_{name} = {value:.2f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    if min(found.values()) < 0:
        print(f"flow: {CTS_SAYS} ({min(found.values()):.2f} ps)")
        sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text(errors="replace")


def main(argv=None):
    # the flow's settings live in flow/config.mk
    parser = argparse.ArgumentParser(description="rx16_logic through the stock OpenROAD flow at 1 GHz, its DRC and timing (doc/flow.md)")
    parser.add_argument("--to", choices=["cts"], help="stop after the clock tree and check hold there (the layout fault's command)")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="a flow setting for a design run by hand, given to make (the bench takes none)")
    parser.add_argument("--rules", help="a design run by hand: only these rules of the deck (comma-separated), "
                        "printed as drc_chosen_errors and never as drc_errors")
    args = parser.parse_args(argv)
    for setting in args.set:
        if not re.fullmatch(r"[A-Z][A-Z0-9_]*=[^\n]*", setting):
            fail(f"--set {setting!r} is not NAME=VALUE")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the stock OpenROAD flow")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / ("flow_cts" if args.to else "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for part in ("results", "logs", "reports", "objects", "drc"):
        shutil.rmtree(work / part, ignore_errors=True)

    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={work}", *args.set]
    if args.to == "cts":
        cts_hold(make, work, env)
        return
    run(make + ["finish"], work, work / "flow.log", env)
    flow_cpu = cpu_seconds()

    sub = f"asap7/{DESIGN}/base"
    results, logs = work / "results" / sub, work / "logs" / sub
    try:
        route = flow.route_violations(read(logs / "5_2_route.json"))
    except ValueError as err:
        fail(str(err))
    libs = make_print(make, list(CORNERS.values()) + ["KLAYOUT_CMD", "KLAYOUT_DRC_FILE"], work, env)
    figures, derates = {}, []
    for corner, key in CORNERS.items():
        sta_env = dict(env, LIBS=libs[key], NETLIST=str(results / "6_final.v"),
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
    sta_cpu = cpu_seconds() - flow_cpu

    rules = args.rules.split(",") if args.rules else None
    lyrdb, peak_mb, drc_wall, group_cpu = drc(libs["KLAYOUT_CMD"], libs["KLAYOUT_DRC_FILE"], results / "6_final.gds", work / "drc", rules)
    try:
        drc_count = flow.drc_errors(lyrdb)
        by_rule = flow.drc_by_rule(lyrdb)
    except ValueError as err:
        fail(str(err))

    print(f"drc_chosen_errors = {drc_count}" if rules else f"drc_errors = {drc_count}")
    names = [flow.figure_name(rule) for rule in by_rule]
    if len(set(names)) != len(names) or sum(by_rule.values()) != drc_count:
        fail(f"the DRC report's rules do not name their markers apart: {by_rule}")
    for name, count in zip(names, by_rule.values()):
        print(f"{name} = {count}")
    print(f"route_violations = {route}")
    print(f"derate_pct = {min(derates):g}")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    print(f"flow_cpu_s = {flow_cpu:.0f}")
    print(f"sta_cpu_s = {sta_cpu:.0f}")
    for g in sorted(group_cpu):
        print(f"drc_group{g}_cpu_s = {group_cpu[g]:.0f}")
    print(f"drc_cpu_s = {sum(group_cpu.values()):.0f}")
    print(f"drc_wall_s = {drc_wall:.0f}")
    print(f"drc_peak_mb = {peak_mb:.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    main()

"""chop_ctrl through the kit's stock OpenROAD flow, judged at the slow and fast corners."""

import argparse
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "chop_ctrl"
NAME = "chop_ctrl"
PLATFORM = "ihp-sg13g2"
LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
CORES = 2
FLOW_SECONDS = 900
STA_SECONDS = 120

# The kit's extraction rules have one nominal corner, so each corner moves the
# capacitance by 12 %, the spread that signoff's own timing applies on IHP.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}
COUNTS = ("setup", "hold", "max slew", "max cap", "max fanout", "antenna", "check_setup")
DERATES = (r"^\s*set_timing_derate\s+-early\s+0\.95\s*$", r"^\s*set_timing_derate\s+-late\s+1\.05\s*$")


class FlowError(RuntimeError):
    pass


# reports

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}")
    return value


def only(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{len(found)} lines of {what}, expected one")
    return found[0]


def corner_figures(text):
    """Worst setup and hold slack (ns) and the violation counts of one final_sta.tcl log."""
    figures = {
        "setup_slack": finite(only(r"^worst slack max (\S+)\s*$", text, "worst slack max"), "worst setup slack"),
        "hold_slack": finite(only(r"^worst slack min (\S+)\s*$", text, "worst slack min"), "worst hold slack"),
    }
    for label in COUNTS:
        figures[label] = int(only(rf"^{label} violation count (\d+)\s*$", text, f"{label} violation count"))
    return figures


def drc_count(report, log):
    """Violations in the detailed router's last DRC report, which must agree with its log."""
    entries = len(re.findall(r"^violation type:", report, re.M))
    if report.strip() and not entries:
        raise FlowError("the DRC report holds text but no violation entry")
    logged = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not logged:
        raise FlowError("the route log gives no number of violations")
    if int(logged[-1]) != entries:
        raise FlowError(f"the DRC report lists {entries} violations and the route log {logged[-1]}")
    return entries


def worst(corners):
    """Worst setup and hold slack over the corners."""
    if not corners:
        raise FlowError("no corner was timed")
    return min(figures["setup_slack"] for figures in corners.values()), \
        min(figures["hold_slack"] for figures in corners.values())


def violations(drc, corners):
    """Router DRC, antenna nets once (the layout is the same at both corners), timing and electrical counts."""
    timing = sum(figures[label] for figures in corners.values() for label in COUNTS if label != "antenna")
    return drc + max(figures["antenna"] for figures in corners.values()) + timing


def derated(sdc):
    return all(re.search(pattern, sdc, re.M) for pattern in DERATES)


# runs

def run_logged(command, log, seconds, env=None, cwd=None):
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{Path(command[0]).name} took more than {seconds} s, see {log}") from None
    if code:
        raise FlowError(f"{Path(command[0]).name} exited with {code}, see {log}")


def default_work():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def run_flow(work, flow_home):
    # Every run starts from an empty design folder, because ORFS does not remake a stage
    # when only the configuration has changed.
    for part in ("logs", "objects", "reports", "results"):
        if (work / part / PLATFORM / NAME).exists():
            shutil.rmtree(work / part / PLATFORM / NAME)
    work.mkdir(parents=True, exist_ok=True)
    run_logged(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
                f"FLOW_HOME={flow_home}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"],
               work / "flow.log", FLOW_SECONDS, env=os.environ | {"FLOW_HOME": str(flow_home)}, cwd=work)


def time_corner(work, results, corner, liberty, scale):
    spef = read_report(results / "6_final.spef")
    if spef.count("*C_UNIT 1 PF") != 1:
        raise FlowError("6_final.spef does not give its capacitance in 1 PF units")
    scaled = work / "sta" / f"{corner}.spef"
    scaled.write_text(spef.replace("*C_UNIT 1 PF", f"*C_UNIT {scale} PF", 1))
    log = work / "sta" / f"{corner}.log"
    env = os.environ | {"STA_LIBERTY": str(liberty), "STA_ODB": str(results / "6_final.odb"),
                        "STA_SDC": str(DESIGN / "constraint.sdc"), "STA_SPEF": str(scaled)}
    run_logged(["openroad", "-no_init", "-threads", "1", "-exit", str(DESIGN / "final_sta.tcl")],
               log, STA_SECONDS, env=env, cwd=work / "sta")
    return corner_figures(read_report(log))


def judge(work, flow_home):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    if not derated(read_report(DESIGN / "constraint.sdc")):
        raise FlowError("constraint.sdc lacks the 5 % early and late derates")
    libraries = {corner: Path(pdk) / LIBERTY / name for corner, (name, _) in CORNERS.items()}
    for path in libraries.values():
        read_report(path)

    started, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    run_flow(work, flow_home)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - started:.0f} s wall, "
          f"{after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f} s CPU, in {work}")

    results = work / "results" / PLATFORM / NAME / "base"
    reports = work / "reports" / PLATFORM / NAME / "base"
    logs = work / "logs" / PLATFORM / NAME / "base"
    for name in ("6_final.odb", "6_final.gds"):
        read_report(results / name)
    drc = drc_count(read_report(reports / "5_route_drc.rpt"), read_report(logs / "5_2_route.log"))

    (work / "sta").mkdir(exist_ok=True)
    corners = {corner: time_corner(work, results, corner, libraries[corner], CORNERS[corner][1])
               for corner in CORNERS}
    for corner, figures in corners.items():
        counts = ", ".join(f"{figures[label]} {label}" for label in COUNTS)
        print(f"{corner}: setup {figures['setup_slack']:.4f} ns, hold {figures['hold_slack']:.4f} ns, {counts}")
    print(f"router: {drc} DRC violations")
    return violations(drc, corners), *worst(corners)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="flow folder (default: $SIGNOFF_DIR/flow, else build/flow)")
    args = parser.parse_args(argv)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    try:
        count, setup, hold = judge((args.work or default_work()).resolve(), flow_home)
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"violations = {count}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

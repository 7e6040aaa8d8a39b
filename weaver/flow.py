import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import kit
from .trim import cpu_seconds

CONFIG = kit.ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
FINAL = ("6_final.odb", "6_final.sdc", "6_final.spef")
TIMEOUT = 4 * 3600  # seconds, for the whole flow on one busy core

# Path groups of the strobe's clock-gating checks in the constraints, one for each clock edge at the gate
GATING = ("gating_clk_rise", "gating_clk_fall")

# FINAL QUERY
# The query runs under the flow's own make, so it reads the Liberty of the corners that the flow had.
QUERY = """\
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set_cmd_units -time ns

set markers [[ord::get_db_block] findMarkerCategory DRC]
if {$markers eq "NULL"} { error "6_final.odb holds no detailed-route DRC markers" }
puts "drc_violations [$markers getMarkerCount]"
check_antennas
puts "antenna_nets [ant::antenna_violation_count]"

foreach corner $::env(CORNERS) {
  foreach side {max min} {
    puts "corner $corner $side"
    report_checks -path_delay $side -scenes $corner -format slack_only -digits 4
  }
}
"""


class FlowError(RuntimeError):
    pass


# REPORT PARSING
def number(text, what):
    if not re.fullmatch(r"-?\d+(\.\d+)?", text):
        raise FlowError(f"{what} is not a number: {text!r}")
    return float(text)


def count(report, name):
    values = re.findall(rf"(?m)^{name} (\S+)\s*$", report)
    if len(values) != 1:
        raise FlowError(f"the query printed {name} {len(values)} times")
    if not values[0].isdigit():
        raise FlowError(f"{name} is not a count: {values[0]!r}")
    return int(values[0])


def slack_tables(report):
    """{(corner, "max" or "min"): {path group: slack}} from the tables under 'corner NAME SIDE'."""
    tables = {}
    lines = iter(report.splitlines())
    for line in lines:
        head = re.fullmatch(r"corner (\S+) (max|min)", line.strip())
        if not head:
            continue
        key = (head[1], head[2])
        if key in tables:
            raise FlowError(f"two {head[2]} tables for the {head[1]} corner")
        rows = tables[key] = {}
        for line in lines:
            fields = line.split()
            if not fields:
                if rows:
                    break
                continue
            if fields == ["Group", "Slack"] or set(line.strip()) == {"-"}:
                continue
            if len(fields) != 2:
                raise FlowError(f"unexpected line in the {head[1]} {head[2]} table: {line.strip()!r}")
            if fields[0] in rows:
                raise FlowError(f"two {fields[0]} rows in the {head[1]} {head[2]} table")
            rows[fields[0]] = number(fields[1], f"the {head[1]} {head[2]} slack of {fields[0]}")
    return tables


def figures(report):
    # Routing: the detailed router's DRC markers left after its last iteration, and the nets that
    # check_antennas finds on the final database.
    found = {"route_violations": count(report, "drc_violations") + count(report, "antenna_nets")}

    # Recovery and removal checks sit in their own path group and count with setup and hold.
    # The gating checks take the clock as data, so their max rows are hold checks and their min
    # rows setup checks. A table without them means the final SDC lost the checks.
    tables = slack_tables(report)
    slacks = {"setup_slack_ns": [], "hold_slack_ns": []}
    for corner in CORNERS:
        for side, plain, gating in (("max", "setup_slack_ns", "hold_slack_ns"),
                                    ("min", "hold_slack_ns", "setup_slack_ns")):
            rows = tables.get((corner, side))
            if not rows:
                raise FlowError(f"no {side} slack for the {corner} corner")
            for group in GATING:
                if group not in rows:
                    raise FlowError(f"no clock-gating check {group} in the {corner} {side} table")
            for group, slack in rows.items():
                slacks[gating if group in GATING else plain].append(slack)
    found.update((name, min(values)) for name, values in slacks.items())
    return found


# FLOW
def make(folder, log, *arguments, timeout=TIMEOUT):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile in {flow_home}")
    environment = dict(os.environ, TMPDIR="/tmp", WEAVER_ROOT=str(kit.ROOT), FLOW_HOME=str(flow_home))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", *arguments]
    with open(folder / log, "w") as output:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT,
                                timeout=timeout)
    if result.returncode != 0:
        raise FlowError(f"make {arguments[-1]} exited with {result.returncode}, see {folder / log}")
    return (folder / log).read_text()


def run(folder):
    # Results of an earlier run would let make skip steps, so every run starts from the RTL.
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / name, ignore_errors=True)

    make(folder, "flow.log", "finish")
    results = folder / "results" / "sky130hd" / "trim_sar" / "base"
    for name in FINAL:
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    (folder / "figures.tcl").write_text(QUERY)
    report = make(folder, "figures.log", f"RUN_SCRIPT={folder / 'figures.tcl'}", "run", timeout=600)
    return figures(report)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else kit.BUILD / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "no_simulator_runs").write_text("")  # read by the CPU record: this bench starts no ngspice run
    try:
        found = run(folder.resolve())
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"weaver.flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

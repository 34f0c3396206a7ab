#!/usr/bin/env python3

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "lobmix_seq"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_KEYS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
)

# Rules on the density of a whole chip, which the chip's own fill must meet; not judged here.
CHIP_RULE = re.compile(r"\b(density|coverage ratio)\b", re.IGNORECASE)

TIMING_LINE = re.compile(r"^seq_timing (\S+) (\S+) (\S+)\s*$")

# OpenSTA reports a worst slack of about 1e30 when no path is timed; a 20 ns clock never
# gives a real slack this large.
SLACK_LIMIT_NS = 1000.0


class FlowError(Exception):
    pass


def read_metrics(path, keys):
    """Integer counts from one of the flow's metrics files."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from error
    counts = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{path} has no count {key} (found {value!r})")
        counts[key] = value
    return counts


def read_drc(path):
    """KLayout markers in a report database: (block rules, chip density rules)."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"cannot read {path}: {error}") from error
    if root.tag != "report-database" or root.find("categories") is None:
        raise FlowError(f"{path} is not a KLayout report database")

    descriptions = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name.strip("'")] = category.findtext("description") or ""

    block = chip = 0
    for item in root.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise FlowError(f"{path} has a marker of unknown rule {name!r}")
        if CHIP_RULE.search(descriptions[name]):
            chip += 1
        else:
            block += 1
    return block, chip


def read_timing(text):
    """Worst slack in ns by (corner, check), and check_setup's flag (1 when it reports a problem)."""
    slack = {}
    problems = None
    for line in text.splitlines():
        match = TIMING_LINE.match(line)
        if not match:
            continue
        first, second, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise FlowError(f"unreadable timing line: {line!r}") from error
        if number != number or abs(number) == float("inf"):
            raise FlowError(f"unreadable timing line: {line!r}")
        if (first, second) == ("check_setup", "problems"):
            if problems is not None or number != int(number) or number < 0:
                raise FlowError(f"unreadable timing line: {line!r}")
            problems = int(number)
        elif first in CORNERS and second in CHECKS:
            if (first, second) in slack:
                raise FlowError(f"timing line repeated: {line!r}")
            if abs(number) >= SLACK_LIMIT_NS:
                raise FlowError(f"no {second} path timed at the {first} corner: {line!r}")
            slack[(first, second)] = number
        else:
            raise FlowError(f"unknown timing line: {line!r}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing or problems is None:
        raise FlowError("timing report is missing " + ", ".join(missing or ["check_setup_problems"]))
    return slack, problems


def worst(slack, check):
    return min(slack[(corner, check)] for corner in CORNERS)


def figures(route, finish, block_drc, chip_drc, slack, problems):
    """Printed figures, in order. Chip density markers are shown but are not violations."""
    drv = sum(finish.values())
    result = {
        "route_drc": route["detailedroute__route__drc_errors"],
        "antenna_nets": route["detailedroute__antenna__violating__nets"],
        "drv": drv,
        "klayout_drc": block_drc,
        "check_setup_problems": problems,
        "violations": sum(route.values()) + drv + block_drc + problems,
        "chip_density_markers": chip_drc,
    }
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = f"{slack[(corner, check)]:.4f}"
    result["setup_slack_ns"] = f"{worst(slack, 'setup'):.4f}"
    result["hold_slack_ns"] = f"{worst(slack, 'hold'):.4f}"
    return result


def run(command, log, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"{' '.join(command[:3])} failed with {result.returncode}\n" + "\n".join(tail))


def main(argv=None):
    parser = argparse.ArgumentParser(description="stock OpenROAD flow of lobmix_seq, with its violations and slack")
    parser.add_argument("--work", default="build/seq_flow", help="work folder, emptied first")
    args = parser.parse_args(argv)

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = (ROOT / args.work).resolve()
    try:
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no OpenROAD-flow-scripts at {flow_home}")
        if work == ROOT or ROOT not in work.parents:
            raise FlowError(f"work folder {work} must lie inside the project")
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)

        env = dict(os.environ, FLOW_HOME=str(flow_home))
        flow = [
            "make", "-C", str(flow_home),
            f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
            f"WORK_HOME={work}",
            f"SEQ_ROOT={ROOT}",
            "NUM_CORES=1",
            "all", "drc",
        ]
        run(flow, work / "flow.log", env)

        base = Path(PLATFORM) / DESIGN / "base"
        results = work / "results" / base
        env.update(SEQ_RESULTS=str(results), SEQ_SDC=str(ROOT / "flow/lobmix_seq.sdc"))
        run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/seq_timing.tcl")],
            work / "timing.log", env)

        route = read_metrics(work / "logs" / base / "5_2_route.json", ROUTE_KEYS)
        finish = read_metrics(work / "logs" / base / "6_report.json", FINISH_KEYS)
        block_drc, chip_drc = read_drc(work / "reports" / base / "6_drc.lyrdb")
        slack, problems = read_timing((work / "timing.log").read_text())
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures(route, finish, block_drc, chip_drc, slack, problems).items():
        print(f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

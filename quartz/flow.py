# ============================================================================
# flow.py                  stock OpenROAD flow of the search and its figures
# ============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
CONFIG    = ROOT / "flow" / "xo_search" / "config.mk"
PLATFORM  = "sky130hd"
DESIGN    = "xo_search"
VARIANT   = "base"
CORNERS   = ("slow", "fast")
NUMBER    = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def design_folder(work, kind):
    return work / kind / PLATFORM / DESIGN / VARIANT


# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------
def read_text(path):
    try:
        return Path(path).read_text()
    except OSError:
        raise FlowError(f"missing report {path}") from None


def read_metrics(path):
    """Metrics that one flow step wrote, as a dictionary."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics in {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"unreadable metrics in {path}: no table of names")
    return metrics


def metric(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"metric {key} is missing or not a number ({value!r})")
    return float(value)


def corner_power(text):
    """Total power in watts at each corner of the final report's power section."""
    match = re.search(r"^finish report_power\n-+\n(.*?)(?:^=+$|\Z)", text, re.M | re.S)
    if match is None:
        raise FlowError("the final report has no power section")

    power = {}
    corner = None
    for line in match.group(1).splitlines():
        heading = re.fullmatch(r"Corner: (\S+)", line.strip())
        if heading:
            corner = heading.group(1)
            continue
        if line.startswith("Total"):
            total = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%",
                                 line.strip())
            if corner is None or total is None or corner in power:
                raise FlowError(f"unreadable power line: {line.strip()}")
            power[corner] = float(total.group(4))
            corner = None

    missing = [name for name in CORNERS if name not in power]
    if missing:
        raise FlowError(f"the power section lacks the corners {' '.join(missing)}")
    return power


def layout_drc_count(path):
    """Number of items in a KLayout DRC report database."""
    try:
        database = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable DRC report {path}: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError(f"unreadable DRC report {path}: no item list")
    return len(items.findall("item"))


# ----------------------------------------------------------------------------
# Figures of one finished run
# ----------------------------------------------------------------------------
def figures(work):
    logs = design_folder(work, "logs")
    reports = design_folder(work, "reports")
    final = read_metrics(logs / "6_report.json")
    route = read_metrics(logs / "5_2_route.json")

    errors = metric(final, "finish__flow__errors__count")
    if errors:
        raise FlowError(f"the flow logged {errors:.0f} errors")

    route_drc = metric(route, "detailedroute__route__drc_errors")
    antenna = metric(route, "detailedroute__antenna__violating__nets")
    electrical = sum(metric(final, f"finish__timing__drv__{kind}")
                     for kind in ("max_slew", "max_cap", "max_fanout"))
    layout_drc = layout_drc_count(reports / "6_drc.lyrdb")
    power = corner_power(read_text(reports / "6_finish.rpt"))

    return {
        "setup_slack_ns":        metric(final, "finish__timing__setup__ws"),
        "hold_slack_ns":         metric(final, "finish__timing__hold__ws"),
        "violations":            route_drc + antenna + electrical + layout_drc,
        "route_drc":             route_drc,
        "antenna_nets":          antenna,
        "electrical_violations": electrical,
        "layout_drc":            layout_drc,
        "area_um2":              metric(final, "finish__design__die__area"),
        "cell_area_um2":         metric(final, "finish__design__instance__area"),
        "power_uw":              1e6 * max(power.values()),
        "power_slow_uw":         1e6 * power["slow"],
        "power_fast_uw":         1e6 * power["fast"],
    }


# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------
def single_thread_deck(flow_home, work):
    """Run-time copy of the platform's KLayout DRC deck on one thread."""
    stock = Path(flow_home) / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc"
    text, count = re.subn(r"^threads\(\d+\)$", "threads(1)", read_text(stock), flags=re.M)
    if count != 1:
        raise FlowError(f"{stock} does not set its threads on one line")
    deck = work / f"{PLATFORM}_one_thread.lydrc"
    deck.write_text(text)
    return deck


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home}) holds no ORFS Makefile")

    # Stale results would let make skip steps, so every run starts clean.
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(design_folder(work, kind), ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    deck = single_thread_deck(flow_home, work)

    # make runs in the work folder, so the flow writes nothing under FLOW_HOME.
    command = ["make", f"--file={flow_home}/Makefile", f"FLOW_HOME={flow_home}",
               f"WORK_HOME={work}", f"DESIGN_CONFIG={CONFIG}", "NUM_CORES=1",
               f"KLAYOUT_DRC_FILE={deck}", "all", "drc"]
    log = work / "flow.log"
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        errors = [line for line in read_text(log).splitlines() if re.search(r"ERROR|Error|\*\*\*", line)]
        cause = errors[0].strip()[:200] if errors else "no error line"
        raise FlowError(f"make exited {result.returncode} ({cause}), see {log}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        run_flow(work)
        values = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

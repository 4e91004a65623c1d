"""Figures of dll_ctrl's OpenROAD flow, read from the flow's own reports, logs and written SDC."""

import pathlib
import re

# asap7 times are in ps, and a setup check captures one period after the launch
PERIOD_PS = 2000.0
CORNERS = ("slow", "fast")
REFRESH_PORTS = ("refresh_up", "refresh_dn")
DERATE_KINDS = ("cell_delay", "net_delay")
# report_checks prints four decimals, so two reports of one path agree within this
AGREEMENT_PS = 0.01

NUMBER = r"-?\d+(?:\.\d+)?"
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
SLACK = re.compile(rf"^({NUMBER})\s+slack \((MET|VIOLATED)\)$")
ARRIVAL = re.compile(rf"^(-?)({NUMBER})\s+data arrival time$")
EDGE = re.compile(rf"^({NUMBER})\s+({NUMBER})\s+clock (\S+) \((rise|fall) edge\)$")
HEADING = re.compile(r"^== (.+)$")
WORST_SLACK = re.compile(rf"^worst slack max ({NUMBER})$")


class FlowError(ValueError):
    pass


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"the flow left no {path}")
    return path.read_text()


# detailed router

def router_violations(log_text, drc_text):
    """Violations after the detailed router's last iteration; its DRC report is empty exactly when none are left."""
    counts = []
    for line in log_text.splitlines():
        if "Number of violations" in line:
            match = VIOLATIONS.match(line.strip())
            if not match:
                raise FlowError(f"garbled violation count in the router's log: {line.strip()!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the router's log holds no violation count")
    violations = counts[-1]
    if (violations == 0) != (drc_text.strip() == ""):
        raise FlowError(f"the router's log ends with {violations} violations but its DRC report "
                        f"is {'empty' if not drc_text.strip() else 'not empty'}")
    return violations


# derate in force, as the flow wrote its SDC back

def derate_pct(sdc_text):
    """Smallest derate of cell and net delays, early and late, in percent."""
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = words[1:-1]
        try:
            factor = float(words[-1])
        except ValueError:
            raise FlowError(f"garbled derate line: {line.strip()!r}") from None
        sides = [flag[1:] for flag in flags if flag in ("-early", "-late")]
        kinds = [flag[1:] for flag in flags if flag in ("-cell_delay", "-net_delay")]
        others = [flag for flag in flags if flag not in ("-early", "-late", "-cell_delay", "-net_delay")]
        if len(sides) != 1 or len(kinds) > 1 or others:
            raise FlowError(f"derate line not understood: {line.strip()!r}")
        # without a kind the factor holds for cells and nets alike
        for kind in kinds or DERATE_KINDS:
            factors[(sides[0], kind)] = factor
    missing = [f"{side} {kind}" for side in ("early", "late") for kind in DERATE_KINDS if (side, kind) not in factors]
    if missing:
        raise FlowError(f"the flow's SDC sets no derate for {', '.join(missing)}")
    shares = [1.0 - factors[("early", kind)] for kind in DERATE_KINDS]
    shares += [factors[("late", kind)] - 1.0 for kind in DERATE_KINDS]
    return 100.0 * min(shares)


# path reports of report_checks

def sections(text):
    """Body of each '== heading' section of the corners report."""
    found = {}
    heading = None
    for line in text.splitlines():
        match = HEADING.match(line)
        if match:
            heading = match.group(1).strip()
            if heading in found:
                raise FlowError(f"section {heading!r} appears twice")
            found[heading] = []
        elif heading is not None:
            found[heading].append(line)
        elif line.strip():
            raise FlowError(f"text ahead of the first section: {line.strip()!r}")
    return {heading: "\n".join(lines) for heading, lines in found.items()}


def paths(text, delay=None, corner=None):
    """Every path of a report_checks listing, as a dict of its slack, arrival, capture edge and ends."""
    found = []
    current = None
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("Startpoint:"):
            if current is not None:
                raise FlowError(f"path from {current['start']} has no slack line")
            current = {"start": line.split(":", 1)[1].strip(), "edges": []}
            continue
        if current is None:
            if "slack" in line or "data arrival time" in line:
                raise FlowError(f"line outside a path: {line!r}")
            continue
        if line.startswith("Endpoint:"):
            current["end"] = line.split(":", 1)[1].strip()
        elif line.startswith("Path Type:"):
            current["type"] = line.split(":", 1)[1].strip()
        elif line.startswith("Corner:"):
            current["corner"] = line.split(":", 1)[1].strip()
        elif line.endswith("edge)") and " clock " in line:
            match = EDGE.match(line)
            if not match:
                raise FlowError(f"garbled clock edge line: {line!r}")
            current["edges"].append(float(match.group(2)))
        elif "data arrival time" in line:
            match = ARRIVAL.match(line)
            if not match:
                raise FlowError(f"garbled arrival line: {line!r}")
            if not match.group(1):
                current.setdefault("arrival", float(match.group(2)))
        elif "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"garbled slack line: {line!r}")
            slack, verdict = float(match.group(1)), match.group(2)
            if (slack < 0) != (verdict == "VIOLATED"):
                raise FlowError(f"slack {slack} is marked {verdict}")
            current["slack"] = slack
            found.append(_checked(current, delay, corner))
            current = None
    if current is not None:
        raise FlowError(f"path from {current['start']} has no slack line")
    if not found:
        raise FlowError("the listing holds no path")
    return found


def _checked(path, delay, corner):
    for key in ("end", "type", "corner", "arrival"):
        if key not in path:
            raise FlowError(f"path from {path['start']} has no {key}")
    if delay is not None and path["type"] != delay:
        raise FlowError(f"path from {path['start']} is a {path['type']} path, not {delay}")
    if corner is not None and path["corner"] != corner:
        raise FlowError(f"path from {path['start']} is timed at {path['corner']}, not {corner}")
    if len(path["edges"]) < 2:
        raise FlowError(f"path from {path['start']} has no launch and capture edges")
    # A setup or recovery check captures one period on and a hold or removal check at 0, which also
    # tells a report in ns (2.0) from one in ps.
    expected = PERIOD_PS if path["type"] == "max" else 0.0
    if abs(path["edges"][-1] - expected) > AGREEMENT_PS:
        raise FlowError(f"path from {path['start']} captures at {path['edges'][-1]}, not {expected} ps")
    return path


def worst(listed):
    """The path of least slack."""
    if not listed:
        raise FlowError("no path to pick from")
    return min(listed, key=lambda path: path["slack"])


def corner_slacks(text):
    """Worst setup and hold slack at each corner, in ps."""
    found = sections(text)
    slacks = {}
    for corner in CORNERS:
        for check, delay in (("setup", "max"), ("hold", "min")):
            heading = f"worst paths {delay} corner {corner}"
            if heading not in found:
                raise FlowError(f"the corners report has no section {heading!r}")
            slacks[(check, corner)] = worst(paths(found[heading], delay, corner))["slack"]
    return slacks


def refresh_delay_ps(text):
    """Latest arrival of the refresh outputs after the rising clk_logic at the slow corner."""
    found = sections(text)
    arrivals = []
    for port in REFRESH_PORTS:
        heading = f"path to {port} corner slow"
        if heading not in found:
            raise FlowError(f"the corners report has no section {heading!r}")
        listed = paths(found[heading], "max", "slow")
        if len(listed) != 1 or listed[0]["end"].split()[0] != port:
            raise FlowError(f"section {heading!r} does not hold exactly one path to {port}")
        arrivals.append(listed[0]["arrival"])
    return max(arrivals)


# the flow's own final report, as a check on the corners report

def finish_worst(text):
    """Worst setup slack of report_worst_slack and worst hold slack of report_checks -path_delay min, over both corners."""
    setup = [float(match.group(1)) for match in map(WORST_SLACK.match, map(str.strip, text.splitlines())) if match]
    if len(setup) != 1:
        raise FlowError(f"the final report holds {len(setup)} worst slack lines, not one")
    hold = None
    for block in re.split(r"^=+[ \t]*$", text, flags=re.MULTILINE):
        lines = block.strip().splitlines()
        if lines and lines[0].strip() == "finish report_checks -path_delay min":
            hold = worst(paths("\n".join(lines[1:]), "min"))["slack"]
    if hold is None:
        raise FlowError("the final report has no report_checks -path_delay min section")
    return setup[0], hold


# one run

def run_folders(work):
    """Reports, logs and results of the dll_ctrl run under an ORFS WORK_HOME."""
    work = pathlib.Path(work)
    tail = pathlib.Path("asap7") / "dll_ctrl" / "base"
    return {name: work / name / tail for name in ("reports", "logs", "results")}


def figures(work):
    """Every figure of the flow bench from the run under work, slack in ns and the refresh delay in ps."""
    folders = run_folders(work)
    violations = router_violations(read_text(folders["logs"] / "5_2_route.log"),
                                   read_text(folders["reports"] / "5_route_drc.rpt"))
    derate = derate_pct(read_text(folders["results"] / "6_final.sdc"))
    corners_text = read_text(folders["reports"] / "6_corners.rpt")
    slacks = corner_slacks(corners_text)
    refresh = refresh_delay_ps(corners_text)

    setup, hold = finish_worst(read_text(folders["reports"] / "6_finish.rpt"))
    for check, overall in (("setup", setup), ("hold", hold)):
        least = min(slacks[(check, corner)] for corner in CORNERS)
        if abs(least - overall) > AGREEMENT_PS:
            raise FlowError(f"worst {check} slack of the corners report, {least} ps, differs from the "
                            f"final report's {overall} ps")

    result = {"router_violations": violations, "derate_pct": derate}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            result[f"{check}_slack_{corner}_ns"] = slacks[(check, corner)] / 1000.0
    result["refresh_delay_slow_ps"] = refresh
    return result

import json
import math
import re
import xml.etree.ElementTree as ET

ROUTE_KEY = "detailedroute__route__drc_errors"
STA_LINE = re.compile(r"^flow_sta (?P<name>\w+) = (?P<value>\S+)$")
STA_NAMES = ("setup_slack_ps", "hold_slack_ps", "derate_late", "derate_early")


def drc_errors(lyrdb):
    """DRC items in a KLayout report database (XML text)."""
    return len(_report(lyrdb)[1])


def _report(lyrdb):
    try:
        root = ET.fromstring(lyrdb)
    except ET.ParseError as err:
        raise ValueError(f"drc: the report is not XML ({err})") from None
    if root.tag != "report-database":
        raise ValueError(f"drc: {root.tag!r} is not a KLayout report database")
    items = root.find("items")
    categories = root.find("categories")
    if items is None or categories is None:
        raise ValueError("drc: the report has no categories or no items section")
    if len(categories) == 0:
        raise ValueError("drc: the report lists no rule categories; the deck did not run")
    found = items.findall("item")
    if len(found) != len(items):
        raise ValueError("drc: the items section holds something other than items")
    return categories, found


def rule_of(name):
    """A rule's name as the deck means it: an output whose name and description were written as two
    adjacent strings (Ruby joins them) is named by its rule, "R.1R.1 : text" -> "R.1"."""
    joined = re.match(r"(\S+?)\1 : ", name)
    return joined[1] if joined else name


def _items_by_rule(lyrdb):
    """(rule names in the report's order, [(rule, item element)]), a blank rule named by its description."""
    categories, found = _report(lyrdb)
    names = {}
    for category in categories.findall("category"):
        raw = category.findtext("name")
        if raw is None:
            raise ValueError("drc: a rule category has no name")
        name = rule_of(raw.strip())
        if not name:
            name = (category.findtext("description") or "").split(" ")[0].strip()
            if not name:
                raise ValueError("drc: a rule has neither a name nor a description")
        names[raw] = name
    items = []
    for item in found:
        text = item.findtext("category")
        if text is None or len(text) < 2 or text[0] != "'" or text[-1] != "'":
            raise ValueError(f"drc: an item's rule {text!r} is garbled")
        raw = text[1:-1]
        if raw not in names:
            raise ValueError(f"drc: an item names the rule {raw!r}, which the report does not list")
        items.append((names[raw], item))
    return list(dict.fromkeys(names.values())), items


def drc_by_rule(lyrdb):
    """DRC items by rule, {rule: count}, in the report's order of rules; their sum is drc_errors."""
    order, items = _items_by_rule(lyrdb)
    counts = {}
    for name, _ in items:
        counts[name] = counts.get(name, 0) + 1
    return {name: counts[name] for name in order if name in counts}


def drc_markers(lyrdb):
    """Every marker as (rule, cell, its first value's text)."""
    markers = []
    for name, item in _items_by_rule(lyrdb)[1]:
        cell = (item.findtext("cell") or "").strip()
        values = item.find("values")
        text = values.findtext("value") if values is not None else None
        if not cell or not text:
            raise ValueError(f"drc: a {name} item names no cell or holds no value")
        markers.append((name, cell, text.strip()))
    return markers


def drc_by_cell(lyrdb):
    """DRC items by rule and by the cell that holds them, {(rule, cell): count}: a marker in a
    library cell lies in every placement of it, one at the top cell lies between cells or in the
    routing."""
    counts = {}
    for name, item in _items_by_rule(lyrdb)[1]:
        cell = (item.findtext("cell") or "").strip()
        if not cell:
            raise ValueError(f"drc: a {name} item names no cell")
        counts[(name, cell)] = counts.get((name, cell), 0) + 1
    return counts


def figure_name(rule):
    """A rule as a figure's name: drc_ and the rule with every other character an underscore."""
    return "drc_" + re.sub(r"[^A-Za-z0-9]", "_", rule)


def route_violations(metrics):
    """The detailed router's violation count from its metrics JSON (text)."""
    try:
        data = json.loads(metrics)
    except json.JSONDecodeError as err:
        raise ValueError(f"route: the metrics are not JSON ({err})") from None
    if not isinstance(data, dict) or ROUTE_KEY not in data:
        raise ValueError(f"route: no {ROUTE_KEY} in the metrics")
    value = data[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"route: {ROUTE_KEY} = {value!r} is not a count")
    return value


def sta_figures(log):
    """Slack in ps and the derate factors from flow/sta.tcl's output at one corner."""
    lines = [line.strip() for line in log.splitlines()]
    try:
        begin = lines.index("flow_sta check_setup begin")
        end = lines.index("flow_sta check_setup end")
    except ValueError:
        raise ValueError("sta: the check_setup section is missing") from None
    if end < begin:
        raise ValueError("sta: the check_setup section is garbled")
    findings = [line for line in lines[begin + 1:end] if line]
    if findings:
        raise ValueError("sta: check_setup found unconstrained or unclocked paths: " + "; ".join(findings[:4]))
    figures = {}
    for line in lines:
        if not line.startswith("flow_sta ") or "check_setup" in line:
            continue
        found = STA_LINE.match(line)
        if not found:
            raise ValueError(f"sta: garbled line {line!r}")
        name, text = found["name"], found["value"]
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"sta: {name} = {text!r} is not a number") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ValueError(f"sta: {name} = {text} (nothing timed?)")
        if name in figures:
            raise ValueError(f"sta: {name} printed twice")
        figures[name] = value
    missing = [name for name in STA_NAMES if name not in figures]
    if missing:
        raise ValueError("sta: no " + ", ".join(missing))
    return figures


def derate_pct(late, early):
    """The derate in percent that both sides apply: late factors above 1, early below."""
    if not 0.5 < early <= 1.0 <= late < 1.5:
        raise ValueError(f"derate: late {late} and early {early} are not derate factors")
    return round(min(late - 1.0, 1.0 - early) * 100.0, 2)


def cts_hold_figures(log, corners):
    """Hold slack in ps at each corner from flow/cts_hold.tcl's output: {hold_slack_CORNER_ps: value}."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("flow_cts hold_slack_"):
            continue
        m = re.fullmatch(r"flow_cts (hold_slack_\w+_ps) = (\S+)", line.strip())
        if not m:
            raise ValueError(f"cts: garbled line {line!r}")
        try:
            value = float(m[2])
        except ValueError:
            raise ValueError(f"cts: {m[1]} = {m[2]!r} is not a number") from None
        if not math.isfinite(value) or abs(value) > 1e6 or m[1] in found:
            raise ValueError(f"cts: {m[1]} = {m[2]} (untimed, or printed twice)")
        found[m[1]] = value
    if "flow_cts end" not in log.splitlines():
        raise ValueError("cts: the hold check did not reach its end")
    wanted = {f"hold_slack_{c}_ps" for c in corners}
    if set(found) != wanted:
        raise ValueError(f"cts: hold at {sorted(found)}, not at {sorted(wanted)}")
    return found

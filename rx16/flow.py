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


def drc_by_rule(lyrdb):
    """DRC items by rule, {rule: count}, in the report's order of rules; their sum is drc_errors."""
    categories, found = _report(lyrdb)
    names = {}
    for category in categories.findall("category"):
        raw = category.findtext("name")
        if raw is None:
            raise ValueError("drc: a rule category has no name")
        name = raw.strip()
        if not name:
            name = (category.findtext("description") or "").split(" ")[0].strip()
            if not name:
                raise ValueError("drc: a rule has neither a name nor a description")
        names[raw] = name
    counts = {}
    for item in found:
        text = item.findtext("category")
        if text is None or len(text) < 2 or text[0] != "'" or text[-1] != "'":
            raise ValueError(f"drc: an item's rule {text!r} is garbled")
        raw = text[1:-1]
        if raw not in names:
            raise ValueError(f"drc: an item names the rule {raw!r}, which the report does not list")
        counts[names[raw]] = counts.get(names[raw], 0) + 1
    order = list(dict.fromkeys(names.values()))
    return {name: counts[name] for name in order if name in counts}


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

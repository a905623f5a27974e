import re
import xml.etree.ElementTree as ET

from rx16 import flow

TEXT = re.compile(r"<text>\n?(.*?)</text>", re.S)
STRING = re.compile(r'"(?:[^"\\]|\\.)*"|\'(?:[^\'\\]|\\.)*\'')
NAME = re.compile(r"[A-Za-z_]\w*")
ASSIGN = re.compile(r"^\s*(?:(?P<one>[A-Za-z_]\w*)|\((?P<many>[\w\s,]+)\))\s*=(?![=~])")
FORGET = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\.forget\s*$")
OUTPUT = re.compile(r"\.output\(\s*(?P<name>(?:\"(?:[^\"\\]|\\.)*\"\s*)+)")
OPENS = ("if", "unless", "def", "class", "module", "while", "until", "case", "begin")
ENTITIES = {"&amp;": "&", "&lt;": "<", "&gt;": ">", "&quot;": '"', "&apos;": "'"}


class Group:
    """One script of the split deck: the keys that chose its outputs, its text, the rules it
    outputs at top level with their counts, and every rule it may output."""

    def __init__(self, keys, text, rules, allowed):
        self.keys, self.text, self.rules, self.allowed = keys, text, rules, allowed


class Unit:
    """One statement of the deck: a line, or a block from its opener to its end."""

    def __init__(self, lines, top):
        self.text = "\n".join(lines)
        self.top = top
        code = "\n".join(_bare(line) for line in lines)
        self.outputs = [_literal(m["name"]) for m in OUTPUT.finditer(_plain("\n".join(_code(line) for line in lines)))]
        assign, forget = ASSIGN.match(code), FORGET.match(code)
        self.forgets = forget["name"] if forget and len(lines) == 1 else None
        self.defines = set()
        rhs = code
        if assign and len(lines) == 1 and not self.outputs:
            self.defines = set((assign["one"] or assign["many"]).replace(",", " ").split())
            rhs = code[assign.end():]
        self.uses = set(NAME.findall(rhs)) if not self.forgets else set()
        self.blank = not code.strip()


def _code(line):
    """A line without its comment: the first # outside a string ends it."""
    quote, escaped = None, False
    for i, char in enumerate(line):
        if escaped:
            escaped = False
        elif quote:
            if char == "\\":
                escaped = True
            elif char == quote:
                quote = None
        elif char in "\"'":
            quote = char
        elif char == "#":
            return line[:i]
    return line


def _bare(line):
    """A line's code with its strings emptied and its comment cut."""
    return STRING.sub('""', _code(line))


def _plain(text):
    for entity, char in ENTITIES.items():
        text = text.replace(entity, char)
    return text


def _literal(run):
    """A run of adjacent Ruby string literals as Ruby joins them."""
    return "".join(bytes(s[1:-1], "utf-8").decode("unicode_escape") for s in STRING.findall(run))


def _units(script):
    lines, units, i = script.split("\n"), [], 0
    while i < len(lines):
        first = _bare(lines[i]).split()
        if first and first[0] in OPENS and not re.search(r"\bend\s*$", _bare(lines[i])):
            depth, j = 0, i
            while j < len(lines):
                words = _bare(lines[j]).split()
                if words and words[0] in OPENS:
                    depth += 1
                depth += len(re.findall(r"\bdo\b(?:\s*\|[^|]*\|)?\s*$", " ".join(words)))
                if words and words[0] == "end":
                    depth -= 1
                if depth == 0:
                    break
                j += 1
            if depth:
                raise ValueError(f"drc deck: the block opened at line {i + 1} has no end")
            units.append(Unit(lines[i:j + 1], False))
            i = j + 1
            continue
        plain = _bare(lines[i])
        if plain.count("(") != plain.count(")"):
            raise ValueError(f"drc deck: line {i + 1} does not close its parentheses")
        units.append(Unit([lines[i]], True))
        i += 1
    return units


def outputs(deck):
    """The deck's outputs in order: (rule name as written, occurrence of that name)."""
    found, seen = [], {}
    for unit in _units(_script(deck)[1]):
        for name in unit.outputs:
            found.append((name, seen.get(name, 0)))
            seen[name] = seen.get(name, 0) + 1
    return found


def _script(deck):
    match = TEXT.search(deck)
    if not match:
        raise ValueError("drc deck: no <text> section")
    return match, match.group(1)


def split(deck, groups):
    """The deck as one script per group of outputs, each with only the statements its outputs need.

    groups: a list of lists of keys, a key being "RULE" (every output of that name) or "RULE#k" (its
    k-th output, from 0); one more group takes every output that no key names. Setup statements
    stay in every script, assignments only where an output of the group needs them (walked back
    through the deck), a .forget only behind the assignment it forgets. Returns a Group for each,
    the last group's keys being None.
    """
    match, script = _script(deck)
    units = _units(script)
    owner, seen, taken = {}, {}, set()
    for u, unit in enumerate(units):
        for name in unit.outputs:
            k = seen.get(name, 0)
            seen[name] = k + 1
            for g, keys in enumerate(groups):
                for key in keys:
                    rule = flow.rule_of(name)
                    if key in (name, rule) or key in (f"{name}#{k}", f"{rule}#{k}"):
                        if (u, name, k) in owner:
                            raise ValueError(f"drc split: {name} #{k} is named by two groups")
                        owner[(u, name, k)] = g
                        taken.add(key)
            owner.setdefault((u, name, k), len(groups))
    for keys in groups:
        for key in keys:
            if key not in taken:
                raise ValueError(f"drc split: no output of the deck is {key!r}")
    for u, unit in enumerate(units):
        mine = {owner[key] for key in owner if key[0] == u}
        if len(mine) > 1:
            raise ValueError(f"drc split: one statement holds outputs of two groups: {unit.text[:80]!r}")
    result = []
    for g in range(len(groups) + 1):
        keep, needed, rules, allowed = [False] * len(units), set(), {}, set()
        for u in range(len(units) - 1, -1, -1):
            unit = units[u]
            if unit.outputs:
                if {owner[key] for key in owner if key[0] == u} == {g}:
                    keep[u] = True
                    allowed |= set(unit.outputs)
                    for name in unit.outputs if unit.top else ():
                        rules[name] = rules.get(name, 0) + 1
            elif unit.defines:
                if unit.defines & needed:
                    keep[u] = True
                    needed -= unit.defines
            elif not unit.forgets and not unit.blank:
                keep[u] = True
            if keep[u]:
                needed |= unit.uses
        defined = set()
        for u, unit in enumerate(units):
            if keep[u]:
                defined |= unit.defines
            elif unit.forgets and unit.forgets in defined:
                keep[u] = True
        body = "\n".join(unit.text for u, unit in enumerate(units) if keep[u])
        text = deck[:match.start(1)] + body + "\n" + deck[match.end(1):]
        result.append(Group(groups[g] if g < len(groups) else None, text, dict(reversed(list(rules.items()))), allowed))
    return result


def check_group(report, group):
    """A group's report must list every rule its script outputs at top level, and no other."""
    categories, _ = flow._report(report)
    listed = {c.findtext("name") for c in categories.findall("category")}
    extra = listed - group.allowed
    if extra:
        raise ValueError(f"drc split: the report lists rules its script does not output: {sorted(extra)[:4]}")
    missing = set(group.rules) - listed
    if missing:
        raise ValueError(f"drc split: the report lacks rules its script outputs (it stopped early?): {sorted(missing)[:4]}")


def merge(reports):
    """Several KLayout report databases (XML text) as one: rules and cells by name, every item."""
    if not reports:
        raise ValueError("drc merge: no reports")
    roots = []
    for text in reports:
        flow._report(text)
        roots.append(ET.fromstring(text))
    first = roots[0]
    categories, cells, items = first.find("categories"), first.find("cells"), first.find("items")
    if cells is None:
        cells = ET.SubElement(first, "cells")
    have = {c.findtext("name") for c in categories.findall("category")}
    cell_names = {c.findtext("name") for c in cells.findall("cell")}
    for root in roots[1:]:
        for category in root.find("categories").findall("category"):
            if category.findtext("name") not in have:
                categories.append(category)
                have.add(category.findtext("name"))
        for cell in (root.find("cells") if root.find("cells") is not None else []):
            if cell.findtext("name") not in cell_names:
                cells.append(cell)
                cell_names.add(cell.findtext("name"))
        for item in root.find("items").findall("item"):
            items.append(item)
    return ET.tostring(first, encoding="unicode")

"""UNMET.md: the one list of figures the project has not met yet.

A goal test never loosens its threshold. It calls `goal()`: a met figure
passes only if UNMET.md has no row for it (a stale row fails), a missed
figure passes only while UNMET.md has a row for it whose measured value is
the one just measured (within `rel`), so the list always says the truth.

Row format (the `figure` column):  <key> measured <value> <unit> (<reason>)
e.g.  | 1 | NED <= 1 %: qs_and2_sabl_1 slow measured 1.23 % (wiring) | tests/test_memory.py | 2026-12-16 |
"""
import math
import re

from qs import paths

UNMET = paths.ROOT / "UNMET.md"


def rows(text=None):
    """[(figure text, where)] of the table rows in UNMET.md."""
    text = UNMET.read_text() if text is None else text
    out = []
    for ln in text.splitlines():
        f = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(f) >= 3 and f[0].isdigit():
            out.append((f[1], f[2]))
    return out


def measured(key, text=None):
    """The value a row for `key` states after 'measured', or None without such a row."""
    for fig, _ in rows(text):
        if fig.startswith(key + " measured"):
            m = re.match(r"\s*measured\s+(-?[\d.]+(?:e[-+]?\d+)?|nan)", fig[len(key):])
            return float(m.group(1)) if m else float("nan")
    return None


def goal(key, value, met, rel=0.05, text=None):
    """None if the goal's state agrees with UNMET.md, else the reason it does not."""
    row = measured(key, text)
    if met:
        return None if row is None else f"'{key}' is met ({value:.4g}) but UNMET.md still lists it"
    if row is None:
        return f"'{key}' missed: measured {value:.4g}; fix it or add a row to UNMET.md"
    if math.isnan(row) and math.isnan(value):       # no figure (e.g. no edge of that kind)
        return None
    if not abs(value - row) <= rel * abs(row):
        return f"'{key}': UNMET.md says {row:g}, measured {value:.4g}; update the row"
    return None


ROW = re.compile(r"^\|\s*(\d+)\s*\|(.*)\|([^|]*)\|([^|]*)\|\s*$")   # number, figure (may hold |), where, since


def record(key, value, unit, reason, where, since, text=None):
    """UNMET.md's text with the row for `key` set to `value` (added at the end, or replaced in
    place with its place and date kept); rows are numbered again from 1."""
    text = UNMET.read_text() if text is None else text
    fig = f"{key} measured {value:.4g} {unit} ({reason})"
    lines, done = text.splitlines(), False
    for i, ln in enumerate(lines):
        m = ROW.match(ln)
        if m and m.group(2).strip().startswith(key + " measured"):
            lines[i] = f"| {m.group(1)} | {fig} |{m.group(3)}|{m.group(4)}|"
            done = True
    if not done:
        lines.append(f"| 0 | {fig} | {where} | {since} |")
    return _renumber(lines)


def drop(key, text=None):
    """UNMET.md's text without the row for `key` (a goal now met)."""
    text = UNMET.read_text() if text is None else text
    return _renumber([ln for ln in text.splitlines()
                      if not ((m := ROW.match(ln)) and m.group(2).strip().startswith(key + " measured"))])


def _renumber(lines):
    n = 0
    for i, ln in enumerate(lines):
        m = ROW.match(ln)
        if m:
            n += 1
            lines[i] = f"| {n} |" + ln[m.end(1):].split("|", 1)[1]
    return "\n".join(lines) + "\n"

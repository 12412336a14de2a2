#!/usr/bin/env python3
# ==============================================================================
# table_io.py -- tables of the link model, written and read
# ==============================================================================

import math
import re
from pathlib import Path

from link import SimError

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def write_table(path, title, keys=(), columns=None, rows=()):
    """One table: a title comment, `name = value` keys, then rows under a column comment."""
    lines = ["# %s" % title]
    for name, value in keys:
        if not re.match(r"^[A-Za-z_][A-Za-z_0-9]*$", name):
            raise ValueError("bad key name %r" % name)
        lines.append("%s = %s" % (name, format_number(value)))
    if columns:
        lines.append("# " + "  ".join(columns))
        for row in rows:
            if len(row) != len(columns):
                raise ValueError("row of %d values under %d columns" % (len(row), len(columns)))
            lines.append("  ".join(format_number(v) for v in row))
    elif rows:
        raise ValueError("rows without columns")
    Path(path).write_text("\n".join(lines) + "\n")


def format_number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError("%r is not a finite number" % (value,))
    if isinstance(value, int):
        return "%d" % value
    return "%.6g" % value if abs(value) < 1e-3 and value != 0.0 else "%.6f" % value


def read_table(path, keys=(), columns=0, min_rows=0, max_rows=None, rising=True):
    """Keys and rows of a table; a missing key, a bad row or rows out of order fail with the line."""
    found, rows = {}, []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise SimError("cannot read %s: %s" % (path, err.strerror))
    for number, line in enumerate(lines, 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        where = "%s:%d" % (path, number)
        if "=" in body:
            name, _, value = body.partition("=")
            name = name.strip()
            if not re.match(r"^[A-Za-z_][A-Za-z_0-9]*$", name):
                raise SimError("%s: bad key name %r" % (where, name))
            if name in found:
                raise SimError("%s: key %s given twice" % (where, name))
            found[name] = parse_number(value.strip(), where)
            continue
        row = [parse_number(word, where) for word in body.split()]
        if len(row) != columns:
            raise SimError("%s: %d values, %d expected" % (where, len(row), columns))
        if rising and rows and not row[0] > rows[-1][0]:
            raise SimError("%s: first column does not rise" % where)
        rows.append(row)
    for name in keys:
        if name not in found:
            raise SimError("%s: no key %s" % (path, name))
    if len(rows) < min_rows or (max_rows is not None and len(rows) > max_rows):
        raise SimError("%s: %d rows" % (path, len(rows)))
    return found, rows


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SimError("%s: %r is not a number" % (where, text))
    if not math.isfinite(value):
        raise SimError("%s: %r is not finite" % (where, text))
    return value

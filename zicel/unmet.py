"""reports/unmet.md: the one list of figures the library has set itself and not yet
met. Rows are added when an issue sets a target and removed when a command shows
it met; nothing else may stand in for a missing or failing figure. CI prints it
last (`python3 -m zicel.unmet`); no release (a version without .dev, a tag) is cut
while it holds a row (tests/test_release.py)."""
from __future__ import annotations

import sys

from . import tools
from .errors import ZicelError

PATH = tools.REPORTS / "unmet.md"
COLUMNS = ["figure", "target", "measured now", "command that measures it", "issue"]


def rows(path=PATH) -> list[dict]:
    """The table's rows as dicts; a malformed table raises."""
    lines = [ln.strip() for ln in path.read_text().splitlines() if ln.strip().startswith("|")]
    if not lines:
        raise ZicelError(f"{path}: no table; it needs the columns {' | '.join(COLUMNS)}")
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    if head != COLUMNS:
        raise ZicelError(f"{path}: columns {head}, want {COLUMNS}")
    out = []
    for ln in lines[2:]:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if len(cells) != len(COLUMNS) or not all(cells):
            raise ZicelError(f"{path}: row {ln!r} needs a value in each of {', '.join(COLUMNS)}")
        out.append(dict(zip(COLUMNS, cells)))
    return out


def main() -> int:
    try:
        r = rows()
    except ZicelError as e:
        print(f"unmet: {e}", file=sys.stderr)
        return 1
    if not r:
        print("none")
        return 0
    for x in r:
        print(f"- {x['figure']}: target {x['target']}, now {x['measured now']} ({x['issue']}; {x['command that measures it']})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Characterisation keyed by content: the key of every deck and of every cell at a corner.

The key of a cell at a corner (cell_key) is a sha256 over everything that makes its
tables and over nothing else, and holds no path, so two checkouts of the same commit on
two machines with the same kit and ngspice compute the same key:
  - the fingerprint of the simulator (fingerprint): the kit's model files and OSDI
    libraries (kit.MODELS, by content) and the ngspice binary on PATH (by content);
  - the text of every first deck of every bench of the cell at the corner (a bench's later
    decks, its retries with longer windows and the leakage DC decks, are built from the first
    ones' results, which are bit-deterministic), with the content of each file it `.include`s
    (the cell's extracted netlist) in place of the file's path;
  - the .spiceinit of every folder the cell's decks run in (spice.init_text: the kit's, one
    thread, the bench's own commands: a first deck's, and those a bench names for its later
    decks, INITS, as the leakage bench's DC decks).
What the key does not hold is the code of the benches: the later decks are built from the first
decks' results by it, and it reads every result; a change to it that leaves the first decks as
they were changes no key. CI's cold list (config.COLD: one cell of every family, every corner,
simulated on every run) is what shows such a change.
The same deck key (deck_key) names a deck's kept .meas values in build/sim/cache.

The committed Liberty records the key of every cell beside its group, with a sha256 of the
group's own text (key_line, read_key_line): a group whose key is the one computed now is
taken from the file; a table edited in the file, or a group left stale, no longer matches
its text hash (checks.lib_check).
"""
from __future__ import annotations

import hashlib
import re
from functools import lru_cache
from pathlib import Path

from .. import kit, spice, tools
from ..cells import Cell
from ..corners import Corner
from ..errors import ZicelError

INCLUDE = re.compile(r"^\.include\s+(\S+)[ \t]*$", re.M)
KEY_LINE = re.compile(r"^  /\* zicel key: (\S+) (\S+) inputs=([0-9a-f]{64}) text=([0-9a-f]{64}) \*/$")
KEY_HEAD = "  /* zicel key:"      # how every key line starts (a line that starts so and does not parse is garbled)


def sha256(data: bytes | str) -> str:
    return hashlib.sha256(data.encode() if isinstance(data, str) else data).hexdigest()


def ngspice_binary() -> Path:
    """The ngspice that spice.run starts (PATH), its real file."""
    return Path(tools.tool("ngspice")).resolve()


@lru_cache(maxsize=None)
def _fingerprint(models: tuple, binary: Path) -> str:
    h = hashlib.sha256()
    for folder in models:
        if not folder.is_dir():
            raise ZicelError(f"{folder} missing: the kit's ngspice models")
        for f in sorted(p for p in folder.rglob("*") if p.is_file()):
            h.update(f"{f.relative_to(folder.parent)}\0".encode() + hashlib.sha256(f.read_bytes()).digest())
    h.update(b"ngspice\0" + hashlib.sha256(binary.read_bytes()).digest())
    return h.hexdigest()


def fingerprint() -> str:
    """sha256 of the kit's model files and OSDI libraries (names relative to libs.tech/ngspice,
    contents) and of the ngspice binary's content."""
    return _fingerprint(tuple(kit.root() / m for m in kit.MODELS), ngspice_binary())


def path_free(deck: str) -> str:
    """DECK with each `.include FILE` line's path replaced by the sha256 of FILE's content."""
    def sub(m):
        f = Path(m.group(1))
        if not f.is_file():
            raise ZicelError(f"a deck includes {f}, which does not exist: run zicel pex first")
        return f".include sha256:{sha256(f.read_bytes())}"
    return INCLUDE.sub(sub, deck)


def deck_key(deck: str, init: str = "") -> str:
    """The key of one deck: the fingerprint, the deck path-free, the .spiceinit it runs under."""
    return sha256("\0".join((fingerprint(), path_free(deck), spice.init_text(init))))


def cell_key(cell: Cell, c: Corner) -> str:
    """The key of CELL's tables at corner C: every bench's first decks (BENCHES, in their
    registered order), each as deck_key, and the .spiceinit of the folders a bench that runs for
    the cell names for its later decks (INITS)."""
    from .bench import BENCHES
    parts = []
    for name, bench in BENCHES.items():
        jobs = bench.jobs(cell, c)
        parts += [f"{name}:{job.name}:{deck_key(job.deck, job.init)}" for job in jobs]
        parts += [f"{name}:init:{sha256(spice.init_text(i))}" for i in (getattr(bench, "INITS", ()) if jobs else ())]
    return sha256("\n".join([fingerprint(), cell.name, c.name] + parts))


def key_line(cell: str, corner: str, inputs: str, group: str) -> str:
    """The line written just before a cell's group: its key and the sha256 of GROUP's text."""
    return f"{KEY_HEAD} {cell} {corner} inputs={inputs} text={sha256(group)} */"


def read_key_line(line: str, cell: str, corner: str) -> tuple[str, str]:
    """(inputs, text hash) of a key line written for CELL at CORNER; ZicelError naming the
    cell and corner when the line is not such a line."""
    m = KEY_LINE.match(line)
    if not line.startswith(KEY_HEAD):
        raise ZicelError(f"{cell} {corner}: no key line before the cell's group (found {line.strip()[:60]!r})")
    if not m:
        raise ZicelError(f"{cell} {corner}: garbled key line {line.strip()[:120]!r}")
    if (m.group(1), m.group(2)) != (cell, corner):
        raise ZicelError(f"{cell} {corner}: the key line before the group is for {m.group(1)} {m.group(2)}")
    return m.group(3), m.group(4)

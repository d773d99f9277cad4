"""The machine: the tools on PATH and their versions, build/ paths, atomic
writes, content keys of caches and bounded parallel runs. (The kit and runs of
tools in its environment: zicel.kit.)"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import threading
import time
from contextlib import contextmanager
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

from .errors import ZicelError

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("ZICEL_BUILD", ROOT / "build"))
MACROS = ROOT / "macros"
DECKS = ROOT / "decks"
REPORTS = ROOT / "reports"


def build(*parts: str) -> Path:
    p = BUILD.joinpath(*parts)
    p.parent.mkdir(parents=True, exist_ok=True)
    return p


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise ZicelError(f"{name} not found on PATH; install it or add its folder to PATH")
    return path


@lru_cache(maxsize=None)
def version(name: str) -> str:
    """The first line a tool prints of its version (part of the cache keys)."""
    flag = {"klayout": "-v", "ngspice": "-v"}.get(name, "--version")
    p = subprocess.run([tool(name), flag], capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    return next((ln.strip(" *") for ln in (p.stdout + p.stderr).splitlines() if re.search(r"\d+\.\d+|-\d+", ln)), "?")


def write_atomic(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")  # one per writer
    tmp.write_text(text)
    tmp.replace(path)


def digest(*items) -> str:
    """sha256 over ITEMS: a Path contributes its contents (a folder: every file under
    it, by relative name), anything else its str(). The key of every cache."""
    h = hashlib.sha256()
    for it in items:
        if isinstance(it, Path):
            files = sorted(p for p in it.rglob("*") if p.is_file()) if it.is_dir() else [it]
            for f in files:
                h.update(str(f.relative_to(it) if it.is_dir() else f.name).encode())
                h.update(f.read_bytes() if f.exists() else b"<missing>")
        else:
            h.update(str(it).encode())
        h.update(b"\0")
    return h.hexdigest()


def jobs() -> int:
    """ZICEL_JOBS, at most the cores this process may run on (taskset, cgroup cpusets)."""
    cores = len(os.sched_getaffinity(0))
    return max(1, min(cores, int(os.environ.get("ZICEL_JOBS", "0")) or cores))


PROGRESS_EVERY = 10.0   # s between progress lines of a long step


def parallel(fn, items, progress=None, label: str = "", say=print):
    """Map FN over ITEMS on jobs() threads (each runs one external tool), in order.
    With LABEL, a line 'LABEL: done/total, elapsed, estimate' at most every
    PROGRESS_EVERY seconds while it runs."""
    items = list(items)
    results = []
    t0 = last = time.time()
    with ThreadPoolExecutor(max_workers=jobs()) as ex:
        for k, (item, res) in enumerate(zip(items, ex.map(fn, items)), 1):
            if progress:
                progress(item, res)
            results.append(res)
            now = time.time()
            if label and now - last >= PROGRESS_EVERY and k < len(items):
                last = now
                say(f"{label}: {k}/{len(items)} done, {now - t0:.0f} s elapsed,"
                    f" about {(now - t0) / k * (len(items) - k):.0f} s left")
    return results


@contextmanager
def heartbeat(label: str, say=print, every: float = 3 * PROGRESS_EVERY):
    """While the block runs (one long tool run), a line 'LABEL: N s elapsed' every EVERY seconds."""
    stop = threading.Event()
    t0 = time.time()

    def beat():
        while not stop.wait(every):
            say(f"{label}: still running, {time.time() - t0:.0f} s elapsed")
    th = threading.Thread(target=beat, daemon=True)
    th.start()
    try:
        yield
    finally:
        stop.set()
        th.join()

"""The block flows of a test session, and the kit DRC of the cell gallery, run in a process of
their own beside the cell stages.

OpenROAD, a block's kit DRC and LVS, ORFS and LibreLane, and the kit DRC of the cell gallery
(one KLayout: kit.SPLIT_FROM), run mostly on one core, while the cell stages (fault sweep,
logic proofs, Liberty) keep both cores busy with their pools of one-thread runs. So these
do not wait for their tests: as soon as the cells are drawn (the `generated` fixture,
before the first test), one forked process runs every flow the session's test files need,
one after another (FLOWS, longest first), each result pickled into build/flows/KEY.pickle;
the block tests, which the session orders last (conftest), take them (result()). The
process is forked, so it has the session's state as it was at that point and nothing a test
changes later (a monkeypatched build folder) reaches it. A flow that raised is raised again,
with its traceback, by the test that takes it; a process that ended without a result is an
error, never a pass.
"""
from __future__ import annotations

import os
import pickle
import resource
import signal
import time
import traceback
from pathlib import Path

from zicel import tools
from zicel.errors import ZicelError


def _quiet(*_):
    pass


def _block(name, corners=None):
    def run():
        from zicel.blocks import benches, flow
        if corners:   # one ring at one corner in CI (tests/test_ring.py says why)
            benches.get(name).corners = corners
        return flow.run_block(name, say=_quiet, write_report=False)
    return run


def _orfs():
    from zicel.blocks import orfs
    return orfs.run_orfs("muller8", say=_quiet)


def _librelane():
    from zicel.blocks import librelane
    return librelane.run_librelane("muller8", say=_quiet)


def _drc_gallery():
    from zicel import cells
    from zicel.verify import gallery
    return gallery.drc(cells.select("all"), say=_quiet)


# test file -> (flow key, the flow); the order is the order they run in (longest first)
FLOWS = {
    "test_large_block.py": ("hs1k", _block("hs1k")),
    "test_signoff.py": ("drc_gallery", _drc_gallery),
    "test_ring.py": ("ring_cma", _block("ring_cma", ("tt",))),
    "test_fifo8.py": ("fifo8", _block("fifo8")),
    "test_librelane.py": ("librelane_muller8", _librelane),
    "test_block.py": ("muller8", _block("muller8")),
    "test_orfs.py": ("orfs_muller8", _orfs),
    "test_arb2.py": ("arb2", _block("arb2")),
}
BY_KEY = {key: fn for key, fn in FLOWS.values()}

_state: dict = {"files": set(), "pid": None}


def folder() -> Path:
    return tools.BUILD / "flows"


def _cpu() -> float:
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def _picklable(x):
    """X with what pickle cannot take (a KLayout report database) replaced by its str()."""
    try:
        pickle.dumps(x)
        return x
    except Exception:  # noqa: BLE001 - any unpicklable value
        if isinstance(x, dict):
            return {k: _picklable(v) for k, v in x.items()}
        if isinstance(x, (list, tuple)):
            return type(x)(_picklable(v) for v in x)
        return str(x)


def _write(path: Path, obj) -> None:
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_bytes(pickle.dumps(obj))
    tmp.replace(path)


def _run(keys: list[str], out: Path) -> None:
    """The flows' process: every flow of KEYS in turn, each result pickled."""
    t0, c0 = time.time(), _cpu()
    for key in keys:
        t, c = time.time(), _cpu()
        try:
            res = {"ok": True, "result": _picklable(BY_KEY[key]())}
        except BaseException as e:  # noqa: BLE001 - reported by the test that takes the result
            res = {"ok": False, "error": f"{type(e).__name__}: {e}", "trace": traceback.format_exc()}
        res.update(seconds=time.time() - t, cpu=_cpu() - c)
        _write(out / f"{key}.pickle", res)
    _write(out / "done.pickle", {"seconds": time.time() - t0, "cpu": _cpu() - c0, "keys": keys})


def collected(files: set[str]) -> None:
    """The session's test files (conftest's collection hook): the flows to run are theirs."""
    _state["files"] = set(files)


def wanted() -> list[str]:
    return [key for f, (key, _) in FLOWS.items() if f in _state["files"]]


def start() -> None:
    """Start the flows' process once (the `generated` fixture, when the cells are drawn). It is
    forked twice, so that it is no child of the session: no wait of the session's (a process
    pool's clean-up) takes it, and its CPU is its own (done.pickle), outside the stages'."""
    keys = wanted()
    if _state["pid"] is not None or not keys:
        return
    out = folder()
    out.mkdir(parents=True, exist_ok=True)
    for old in list(out.glob("*.pickle")) + [out / "pid"]:
        old.unlink(missing_ok=True)
    first = os.fork()
    if first == 0:                       # the go-between: starts the flows' process, ends at once
        try:
            os.setsid()                  # a session and process group of its own (finish() ends it)
            if os.fork() == 0:
                try:
                    (out / "pid").write_text(str(os.getpid()))
                    _run(keys, out)
                finally:
                    os._exit(0)          # never pytest's teardown in a forked copy
        finally:
            os._exit(0)
    os.waitpid(first, 0)
    while not (out / "pid").exists():   # written first thing by the flows' process
        time.sleep(0.05)
    _state["pid"] = int((out / "pid").read_text())


def _alive(pid: int) -> bool:
    """PID runs (a zombie left to a parent that does not reap counts as ended)."""
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0] != "Z"
    except (FileNotFoundError, IndexError):
        return False


def result(key: str) -> dict:
    """The result of flow KEY, waiting for it; its exception raised again if it raised."""
    start()
    pid, path = _state["pid"], folder() / f"{key}.pickle"
    if pid is None:
        raise ZicelError(f"flow {key}: no flows' process (its test file was not collected)")
    while not path.exists():
        if not _alive(pid):
            raise ZicelError(f"flow {key}: the flows' process ended without its result; see {folder()}")
        time.sleep(1.0)   # a look for the result each second, however long the flow takes
    return load(key, path)


def load(key: str, path: Path) -> dict:
    """The result pickled at PATH for flow KEY; the flow's exception, with its traceback, raised
    again as a ZicelError when it raised."""
    res = pickle.loads(path.read_bytes())
    if not res["ok"]:
        raise ZicelError(f"flow {key} failed in the flows' process: {res['error']}\n{res['trace']}")
    return res["result"]


def finish() -> dict | None:
    """At the session's end: the flows' process waited for (ended first, with its tools, if the
    session stopped before taking every result) -> {seconds, cpu, keys}, or None when none ran."""
    pid = _state["pid"]
    if pid is None:
        return None
    done = folder() / "done.pickle"
    every = all((folder() / f"{key}.pickle").exists() for key in wanted())
    if _alive(pid) and not done.exists() and not every:
        try:
            os.killpg(pid, signal.SIGTERM)
        except ProcessLookupError:
            pass
    while _alive(pid) and not done.exists():
        time.sleep(0.2)
    _state["pid"] = None
    return pickle.loads(done.read_bytes()) if done.exists() else None

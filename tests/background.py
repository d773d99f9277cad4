"""The block flows of a test session, run in a process of their own beside the cell stages.

OpenROAD, a block's kit DRC and LVS, ORFS and LibreLane run mostly on one core, while the
cell stages (fault sweep, logic proofs, Liberty) keep both cores busy with their pools of
one-thread runs. So the flows do not wait for their tests: as soon as the cells are drawn
(the `generated` fixture), one forked process runs every flow the session's test files need,
one after another (FLOWS, longest first), each result pickled into build/flows/KEY.pickle;
the block tests, which the session orders last (conftest), take them (result()). The
process is forked, so it has the session's state as it was at that point and nothing a test
changes later (a monkeypatched build folder) reaches it. A flow that raised is raised again,
with its traceback, by the test that takes it; a process that ended without a result is an
error, never a pass.
"""
from __future__ import annotations

import multiprocessing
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


# test file -> (flow key, the flow); the order is the order they run in (longest first)
FLOWS = {
    "test_large_block.py": ("hs1k", _block("hs1k")),
    "test_ring.py": ("ring_cma", _block("ring_cma", ("tt",))),
    "test_fifo8.py": ("fifo8", _block("fifo8")),
    "test_librelane.py": ("librelane_muller8", _librelane),
    "test_block.py": ("muller8", _block("muller8")),
    "test_orfs.py": ("orfs_muller8", _orfs),
    "test_arb2.py": ("arb2", _block("arb2")),
}
BY_KEY = {key: fn for key, fn in FLOWS.values()}

_state: dict = {"files": set(), "proc": None, "started": None, "reaped": False, "unbooked": 0.0}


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


def _run(keys: list[str], out: Path) -> None:
    """The forked process: every flow of KEYS in turn, then exit without pytest's teardown."""
    os.setpgrp()   # its own process group: the session ends the group's tools if it stops early
    t0, c0 = time.time(), _cpu()
    for key in keys:
        t, c = time.time(), _cpu()
        try:
            res = {"ok": True, "result": _picklable(BY_KEY[key]())}
        except BaseException as e:  # noqa: BLE001 - reported by the test that takes the result
            res = {"ok": False, "error": f"{type(e).__name__}: {e}", "trace": traceback.format_exc()}
        res.update(seconds=time.time() - t, cpu=_cpu() - c)
        tmp = out / f"{key}.pickle.tmp"
        tmp.write_bytes(pickle.dumps(res))
        tmp.replace(out / f"{key}.pickle")
    (out / "done.pickle").write_bytes(pickle.dumps({"seconds": time.time() - t0, "cpu": _cpu() - c0, "keys": keys}))
    os._exit(0)


def collected(files: set[str]) -> None:
    """The session's test files (conftest's collection hook): the flows to run are theirs."""
    _state["files"] = set(files)


def start() -> None:
    """Fork the flows' process once (the `generated` fixture, when the cells are drawn)."""
    keys = [key for f, (key, _) in FLOWS.items() if f in _state["files"]]
    if _state["proc"] is not None or not keys:
        return
    out = folder()
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob("*.pickle"):
        old.unlink()
    proc = multiprocessing.get_context("fork").Process(target=_run, args=(keys, out), daemon=False)
    proc.start()
    _state.update(proc=proc, started=time.time())


def result(key: str) -> dict:
    """The result of flow KEY, waiting for it; its exception raised again if it raised."""
    start()
    proc, path = _state["proc"], folder() / f"{key}.pickle"
    if proc is None:
        raise ZicelError(f"flow {key}: no flows' process (its test file was not collected)")
    while not path.exists():
        if not proc.is_alive():
            _reaped()
            raise ZicelError(f"flow {key}: the flows' process ended (exit {proc.exitcode}) without its result;"
                             f" see {folder()}")
        proc.join(1.0)   # wakes when the process ends, else looks for the result again
    if not proc.is_alive():
        _reaped()
    res = pickle.loads(path.read_bytes())
    if not res["ok"]:
        raise ZicelError(f"flow {key} failed in the flows' process: {res['error']}\n{res['trace']}")
    return res["result"]


def _reaped() -> None:
    """The process has been waited for: its CPU (self and tools) is now in this process's
    RUSAGE_CHILDREN, to be left out of the stage that happened to wait (booked())."""
    done = folder() / "done.pickle"
    if not _state["reaped"]:
        _state["reaped"] = True
        _state["unbooked"] += pickle.loads(done.read_bytes())["cpu"] if done.exists() else 0.0


def booked() -> float:
    """CPU seconds of the flows' process that reached RUSAGE_CHILDREN since the last call."""
    x, _state["unbooked"] = _state["unbooked"], 0.0
    return x


def finish() -> dict | None:
    """At the session's end: the process waited for (its tools ended first if the session stopped
    early) -> {seconds, cpu, keys} of the flows, or None when none ran."""
    proc = _state["proc"]
    if proc is None:
        return None
    done = folder() / "done.pickle"
    if proc.is_alive() and not done.exists():
        try:
            os.killpg(proc.pid, signal.SIGTERM)
        except ProcessLookupError:
            pass
    proc.join()
    _reaped()
    booked()
    _state["proc"] = None
    return pickle.loads(done.read_bytes()) if done.exists() else None

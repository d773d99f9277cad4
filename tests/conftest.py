"""Shared fixtures: one build of every cell per test session, sign-off run once; the block
flows and the cell gallery's kit DRC in a process of their own from the moment the cells are
drawn (tests/background.py), the block tests last."""
import pytest

import background

from zicel import cells
from zicel.layout import draw
from zicel.verify import extract, lvs


@pytest.fixture(scope="session")
def all_cells():
    return cells.select("all")


@pytest.fixture(scope="session")
def generated(all_cells):
    errors = draw.draw(all_cells, say=lambda *_: None)
    assert not errors, errors
    background.start()      # the block flows, in a process of their own from here (tests/background.py)
    return all_cells


@pytest.fixture(scope="session", autouse=True)
def block_flows_early(request):
    """When the session routes blocks, the cells are drawn before its first test, so the block
    flows start at once (tests/background.py)."""
    if background.wanted():
        request.getfixturevalue("generated")


@pytest.fixture(scope="session")
def drc_errors(generated):
    """The kit DRC of the cell gallery (gallery.drc), run in the background process (tests/background.py)."""
    assert [c.name for c in generated] == cells.names()
    return background.result("drc_gallery")


@pytest.fixture(scope="session")
def lvs_errors(generated):
    return lvs.lvs(generated, say=lambda *_: None)


@pytest.fixture(scope="session")
def pex_errors(generated):
    """Magic extraction of every cell (build/pex), netgen against every table: error lines."""
    return extract.extract_cells(generated, "tt", say=lambda *_: None)


@pytest.fixture(scope="session")
def extracted(generated, pex_errors):
    assert not pex_errors, pex_errors
    return generated


# --- stage times: one stage per test file, printed by .ci/run and kept as reports/ci.md ----
import os  # noqa: E402
import resource  # noqa: E402
import subprocess  # noqa: E402
import time  # noqa: E402
from collections import defaultdict  # noqa: E402
from pathlib import Path  # noqa: E402

from zicel import tools  # noqa: E402

STAGES = {  # test file -> the sign-off stage it is (issue 8's list)
    "test_cli.py": "command line: bad input, missing tools, no partial files",
    "test_signoff.py": "cell rebuild; kit DRC (cells + abutment array, every kit rule ran; the run in the background process), kit LVS (many cells per KLayout); planted DRC / LVS faults; batched against single runs",
    "test_pex.py": "Magic extraction + netgen of every cell",
    "test_holdstate.py": "logic proof on table and R+C netlists at tt/ss/ff, DC tests; ASYM swap, CVB cut, tie/fill faults",
    "test_faults.py": "fault sweep: every drawn internal net of every C-element cut, every pin shifted",
    "test_verilog.py": "Verilog model from the tables",
    "test_pin_deck.py": "pin deck on every cell; pin shifted off the grid",
    "test_template_deck.py": "template deck on every cell; every template rule damaged",
    "test_lef.py": "LEF regenerated equal; LEF pin moved",
    "test_liberty.py": "Liberty keyed by content (7 corners): every key computed, the changed cells and the fixed cold list re-simulated, every file regenerated equal; every arc re-simulated off the grid at every corner; planted edits, key lines, netlist and fingerprint changes; halved delay; OpenSTA",
    "test_compare.py": "comparison bench against the kit cells",
    "test_xor.py": "XOR against every kit cell",
    "test_show.py": "layout pictures",
    "test_datasheet.py": "datasheets: every figure read back against the Liberty and tau results",
    "test_tau.py": "metastability tau: fit, bisection, stability",
    "test_seu.py": "soft errors: strike charge, net map, memory states, strike polarity, Qcrit bisection to 1 %, planted strike above / below Qcrit, bad input",
    "test_mutex.py": "MUTEX: logic and Verilog arbitration, tau race, grant-glitch check at the balance point; no-filter fault",
    "test_montecarlo.py": "Monte Carlo with mismatch: per-device draws, C2_CMA_INV 200 samples at ss, planted weak stack",
    "test_block.py": "muller8: OpenROAD, kit DRC/LVS, pin deck, STA, iverilog, ngspice",
    "test_fifo8.py": "fifo8: OpenROAD, kit DRC/LVS, pin deck, matched delay by STA at tt/ss/ff, iverilog random words, ngspice words; faults",
    "test_arb2.py": "arb2: OpenROAD, kit DRC/LVS, pin deck, STA, iverilog and ngspice simultaneous requests, exclusive grants; faults",
    "test_ring.py": "Muller rings: ring_cma routed and signed off, STA tt/ss/ff, R+C ring at tt (eq. 4, 1 % check, edge count); faults",
    "test_large_block.py": "hs1k, a generated block of about 1,200 instances (MUTEX arbiters included) at >= 85 %: OpenROAD, kit DRC, hierarchical kit LVS, netgen, pin deck, STA, iverilog, a ring in ngspice",
    "test_orfs.py": "muller8 through ORFS on platform/zicel_hv: pin access, DRT, kit DRC/LVS; planted faults",
    "test_librelane.py": "muller8 through LibreLane 3.0.12: pin access, DRT, kit DRC/LVS, LibreLane's verdicts",
    "test_release.py": "no release while reports/unmet.md lists a figure; CI rewrites no tracked file; a failed block flow fails its test",
}
_STAGES = defaultdict(lambda: {"seconds": 0.0, "cpu": 0.0, "idle": 0.0, "passed": 0, "failed": 0, "skipped": 0,
                                "first_failure": ""})
_START = time.time()


def pytest_collection_modifyitems(session, config, items):
    """The block tests last (their flows run in the background meanwhile: tests/background.py),
    each group in the order collected."""
    files = [Path(item.nodeid.split("::")[0]).name for item in items]
    background.collected(set(files))
    order = sorted(range(len(items)), key=lambda k: (files[k] in background.FLOWS, k))
    items[:] = [items[k] for k in order]


def _cpu() -> float:
    """CPU seconds of this process and every tool it has run (finished children)."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


_TICK = os.sysconf("SC_CLK_TCK")


def _idle() -> float:
    """Seconds the cores this process may run on have been idle (/proc/stat: idle + iowait),
    whoever else runs on them: with CI pinned to its cores, the time they had nothing of CI's."""
    mine = {f"cpu{k}" for k in os.sched_getaffinity(0)}
    try:
        rows = [ln.split() for ln in Path("/proc/stat").read_text().splitlines() if ln.split()[0] in mine]
    except OSError:
        return 0.0
    return sum(int(r[4]) + int(r[5]) for r in rows) / _TICK


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    c0, i0 = _cpu(), _idle()
    yield
    stage = _STAGES[Path(item.nodeid.split("::")[0]).name]
    stage["cpu"] += _cpu() - c0
    stage["idle"] += _idle() - i0


def pytest_runtest_logreport(report):
    stage = _STAGES[Path(report.nodeid.split("::")[0]).name]
    stage["seconds"] += report.duration  # setup (fixtures: the shared builds) + call + teardown
    if report.when == "call" or report.outcome != "passed":
        stage[report.outcome] += 1
    if report.failed and not stage["first_failure"]:
        msg = (report.longreprtext or "").strip().splitlines()
        stage["first_failure"] = f"{report.nodeid}: {msg[-1] if msg else ''}"[:300]


def commit() -> str:
    """The checkout's commit (short hash), with ' + changes' when the work tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tools.ROOT, capture_output=True,
                              text=True, timeout=60).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=tools.ROOT,
                               capture_output=True, text=True, timeout=60).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "unknown (no git)"
    return (head or "unknown") + (" + changes" if dirty else "")


def pytest_sessionfinish(session, exitstatus):
    """build/ci_stages.md (every run); build/ci.md too when every test file ran (`make ci-report`
    copies it to reports/ci.md: a test run rewrites no tracked file)."""
    flows = background.finish()
    if not _STAGES:
        return
    rows = ["| stage | test file | wall time (s) | CPU time (s) | cores idle (s) | passed | failed | skipped |",
            "|---|---|---|---|---|---|---|---|"]
    for name, s in sorted(_STAGES.items(), key=lambda kv: -kv[1]["seconds"]):
        rows.append(f"| {STAGES.get(name, '?')} | {name} | {s['seconds']:.0f} | {s['cpu']:.0f} | {s['idle']:.0f} |"
                    f" {s['passed']} | {s['failed']} | {s['skipped']} |")
    if flows:
        rows.append(f"| {', '.join(flows['keys'])}: one after another in a process of their own beside the stages"
                    " above, from the first test on; their tests take the results | tests/background.py |"
                    f" {flows['seconds']:.0f} | {flows['cpu']:.0f} | | | | |")
    failures = [f"- {s['first_failure']}" for s in _STAGES.values() if s["first_failure"]]
    text = (f"# CI stages\n\nLast run of `make test`: {time.time() - _START:.0f} s wall,"
            f" {_cpu() + (flows['cpu'] if flows else 0.0):.0f} s CPU (pytest, every tool it ran and the block flows), {len(os.sched_getaffinity(0))} cores usable, ZICEL_JOBS={tools.jobs()},"
            f" exit status {int(exitstatus)}, commit {commit()}."
            " A stage's time includes the shared fixtures it was first to need (cell build, DRC gallery,"
            " extraction); CPU time is that of pytest and every tool it ran (what 2 cores must absorb); the"
            " background process's time and CPU are their own row, not their tests' (it ran beside the other"
            f" stages); cores idle: the time the {len(os.sched_getaffinity(0))} cores had nothing to run during the"
            " stage (/proc/stat).\n\n" + "\n".join(rows) + "\n"
            + ("\nFirst failure per stage:\n\n" + "\n".join(failures) + "\n" if failures else ""))
    tools.write_atomic(tools.BUILD / "ci_stages.md", text)
    every_file = {p.name for p in Path(__file__).parent.glob("test_*.py")}
    if every_file <= set(_STAGES):
        tools.write_atomic(tools.BUILD / "ci.md", text)

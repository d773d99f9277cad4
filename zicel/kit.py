"""The kit (ihp-sg13g2 under $PDK_ROOT): where it is, the environment every tool
runs in (run()), the content keys of its PCells and models, and its own sign-off
decks, run as the kit ships them: run_drc.py and run_lvs.py (KLayout). Every caller (cells, gallery, blocks,
planted faults) goes through run_drc() / run_lvs(), which judge the run itself
before its verdict: a crashed or partial run is an error, never a pass and
never a caught fault.

DRC: the report must hold a category for every rule the enabled decks define
(kit_rules(): the names written literally in `.output('NAME', ...)` calls of
the rule tables and the extra ("maximal") deck), the log no exception and no
error but the violation summary, and a non-zero exit needs markers.
LVS: the extracted netlist must exist; a mismatch is read from the LVS
database's cross-reference (lvsdb), which names the schematic nets and
devices that did not match.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from functools import lru_cache
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from . import tools
from .errors import ZicelError

DRC_DIR = "libs.tech/klayout/tech/drc"
LVS_DIR = "libs.tech/klayout/tech/lvs"
# Rule tables run_drc.py enables with our switches (--no_density, extra rules on):
# the main deck's sections and the extra ("maximal") deck.
DRC_TABLES = ("rule_decks/feol", "rule_decks/beol", "rule_decks/forbidden", "rule_decks/geometry",
              "rule_decks/pin")
DRC_EXTRA = "rule_decks/sg13g2_maximal.drc"
# Rules whose output call the deck makes only when the layout holds what they
# check (read in the deck files): they cannot appear in a cell's report.
DATA_GUARDED = {
    "MIM.gR": "6_11_mim.drc writes it only when the total MIM area exceeds its limit",
    "Seal.l": "6_10_sealring.drc writes it only inside a sealring boundary",
}
_OUTPUT = re.compile(r"""\.output\(\s*(['"])([^'"#]+)\1""")
# run_drc.py logs the violation summary at ERROR level; anything else at ERROR is a broken run
_SUMMARY = re.compile(r"Check Failed|Violated rules are|^=+$")
# run_lvs.py logs a mismatch verdict at ERROR level too
_LVS_VERDICT = re.compile(r"Key errors:|Netlists don't match")


PCELLS = "libs.tech/klayout/python/sg13g2_pycell_lib"      # the nmosHV / pmosHV PCells we draw with
MODELS = ("libs.tech/ngspice/models", "libs.tech/ngspice/osdi")  # every ngspice run's models


def root() -> Path:
    """The kit: $PDK_ROOT/ihp-sg13g2."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ZicelError("PDK_ROOT is not set; export PDK_ROOT=<folder holding ihp-sg13g2>")
    k = Path(pdk) / "ihp-sg13g2"
    if not (k / "libs.tech" / "klayout").is_dir():
        if (Path(pdk) / "libs.tech" / "klayout").is_dir():
            raise ZicelError(f"PDK_ROOT={pdk} is the kit itself; set PDK_ROOT to its parent: export PDK_ROOT={Path(pdk).parent}")
        raise ZicelError(f"PDK_ROOT={pdk} holds no ihp-sg13g2/libs.tech/klayout; set PDK_ROOT to the folder that"
                         " holds the IHP kit ihp-sg13g2")
    return k


def env() -> dict:
    """The environment every tool runs in."""
    e = dict(os.environ)
    e["PDK"] = "ihp-sg13g2"   # the shell may preset sky130A: ngspice then loads no OSDI models
    e["KLAYOUT_PATH"] = str(root() / "libs.tech" / "klayout")
    # ngspice links libgomp: its idle threads spin by default, and two spinning
    # ngspice on two cores ran 18x slower than with passive waiting (measured). ngspice
    # sets its own thread count (2) over OMP_NUM_THREADS: spice.THREADS makes it 1
    e["OMP_NUM_THREADS"] = "1"
    e["OMP_WAIT_POLICY"] = "PASSIVE"
    return e


def python() -> str:
    """The Python with klayout.db that runs the kit's run_drc.py / run_lvs.py."""
    exe = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not exe or not Path(exe).exists():
        raise ZicelError("PYTHON_EXE is not set to a Python with klayout.db; export PYTHON_EXE=<python>")
    return exe


def run(cmd: list[str], log: Path, cwd: Path | None = None, timeout: int = 1800) -> int:
    """Run a tool in the kit's environment, its output to LOG; return its exit status."""
    log.parent.mkdir(parents=True, exist_ok=True)
    e = env()
    # the kit's PCell library writes fixed names into TMPDIR: one folder per run
    with tempfile.TemporaryDirectory(prefix="zicel") as tmp, open(log, "w") as fh:
        e["TMPDIR"] = tmp
        p = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=cwd, env=e, timeout=timeout)
    return p.returncode


@lru_cache(maxsize=1)
def pcell_key() -> str:
    return tools.digest(root() / PCELLS, tools.version("klayout"))


@lru_cache(maxsize=1)
def models_key() -> str:
    return tools.digest(*(root() / m for m in MODELS), tools.version("ngspice"))


def drc_script() -> Path:
    return root() / DRC_DIR / "run_drc.py"


def lvs_script() -> Path:
    return root() / LVS_DIR / "run_lvs.py"


@lru_cache(maxsize=1)
def kit_rules() -> frozenset:
    """Rule names the enabled DRC decks define (literal output names), minus DATA_GUARDED."""
    base = root() / DRC_DIR
    files = [f for t in DRC_TABLES for f in sorted((base / t).glob("*.drc"))] + [base / DRC_EXTRA]
    names = {m.group(2) for f in files for m in _OUTPUT.finditer(f.read_text(errors="replace"))}
    if not names:
        raise ZicelError(f"no rule names found in the kit's DRC decks under {base}")
    return frozenset(names - set(DATA_GUARDED))


def log_problems(log_text: str) -> list[str]:
    """ERROR lines of run_drc.py / run_lvs.py other than the violation summary, and tracebacks."""
    out = []
    for ln in log_text.splitlines():
        if "Traceback" in ln:
            out.append(ln.strip())
        m = re.search(r"\|\s*ERROR\s*\|\s*(.*)$", ln)
        if m and not _SUMMARY.search(m.group(1).strip()):
            out.append(m.group(1).strip())
    return out


def run_drc(gds: Path, topcell: str, run_dir: Path, extra_args: tuple = (), split: bool = False) -> dict:
    """run_drc.py --no_density (extra rules on) on GDS -> {violations: {rule: markers},
    report (ReportDatabase), lyrdb, log, exit, rules_ran, rules_defined, problems}.
    PROBLEMS lists why the run itself cannot be trusted (empty for a sound run).
    Each deck runs on one KLayout thread (--density_thr=1 sets the extra deck's threads):
    KLayout 0.30.8 segfaulted in a threaded compound operation of the extra deck on the
    cell gallery at 8 threads (1 run in 3), never at 1. SPLIT runs the rule tables in
    tools.jobs() processes (--mp; worth its start-up on a large layout: the 45-cell gallery
    took 215 s split over 2 cores, 298-343 s in one process)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in list(run_dir.glob("*.lyrdb")) + list(run_dir.glob("*.log")):
        old.unlink()
    log = run_dir / "run.log"
    mp = (f"--mp={tools.jobs()}",) if split else ()
    rc = run([python(), str(drc_script()), f"--path={gds}", f"--topcell={topcell}",
                    "--no_density", "--density_thr=1", *mp, f"--run_dir={run_dir}", *extra_args], log)
    text = log.read_text(errors="replace")
    problems = [f"run_drc.py: {p}" for p in log_problems(text)]
    # run_drc.py merges the tables' reports into *_full.lyrdb; a single table's report stays as written
    dbs = list(run_dir.glob("*_full.lyrdb")) or list(run_dir.glob("*.lyrdb"))
    report = rdb.ReportDatabase("")
    violations: dict = {}
    ran: set = set()
    if not dbs:
        problems.append(f"run_drc.py wrote no report (exit {rc})")
    else:
        report.load(str(dbs[0]))
        ran = {c.name() for c in report.each_category()}
        for item in report.each_item():
            rule = report.category_by_id(item.category_id()).name()
            violations[rule] = violations.get(rule, 0) + 1
    defined = kit_rules()
    missing = sorted(defined - ran)
    if dbs and missing:
        problems.append(f"{len(missing)} of the kit's {len(defined)} rules did not run"
                        f" ({', '.join(missing[:5])}{' ...' if len(missing) > 5 else ''})")
    if rc not in (0, 1):
        problems.append(f"run_drc.py exit {rc}")
    if rc == 1 and not violations:
        problems.append("run_drc.py exit 1 without any marker")
    if rc == 0 and violations:
        problems.append(f"run_drc.py exit 0 with {sum(violations.values())} markers")
    return {"violations": violations, "report": report, "lyrdb": str(dbs[0]) if dbs else None,
            "log": str(log), "exit": rc, "rules_ran": len(ran), "rules_defined": len(defined),
            "problems": [f"{p}; see {log}" for p in problems]}


def lvs_xref(lvsdb: Path) -> dict:
    """Cross-reference of a KLayout LVS database -> {nets, devices, instances, pins:
    schematic names that did not match (status other than Match / MatchWithWarning; a
    pin without a partner; a port net of the top paired with a layout net of another
    name; instances: the subcircuits of a hierarchical compare, a block's cells),
    layout_devices: devices extracted}."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    top = lvs.netlist().top_circuit()
    out = {"nets": [], "devices": [], "instances": [], "pins": [], "layout_devices": 0, "circuits": []}
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)

    def name(pair, what):
        a, b = pair.second(), pair.first()      # second: schematic, first: layout
        return (a.expanded_name() if a else f"(layout only) {b.expanded_name() if b else '?'}") \
            if what != "pin" else (a.name() if a else f"(layout only) {b.name() if b else '?'}")

    for cp in xref.each_circuit_pair():
        lay, sch = cp.first(), cp.second()
        out["circuits"].append((lay.name if lay else None, sch.name if sch else None))
        if lay:
            out["layout_devices"] += sum(1 for _ in lay.each_device())
        for np in xref.each_net_pair(cp):
            lay_n, sch_n = np.first(), np.second()
            # a port net of the top paired with a layout net of another name: its label sits elsewhere
            # (a subcircuit's pins pair by topology: a tapless cell's bulk pins carry no label)
            moved = (lay_n and sch_n and sch_n.pin_count() and top and lay.name == top.name
                     and lay_n.expanded_name().upper() != sch_n.expanded_name().upper())
            if np.status() not in good or moved:
                out["nets"].append(name(np, "net"))
        for dp in xref.each_device_pair(cp):
            if dp.status() not in good:
                out["devices"].append(name(dp, "device"))
        for sp in xref.each_subcircuit_pair(cp):
            if sp.status() not in good:
                out["instances"].append(name(sp, "instance"))
        for pp in xref.each_pin_pair(cp):
            if pp.status() not in good or not pp.first() or not pp.second():
                out["pins"].append(name(pp, "pin"))
    return out


def run_lvs(gds: Path, cdl: Path, topcell: str, run_dir: Path, deep: bool = False) -> dict:
    """run_lvs.py on GDS against CDL -> {match, why, log, extracted (device count of the
    extracted netlist), mismatch: lvs_xref() when the netlists differ}. A run that
    extracted nothing, or left no LVS database, raises: it is not a verdict."""
    run_dir.mkdir(parents=True, exist_ok=True)
    log = run_dir / "run.log"
    args = [python(), str(lvs_script()), f"--layout={gds}", f"--netlist={cdl}",
            f"--topcell={topcell}", f"--run_dir={run_dir}"] + (["--run_mode=deep"] if deep else [])
    rc = run(args, log)
    text = log.read_text(errors="replace")
    ext = run_dir / f"{Path(gds).stem}_extracted.cir"
    lvsdb = run_dir / f"{Path(gds).stem}.lvsdb"
    problems = [p for p in log_problems(text) if not _LVS_VERDICT.search(p)]
    if not ext.exists() or not lvsdb.exists() or problems:
        raise ZicelError(f"{topcell}: kit LVS did not run through (exit {rc}"
                         f"{', ' + problems[0] if problems else ''}; no {ext.name if not ext.exists() else lvsdb.name}"
                         f" or an error); see {log}")
    extracted = len(re.findall(r"^\s*M", ext.read_text(), re.M))
    match = "PASS (netlists match)" in text
    res = {"match": match, "why": "", "log": str(log), "extracted": extracted, "exit": rc, "mismatch": None}
    if not match:
        x = lvs_xref(lvsdb)
        res["mismatch"] = x
        what = next((", ".join(x[k][:6]) for k in ("nets", "devices", "instances", "pins") if x[k]), "?")
        res["why"] = f"netlists differ at {what}; open {lvsdb} with {gds}"
    return res


def stdcell_areas() -> dict:
    """MACRO -> area (um^2) from the kit's sg13g2_stdcell LEF."""
    lef = root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    areas, name = {}, None
    for line in lef.read_text().splitlines():
        f = line.split()
        if f[:1] == ["MACRO"]:
            name = f[1]
        elif f[:1] == ["SIZE"] and name:
            areas[name] = float(f[1]) * float(f[3])
    return areas


def stdcell_spice() -> Path:
    p = root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not p.exists():
        raise ZicelError(f"{p} missing: the kit's standard-cell spice netlist")
    return p


def stdcell_subckt(name: str) -> str:
    m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends[^\n]*\n", stdcell_spice().read_text(), re.M | re.S | re.I)
    if not m:
        raise ZicelError(f"{stdcell_spice()}: no .subckt {name}")
    return m.group(0)

"""The kit (ihp-sg13g2 under $PDK_ROOT): where it is, the environment every tool
runs in (run()), the content keys of its PCells and models, and its own sign-off
decks, run as the kit ships them: run_drc.py and run_lvs.py (KLayout). Every caller (cells, gallery, blocks,
planted faults) goes through run_drc() / run_lvs(), or run_lvs_many() for many
cells, which judge the run itself before its verdict: a crashed or partial run
is an error, never a pass and never a caught fault.

Many runs of one KLayout script (the kit's LVS deck, our template deck, the
placer) share a KLayout process (run_batch, decks/batch.rb): each KLayout start
costs about 2.7 CPU s before the script runs. run_lvs_many hands the unmodified
kit deck the globals run_lvs.py would pass and reads each verdict as for one run.

DRC: the report must hold a category for every rule the enabled decks define
(kit_rules(): the names written literally in `.output('NAME', ...)` calls of
the rule tables and the extra ("maximal") deck), the log no exception and no
error but the violation summary, and a non-zero exit needs markers.
LVS: the extracted netlist and the LVS database must exist and the deck's own
log must hold exactly one verdict line; a mismatch is read from the LVS
database's cross-reference (lvsdb), which names the schematic nets and
devices that did not match.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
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


# run_drc(split=True) pays about 200 CPU s more than one process on the cell gallery: on 2 cores,
# which the other stages keep busy, that is time lost; from this many cores it shortens the run
SPLIT_FROM = 4


def run_drc(gds: Path, topcell: str, run_dir: Path, extra_args: tuple = (), split: bool = False) -> dict:
    """run_drc.py --no_density (extra rules on) on GDS -> {violations: {rule: markers},
    report (ReportDatabase), lyrdb, log, exit, rules_ran, rules_defined, problems}.
    PROBLEMS lists why the run itself cannot be trusted (empty for a sound run).
    Each deck runs on one KLayout thread (--density_thr=1 sets the extra deck's threads):
    KLayout 0.30.8 segfaulted in a threaded compound operation of the extra deck on the
    cell gallery at 8 threads (1 run in 3), never at 1. SPLIT runs the rule tables in
    tools.jobs() processes (--mp): each of the 39 tables then starts a KLayout and reads the
    layout again (the 47-cell gallery: 444 CPU s split, 243 in one process, both on one core),
    so it shortens the run only where cores would otherwise idle (SPLIT_FROM)."""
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


# The deck's own log (the file its $log names): the verdict lines sg13g2.lvs writes
LVS_MATCH = "Congratulations! Netlists match."
LVS_DIFFER = "ERROR : Netlists don't match"


def lvs_switches(gds: Path, cdl: Path, topcell: str, run_dir: Path, deep: bool = False) -> dict:
    """The globals run_lvs.py hands the kit deck for `run_lvs.py --layout=GDS --netlist=CDL
    --topcell=TOP --run_dir=DIR [--run_mode=deep]` (its generate_klayout_switches and run_check,
    as the shell passes them: `-rd implicit_nets=""` arrives as an empty string)."""
    stem = Path(gds).name.split(".")[0]
    return {"run_mode": "deep" if deep else "flat", "no_net_names": "false", "spice_comments": "false",
            "net_only": "false", "top_lvl_pins": "false", "no_simplify": "false", "no_series_res": "false",
            "no_parallel_res": "false", "combine_devices": "false", "purge": "false", "purge_nets": "false",
            "topcell": topcell, "input": str(Path(gds).resolve()), "schematic": str(Path(cdl).resolve()),
            "layout_netlist": None, "ignore_top_ports_mismatch": "false", "implicit_nets": "",
            "report": str(run_dir / f"{stem}.lvsdb"), "log": str(run_dir / f"{stem}.log"),
            "target_netlist": str(run_dir / f"{stem}_extracted.cir")}


def lvs_verdict(gds: Path, topcell: str, run_dir: Path, log: Path) -> dict:
    """The verdict of one kit LVS run in RUN_DIR, read from the deck's own log (the match or
    mismatch line sg13g2.lvs writes) and, on a mismatch, from its LVS database (lvs_xref)
    -> {match, why, log, extracted (device count of the extracted netlist), mismatch}. A run
    that left no extracted netlist, no LVS database or no verdict line raises: it is not a
    verdict. LOG: the run's own log, named in the errors."""
    stem = Path(gds).name.split(".")[0]
    ext, lvsdb, deck_log = (run_dir / f"{stem}_extracted.cir", run_dir / f"{stem}.lvsdb", run_dir / f"{stem}.log")
    text = deck_log.read_text(errors="replace") if deck_log.exists() else ""
    verdicts = [v for v in (LVS_MATCH, LVS_DIFFER) if v in text]
    missing = [f.name for f in (ext, lvsdb, deck_log) if not f.exists()]
    if missing or len(verdicts) != 1:
        raise ZicelError(f"{topcell}: kit LVS did not run through ("
                         + (f"no {', '.join(missing)}" if missing else f"{len(verdicts)} verdict lines in {deck_log.name}")
                         + f"); see {log}")
    extracted = len(re.findall(r"^\s*M", ext.read_text(), re.M))
    match = verdicts == [LVS_MATCH]
    res = {"match": match, "why": "", "log": str(log), "extracted": extracted, "mismatch": None}
    if not match:
        x = lvs_xref(lvsdb)
        res["mismatch"] = x
        what = next((", ".join(x[k][:6]) for k in ("nets", "devices", "instances", "pins") if x[k]), "?")
        res["why"] = f"netlists differ at {what}; open {lvsdb} with {gds}"
    return res


def run_lvs(gds: Path, cdl: Path, topcell: str, run_dir: Path, deep: bool = False) -> dict:
    """run_lvs.py on GDS against CDL -> lvs_verdict() plus its exit status. A run that extracted
    nothing, left no LVS database or logged an error raises: it is not a verdict."""
    run_dir.mkdir(parents=True, exist_ok=True)
    log = run_dir / "run.log"
    args = [python(), str(lvs_script()), f"--layout={gds}", f"--netlist={cdl}",
            f"--topcell={topcell}", f"--run_dir={run_dir}"] + (["--run_mode=deep"] if deep else [])
    rc = run(args, log)
    problems = [p for p in log_problems(log.read_text(errors="replace")) if not _LVS_VERDICT.search(p)]
    if problems:
        raise ZicelError(f"{topcell}: kit LVS did not run through (exit {rc}, {problems[0]}); see {log}")
    return {**lvs_verdict(gds, topcell, run_dir, log), "exit": rc}


BATCH = tools.DECKS / "batch.rb"


def layout_input_error(gds: Path, topcell: str) -> str:
    """Why a script cannot read TOPCELL from GDS (no file, no such cell), or ''. KLayout 0.30.8
    ends the whole process (signal 11) when a deck's `source` fails inside a batch, so
    run_batch is given no such job."""
    if not Path(gds).is_file():
        return f"no layout {gds}"
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        return f"{gds} is not a layout KLayout reads ({str(e).splitlines()[0]})"
    return "" if layout.has_cell(topcell) else f"{gds} holds no cell {topcell}"


def run_batch(script: Path, jobs: list[tuple[dict, Path]], label: str, say=print, mode: str = "-b") -> list[dict]:
    """SCRIPT (a DRC or LVS script: a kit deck as the kit ships it, or one of ours) run once per
    job in tools.jobs() KLayout processes (decks/batch.rb). A job is (globals, status file): the
    -rd variables of one `klayout -b -r SCRIPT` run. -> per job, in order: {"done": True} when the
    script ran to its end (its outputs then say the verdict), else {"done": False, "error": why}
    (an exception in the script, or the KLayout process ended during the job: the jobs after it
    run again in a new process, so one lost job costs no other). Each KLayout start costs about
    2.7 CPU s before the script runs (0.30.8, measured: `klayout -b -r` of an empty script), which
    a batch pays once. MODE: -b, or -zz for a script that needs the kit's PCells (-b skips the
    autorun macros that register them)."""
    tools.tool("klayout")
    out: list = [None] * len(jobs)
    todo, rounds = list(range(len(jobs))), 0
    while todo:
        rounds += 1
        n = min(tools.jobs(), len(todo))
        chunks = [todo[i::n] for i in range(n)]

        def batch(chunk, r=rounds):
            folder = tools.build("log", "batch", f"{label.replace(' ', '_').replace(':', '')}_{r}_{chunk[0]}",
                                 ".keep").parent
            for k in chunk:
                jobs[k][1].unlink(missing_ok=True)
            tools.write_atomic(folder / "jobs.json", json.dumps(
                [{"globals": jobs[k][0], "status": str(jobs[k][1])} for k in chunk], indent=1))
            log = folder / "klayout.log"
            rc = run([tools.tool("klayout"), mode, "-r", str(BATCH), "-rd", f"script={script}",
                      "-rd", f"jobs={folder / 'jobs.json'}"], log)
            return rc, log
        again = []
        for chunk, (rc, log) in zip(chunks, tools.parallel(batch, chunks)):
            if rc == 2:
                raise ZicelError(f"{label}: decks/batch.rb refused its input (exit 2); see {log}")
            lost = False
            for k in chunk:
                st = jobs[k][1]
                if st.exists():
                    status = json.loads(st.read_text())
                    out[k] = status if status.get("done") else {
                        "done": False, "error": f"{status.get('error', 'no error given')}; see {log}"}
                elif not lost:   # the job KLayout was running when it ended
                    out[k] = {"done": False, "error": f"KLayout ended (exit {rc}) during this job; see {log}"}
                    lost = True
                else:
                    again.append(k)
        if again:
            say(f"{label}: KLayout ended early; {len(again)} jobs run again in a new process")
        todo = again
    return out


@dataclass
class LvsJob:
    gds: Path
    cdl: Path
    topcell: str
    run_dir: Path


def run_lvs_many(jobs: list[LvsJob], label: str = "lvs", say=print) -> list[dict]:
    """The kit deck (sg13g2.lvs, unmodified) over JOBS, each run with the globals run_lvs.py
    passes (lvs_switches) in a few KLayout processes (run_batch), the verdict of each read as
    for one run (lvs_verdict). -> one result per job, in order: the lvs_verdict dict, or
    {"error": why} for a job that did not run (a missing file or cell, an exception in the deck,
    a KLayout that ended during it)."""
    out: list = [None] * len(jobs)
    todo = []
    for k, j in enumerate(jobs):
        why = layout_input_error(j.gds, j.topcell) or ("" if Path(j.cdl).is_file() else f"no schematic {j.cdl}")
        if why:
            out[k] = {"error": f"{j.topcell}: kit LVS not run: {why}"}
            continue
        j.run_dir.mkdir(parents=True, exist_ok=True)
        stem = Path(j.gds).name.split(".")[0]
        for f in (f"{stem}.lvsdb", f"{stem}.log", f"{stem}_extracted.cir"):
            (j.run_dir / f).unlink(missing_ok=True)
        todo.append(k)
    deck = root() / LVS_DIR / "sg13g2.lvs"
    status = run_batch(deck, [(lvs_switches(jobs[k].gds, jobs[k].cdl, jobs[k].topcell, jobs[k].run_dir),
                               jobs[k].run_dir / "batch_status.json") for k in todo], label, say)
    for k, st in zip(todo, status):
        j = jobs[k]
        if not st["done"]:
            out[k] = {"error": f"{j.topcell}: kit LVS did not run through ({st['error']})"}
            continue
        try:
            out[k] = lvs_verdict(j.gds, j.topcell, j.run_dir, j.run_dir / f"{Path(j.gds).name.split('.')[0]}.log")
        except ZicelError as e:
            out[k] = {"error": str(e)}
    return out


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

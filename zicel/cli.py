"""zicel: the 3.3 V asynchronous cell library for IHP SG13G2 -- draw, sign off,
characterise and route it. Each subcommand registers itself in COMMANDS."""
from __future__ import annotations

import argparse
import sys

from . import cells
from .corners import CORNERS, corner
from .errors import ZicelError
from .template import TEMPLATE

COMMANDS = {}


def command(name, help_text, args=()):
    def deco(fn):
        COMMANDS[name] = (fn, help_text, args)
        return fn
    return deco


CELL_ARG = (("cell",), {"help": "cell name or 'all'"})


def finish(errors: list[str], what: str) -> int:
    for e in errors:
        print(f"FAIL {e}", file=sys.stderr)
    return 1 if errors else 0


@command("template", "print the row template", [(("action",), {"choices": ["show", "json"]})])
def _template(a):
    if a.action == "show":
        print("\n".join(TEMPLATE.lines()))
    else:
        import json
        print(json.dumps(TEMPLATE.as_dict(), indent=1))
    return 0


@command("gen", "draw cells: build/gds/CELL.gds, build/cdl/CELL.cdl", [CELL_ARG])
def _gen(a):
    from .layout.draw import draw
    return finish(draw(cells.select(a.cell)), "gen")


@command("drc", "kit DRC (extra rules on, no density) over a gallery of cells", [CELL_ARG])
def _drc(a):
    from .verify.gallery import drc
    return finish(drc(cells.select(a.cell)), "drc")


@command("lvs", "kit LVS of each cell (between taps) against its table CDL", [CELL_ARG])
def _lvs(a):
    from .verify.lvs import lvs
    return finish(lvs(cells.select(a.cell)), "lvs")


@command("pins", "pin deck: >= 2 on-grid Via1 sites per signal pin, none in a rail keep-out", [CELL_ARG])
def _pins(a):
    from .verify.pins import pins
    return finish(pins(cells.select(a.cell)), "pins")


@command("tdeck", "template deck: boundary, rails, well/implant edges, keep-outs", [CELL_ARG])
def _tdeck(a):
    from .verify.tdeck import tdeck
    return finish(tdeck(cells.select(a.cell)), "tdeck")


CORNER_ARG = (("--corner",), {"default": "tt", "help": " | ".join(CORNERS)})


@command("pex", "Magic extraction (devices, C, R+C) between taps + netgen against the table", [CELL_ARG, CORNER_ARG])
def _pex(a):
    from .verify.extract import extract_cells
    return finish(extract_cells(cells.select(a.cell), a.corner), "pex")


@command("faults", "planted faults: cut every drawn internal net of each C-element (kit LVS, netgen, logic"
         " proof) and shift every signal pin (pin deck) -> reports/faults.md", [CELL_ARG])
def _faults(a):
    from .verify.faults import faults
    return finish(faults(cells.select(a.cell)), "faults")


@command("lef", "write lef/zicel_hv.lef from the GDS and check every pin against its GDS shape")
def _lef(a):
    from .views.lef import write_lef
    from .views.lef_check import check_lef
    print(f"lef: wrote {write_lef()}")
    return finish(check_lef(cells.select("all")), "lef")


@command("xor", "XOR Activ/GatPoly/Metal1 against every kit cell; nearest kit cell per cell", [CELL_ARG])
def _xor(a):
    from .verify.xor import xor
    return finish(xor(cells.select(a.cell)), "xor")


@command("show", "PNG of each cell's layout (kit layer colours); reports/cells.md", [CELL_ARG])
def _show(a):
    from .layout.show import show
    return finish(show(cells.select(a.cell)), "show")


@command("datasheet", "docs/cells/CELL.md (picture, function, devices, pins, area, timing / energy / leakage at every"
         " corner in lib/, tau) and the index docs/cells/README.md", [CELL_ARG])
def _datasheet(a):
    from .docs.datasheet import write
    write(cells.select(a.cell))
    return 0


@command("verilog", "write verilog/zicel_hv.v from the tables' logic")
def _verilog(a):
    from .views.verilog import write_verilog
    print(f"verilog: wrote {write_verilog()}")
    return 0


@command("hold", "logic proof: every cell with logic in ngspice against its Verilog model, on the table"
         " netlist or (--extracted) the Magic R+C netlist, where ties/taps/fills get a DC test",
         [CELL_ARG, CORNER_ARG, (("--extracted",), {"action": "store_true",
                                                     "help": "use build/pex/CELL/CELL_rc.spice (zicel pex first)"})])
def _hold(a):
    from .verify.proof import hold_cmd
    return finish(hold_cmd(cells.select(a.cell), a.corner, "rc" if a.extracted else "table"), "hold")


@command("lib", "characterise every cell (Magic R+C, ngspice) -> lib/zicel_hv_<corner's lib name>.lib"
         " (e.g. zicel_hv_tt_3p30V_25C.lib), keyed by content (a cell whose key and text match the"
         " file is taken from it), then re-simulate every arc off the grid",
         [(("--corner",), {"help": " | ".join(CORNERS) + " | all (or one of --accuracy, --timing)"}),
          (("--fresh",), {"action": "store_true",
                          "help": "simulate every cell, every deck (none from the file or build/sim/cache)"}),
          (("--check",), {"action": "store_true",
                          "help": "CI's check instead (lib/ untouched): keys and text hashes, the cells whose key"
                                  " changed and the fixed cold list simulated, the file regenerated and compared"}),
          (("--accuracy",), {"action": "store_true",
                             "help": "measure the simulator settings against a tight reference instead"}),
          (("--timing",), {"action": "store_true",
                           "help": "time the whole library at every corner, cold (no deck from the cache), into"
                                   " build/lib/timing/ (lib/ untouched) -> the Run time section of"
                                   " reports/characterisation.md"})])
def _lib(a):
    from .characterise.accuracy import accuracy
    from .characterise.checks import lib_check, resim_check
    from .characterise.config import RESIM_SEED, lib_path
    from .characterise.report import TIMING, write_report
    from .characterise.writer import write_lib
    errors = []
    chosen = list(CORNERS) if a.corner == "all" else [a.corner] if a.corner else []
    for c in chosen:
        corner(c)
    if a.accuracy:
        accuracy()
    elif a.timing:
        for c in CORNERS:
            lib = write_lib(c, out=TIMING / lib_path(c).name, fresh=True, record=TIMING)
            errors += resim_check(c, RESIM_SEED, lib=lib, fresh=True, record=TIMING)
    elif chosen and a.check:
        for c in chosen:
            r = lib_check(c)
            errors += [e for kind in ("recorded", "tables", "cold", "text") for e in r["errors"][kind]]
            errors += resim_check(c, RESIM_SEED)
    elif chosen:
        for c in chosen:
            write_lib(c, fresh=a.fresh)
            errors += resim_check(c, RESIM_SEED)
    else:
        raise ZicelError(f"zicel lib needs --corner {'|'.join(CORNERS)}|all (or --accuracy, or --timing)")
    print(f"lib: report {write_report()}")
    return finish(errors, "lib")


@command("compare", "our cells beside the nearest kit sg13g2_stdcell cells on one bench -> reports/compare.md")
def _compare(a):
    from .characterise.compare import write_report
    write_report()
    return 0


@command("sta", "OpenSTA reads each committed Liberty with a Muller ring; any unexpected warning fails")
def _sta(a):
    from .characterise.sta import sta
    return finish(sta(), "sta")


@command("tau", "metastability: balance by bisection on the R+C netlist, tau, g_tv, v_e, t_w, MTBF of eq. (1), "
         "each printed with a one-line explanation; 'all' writes reports/tau.md",
         [(("cell",), {"help": "a C-element or LATCH, sg13g2_dlhq_1 (the kit latch: tt 1.2 V, ss 1.08 V 125 C, "
                               "ff 1.32 V -40 C), or 'all' "
                               "(every C-element and the kit latch -> reports/tau.md)"}),
          (("--corner",), {"default": "tt", "help": "tt | ss | ff, or a list tt,ss; 'all' always measures "
                                                    "tt, ss and ff (the report's corners) plus any other given"})])
def _tau(a):
    from .metastability.report import tau_cmd
    return finish(tau_cmd(a.cell, a.corner.split(",")), "tau")


@command("seu", "soft errors: Qcrit of every internal net and output of a state-holding cell in each memory state"
         " (double-exponential strike, bisection to 1 % on the R+C netlist); 'all' writes reports/seu.md",
         [(("cell",), {"help": "a state-holding cell, or 'all' (every one, at tt and ss -> reports/seu.md)"}),
          (("--corner",), {"default": "tt", "help": " | ".join(CORNERS) + ", or a list tt,ss"}),
          (("--taus",), {"default": "nominal", "help": "nominal | half | double, or a list half,double: the strike's"
                                                       " time constants times 1, 0.5, 2 (the sensitivity run)"})])
def _seu(a):
    from .seu.command import seu_cmd
    return finish(seu_cmd(a.cell, a.corner.split(","), a.taus.split(",")), "seu")


@command("montecarlo", "every state-holding cell's logic-proof walk per mismatch sample (R+C netlist, the corner's"
         " mismatch models, a seed per sample), worst margins with their seeds; 'all' adds the tau spread at tt and"
         " writes reports/montecarlo.md",
         [CELL_ARG, (("--corner",), {"default": "ss,ff", "help": "a list of corners (default ss,ff)"}),
          (("--samples",), {"type": int, "default": 200, "help": "samples per cell and corner (default 200)"}),
          (("--seed",), {"type": int, "default": 1, "help": "seed of the first sample (default 1)"}),
          (("--tau-samples",), {"type": int, "default": 20,
                                "help": "with 'all': tau samples per topology at tt (default 20; 0: none)"})])
def _montecarlo(a):
    from .montecarlo.report import montecarlo_cmd
    return finish(montecarlo_cmd(a.cell, a.corner.split(","), a.samples, a.seed, a.tau_samples), "montecarlo")


@command("block", "place and route blocks/NAME with OpenROAD, kit DRC/LVS, pin deck, STA, simulations",
         [(("name",), {"help": "a folder of blocks/, e.g. muller8"})])
def _block(a):
    from .blocks.flow import block
    return finish(block(a.name), "block")


@command("ring", "a Muller ring per C-element topology read through a divider chain (blocks/ring_<t>): routed,"
         " signed off, extracted (Magic R+C), simulated; prints each figure with its meaning; 'all' writes"
         " reports/ring.md and reports/ring.svg; 'blocks' rewrites blocks/ring_<t>/ from zicel/ring/design.py",
         [(("topology",), {"help": "cma | csu | cvb | cmo, all, or blocks"}),
          (("--corner",), {"default": None, "help": "tt | ss | ff (default: all three)"})])
def _ring(a):
    from .blocks.benches.ring import ring_cmd
    return finish(ring_cmd(a.topology, a.corner), "ring")


@command("generate", "write a generated block's sources (NAME.v, NAME.sdc, NAME_tb.v, roles.yaml) from"
         " blocks/NAME/block.yaml", [(("name",), {"help": "a folder of blocks/ with a block.yaml, e.g. hs1k"})])
def _generate(a):
    from .blocks.generate import generate
    generate(a.name)
    return 0


@command("sweep", "route blocks/NAME with OpenROAD alone at several utilisations -> reports/density.md",
         [(("name",), {"help": "a folder of blocks/, e.g. hs1k"}),
          (("targets",), {"help": "utilisations of the logic cells, comma-separated, e.g. 0.80,0.85,0.90"})])
def _sweep(a):
    from .blocks.sweep import sweep
    try:
        targets = [float(t) for t in a.targets.split(",")]
    except ValueError:
        raise ZicelError(f"sweep targets {a.targets!r}: want numbers, e.g. 0.80,0.85,0.90") from None
    print(f"sweep {a.name}: wrote {sweep(a.name, targets)}")
    return 0


@command("orfs", "route blocks/NAME with OpenROAD-flow-scripts on platform/zicel_hv; pin access, DRT,"
         " kit DRC/LVS of its final GDS", [(("name",), {"help": "a folder of blocks/ with a config.mk"})])
def _orfs(a):
    from .blocks.orfs import orfs
    return finish(orfs(a.name), "orfs")


@command("librelane", "route blocks/NAME with LibreLane (blocks/NAME/librelane.yaml); pin access, DRT,"
         " kit DRC/LVS of its final GDS, LibreLane's own verdicts",
         [(("name",), {"help": "a folder of blocks/ with a librelane.yaml"})])
def _librelane(a):
    from .blocks.librelane import librelane
    return finish(librelane(a.name), "librelane")


@command("study", "a design study behind a sizing choice (zicel/studies) -> its report",
         [(("name",), {"help": "sizing | cma2xw | c4 | datapath | drives"})])
def _study(a):
    import importlib

    from .studies import STUDIES
    if a.name not in STUDIES:
        raise ZicelError(f"unknown study {a.name!r}; studies: {', '.join(STUDIES)}")
    module, report = STUDIES[a.name]
    print(f"study {a.name}: wrote {importlib.import_module(module).write_report()}")
    return 0


@command("report", "write reports/signoff.md and reports/pex.md from the per-cell results in build/signoff")
def _report(a):
    from .verify.report import write_postlayout, write_signoff
    print(write_signoff())
    print(f"report: {write_postlayout()}")
    return 0


EPILOG = """environment:
  PDK_ROOT    folder holding ihp-sg13g2 (required)
  PYTHON_EXE  a Python with klayout.db for the kit's run_drc.py / run_lvs.py (default: python3)
  ZICEL_JOBS  parallel tool runs (default: the cores this process may use)
  ZICEL_BUILD build folder (default: build/ in the checkout)
  FLOW_HOME   OpenROAD-flow-scripts' flow/ folder (zicel block; default /opt/orfs/flow)
every command exits 0 when everything passed, 1 on a failure or bad input (one line each)"""


def parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="zicel", description="the zicel 3.3 V cell library for IHP SG13G2: draw, sign"
                                " off, characterise and route it", epilog=EPILOG,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = p.add_subparsers(dest="cmd", required=True)
    literal = lambda text: text.replace("%", "%%")  # noqa: E731  (argparse formats help with %)
    for name, (fn, help_text, args) in COMMANDS.items():
        sp = sub.add_parser(name, help=literal(help_text), description=help_text, epilog=EPILOG,
                            formatter_class=argparse.RawDescriptionHelpFormatter)
        for flags, kw in args:
            sp.add_argument(*flags, **dict(kw, **({"help": literal(kw["help"])} if "help" in kw else {})))
        sp.set_defaults(fn=fn)
    return p


def main(argv=None) -> int:
    a = parser().parse_args(argv)
    try:
        return a.fn(a)
    except ZicelError as e:
        print(f"zicel: {e}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("zicel: interrupted; the step in progress wrote nothing (outputs are renamed into place only"
              " when complete)", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())

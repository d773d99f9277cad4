"""The routed block's GDS (def2stream) and its kit DRC and LVS."""
from __future__ import annotations

import shutil
from pathlib import Path

import klayout.db as db

from .. import kit, tools
from ..errors import ZicelError
from ..layout import draw
from ..template import TEMPLATE as T
from .config import flow_home


# --- GDS, DRC, LVS --------------------------------------------------------------
def merge_gds(run: Path, name: str, cell_names: list[str]) -> tuple[Path, str]:
    home = flow_home()
    plat = home / "platforms" / "ihp-sg13g2"
    lyt = run / "block.lyt"
    rc = kit.run([kit.python(), str(home / "util" / "generate_klayout_tech.py"),
                    "--template", str(plat / "sg13g2.lyt"), "--output", str(lyt),
                    "--lef-files", str(kit.root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"),
                    str(run / f"{T.library}.lef"), "--reference-dir", str(run),
                    "--map-files", str(plat / "sg13g2.map"), "--use-relative-paths"], run / "lyt.log")
    if rc != 0:
        raise ZicelError(f"generate_klayout_tech.py failed; see {run / 'lyt.log'}")
    out = run / f"{name}.gds"
    out.unlink(missing_ok=True)
    files = " ".join(str(draw.gds_path(c)) for c in cell_names)
    log = run / "def2stream.log"
    rc = kit.run([tools.tool("klayout"), "-zz", "-rd", f"design_name={name}", "-rd", f"in_def={run / (name + '.def')}",
                    "-rd", f"in_files={files}", "-rd", "seal_file=", "-rd", f"out_file={out}",
                    "-rd", f"tech_file={lyt}", "-rd", "layer_map=", "-r", str(home / "util" / "def2stream.py")], log)
    text = log.read_text(errors="replace")
    if rc != 0 or not out.exists():
        raise ZicelError(f"def2stream failed (exit {rc}); see {log}")
    return out, text


def kit_drc(gds: Path, top: str, run_dir: Path) -> dict:
    """Kit run_drc.py, extra rules on, no density, flat mode (zicel.kit.run_drc)."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    res = kit.run_drc(gds, top, run_dir, ("--run_mode=flat",))
    return {k: v for k, v in res.items() if k != "report"}


def flat_for_lvs(gds: Path, top: str, out: Path) -> Path:
    """GDS flattened, with the cells' own labels dropped (only the block's ports remain)."""
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.cell(top)
    for c in ly.each_cell():
        if c.cell_index() == t.cell_index():
            continue
        for li in ly.layer_indexes():
            shapes = c.shapes(li)
            for s in [s for s in shapes.each() if s.is_text()]:
                shapes.erase(s)
    t.flatten(-1, True)
    ly.write(str(out))
    return out


def kit_lvs(gds: Path, cdl: Path, top: str, run_dir: Path) -> dict:
    """Kit run_lvs.py --run_mode=deep (zicel.kit.run_lvs)."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    return kit.run_lvs(gds, cdl, top, run_dir, deep=True)

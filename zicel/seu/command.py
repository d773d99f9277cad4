"""`zicel seu CELL|all`: measure the cells at the corners asked for, write reports/seu.md for 'all'."""
from __future__ import annotations

from .. import cells as cells_mod
from .. import corners, logic
from ..errors import ZicelError
from .config import TAU_A, TAU_B, TAU_SCALES
from .measure import measure, state_holding, weakest
from .report import write_report


def seu_cmd(cell_arg: str, corner_list: list[str], taus: list[str], say=print) -> list[str]:
    """`zicel seu CELL|all --corner C[,C] [--taus half,double]`: measure and print;
    'all' measures every state-holding cell at tt and ss (and any other corner given)
    and writes reports/seu.md."""
    for t in taus:
        if t not in TAU_SCALES:
            raise ZicelError(f"unknown --taus {t!r}; use {', '.join(TAU_SCALES)} (comma-separated)")
    names = state_holding() if cell_arg == "all" else [cell_arg]
    if cell_arg != "all" and not logic.is_state_holding(cells_mod.get(cell_arg)):
        raise ZicelError(f"{cell_arg}: no state-holding output in cells/{cell_arg}.yaml's logic; "
                         f"zicel seu takes one of {', '.join(state_holding())} or all")
    corner_list = list(dict.fromkeys((["tt", "ss"] if cell_arg == "all" else []) + corner_list))
    for c in corner_list:      # bad input: one line before anything runs
        corners.corner(c)
    say(f"seu: strike I(t) = Ipeak (exp(-t/tau_a) - exp(-t/tau_b)), tau_a {TAU_A * 1e12:g} ps, "
        f"tau_b {TAU_B * 1e12:g} ps (times {', '.join(f'{TAU_SCALES[t]:g}' for t in taus)})")
    errors = []
    for name in names:
        for t in taus:
            prior = None
            for c in corner_list:
                try:
                    r = prior = measure(name, c, TAU_SCALES[t], prior, say)
                except ZicelError as e:     # the other cells still run; the command fails at the end
                    errors.append(str(e))
                    say(f"seu {name} {c}: FAIL {e}")
                    continue
                w = weakest(r)
                say(f"seu {name} {c} taus x{TAU_SCALES[t]:g}: weakest "
                    + ("none: no node flips up to 1 pC" if w is None else
                       f"{w['net']} in {r['states'][w['state']]['when']}: {w['qcrit'] * 1e15:.2f} fC")
                    + f" ({r['probes']} probes, {r['wall_s']:.0f} s)")
    if cell_arg == "all":
        say(f"seu: wrote {write_report()}")
    return errors

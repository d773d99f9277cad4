"""The timing bench: delay, transition and energy of every arc at every slew and load."""
from __future__ import annotations

import json

from ..cells import Cell
from ..corners import Corner
from ..logic import Logic
from .bench import Job, deck_head, dut, node, ramp_of, register, schedule, settle, sources
from .config import (MID, SETTLED, SLEW_HI, SLEW_LO, SLEWS, SPICE_OPTIONS, T0, TSTEP, WALK_SETTLE, WALK_SLEW,
                     drive, loads)


@register("timing")
class TimingBench:
    """One transient per (cell, load): every arc of the cell at every slew, in the
    order schedule() finds (the nearest next). A measured step ramps its input in the
    slew, with a corner at the ramp's middle (the same straight line: ngspice puts a
    timepoint at the input's 50 % crossing and restarts with small steps there, just
    before the output switches), and lasts the ramp + settle(load); the unmeasured
    steps that walk the cell to the next arc's state ramp in WALK_SLEW and, when no
    output switches, last only WALK_SETTLE after it.
    Per arc: delay, output transition, energy from VDD, output at the step's end."""

    @staticmethod
    def job(cell: Cell, c: Corner, load: float, slews=SLEWS, scale: float = 1.0, tag: str = "",
            sim: tuple[str, float] | None = None) -> Job:
        """SIM: (ngspice options, maximum step) instead of (SPICE_OPTIONS, TSTEP)."""
        options, tstep = sim or (SPICE_OPTIONS, TSTEP)
        logic = Logic(cell)
        arcs = logic.arcs()
        vdd = c.vdd
        start = logic.initial()
        steps = TimingBench.steps(cell, logic, len(slews))
        times, t, prev = [], T0, start
        for s, tg in steps:
            if tg is not None:
                r = ramp_of(slews[tg[0]])
                w = r + settle(load, drive(cell)) * scale
            else:
                r = ramp_of(WALK_SLEW)
                w = r + (settle(load, drive(cell)) * scale if logic.outputs(s) != logic.outputs(prev) else WALK_SETTLE)
            times.append((t, r, w))
            t += w
            prev = s
        lines = [deck_head(cell, c, options).rstrip(), dut(cell)]
        lines += sources(logic, start, steps, [(t, r, tg is not None) for (s, tg), (t, r, w) in zip(steps, times)], vdd)
        for o in cell.outputs:
            lines.append(f"CL_{o} {node(o)} 0 {load * 1e-12:.6e}")
        lines.append(f".tran {tstep:.3e} {t:.6e}")
        for (s, tg), (t, r, w) in zip(steps, times):
            if tg is None:
                continue
            i, a = tg
            ie, oe = ("rise" if a.in_rise else "fall"), ("rise" if a.out_rise else "fall")
            lo, hi = (SLEW_LO, SLEW_HI) if a.out_rise else (SLEW_HI, SLEW_LO)
            n = f"{a.key.lower()}_{i}"
            lines += [
                f".meas tran d_{n} trig v({node(a.pin)}) val={MID * vdd} td={t:.6e} {ie}=1"
                f" targ v({node(a.out)}) val={MID * vdd} td={t:.6e} {oe}=1",
                f".meas tran t_{n} trig v({node(a.out)}) val={lo * vdd} td={t:.6e} {oe}=1"
                f" targ v({node(a.out)}) val={hi * vdd} td={t:.6e} {oe}=1",
                f".meas tran e_{n} integ i(VDD) from={t:.6e} to={t + w:.6e}",
                f".meas tran s_{n} find v({node(a.out)}) at={t + w * 0.999:.6e}",
            ]

        def parse(m: dict) -> list:
            out = []
            for i, slew in enumerate(slews):
                res = {}
                for a in arcs:
                    n = f"{a.key.lower()}_{i}"
                    if any(f"{x}_{n}" not in m for x in "dtes"):
                        return [{"error": f"measurement {n} missing"}]
                    if abs(m[f"s_{n}"] - (vdd if a.out_rise else 0.0)) > SETTLED * vdd:
                        return [{"error": "unsettled"}]
                    e = -vdd * m[f"e_{n}"]
                    if a.out_rise:
                        e -= load * 1e-12 * vdd * vdd
                    res[a.key] = {"delay": m[f"d_{n}"] * 1e9, "trans": m[f"t_{n}"] * 1e9, "energy": e * 1e12}
                out.append({"slew": slew, "load": load, "arcs": res})
            return out

        name = f"t_{load:g}{tag}".replace(".", "p")
        deck = "\n".join(lines) + "\n"
        retry = (lambda: TimingBench.job(cell, c, load, slews, scale * 3, tag, sim)) if scale < 9 else None
        return Job(cell.name, "timing", name, deck, parse, retry)

    _steps: dict = {}

    @staticmethod
    def steps(cell: Cell, logic: Logic, n_slews: int) -> list:
        """schedule() of every arc at N_SLEWS slews, kept by the cell's pins and logic (the same
        for every load and corner; a walk over the logic takes a few tenths of a second)."""
        key = (cell.name, json.dumps(cell.pins), json.dumps(cell.logic, sort_keys=True), n_slews)
        if key not in TimingBench._steps:
            arcs = logic.arcs()
            TimingBench._steps[key] = schedule(logic, [(a.pre, a.pin, (i, a)) for i in range(n_slews) for a in arcs],
                                               logic.initial())
        return TimingBench._steps[key]

    @staticmethod
    def jobs(cell: Cell, c: Corner) -> list[Job]:
        if not Logic(cell).arcs():
            return []
        return [TimingBench.job(cell, c, l) for l in loads(cell)]

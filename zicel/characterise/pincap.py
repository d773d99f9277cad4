"""The pin-capacitance bench: the charge of a slow edge, cross-checked through a resistor."""
from __future__ import annotations

from ..cells import Cell
from ..corners import Corner
from ..logic import Arc, Logic
from .bench import Job, deck_head, dut, node, ramp_of, register, schedule, settle, sources, uniform
from .config import PINCAP_EDGE, PINCAP_LOAD, PINCAP_R, PINCAP_SLEW, SETTLED, TSTEP, drive


@register("pincap")
class PinCapBench:
    """Two copies of the cell walked through the same states. Copy 1: ideal
    sources with PINCAP_SLEW edges, C = |charge drawn by the pin| / VDD over the
    edge's window. Copy 2: each input through PINCAP_R from a PINCAP_EDGE step,
    C = |charge through R| / VDD. Per input a rising and a falling edge, each in the state
    of that input's timing arc (else the first state that allows it)."""

    @staticmethod
    def jobs(cell: Cell, c: Corner) -> list[Job]:
        logic = Logic(cell)
        if not logic.inputs:
            return []
        arcs = logic.arcs()
        states = logic.reachable()
        targets = []
        for i, pin in enumerate(logic.inputs):
            for rise in (True, False):
                a = next((a for a in arcs if a.pin == pin and a.in_rise == rise), None)
                if a is None:
                    pre = next(s for s in states if s.vec[i] == (0 if rise else 1))
                    a = Arc(pin, "", rise, False, pre)
                targets.append((a.pre, a.pin, a))
        start = logic.initial()
        steps = schedule(logic, targets, start)
        return [PinCapBench.job(cell, c, logic, steps, start)]

    @staticmethod
    def job(cell: Cell, c: Corner, logic: Logic, steps, start, scale: float = 1.0) -> Job:
        """The deck; each step lasts the slow edge + settle x SCALE, and every output of
        both copies must be within SETTLED of its rail at the end of every step (else
        the deck is rerun at 3x, 9x: DLY4's stages were still switching from the
        previous edge: its A fall read 13.47 fF at ss, 15.50 fF once settled at 9x)."""
        k = drive(cell)
        per = ramp_of(PINCAP_SLEW) + settle(PINCAP_LOAD, k) * scale
        t0 = 0.2e-9
        vdd = c.vdd
        n2 = lambda p: f"r_{p.lower()}"  # noqa: E731
        lines = [deck_head(cell, c).rstrip(), dut(cell),
                 dut(cell, "XRC", lambda p: n2(p) if p in logic.inputs else f"o2_{p.lower()}")]
        lines += sources(logic, start, steps, uniform(len(steps), t0, per, ramp_of(PINCAP_SLEW)), vdd)
        lines += sources(logic, start, steps, uniform(len(steps), t0, per, PINCAP_EDGE * 1e-9), vdd, "VF",
                         lambda p: f"f_{p.lower()}")
        for pin in logic.inputs:
            lines.append(f"R_{pin} f_{pin.lower()} {n2(pin)} {PINCAP_R:g}")
        for o in cell.outputs:
            lines.append(f"CL_{o} {node(o)} 0 {PINCAP_LOAD * 1e-12:.6e}")
            lines.append(f"CL2_{o} o2_{o.lower()} 0 {PINCAP_LOAD * 1e-12:.6e}")
        lines.append(f".tran {TSTEP:.3e} {t0 + len(steps) * per:.6e}")
        names, ends = [], []
        for kk, (s, a) in enumerate(steps):
            t = t0 + kk * per
            for o, v in logic.outputs(s).items():
                for j, net in enumerate((node(o), f"o2_{o.lower()}")):
                    ends.append((f"s{kk}_{j}_{o.lower()}", v * vdd))
                    lines.append(f".meas tran {ends[-1][0]} find v({net}) at={t + per * 0.999:.6e}")
            if a is None:
                continue
            e = "rise" if a.in_rise else "fall"
            n = f"{a.pin.lower()}_{e[0]}"
            names.append((a.pin, e, n))
            lines += [f".meas tran q_{n} integ i(V{a.pin}) from={t:.6e} to={t + per:.6e}",
                      f".meas tran r_{n} integ i(VF{a.pin}) from={t:.6e} to={t + per:.6e}"]

        def parse(m: dict) -> list:
            if any(n in m and abs(m[n] - rail) > SETTLED * vdd for n, rail in ends):
                return [{"error": "unsettled"}]
            out = {}
            for pin, e, n in names:
                if f"q_{n}" not in m or f"r_{n}" not in m or any(x not in m for x, _ in ends):
                    return [{"error": f"pin capacitance {n} missing"}]
                out.setdefault(pin, {})[e] = {"charge": abs(m[f"q_{n}"]) / vdd * 1e12,
                                              "rc": abs(m[f"r_{n}"]) / vdd * 1e12}
            return [{"pins": out}]
        retry = (lambda: PinCapBench.job(cell, c, logic, steps, start, scale * 3)) if scale < 9 else None
        return Job(cell.name, "pincap", "pincap", "\n".join(lines) + "\n", parse, retry)

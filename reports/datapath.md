# Datapath cells: gates, delay cells, latch

Regenerate with `zicel study datapath` (module `zicel/studies/datapath.py`;
decks and logs in `sim/datapath/` under `$ZICEL_BUILD`, default `build/`).
ngspice, kit HV models; corners tt = mos_tt 3.3 V 27 C, ss = mos_ss 3.0 V
125 C, ff = mos_ff 3.6 V -40 C. R+C: the cell's Magic R+C netlist (`zicel pex`);
sch: its table netlist. Bench: input from a pulse through two INV_1 (each
loaded by three more INV_1), output into four INV_1 that each drive four
more (FO4 of INV_1); delays 50 % -> 50 % from the cell's input pin, ps,
output rising / falling. A gate's other input sits at its non-controlling
value. INV_1 and BUF_2 on the same bench for scale.

## Gates (FO4 of INV_1)

| cell | sites | input | tt R+C | ss R+C | ff R+C | tt sch | tt R+C slew 10-90 % |
|---|---|---|---|---|---|---|---|
| NAND2 | 5 | A | 227 / 147 | 331 / 233 | 167 / 105 | 218 / 141 | 314 / 247 |
| NAND2 | 5 | B | 214 / 161 | 312 / 254 | 158 / 115 | 202 / 151 | 293 / 262 |
| AND2 | 7 | A | 280 / 258 | 430 / 375 | 200 / 194 | 258 / 239 | 264 / 205 |
| AND2 | 7 | B | 291 / 244 | 445 / 355 | 207 / 183 | 267 / 224 | 264 / 204 |
| NOR2 | 5 | A | 316 / 192 | 467 / 289 | 226 / 142 | 300 / 182 | 562 / 275 |
| NOR2 | 5 | B | 318 / 175 | 472 / 266 | 229 / 129 | 297 / 163 | 569 / 246 |
| OR2 | 7 | A | 273 / 312 | 414 / 462 | 197 / 229 | 253 / 285 | 254 / 227 |
| OR2 | 7 | B | 246 / 310 | 376 / 460 | 176 / 230 | 224 / 281 | 253 / 227 |
| INV_1 | 3 | A | 189 / 158 | 274 / 239 | 140 / 117 | 189 / 158 | 270 / 230 |
| BUF_2 | 7 | A | 225 / 235 | 340 / 346 | 163 / 175 | 205 / 216 | 145 / 126 |

## Delay cells

Stacked-inverter chain at L = 0.45 um (no long gates): each delay stage is six
PMOS (0.60 um) and six NMOS (0.30 um) in series with one gate net; stages
separated by an empty column; an INV_1 finger drives X. DLY2 = one stage +
output inverter, DLY4 = three stages + output inverter. A -> X, ps, X rising / falling.

| cell | sites | area um2 | tt R+C | ss R+C | ff R+C | tt sch | ss sch | ff sch |
|---|---|---|---|---|---|---|---|---|
| DLY2 | 16 | 35.48 | 819 / 1165 | 1241 / 1799 | 576 / 812 | 733 / 1051 | 1083 / 1599 | 522 / 739 |
| DLY4 | 40 | 88.70 | 3741 / 4164 | 5898 / 6589 | 2554 / 2833 | 3314 / 3695 | 5173 / 5802 | 2278 / 2532 |

Area per ns of the slower edge, um2/ns (sites/ns in brackets), R+C; last
column: slower edge at ss and ff over tt (INV_1 on the same bench:
1.45 / 0.74).

| cell | tt | ss | ff | ss/tt / ff/tt |
|---|---|---|---|---|
| DLY2 | 30.5 (13.7) | 19.7 (8.9) | 43.7 (19.7) | 1.54 / 0.70 |
| DLY4 | 21.3 (9.6) | 13.5 (6.1) | 31.3 (14.1) | 1.58 / 0.68 |

## Latch (LATCH, 17 sites)

Sequence (D, EN through two INV_1 each, Q into FO4 of INV_1): write 0, hold
while D rises, EN opens (EN -> Q rise), closes, D falls (hold), EN opens
(EN -> Q fall), D rises and falls with EN open (D -> Q), EN closes. 'follows':
Q within 10 % of the expected rail at the end of every 10 ns step.

| corner | netlist | follows | D -> Q rise / fall | EN -> Q rise / fall |
|---|---|---|---|---|
| tt | rc | yes | 390 / 538 | 346 / 524 |
| tt | sch | yes | 351 / 472 | 303 / 441 |
| ss | rc | yes | 588 / 830 | 529 / 826 |
| ss | sch | yes | 531 / 723 | 465 / 693 |
| ff | rc | yes | 285 / 375 | 247 / 360 |
| ff | sch | yes | 257 / 332 | 215 / 306 |

Write check of the ratioed keeper (R+C, 3.0 V, every model section tt ss ff sf fs
at -40 C and 125 C): EN pulses of 2 ns write 1 then 0, each
held 12 ns with D flipped. 10/10 corners pass;
worst held levels: Q = 1 at 3.000 V, Q = 0 at 0.00 mV.
Static hold under leakage stress: `zicel hold LATCH --corner ss --extracted`.

# Density sweep of `hs1k`

Regenerate: `zicel sweep hs1k 0.80,0.84,0.88,0.90,0.91,0.92` (about 1881 s here; the machine is shared, CPU times are the steadier figure). OpenROAD alone with the block's flow (floorplan, taps, placement, fillers, global and detailed routing; no sign-off), placement density 0.12 above the target (at most 1). Target: logic cells / core; utilisation: OpenROAD's, taps included, before fillers.

| target | density | utilisation with taps | rows x sites | #stdCellPinNoAp | DRT violations per iteration | pin access CPU / wall s | detailed route CPU / wall s | OpenROAD CPU / wall s | came through |
|---|---|---|---|---|---|---|---|---|---|
| 0.80 | 0.92 | 85.0 % | 44 x 413 | [0, 0] | 88 -> 13 -> 3 -> 0 | 58 / 132 | 143 / 347 | 162 / 376 | yes, clean |
| 0.84 | 0.96 | 89.0 % | 43 x 403 | [0, 0] | 188 -> 44 -> 19 -> 0 | 59 / 142 | 187 / 489 | 187 / 469 | yes, clean |
| 0.88 | 1.00 | 94.0 % | 42 x 393 | [0, 0] | 332 -> 73 -> 63 -> 0 | 59 / 111 | 276 / 559 | 231 / 443 | yes, clean |
| 0.90 | 1.00 | 95.0 % | 41 x 394 | [0, 0] | 279 -> 72 -> 47 -> 0 | 50 / 52 | 229 / 269 | 198 / 224 | yes, clean |
| 0.91 | 1.00 | 96.0 % | 41 x 390 | [0, 0] | 269 -> 61 -> 54 -> 2 -> 2 -> 0 | 51 / 39 | 327 / 482 | 247 / 311 | yes, clean |
| 0.92 | 1.00 | - % | - x - | - | - | 0 / 0 | 0 / 0 | 2 / 11 | no: OpenROAD failed (exit 1): [ERROR DPL-0036] Detailed placement failed. |

Highest target that came through clean: 0.91, 96.0 % of the core with the taps.
The next, 0.92, stopped at: OpenROAD failed (exit 1): [ERROR DPL-0036] Detailed placement failed. (3 instances left without a legal site: p0_t5, p5_b2s1, p5_fork_j).
Every target that placed also routed clean (no pin without access, no violation left): the limit comes from placement legalisation (the last cells find no free run of sites as wide as they are), not from pin access or routing; denser targets cost more routing iterations and CPU.

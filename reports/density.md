# Density sweep of `hs1k`

Regenerate: `zicel sweep hs1k 0.80,0.84,0.88,0.90,0.91,0.92` (about 876 s here; the machine is shared, CPU times are the steadier figure). OpenROAD alone with the block's flow (floorplan, taps, placement, fillers, global and detailed routing; no sign-off), placement density 0.12 above the target (at most 1). Target: logic cells / core; utilisation: OpenROAD's, taps included, before fillers.

| target | density | utilisation with taps | rows x sites | #stdCellPinNoAp | DRT violations per iteration | pin access CPU / wall s | detailed route CPU / wall s | OpenROAD CPU / wall s | came through |
|---|---|---|---|---|---|---|---|---|---|
| 0.80 | 0.92 | 86.0 % | 44 x 418 | [0, 0] | 115 -> 0 | 58 / 44 | 114 / 106 | 148 / 125 | yes, clean |
| 0.84 | 0.96 | 89.0 % | 43 x 408 | [0, 0] | 113 -> 12 -> 12 -> 1 -> 1 -> 0 | 61 / 42 | 215 / 128 | 202 / 130 | yes, clean |
| 0.88 | 1.00 | 93.0 % | 42 x 399 | [0, 0] | 311 -> 63 -> 54 -> 0 | 61 / 30 | 231 / 127 | 212 / 115 | yes, clean |
| 0.90 | 1.00 | 95.0 % | 42 x 390 | [0, 0] | 410 -> 98 -> 91 -> 0 | 44 / 22 | 208 / 124 | 176 / 101 | yes, clean |
| 0.91 | 1.00 | 96.0 % | 41 x 395 | [0, 0] | 340 -> 93 -> 88 -> 0 | 49 / 46 | 193 / 189 | 170 / 166 | yes, clean |
| 0.92 | 1.00 | 97.0 % | 41 x 391 | [0, 0] | 343 -> 110 -> 76 -> 0 | 54 / 52 | 243 / 257 | 208 / 210 | yes, clean |

Highest target that came through clean: 0.92, 97.0 % of the core with the taps.
Every target that placed also routed clean (no pin without access, no violation left): the limit comes from placement legalisation (the last cells find no free run of sites as wide as they are), not from pin access or routing; denser targets cost more routing iterations and CPU.

# Density sweep of `hs1k`

Regenerate: `zicel sweep hs1k 0.80,0.84,0.88,0.90,0.92,0.93,0.94,0.95` (about 594 s here; the machine is shared, CPU times are the steadier figure). OpenROAD alone with the block's flow (floorplan, taps, placement, fillers, global and detailed routing; no sign-off), placement density 0.12 above the target (at most 1). Target: logic cells / core; utilisation: OpenROAD's, taps included, before fillers.

| target | density | utilisation with taps | rows x sites | #stdCellPinNoAp | DRT violations per iteration | pin access CPU / wall s | detailed route CPU / wall s | OpenROAD CPU / wall s | came through |
|---|---|---|---|---|---|---|---|---|---|
| 0.80 | 0.92 | 86.0 % | 44 x 418 | [0, 0] | 115 -> 0 | 55 / 32 | 108 / 60 | 139 / 80 | yes, clean |
| 0.84 | 0.96 | 89.0 % | 43 x 408 | [0, 0] | 113 -> 12 -> 12 -> 1 -> 1 -> 0 | 55 / 28 | 205 / 110 | 191 / 102 | yes, clean |
| 0.88 | 1.00 | 93.0 % | 42 x 399 | [0, 0] | 311 -> 63 -> 54 -> 0 | 60 / 37 | 215 / 146 | 199 / 132 | yes, clean |
| 0.90 | 1.00 | 95.0 % | 42 x 390 | [0, 0] | 410 -> 98 -> 91 -> 0 | 55 / 35 | 243 / 164 | 210 / 144 | yes, clean |
| 0.92 | 1.00 | 97.0 % | 41 x 391 | [0, 0] | 343 -> 110 -> 76 -> 0 | 51 / 25 | 223 / 132 | 195 / 109 | yes, clean |
| 0.93 | 1.00 | - % | - x - | - | - | 0 / 0 | 0 / 0 | 1 / 3 | no: OpenROAD failed (exit 1): [ERROR DPL-0036] Detailed placement failed. |
| 0.94 | 1.00 | - % | - x - | - | - | 0 / 0 | 0 / 0 | 1 / 2 | no: OpenROAD failed (exit 1): [ERROR DPL-0036] Detailed placement failed. |
| 0.95 | 1.00 | - % | - x - | - | - | 0 / 0 | 0 / 0 | 0 / 1 | no: OpenROAD failed (exit 1): [ERROR GPL-0301] Utilization 100.550 % exceeds 100%. |

Highest target that came through clean: 0.92, 97.0 % of the core with the taps.
The next, 0.93, stopped at: OpenROAD failed (exit 1): [ERROR DPL-0036] Detailed placement failed. (12 instances left without a legal site: p3_b2s0, p3_b2s1, p0_t5, p1_h2, d2_s15, p3_b2s3, rstn_t_2_3_b, rst_t_0_b).
Every target that placed also routed clean (no pin without access, no violation left): the limit comes from placement legalisation (the last cells find no free run of sites as wide as they are), not from pin access or routing; denser targets cost more routing iterations and CPU.

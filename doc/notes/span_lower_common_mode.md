# Span after the common-mode drop

## Failure

With the comparator moved to 0.65 V (bot5 and bot7 at vref in track, dropping with the lift, starving devices 1.8/0.64 um) and botc still at 22 units, the span fell by 0.22 to 0.29% at every corner and left its budget at fast_hot. Sampling bench, extracted ring, every other cell from its schematic, no mismatch (`signoff sim signoff/adc.toml sampling --corner C -j 1` on the changed tree):

| corner | span_error_pct, 0.75 V, 22 units | span_error_pct, 0.65 V, 22 units |
|---|---|---|
| tt | +0.608 | +0.318 |
| slow_cold | +0.872 | +0.649 |
| fast_hot | +0.236 | -0.015 |

## Cause

The top plate's parasitic that is not cap_cmim grew against the array. Two changes moved it at once: the starving devices have 20% more gate area and 64% more width (overlap) on each plate, and the plates sit 0.094 V lower from the end of track on. Which of them moved the span how far was not split. Fewer units on botc make it worse: 21 units read -0.210% at fast_hot.

## Fix

botc holds 23 units of bot1 (bot1 keeps 105), which adds about 0.195% at every corner. With the crossings record's passive corners the span reads +0.18 / +0.85 / +0.52% at fast_hot / slow_cold / tt, +0.07% at ss with bcs passives and +0.94% at ff with wcs passives (`make crossings` at commit 998aa9e, recorded in doc/crossings.md). 22 units leave fast_hot below zero, and 24 would take slow_cold to about +1.04% and ff with wcs passives to about +1.13% by the step of one unit (not simulated), so 23 is the only count. The margins are 0.07% at the low end and 0.06% at the high end, as thin as before the change. With the wider cell pull-ups and NANDs of the offset repair (`make crossings` at commit e9cc44c, and the sign-off run of the same files) the span reads +0.15 / +0.82 / +0.48%, +0.04% at ss with bcs passives and +0.91% at ff with wcs passives, so the low end's margin is now 0.04%.

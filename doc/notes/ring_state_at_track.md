# Ring state at track

The starving gates of the comparator ring sit on the top plates, so the ring loads the plates while they track. While arm is low, XMFP holds the foot at vdd and every ring node has a device that holds it high (the arm_i devices on the even nodes, the run reset devices on the odd nodes and the NAND outputs). No starving channel forms, and the plates see the same load in every frame.

A comparison ends in one of three states:

- lap limit, where start falls while both edges still race, as at a residue near 0.5 LSB
- collapse with top_p ahead, where the vinp edge has overtaken and the ring stops with c3 low and c11 high (tap_y low, tap_x high)
- collapse with top_n ahead, the mirror (tap_x low, tap_y high)

Start then falls and the ring takes its reset pattern, and at the end of the conversion arm falls and every node is pulled high before the next track.

## Hazard

If a ring node stayed low into track, its cell's starving device would form a channel under a gate on the top plate and draw a charge that depends on the previous decision. The sampled charge would then depend on the last comparison of the conversion before, which the real-number model does not carry. The sampling bench used to hold start low, so the ring sat in its reset pattern while armed and never raced, and the bench could not show this.

## Bench

Start is now driven through the frame driver resistance like the other controls. In frames 0 to 5 it is high from 37.5 to 77.5 ns after the sampling edge. That is 6.25 ns after the four leading bits go on, 12.5 ns before the near-balance reading and 22.5 ns before arm falls. The held level (30 ns) and the near-balance level (90 ns) are read at their old times, and the step frame does not race.

Frame 0 holds 0 V without bits, so its edges still race when start falls. Each other frame collapses on the side of the residue that its four bits leave:

| race in frame | residue (LSB) | end state | frame that tracks next |
|---|---|---|---|
| 0 | 0 | lap limit | 1 (-0.9 V) |
| 1 | +19 | collapse, top_p ahead | 2 (0.9 V) |
| 2 | -19 | collapse, top_n ahead | 3 (-0.45 V) |
| 3 | -6 | collapse, top_n ahead | 4 (0.45 V) |
| 4 | +6 | collapse, top_p ahead | 5 (0 V) |
| 5 | -32 | collapse, top_n ahead | 6 (MSB step) |

The bench reads each end state from the taps. Over the last 4 ns before start falls, both taps swing rail to rail while the edges race, and after a collapse each stays at one rail. The bench also counts the lap output's rising edges while start is high and reads phase 10 ns after start falls. scripts/sampling.py prints the state that each frame tracks after. It fails the run if the frames with a held level do not track after all three states, or if a collapse takes the side opposite to its frame's near-balance level.

Laps while start was high, from the runs below:

| race in frame | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0 (lap limit) | 24 | 18 | 27 |
| 1 | 2 | 2 | 2 |
| 2 | 3 | 2 | 2 |
| 3 | 8 | 11 | 6 |
| 4 | 8 | 11 | 5 |
| 5 | 2 | 2 | 2 |

Every race reached the state of the first table at all three corners, and in the runs at 1.08 V that `signoff sim` adds for the crossing row. Phase was high after the races of frames 1 and 4 and low after the others. The 6 LSB races are the latest to collapse. At slow_cold, with about 2.2 ns a lap, they stop about 10 ns before the tap window opens.

## Results

`signoff sim signoff/adc.toml sampling --corner C`, with the bench before the change (commit a0cfb26) and after it (commit a80e6fc):

| corner | span_error_pct | charge_nonlinearity_lsb | dac_settling_lsb |
|---|---|---|---|
| tt, before | 0.6076 | 0.02334 | 0.0060 |
| tt, after | 0.6076 | 0.02335 | 0.0060 |
| slow_cold, before | 0.8717 | 0.03167 | 0.0011 |
| slow_cold, after | 0.8717 | 0.03167 | 0.0011 |
| fast_hot, before | 0.2356 | 0.01825 | 0.0372 |
| fast_hot, after | 0.2356 | 0.01824 | 0.0372 |

The held levels, which carry the sampled charge, moved by at most 0.002 uV at any corner, so the sampled charge does not depend on the end state that the ring enters track from. The near-balance levels moved by at most 0.3 uV (fast_hot), which is what is left of the race's kick on the plates 12.5 ns after start falls. The span_crossing runs read the same span as before.

A scratch copy of the tt deck that also saved every ring node showed the reset pattern (even nodes low) just before arm fell in every frame, whatever the race had ended in. Every ring node was above 0.9 vdd within 0.6 ns of the ring's arm falling, 62 ns before the sampling edge, and the foot was at vdd at every sampling edge. The mid nodes between the switching and starving devices float while disarmed. At the sampling edges they sat at 0.95 to 1.04 V, following the tracked input rather than the previous race.

## Start falling with arm

The logic closes the window of the last slot on the edge that drops arm, so after a collapse in that slot start and arm fall together and the ring goes from its collapsed state straight to disarmed. The bench does not cover this, because start must be low at the near-balance reading. A scratch copy of the tt deck with start held until arm fell in frames 1 to 5 showed every ring node above 0.9 vdd within 0.53 ns of arm falling. The held levels of the frames that followed moved by at most 2 uV (about 0.001 LSB, at the print resolution of the record).

## Cost

The races add about 10% time points. Side by side at tt, each single-threaded ngspice run of the deck took 120 s before and 161 s after.

# Ring layout with a short starving device

## Failure

With the starving devices at 1.8/0.64 um in the size table, `make layout` stopped with "no room for the crossing mid nets". Scratch builds with 1.4/0.64, 1.5/0.8 and 1.6/0.72 um stopped the same way, while 1.8/0.87 um built.

## Cause

The starving level's height followed the device's length alone. The mid nets of the exchanged cells (c2/c3, c6/c7 and their images) cross on legs that must clear the vinp gate heads below and the hold line above, and with a device shorter than about 0.87 um the legs had no room above the heads.

## Fix

The starving level is now at least as tall as the legs need above the vinp heads, whatever the device's length, so a shorter device only leaves some empty height. The block is 11.95 um high at 1.8/0.64 um. DRC, LVS and the centroid check pass (the note on the ring layout, section Sign-off).

# First comparison lost after power-up

The first window of the comparator energy bench gave no comparison. lap_limit clears halt only on a falling window, and the window starts low, so halt was unknown and start stayed unknown through the first window. The dac_bridge held the start buffer low, and the slot drew almost no charge.

The bench now gives a 2 ns window while the ring is disarmed, which leaves halt at 0 before the first comparison. In the converter the same holds for the first frame after reset, which is dropped. Any bench that reads the first comparison must give the lap limit a falling window first.

# First comparison lost after power-up

The first window of the comparator energy bench gave no comparison. lap_limit clears halt only on a falling window, and the window starts low, so halt was unknown and start stayed unknown through the first window. The dac_bridge held the start buffer low, and the slot drew almost no charge.

The bench now gives a 2 ns window while the ring is disarmed, which leaves halt at 0 before the first comparison. In the converter the same holds for the first frame after reset, which is dropped. Any bench that reads the first comparison must give the lap limit a falling window first.

In the converter, reset clears the sequencer's window register, so the window falls from unknown to low while rst_n is low and clears the lap counter and halt at once. tb_adc_logic checks that start is low and no output is unknown during reset, so lap_limit needs no reset input of its own.

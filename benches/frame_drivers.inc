* LOGIC OUTPUT DRIVERS
* Each logic output reaches the core as the kit's sg13g2_buf_1 would drive it: a digital delay, a
* linear edge and the cell's output resistance. Each logic input sees the cell's input capacitance
* and its delay. The figures come from scripts/frame_driver.py, which fits them to sg13g2_buf_1
* driving a 128-unit driver and the ring's start at each corner, and checks them in every run.
* The supply picks the corner's set. The converter runs at the three corners only; the sampling
* bench also runs at ff, 85 C, 1.08 V, where it takes the slow_cold set and reads the same span
* (0.2319%) as it did with the kit cells.
.param frame_slow = {vdd < 1.14 ? 1 : 0}
.param frame_fast = {vdd > 1.26 ? 1 : 0}
.param frame_delay_rise = {frame_slow ? 113p : frame_fast ? 81.3p : 93.1p}
.param frame_delay_fall = {frame_slow ? 124p : frame_fast ? 84.8p : 101p}
.param frame_edge_rise = {frame_slow ? 73.3p : frame_fast ? 40.4p : 51.9p}
.param frame_edge_fall = {frame_slow ? 61.1p : frame_fast ? 34.4p : 40.8p}
.param frame_resistance = {frame_slow ? 1.71k : frame_fast ? 1.14k : 1.36k}
.param frame_input_delay = {frame_slow ? 87.4p : frame_fast ? 45.1p : 61.0p}
.param frame_input_capacitance = {frame_slow ? 2.66f : frame_fast ? 2.93f : 2.80f}
.model frame_delay d_buffer(rise_delay={frame_delay_rise} fall_delay={frame_delay_fall} input_load=0)
.model frame_edge dac_bridge(out_low=0 out_high={vdd} t_rise={frame_edge_rise} t_fall={frame_edge_fall} input_load=0)
* The input bridges switch at one threshold, so no clock or lap edge passes through x.
.model frame_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={frame_input_delay} fall_delay={frame_input_delay})

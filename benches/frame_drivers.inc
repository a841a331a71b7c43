* LOGIC OUTPUT DRIVERS
* Each logic output reaches the core as the kit's sg13g2_buf_1 would drive it: a digital delay, a
* linear edge and an effective output resistance, fitted together to the cell's edges on the
* lightest and the heaviest load. Each logic input sees the cell's input capacitance and its delay. The figures come from scripts/frame_driver.py, which fits them to sg13g2_buf_1
* driving a 128-unit driver and the ring's start at each corner, and checks them in every run.
* The supply picks the corner's set. The converter runs at the three corners only; the sampling
* bench also runs at ff, 85 C, 1.08 V, where it takes the slow_cold set.
.param frame_slow = {vdd < 1.14 ? 1 : 0}
.param frame_fast = {vdd > 1.26 ? 1 : 0}
.param frame_delay_rise = {frame_slow ? 116.8p : frame_fast ? 82.78p : 95.5p}
.param frame_delay_fall = {frame_slow ? 129.8p : frame_fast ? 87.33p : 105.7p}
.param frame_edge_rise = {frame_slow ? 44.55p : frame_fast ? 28.23p : 33.46p}
.param frame_edge_fall = {frame_slow ? 30.43p : frame_fast ? 21.67p : 20.32p}
.param frame_resistance = {frame_slow ? 4.489k : frame_fast ? 2.240k : 3.035k}
.param frame_input_delay = {frame_slow ? 87.4p : frame_fast ? 45.1p : 61.0p}
.param frame_input_capacitance = {frame_slow ? 2.66f : frame_fast ? 2.93f : 2.80f}
.model frame_delay d_buffer(rise_delay={frame_delay_rise} fall_delay={frame_delay_fall} input_load=0)
.model frame_edge dac_bridge(out_low=0 out_high={vdd} t_rise={frame_edge_rise} t_fall={frame_edge_fall} input_load=0)
* The input bridges switch at one threshold, so no clock or lap edge passes through x.
.model frame_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={frame_input_delay} fall_delay={frame_input_delay})

# Early collapse at fast_hot with long starving devices

With the starving device at 0.5/1.32 um or 0.4/1.65 um, both the +0.5 LSB and the -0.5 LSB comparison of the comparator energy bench collapsed after 12 to 20 laps at fast_hot, each to the right bit. A linear drift of 0.5 LSB would need over a hundred laps, so the two edges pulled on each other. The fine slots then cost fewer laps than the limit allows, and the energy ratio fell to 4.8.

The cause is the starving length, not the node size or the foot. The first-cut cell with its 0.805/0.82 um starving device ran to the limit at fast_hot with the new taps and sampler, while the first-cut node with a 0.5/1.32 um starving device collapsed early, and so did the small node with a strong foot. A 100 fF cap_cmim on the foot changed nothing. We did not find the coupling path.

The starving device is now 0.76/0.87 um. Both fine slots ran to the lap limit at the ff, 85 C, 1.08 V crossing in `signoff sim signoff/dev_ring.toml comparator_energy --corner fast_hot --at vdd=1.08`, and at tt, slow_cold and fast_hot in scratch runs of the same netlist under the headers that signoff writes. A starving device longer than about 1 um needs this case checked at fast_hot first.

The resized ring (starving 1.1/0.87 um, switching 0.8/0.2 um, foot 1.0/0.2 um) collapses early at fast_hot again, at the converged setting (gear, reltol 1e-3, 5 ps maximum step), so at least part of this effect is the circuit's and not the integration's. In the clean-clone CI run at commit b9917f1 both 0.5 LSB slots of comparator_energy at fast_hot ended with halt low at the closing edge and the right bit, after about 23.6 laps' worth of energy, while tt, slow_cold and ff, 85 C, 1.08 V ran to the limit. The energy ratio there still reads 10.71. The coupling path has not been found, and no bench yet measures at which input the early collapse sets in.

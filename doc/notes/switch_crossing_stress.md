# Sampling switch stress at the supply crossing

## Failure

The crossings run (`make crossings`, recorded in Crossings, section Sampling switch) read the switch bench at ss, -40 C, 1.32 V with max_device_v = 1.748 V and at ff with wcs passives, 85 C, 1.32 V with 1.678 V, against the process stress limit of 1.65 V. The three corners read 1.61 V (tt), 1.58 V (slow_cold) and 1.62 V (fast_hot). Every figure is from the schematic.

We read each term of the bench's device list from copies of the signoff run folders, with the same deck and cells and the loop changed to print every term. Two devices exceed the limit at ss, -40 C, 1.32 V:

| device | voltage | when | value (V) |
|---|---|---|---|
| XMsample | gate to top plate (Vgs) | 1.6 ns after track rises on the 0.05 V to 0.95 V step | 1.748 |
| XMprotect | drain-source (gate to clamp) | 0.2 ns after track falls, input at 1 V | 1.731 |

The first is the stress that the weak input device was meant to remove (see the note on switch stress). At ss and -40 C with the supply at 1.32 V the sampling device is at its weakest relative to the boost loop, so the top plate moves only about 0.16 V/ns, while the lower plate of the boost capacitor reaches 0.89 V within 1.6 ns and takes the gate with it. At that moment the gate is at 2.08 V and the top plate at 0.34 V.

The second comes at the sampling instant. The track inverter raises trackb within about 100 ps, so XMgateoff grounds the clamp node before the gate has lost its boost, and the protective device carries the whole boosted gate voltage.

## Fix

- XMinput is now 0.15/5 um (was 0.15/2 um), so the lower plate rises no faster than the top plate follows at the slow crossing.
- XMinvp, the pull-up of the track inverter, is now 0.5 um (was 1 um). trackb then rises more slowly than the release inverter grounds the lower plate, so the gate falls with the clamp node.

The cost is tracking at slow_cold, where the gate takes longer to reach its full boost, and 34 ps of turn-off delay at fast_hot (release_margin_ns 1.487 to 1.453 in the sampling bench).

## Attempts

Every attempt ran the deck and cells of a signoff run folder with the changed switch in the cells file (scratch, schematic). The ss crossing is ss, -40 C, 1.32 V and the ff crossing is ff with wcs passives. Settling is slow_cold settling_lsb (12 time constants: 0.0028).

| | change from the switch before the fix | ss crossing max (V) | ff crossing max (V) | slow_cold settling_lsb |
|---|---|---|---|---|
| A | input device 0.15/4 um | 1.731 | 1.609 | 0.00128 |
| B | A, protective device 2 um | 1.624 | 1.480 | 0.00198 |
| C | A, protective device 3 um | 1.571 | 1.477 | 0.0031 |
| D | B, XMgateoff 0.6 um | 1.609 | 1.477 | 0.00188 |
| E | A, protective device 1.5 um, XMgateoff 0.6 um | 1.663 | 1.524 | 0.00151 |
| F | A, track-inverter pull-up 0.5 um | 1.621 | 1.499 | 0.00128 |
| G | F, protective device 1.5 um | 1.609 | 1.499 | 0.00160 |
| H | F, input device 0.15/6 um | 1.527 | 1.499 | 0.00247 |
| I | F, input device 0.15/5 um | 1.562 | 1.499 | 0.00176 |

A wider protective device lowers its own drain-source voltage but loads the boosted gate, and tracking at slow_cold is lost at 3 um (C). The slower track inverter removes the turn-off stress without that load (F). I is the switch in the design. It leaves 88 mV to the limit at the ss crossing and 37% of the settling budget at slow_cold.

## Results

Schematic, `signoff sim signoff/adc.toml switch --corner C --out build/work/mend/new_switch_C -j 1` for the corners (before: the same command with the earlier switch, folder base_switch_C), and `make crossings BLOCKS="switch array" JOBS=3` for the crossings:

| corner or crossing | max_device_v before (V) | after (V) | droop_lsb before | after | settling_lsb before | after |
|---|---|---|---|---|---|---|
| tt | 1.611 | 1.385 | 0.0037 | 0.0037 | 0.0000095 | 0.000012 |
| slow_cold | 1.581 | 1.362 | 0.00010 | 0.00015 | 0.00072 | 0.00176 |
| fast_hot | 1.625 | 1.499 | 0.235 | 0.235 | 0.00062 | 0.00078 |
| ss, -40 C, 1.32 V | 1.748 | 1.562 | 0.00021 | 0.00015 | | 0.0000014 |
| ff, 85 C, 1.08 V | 1.459 | 1.277 | 0.235 | 0.235 | | 0.00080 |
| ss with bcs passives | 1.571 | 1.332 | 0.00010 | 0.00015 | | 0.00029 |
| ff with wcs passives | 1.678 | 1.499 | 0.193 | 0.193 | | 0.00066 |

In the crossings record the row ss, -40 C, 1.08 V reads as failed to run. That crossing is the slow_cold corner, and a plain slow_cold run now also runs the project rows' supply points, so the script finds two run logs in the folder and refuses both. Its figure is the slow_cold row above.

The ss crossing at 1.32 V is kept as the project row device_voltage_crossing. The passive crossing cannot be a row, because the configuration's corners are locked.

The planted fault of the dummy (the dummy tied to its own input) still applies to the changed switch. Run at fast_hot through a copy of the signoff run folder with the patched line, it reads droop_lsb = 0.268, against 0.25. The converter benches were not run with the changed switch.

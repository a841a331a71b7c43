#!/usr/bin/env python3
"""The converter frame's logic drivers (benches/frame_drivers.inc) against the kit's sg13g2_buf_1.

The kit cell and the frame's model each drive the heaviest core input (a 128-unit bottom-plate
driver with its array share) and the lightest (the ring's start, with the sampler) from the same
digital event. Delays run from that event to half supply, edges from 10% to 90% of the supply.
With --fit the model's figures are fitted to the kit cell's at the corner that sign-off sets and
printed for benches/frame_drivers.inc.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from adcmeas.blocks import ROOT, corner_from_environment, inline  # noqa: E402
from adcmeas.decks import KIT_LIBRARY, kit_cells, printed, run_deck  # noqa: E402

LOADS = ("heavy", "light")
EDGES = ("rise", "fall")
EVENT_RISE = 1e-9
EVENT_FALL = 4e-9
FITTED = ("frame_delay_rise", "frame_delay_fall", "frame_edge_rise", "frame_edge_fall")
PROBE_CURRENT = 10e-6

DECK = """frame drivers: sg13g2_buf_1 and the frame's model on the lightest and heaviest core input
.include "{header}"
.include "{netlist}"
.include "{kit}"
{drivers}

* SUPPLIES
Vsupply vdd 0 {{vdd}}
Vreference vref 0 {{vref}}
Vcommon common 0 0.5

* DIGITAL EVENT
Vevent event 0 pwl(0 0 {rise} 0 {rise_end} {{vdd}} {fall} {{vdd}} {fall_end} 0)
Aevent [event] [d_event] event_bridge
.model event_bridge adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-15 fall_delay=1e-15)

* KIT CELL
* As the frame drove it before: a 100 ps bridge edge into the buffer.
Akit [d_event d_event d_event] [kit_in_heavy kit_in_light kit_in_free] kit_edge
.model kit_edge dac_bridge(out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p)
Vsense kit_in_free kit_free_pin 0
Xkit_heavy kit_heavy kit_in_heavy vdd 0 sg13g2_buf_1
Xkit_light kit_light kit_in_light vdd 0 sg13g2_buf_1
Xkit_free kit_free kit_free_pin vdd 0 sg13g2_buf_1
Xkit_heavy_load kit_heavy kit_bottom vref vdd 0 cdac_driver units=128
XCkit_bottom kit_bottom 0 cap_cmim w=21.5u l=21.5u
Xkit_ring common common 0 kit_light kit_tap_x kit_tap_y vdd 0 epc_ring
Xkit_sampler kit_tap_x kit_tap_y kit_light kit_phase kit_level kit_lap vdd 0 epc_sampler

* OUTPUT RESISTANCE
* A small current step on an output held high and on one held low.
Xkit_high kit_high vdd vdd 0 sg13g2_buf_1
Xkit_low kit_low 0 vdd 0 sg13g2_buf_1
Ipull kit_high 0 pwl(0 0 5.5n 0 5.6n {probe})
Ipush 0 kit_low pwl(0 0 5.5n 0 5.6n {probe})

* FRAME MODEL
Amodel_heavy d_event d_model_heavy frame_delay
Amodel_light d_event d_model_light frame_delay
Amodel [d_model_heavy d_model_light] [model_raw_heavy model_raw_light] frame_edge
Rmodel_heavy model_raw_heavy model_heavy {{frame_resistance}}
Rmodel_light model_raw_light model_light {{frame_resistance}}
Xmodel_heavy_load model_heavy model_bottom vref vdd 0 cdac_driver units=128
XCmodel_bottom model_bottom 0 cap_cmim w=21.5u l=21.5u
Xmodel_ring common common 0 model_light model_tap_x model_tap_y vdd 0 epc_ring
Xmodel_sampler model_tap_x model_tap_y model_light model_phase model_level model_lap vdd 0 epc_sampler
Vprobe_delay probe_delay 0 {{frame_input_delay*1e12}}
Vprobe_capacitance probe_capacitance 0 {{frame_input_capacitance*1e15}}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(kit_in_free) v(kit_high) v(kit_low) v(event) v(kit_heavy) v(kit_light) v(kit_free) v(model_heavy) v(model_light) i(Vsense) v(vdd) v(probe_delay) v(probe_capacitance)
tran 1p 7n 0 1p
let half = vecmax(v(vdd))/2
let low = 0.2*half
let high = 1.8*half
{measures}
meas tran input_charge integ i(Vsense) from={rise} to={charge_end}
let input_capacitance_ff = abs(input_charge)/(2*half)*1e15
echo "input_capacitance_ff = $&input_capacitance_ff"
meas tran free_rise trig v(kit_in_free) val=$&half rise=1 targ v(kit_free) val=$&half rise=1
meas tran free_fall trig v(kit_in_free) val=$&half fall=1 targ v(kit_free) val=$&half fall=1
meas tran high_before find v(kit_high) at=5.4n
meas tran high_after find v(kit_high) at=6.9n
meas tran low_before find v(kit_low) at=5.4n
meas tran low_after find v(kit_low) at=6.9n
let output_resistance_high = (high_before - high_after)/{probe}
let output_resistance_low = (low_after - low_before)/{probe}
echo "output_resistance_high = $&output_resistance_high"
echo "output_resistance_low = $&output_resistance_low"
let input_delay_ps = (free_rise + free_fall)/2*1e12
echo "input_delay_ps = $&input_delay_ps"
let frame_input_delay_ps = mean(v(probe_delay))
let frame_input_capacitance_ff = mean(v(probe_capacitance))
echo "frame_input_delay_ps = $&frame_input_delay_ps"
echo "frame_input_capacitance_ff = $&frame_input_capacitance_ff"
.endc
.end
"""

MEASURES = """meas tran {side}_{load}_delay_{edge} trig v(event) val=$&half {edge}=1 targ v({side}_{load}) val=$&half {edge}=1
meas tran {side}_{load}_edge_{edge} trig v({side}_{load}) val=$&{start} {edge}=1 targ v({side}_{load}) val=$&{stop} {edge}=1
let {side}_{load}_delay_{edge}_ps = {side}_{load}_delay_{edge}*1e12
let {side}_{load}_edge_{edge}_ps = {side}_{load}_edge_{edge}*1e12
echo "{side}_{load}_delay_{edge}_ps = $&{side}_{load}_delay_{edge}_ps"
echo "{side}_{load}_edge_{edge}_ps = $&{side}_{load}_edge_{edge}_ps"
"""


def measures():
    lines = []
    for side in ("kit", "model"):
        for load in LOADS:
            for edge in EDGES:
                start, stop = ("low", "high") if edge == "rise" else ("high", "low")
                lines.append(MEASURES.format(side=side, load=load, edge=edge, start=start, stop=stop))
    return "".join(lines)


def drivers_text(values=None):
    """benches/frame_drivers.inc, with the fitted figures replaced by `values` where given."""
    text = (ROOT / "benches" / "frame_drivers.inc").read_text()
    for name, value in (values or {}).items():
        text, count = re.subn(rf"(?m)^\.param {name} = .*$", f".param {name} = {value:.4g}", text)
        if count != 1:
            raise ValueError(f"{name} is not set once in benches/frame_drivers.inc")
    return text


def deck(corner, kit, values=None):
    return DECK.format(header=corner.header, netlist=corner.netlist, kit=kit, drivers=inline(drivers_text(values)),
                       rise=EVENT_RISE, rise_end=EVENT_RISE + 1e-12, fall=EVENT_FALL, fall_end=EVENT_FALL + 1e-12,
                       charge_end=EVENT_FALL - 0.5e-9, measures=measures(), probe=PROBE_CURRENT)


def figures_of(output):
    names = [f"{side}_{load}_{kind}_{edge}_ps" for side in ("kit", "model") for load in LOADS
             for kind in ("delay", "edge") for edge in EDGES]
    inputs = ["input_capacitance_ff", "input_delay_ps", "frame_input_capacitance_ff", "frame_input_delay_ps",
              "output_resistance_high", "output_resistance_low"]
    values = {name: printed(output, name) for name in names + inputs}
    return values


def errors(values):
    """Largest difference of the model from the kit cell in delay and in edge, and the input figures."""
    delay = max(abs(values[f"model_{load}_delay_{edge}_ps"] - values[f"kit_{load}_delay_{edge}_ps"])
                for load in LOADS for edge in EDGES)
    edge_error = max(abs(values[f"model_{load}_edge_{edge}_ps"] - values[f"kit_{load}_edge_{edge}_ps"])
                     for load in LOADS for edge in EDGES)
    return {
        "driver_delay_error_ps": delay,
        "driver_edge_error_ps": edge_error,
        "input_delay_error_ps": abs(values["frame_input_delay_ps"] - values["input_delay_ps"]),
        "input_capacitance_error_ff": abs(values["frame_input_capacitance_ff"] - values["input_capacitance_ff"]),
    }


def fit(folder, corner, kit, start, rounds=4):
    """Model figures that match the kit cell's delays and edges on both loads.

    The series resistance starts at the mean of the kit cell's output resistance high and low. Each
    round scales the bridge edges by the ratio of the kit cell's mean edge to the model's, then
    moves the digital delays by the mean difference in delay, which adds to the delay one for one.
    A least-squares pass then moves the delays, the edges and the resistance together, because the
    light load's edge follows the resistance and the heavy load's the bridge edge.
    """
    target = figures_of(run_deck(folder, "frame_driver", deck(corner, kit)))
    values = dict(zip(FITTED, start))
    values["frame_resistance"] = (target["output_resistance_high"] + target["output_resistance_low"]) / 2
    for _ in range(rounds):
        got = figures_of(run_deck(folder, "frame_driver_fit", deck(corner, kit, values)))
        for edge in EDGES:
            kit_edge = np.mean([target[f"kit_{load}_edge_{edge}_ps"] for load in LOADS])
            model_edge = np.mean([got[f"model_{load}_edge_{edge}_ps"] for load in LOADS])
            kit_delay = np.mean([target[f"kit_{load}_delay_{edge}_ps"] for load in LOADS])
            model_delay = np.mean([got[f"model_{load}_delay_{edge}_ps"] for load in LOADS])
            values[f"frame_edge_{edge}"] *= kit_edge / model_edge
            values[f"frame_delay_{edge}"] = max(values[f"frame_delay_{edge}"] + (kit_delay - model_delay) * 1e-12,
                                                1e-12)

    # JOINT FIT
    names = FITTED + ("frame_resistance",)
    scale = np.array([1e-12, 1e-12, 1e-12, 1e-12, 1e3])
    kinds = [(kind, load, edge) for kind in ("delay", "edge") for load in LOADS for edge in EDGES]

    def residuals(x):
        trial = dict(zip(names, x * scale))
        got = figures_of(run_deck(folder, "frame_driver_fit", deck(corner, kit, trial)))
        return np.array([got[f"model_{load}_{kind}_{edge}_ps"] - target[f"kit_{load}_{kind}_{edge}_ps"]
                         for kind, load, edge in kinds])

    first = np.array([values[name] for name in names]) / scale
    result = least_squares(residuals, first, bounds=(first * 0 + 1e-3, np.inf), diff_step=0.02, max_nfev=30)
    return dict(zip(names, result.x * scale)), target


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--fit", action="store_true", help="fit the model to the kit cell and print its figures")
    arguments = parser.parse_args()

    corner = corner_from_environment()
    folder = corner.folder
    netlist_text = Path(corner.netlist).read_text()
    kit = folder / "kit_cells.spice"
    library = Path(os.environ["PDK_ROOT"]) / KIT_LIBRARY
    kit.write_text(kit_cells(library.read_text(), netlist_text))

    if arguments.fit:
        values, target = fit(folder, corner, kit, [70e-12, 70e-12, 40e-12, 35e-12])
        for name, value in values.items():
            print(f"{name} = {value:.4g}")
        print(f"frame_input_delay = {target['input_delay_ps'] * 1e-12:.4g}")
        print(f"frame_input_capacitance = {target['input_capacitance_ff'] * 1e-15:.4g}")

    values = figures_of(run_deck(folder, "frame_driver", deck(corner, kit)))
    for name, value in values.items():
        print(f"{name} = {value:.2f}")
    for name, value in errors(values).items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"frame_driver: {error}", file=sys.stderr)
        sys.exit(1)

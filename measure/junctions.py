import numpy as np

from measure.waveform import MeasureError

# The node names are those of pump_slice and pump_core in circuits/pump_core.spice, in lower case. A pair "a-b" is
# v(a) - v(b), a single node is taken against ground, and "0" is ground. The pairs of a slice are taken in each slice,
# whose nodes carry its number in the record, a1_0 for A1 of slice 0.
SLICES = range(5)
SLICE_NODES = ("a1", "b1", "a2", "b2", "n1", "n2", "p", "pb")
COLUMNS = ("vdd", "v1", "park", "vboot") + tuple(f"{node}_{s}" for s in SLICES for node in SLICE_NODES)

HV_RATING = 3.3
LV_RATING = 1.65

# terminal pairs of the sg13_hv devices
HV_CORE = (
    # precharge diodes, reservoir and the stage 2 isolation boxes
    "v1", "vboot", "vboot-vdd", "vdd-v1",
    # park pull-up and pull-down, well ties
    "park", "park-vdd", "vboot-park",
)
HV_SLICE = (
    # stage 1 input pair, output switches and well selectors
    "a1", "b1", "a1-b1", "a1-vdd", "b1-vdd", "v1-a1", "v1-b1", "v1-n1", "a1-n1", "b1-n1", "n1",
    # stage 2
    "a2", "b2", "a2-b2", "a2-v1", "b2-v1", "vboot-a2", "vboot-b2", "vboot-n2", "a2-n2", "b2-n2", "n2",
    # well ties and plate rest
    "park-n1", "park-n2", "vboot-n1", "a1-park", "b1-park", "a2-park", "b2-park",
)

# terminal pairs of the sg13_lv devices, the phase drivers between VDD and ground
LV_CORE = ("vdd",)
LV_SLICE = ("p", "pb", "p-vdd", "pb-vdd")

# junctions that can inject into the substrate, anode first
WELL_CORE = (
    # drain of the park pull-up in its well on VDD
    "park-vdd",
    # n+ in the substrate: park pull-down, precharge diodes, and the wells and boxes on VDD and V1
    "0-park", "0-v1", "0-vboot", "0-vdd",
)
WELL_SLICE = (
    # p+ against the shared n-wells
    "a1-n1", "b1-n1", "v1-n1", "park-n1", "a2-n2", "b2-n2", "vboot-n2", "park-n2",
    # n+ of the plate rest, and the n-wells themselves
    "0-a1", "0-b1", "0-a2", "0-b2", "0-n1", "0-n2",
)

# n+ drains of the input pairs against their isolated p-wells, stage 1 on VDD and stage 2 on V1, anode first
PWELL_SLICE = ("vdd-a1", "vdd-b1", "v1-a2", "v1-b2")


def in_slice(pairs, number):
    """The pairs with each slice node named as in slice number."""
    def named(node):
        return f"{node}_{number}" if node in SLICE_NODES else node
    return tuple("-".join(named(node) for node in pair.split("-")) for pair in pairs)


def every(core, slice_pairs):
    return core + tuple(pair for number in SLICES for pair in in_slice(slice_pairs, number))


def level(waves, node):
    if node == "0":
        return 0.0
    if node not in waves:
        raise MeasureError(f"no column {node}")
    return waves[node]


def difference(waves, pair):
    plus, _, minus = pair.partition("-")
    return level(waves, plus) - level(waves, minus or "0")


def highest(waves, groups):
    """The largest value over groups of (pairs, scale, absolute), with its pair and time."""
    time = level(waves, "time")
    best = None
    for pairs, scale, absolute in groups:
        for pair in pairs:
            value = difference(waves, pair)
            value = scale * (np.abs(value) if absolute else value)
            index = int(np.argmax(value))
            if best is None or value[index] > best[0]:
                best = (float(value[index]), pair, float(time[index]))
    return best


def worst(waves):
    """Each figure with the pair that sets it and the time at which it does.

    The forward figures keep their sign, so they are negative when every junction stays reverse-biased.
    """
    return {
        "stress_pct": highest(waves, [
            (every(HV_CORE, HV_SLICE), 100 / HV_RATING, True),
            (every(LV_CORE, LV_SLICE), 100 / LV_RATING, True),
        ]),
        "well_forward_mv": highest(waves, [(every(WELL_CORE, WELL_SLICE), 1e3, False)]),
        "pwell_dip_mv": highest(waves, [(every((), PWELL_SLICE), 1e3, False)]),
    }


def since(waves, start):
    """The record from start on."""
    time = level(waves, "time")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    keep = time >= start
    return {name: values[keep] for name, values in waves.items()}


def figures(waves, start=None):
    """Largest device stress over its rating, and the largest forward bias of the substrate and p-well junctions."""
    if start is not None:
        waves = since(waves, start)
    return {name: value for name, (value, _, _) in worst(waves).items()}

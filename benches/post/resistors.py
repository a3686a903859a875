"""Resistor current against the kit's rating per width of the resistor cell."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402

# The kit's KLayout cells give each resistor an Imax of its drawn width times these.
AMPERES_PER_METRE = {"rppd": 1.2e3, "rsil": 2.0e3}


def current_vector(device):
    """The kit's resistor subcircuit holds one r3_cmc device, whose flow node carries its current."""
    return f"v(n.{device.name}.nr1#flow(b_re1))"


def figures(plots, devices):
    """Each resistor as (name, width in m, largest |current| over the plots, rating in A),
    and the worst share of its rating as (percent, name)."""
    resistors = [device for device in devices if device.kind in AMPERES_PER_METRE]
    if not resistors:
        raise netlist.NetlistError("no kit resistor in the netlist")
    if not plots:
        raise ValueError("no operating point to read")
    rows = []
    for device in resistors:
        if "w" not in device.values:
            raise netlist.NetlistError(f"{device.name} has no width")
        width = netlist.number(device.values["w"])
        current = max(float(np.max(np.abs(np.real(plot[current_vector(device)])))) for plot in plots)
        rows.append((device.name, width, current, width * AMPERES_PER_METRE[device.kind]))
    worst = max(rows, key=lambda row: row[2] / row[3])
    return rows, (100 * worst[2] / worst[3], worst[0])

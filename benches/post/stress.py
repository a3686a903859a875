"""Device stress figures of a run: peak npn13G2 V_CE, lowest DAC V_CE, highest lv-MOS voltage."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402

BIPOLAR = "npn13g2"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
FORWARD_V = 0.6


def _voltage(plot, net):
    if net is None:
        return 0.0
    return np.real(plot[f"v({net})"])


def figures(plot, devices, dac_block=None):
    """Peak V_CE over every npn13G2, the lowest V_CE of a conducting device inside dac_block,
    the highest lv-MOS voltage."""
    bipolars = [item for item in devices if item[0] == BIPOLAR]
    if not bipolars:
        raise netlist.NetlistError("no npn13G2 in the netlist")
    result = {}
    peak, where = -np.inf, ""
    for _, name, nets in bipolars:
        vce = np.max(_voltage(plot, nets["c"]) - _voltage(plot, nets["e"]))
        if vce > peak:
            peak, where = vce, name
    result["vce_peak_v"] = (peak, where)
    if dac_block:
        # Switched-off units have floating emitters and meaningless V_CE, so only
        # instants with the base-emitter junction forward (V_BE >= 0.6 V) count.
        inside = [item for item in bipolars if f".{dac_block}." in f".{item[1]}"]
        if not inside:
            raise netlist.NetlistError(f"no npn13G2 under {dac_block}")
        low, where = np.inf, ""
        for _, name, nets in inside:
            emitter = _voltage(plot, nets["e"])
            vbe = _voltage(plot, nets["b"]) - emitter
            vce = _voltage(plot, nets["c"]) - emitter
            conducting = np.broadcast_to(vbe >= FORWARD_V, np.shape(vce))
            if np.any(conducting):
                value = np.min(np.broadcast_to(vce, conducting.shape)[conducting])
                if value < low:
                    low, where = value, name
        if where == "":
            raise netlist.NetlistError(f"no npn13G2 under {dac_block} is forward biased")
        result["dac_vce_min_v"] = (low, where)
    mos = [item for item in devices if item[0] in MOS]
    if mos:
        high, where = -np.inf, ""
        for _, name, nets in mos:
            drain, gate, source = (_voltage(plot, nets[port]) for port in ("d", "g", "s"))
            stress = max(np.max(np.abs(gate - source)), np.max(np.abs(gate - drain)),
                         np.max(np.abs(drain - source)))
            if stress > high:
                high, where = stress, name
        result["mos_vmax_v"] = (high, where)
    return result

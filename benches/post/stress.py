"""Device stress figures of a run: npn13G2 V_CE and current against rating, DAC headroom, lv-MOS voltage."""
import collections
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402

BIPOLAR = "npn13g2"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# A DAC unit counts as conducting while its emitter and its collector each carry at least
# a fifth of the 25 uA an emitter that every unit is designed for. A unit whose switch is
# off carries nA, and one being switched off still draws emitter current to charge its
# emitter node while its collector current reverses, so the emitter alone is not enough.
CONDUCTING_A_PER_EMITTER = 5e-6
FEWEST_DAC_UNITS = 8

# CURRENT RATING
# The kit's npn13G2 layout cell rates 3 mA an emitter at V_CE = 2 V and 1.5 mA at 0.5 V.
# Between them the rating is taken as linear in V_CE. Below 0.5 V the same line is carried
# on down to 1 mA at 0 V and held there, because the rating falls with V_CE and holding
# 1.5 mA would flatter a device in quasi-saturation. Above 2 V it stays at 3 mA.
RATING_POINTS_V = (0.5, 2.0)
RATING_POINTS_A = (1.5e-3, 3.0e-3)
RATING_FLOOR_A = 1.0e-3


def rating_a(vce):
    """Collector current rating per emitter at the given V_CE, in amperes."""
    (v_low, v_high), (i_low, i_high) = RATING_POINTS_V, RATING_POINTS_A
    slope = (i_high - i_low) / (v_high - v_low)
    return np.clip(i_low + slope * (np.asarray(vce, dtype=float) - v_low), RATING_FLOOR_A, i_high)


def current_vector(device, terminal):
    """The raw-file name of an npn13G2's terminal current (the kit's subcircuit holds one Q)."""
    return f"i(@q.{device.name}.qnpn13g2[{terminal}])"


def dac_units(devices):
    """The npn13G2 whose collectors share the output pair's tail, found as the collector net
    that the most npn13G2 share. Pieces of an extracted net count as the net."""
    bipolars = [device for device in devices if device.kind == BIPOLAR]
    counts = collections.Counter(device.roots["c"] for device in bipolars)
    counts.pop(None, None)
    if not counts:
        raise netlist.NetlistError("no npn13G2 in the netlist")
    (tail, count), *others = counts.most_common()
    if count < FEWEST_DAC_UNITS or (others and others[0][1] == count):
        raise netlist.NetlistError(f"no collector net is shared by a DAC's units (most: {tail}, {count})")
    return [device for device in bipolars if device.roots["c"] == tail]


def vectors(devices, dac=True):
    """Every vector that figures() reads, as ngspice names them for a save line."""
    nets, currents = set(), []
    for device in devices:
        if device.kind == BIPOLAR:
            nets.update((device.nets["c"], device.nets["e"]))
            currents.append(current_vector(device, "ic"))
        elif device.kind in MOS:
            nets.update(device.nets[port] for port in ("d", "g", "s"))
    if dac:
        currents += [current_vector(device, "ie") for device in dac_units(devices)]
    nets.discard(None)
    if not currents:
        raise netlist.NetlistError("no npn13G2 in the netlist")
    return sorted(nets) + [name[2:-1] for name in currents]


def _voltage(plot, net):
    if net is None:
        return 0.0
    return np.real(plot[f"v({net})"])


def figures(plot, devices, dac=True):
    """Peak V_CE over every npn13G2, the peak of collector current per emitter over its rating,
    the lowest V_CE of a conducting DAC unit, and the highest lv-MOS voltage, each with its device."""
    bipolars = [device for device in devices if device.kind == BIPOLAR]
    if not bipolars:
        raise netlist.NetlistError("no npn13G2 in the netlist")
    result = {}
    peak, where = -np.inf, ""
    ratio, ratio_where = -np.inf, ""
    for device in bipolars:
        per_emitter = np.real(plot[current_vector(device, "ic")]) / device.emitters
        vce = np.broadcast_to(_voltage(plot, device.nets["c"]) - _voltage(plot, device.nets["e"]),
                              per_emitter.shape)
        if np.max(vce) > peak:
            peak, where = np.max(vce), device.name
        share = np.max(per_emitter / rating_a(vce))
        if share > ratio:
            ratio, ratio_where = share, device.name
    result["vce_peak_v"] = (peak, where)
    result["ic_rating_pct"] = (100 * ratio, ratio_where)

    if dac:
        low, where = np.inf, ""
        for device in dac_units(devices):
            emitter = _voltage(plot, device.nets["e"])
            vce = _voltage(plot, device.nets["c"]) - emitter
            emitter_current = -np.real(plot[current_vector(device, "ie")]) / device.emitters
            collector_current = np.real(plot[current_vector(device, "ic")]) / device.emitters
            conducting = np.minimum(emitter_current, collector_current) >= CONDUCTING_A_PER_EMITTER
            vce = np.broadcast_to(vce, conducting.shape)
            if np.any(conducting) and np.min(vce[conducting]) < low:
                low, where = np.min(vce[conducting]), device.name
        if where == "":
            raise netlist.NetlistError("no DAC unit conducts")
        result["dac_vce_min_v"] = (low, where)

    mos = [device for device in devices if device.kind in MOS]
    if mos:
        high, where = -np.inf, ""
        for device in mos:
            drain, gate, source = (_voltage(plot, device.nets[port]) for port in ("d", "g", "s"))
            stress = max(np.max(np.abs(gate - source)), np.max(np.abs(gate - drain)),
                         np.max(np.abs(drain - source)))
            if stress > high:
                high, where = stress, device.name
        result["mos_vmax_v"] = (high, where)
    return result


def current_change(plot, devices, low_v, high_v):
    """Worst change of a conducting DAC unit's collector current between V_CE = low_v and
    high_v over a sweep, in percent of the current at high_v, with the unit's name."""
    worst, where = -np.inf, ""
    for device in dac_units(devices):
        vce = _voltage(plot, device.nets["c"]) - _voltage(plot, device.nets["e"])
        current = np.real(plot[current_vector(device, "ic")]) / device.emitters
        vce = np.broadcast_to(vce, current.shape)
        if np.max(current) < CONDUCTING_A_PER_EMITTER:
            continue
        if np.min(vce) > low_v or np.max(vce) < high_v:
            raise ValueError(f"the sweep takes {device.name} over {np.min(vce):.3f}-{np.max(vce):.3f} V only")
        order = np.argsort(vce)
        low, high = np.interp([low_v, high_v], vce[order], current[order])
        change = 100 * abs(high - low) / high
        if change > worst:
            worst, where = change, device.name
    if where == "":
        raise netlist.NetlistError("no DAC unit conducts in the sweep")
    return worst, where

"""Parameters of the Verilog-A model, fitted to the block runs, and the
model's agreement with the transistors."""

import numpy as np

from .records import RecordError

BOLTZMANN_OVER_Q = 8.617333262e-5
CENTRE_CODE = 16


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_Q * (temperature + 273.15)


def _columns(*arrays, least=2):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    size = arrays[0].size
    if any(array.size != size for array in arrays):
        raise RecordError("columns of unequal length")
    if size < least:
        raise RecordError(f"{size} points where the fit needs at least {least}")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise RecordError("non-finite value in the fit input")
    return arrays


def fit_ladder(codes, loads, control):
    """Ladder step, offset and path resistance from the control voltage
    V(REF) - V(TAP) at every code, unloaded and with a current drawn from
    the tap.

    Vc = (code - 16) step + offset + I_load (r_tree + r_segment |code - 16|)
    """
    codes, loads, control = _columns(codes, loads, control)
    unloaded = loads == 0
    loaded = ~unloaded
    if unloaded.sum() < 3 or loaded.sum() < 3:
        raise RecordError("the ladder fit needs three codes unloaded and three loaded")

    distance = codes[unloaded] - CENTRE_CODE
    step, offset = np.polyfit(distance, control[unloaded], 1)
    if step <= 0:
        raise RecordError(f"ladder step {step * 1e3:.4g} mV is not positive")

    free = dict(zip(codes[unloaded], control[unloaded]))
    missing = [code for code in codes[loaded] if code not in free]
    if missing:
        raise RecordError(f"loaded codes with no unloaded run: {missing}")
    shift = np.array([control[index] - free[code] for index, code in zip(np.nonzero(loaded)[0], codes[loaded])])
    resistance = shift / loads[loaded]
    r_segment, r_tree = np.polyfit(np.abs(codes[loaded] - CENTRE_CODE), resistance, 1)
    if r_tree <= 0 or r_segment <= 0:
        raise RecordError(f"tap path resistance not positive (tree {r_tree:.4g}, segment {r_segment:.4g} Ohm)")
    return {"step": float(step), "ladder_offset": float(offset), "r_tree": float(r_tree), "r_segment": float(r_segment)}


def balance_point(current, difference, *others):
    """Tail current where the load difference crosses zero, with the other
    columns interpolated there. The sweep must cross zero once, in either
    order of the current."""
    current, difference = _columns(current, difference)
    others = [np.asarray(column, dtype=float) for column in others]
    order = np.argsort(current)
    current, difference = current[order], difference[order]
    others = [column[order] for column in others]

    above = difference >= 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size != 1:
        raise RecordError(f"load difference crosses zero {crossings.size} times in the sweep")
    index = int(crossings[0])
    fraction = -difference[index] / (difference[index + 1] - difference[index])
    point = [current[index] + fraction * (current[index + 1] - current[index])]
    point += [column[index] + fraction * (column[index + 1] - column[index]) for column in others]
    return point


def fit_core(control, gain, iref, temperature):
    """Divider law of the core from its balanced tail ratio at forced
    control voltages.

    Vc = n VT ln G + v_offset + r_emitter h,  h = IREF tanh(x/2) (G e^x + 1) / (1 + e^x), x = ln G

    h is the first-order emitter drop of both pairs once the loop balances
    them, so the fit is linear in n, v_offset and r_emitter.
    """
    control, gain = _columns(control, gain, least=4)
    if np.any(gain <= 0):
        raise RecordError("core gain not positive")
    if iref <= 0:
        raise RecordError("reference current not positive")
    vt = thermal_voltage(temperature)
    log_gain = np.log(gain)
    emitter = iref * np.tanh(log_gain / 2) * (gain * gain + 1) / (1 + gain)
    basis = np.column_stack([vt * log_gain, np.ones_like(control), emitter])
    (n_pair, v_offset, r_emitter), *_ = np.linalg.lstsq(basis, control, rcond=None)
    if not 0.9 < n_pair < 1.2:
        raise RecordError(f"pair slope factor {n_pair:.4g} is not a junction's")
    return {"n_pair": float(n_pair), "v_offset": float(v_offset), "r_emitter": float(r_emitter)}


def fit_beta(iref, base_currents):
    """Current gain seen at the tap, which draws IREF/beta at every code."""
    (base_currents,) = _columns(base_currents, least=1)
    mean = float(np.mean(np.abs(base_currents)))
    if mean <= 0 or iref <= 0:
        raise RecordError("no tap base current")
    return {"beta": iref / mean}


def fit_mirror(iref, taila, tailb, outputs, low, high):
    """Tail A over IREF, and the outputs over tail B as a quadratic in
    ln(tail B / tail A), over tail B currents from low to high."""
    iref, taila, tailb = _columns(iref, taila, tailb)
    outputs = np.vstack([np.asarray(column, dtype=float) for column in outputs])
    if outputs.shape[1] != tailb.size:
        raise RecordError("output columns do not match the tail column")
    if np.any(iref <= 0) or np.any(taila <= 0):
        raise RecordError("input mirror current not positive")
    gain_in = float(np.median(taila / iref))

    inside = (tailb >= low) & (tailb <= high)
    if inside.sum() < 5:
        raise RecordError(f"only {int(inside.sum())} gate points fall in the tail range")
    if tailb[inside].min() > 1.1 * low or tailb[inside].max() < high / 1.1:
        raise RecordError("the gate sweep does not cover the tail range")
    if np.any(outputs[:, inside] <= 0):
        raise RecordError("an output current is not positive")
    log_gain = np.log(tailb[inside] / np.median(taila))
    ratio = (outputs[:, inside] / tailb[inside]).mean(axis=0)
    out_a2, out_a1, out_a0 = np.polyfit(log_gain, ratio, 2)
    if abs(out_a0 - 1) > 0.1:
        raise RecordError(f"output mirror ratio {out_a0:.4g} is far from one")
    return {"gain_in": gain_in, "out_a0": float(out_a0), "out_a1": float(out_a1), "out_a2": float(out_a2)}


def gain_db_by_code(codes, iref, outputs):
    codes, iref = _columns(codes, iref, least=1)
    currents = np.vstack([np.asarray(column, dtype=float) for column in outputs])
    if currents.shape[1] != codes.size:
        raise RecordError("output columns do not match the code column")
    if np.any(iref <= 0) or np.any(currents <= 0):
        raise RecordError("a current is not positive")
    if np.unique(codes).size != codes.size:
        raise RecordError("a code appears twice")
    gain = 20 * np.log10(currents / iref)
    return {int(round(code)): gain[:, index] for index, code in enumerate(codes)}


def gain_difference_db(model, transistor):
    """Largest |model - transistor| gain in dB over the codes and outputs
    that both records hold; each is (codes, iref, outputs). Returns the
    difference with its code and output."""
    model = gain_db_by_code(*model)
    transistor = gain_db_by_code(*transistor)
    if sorted(model) != sorted(transistor):
        raise RecordError(f"codes differ: model {sorted(model)}, transistors {sorted(transistor)}")
    worst = (-1.0, None, None)
    for code in sorted(model):
        if model[code].size != transistor[code].size:
            raise RecordError(f"output count differs at code {code}")
        difference = np.abs(model[code] - transistor[code])
        output = int(np.argmax(difference))
        if difference[output] > worst[0]:
            worst = (float(difference[output]), code, output)
    return worst


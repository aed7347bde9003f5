"""The model's parameter file: one JSON file a corner, written by benches/model.py from its ngspice sweeps.

Every key is required and no other is allowed; a missing, extra or malformed value stops the load with a
ParameterError that names the file and the key. Units are SI (A, V, s, S, A^2).

    corner          name of the corner (tt, ss_hot, ...)
    source          what made the file (bench, netlists, date-free)
    idac            full scale per side, A (IDAC = Ibias of the front end)
    cells           one entry a writing cell: fe (front end), ap1 bp1 aq1 bq1 (res1), ap2 bp2 aq2 bq2 (res2)
      v, i          the gate voltage of one side against id(v) - Ib of that cell (DC sweep, both sides folded:
                    the n side's points enter as (v, -i)), at least 8 points, v increasing
      gm            port transconductance at 100 kHz, S (the noise bench's port gm)
      tau           small-signal time constant of the tracking loop, s (-3 dB of the gate's response)
      window        write (tracking) window, s: the memory switch closed
      leak          relative loss of the held current per write (conductance on X over gm), 0 <= leak < 0.1
      noise         sampled thermal noise, current per side a write, A^2 (an estimate from .noise)
      cap_v, cap    the tracking node's capacitance against the gate voltage, relative to gm tau (AC at several
                    biases; the front end); one point (cap = [1]) for a capacitance that does not vary
    gains           k1_res1 k2_res1 a2 k1_res2 k2_res2 (copy ratios: the design's, see benches/model.py), a1
                    (front end, from its transient), dac1 dac2 (DAC currents over idac)
    fe_hold         the front end's held gate against its value at the window's end (one clock's transient at
                    constant input currents, benches/model_cells.sp; both sides folded as for v and i)
      v             the gate voltage of one side at the window's end, at least 5 points, increasing
      dv            the gate's step from there to the hold read (fe_hd's reading instant), V, |dv| < 0.05
      offset        the input current per side at the read beyond the one the gate holds, A, at least 3, increasing
      dvx           the held gate's move at each v (rows) and offset (columns), V, |dvx| < 0.05 (the same
                    transients' second clock, the input moved through its hold)
    cmp_offset      comparator offset referred to Q2, A
    fe_hd_hd3_dbc   the front end's HD3 at 17fs/64, Mi = 0.5, from the bench's own fe_hd transient, dBc
"""
import json
import math

CELL_NAMES = ("fe", "ap1", "bp1", "aq1", "bq1", "ap2", "bp2", "aq2", "bq2")
CELL_KEYS = ("v", "i", "gm", "tau", "window", "leak", "noise", "cap_v", "cap")
GAIN_KEYS = ("k1_res1", "k2_res1", "a2", "k1_res2", "k2_res2", "a1", "dac1", "dac2")
HOLD_KEYS = ("v", "dv", "offset", "dvx")
TOP_KEYS = ("corner", "source", "idac", "cells", "gains", "fe_hold", "cmp_offset", "fe_hd_hd3_dbc")


class ParameterError(ValueError):
    """A parameter file that is missing a value, holds an unknown one, or holds one of the wrong kind."""


def _number(where, value, low=None, high=None, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where}: expected a number, found {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{where}: {value} is not finite")
    if positive and value <= 0:
        raise ParameterError(f"{where}: {value} must be positive")
    if low is not None and value < low:
        raise ParameterError(f"{where}: {value} is below {low}")
    if high is not None and value >= high:
        raise ParameterError(f"{where}: {value} is not below {high}")
    return value


def _keys(where, table, expected):
    if not isinstance(table, dict):
        raise ParameterError(f"{where}: expected a table, found {type(table).__name__}")
    missing = [k for k in expected if k not in table]
    extra = [k for k in table if k not in expected]
    if missing:
        raise ParameterError(f"{where}: missing {', '.join(missing)}")
    if extra:
        raise ParameterError(f"{where}: unexpected {', '.join(extra)}")


def _series(where, values, least=8):
    if not isinstance(values, list) or len(values) < least:
        raise ParameterError(f"{where}: expected a list of at least {least} numbers")
    return [_number(f"{where}[{k}]", x) for k, x in enumerate(values)]


def _increasing(where, values, what="not increasing"):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ParameterError(f"{where}: {what}")


def validate(data, name="parameters"):
    """Check a parameter table as read from JSON; return it with numbers as floats."""
    _keys(name, data, TOP_KEYS)
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ParameterError(f"{name}: corner: expected a name")
    if not isinstance(data["source"], str):
        raise ParameterError(f"{name}: source: expected text")
    out = {"corner": data["corner"], "source": data["source"],
           "idac": _number(f"{name}: idac", data["idac"], positive=True),
           "cmp_offset": _number(f"{name}: cmp_offset", data["cmp_offset"]),
           "fe_hd_hd3_dbc": _number(f"{name}: fe_hd_hd3_dbc", data["fe_hd_hd3_dbc"], high=0)}
    _keys(f"{name}: cells", data["cells"], CELL_NAMES)
    out["cells"] = {}
    for cell in CELL_NAMES:
        where = f"{name}: cells.{cell}"
        c = data["cells"][cell]
        _keys(where, c, CELL_KEYS)
        v = _series(f"{where}.v", c["v"])
        i = _series(f"{where}.i", c["i"])
        if len(v) != len(i):
            raise ParameterError(f"{where}: v has {len(v)} points, i has {len(i)}")
        _increasing(f"{where}.v", v)
        _increasing(f"{where}.i", i, "id(v) not increasing with v")
        cap_v = _series(f"{where}.cap_v", c["cap_v"], 1)
        cap = _series(f"{where}.cap", c["cap"], 1)
        if len(cap_v) != len(cap):
            raise ParameterError(f"{where}: cap_v has {len(cap_v)} points, cap has {len(cap)}")
        _increasing(f"{where}.cap_v", cap_v)
        if any(x <= 0 for x in cap):
            raise ParameterError(f"{where}.cap: not positive")
        out["cells"][cell] = {
            "v": v, "i": i, "cap_v": cap_v, "cap": cap,
            "gm": _number(f"{where}.gm", c["gm"], positive=True),
            "tau": _number(f"{where}.tau", c["tau"], positive=True, high=1e-8),
            "window": _number(f"{where}.window", c["window"], positive=True, high=25e-9),
            "leak": _number(f"{where}.leak", c["leak"], low=0, high=0.1),
            "noise": _number(f"{where}.noise", c["noise"], low=0),
        }
    _keys(f"{name}: gains", data["gains"], GAIN_KEYS)
    out["gains"] = {k: _number(f"{name}: gains.{k}", data["gains"][k], positive=True) for k in GAIN_KEYS}
    where = f"{name}: fe_hold"
    _keys(where, data["fe_hold"], HOLD_KEYS)
    v = _series(f"{where}.v", data["fe_hold"]["v"], 5)
    dv = _series(f"{where}.dv", data["fe_hold"]["dv"], 5)
    if len(v) != len(dv):
        raise ParameterError(f"{where}: v has {len(v)} points, dv has {len(dv)}")
    _increasing(f"{where}.v", v)
    if any(abs(x) >= 0.05 for x in dv):
        raise ParameterError(f"{where}.dv: a step of 50 mV or more is no hold step")
    offset = _series(f"{where}.offset", data["fe_hold"]["offset"], 3)
    _increasing(f"{where}.offset", offset)
    dvx = data["fe_hold"]["dvx"]
    if not isinstance(dvx, list) or len(dvx) != len(v):
        raise ParameterError(f"{where}.dvx: expected {len(v)} rows, one for each v")
    dvx = [_series(f"{where}.dvx[{k}]", row, len(offset)) for k, row in enumerate(dvx)]
    if any(len(row) != len(offset) for row in dvx):
        raise ParameterError(f"{where}.dvx: expected {len(offset)} columns, one for each offset")
    if any(abs(x) >= 0.05 for row in dvx for x in row):
        raise ParameterError(f"{where}.dvx: a move of 50 mV or more is no coupling")
    out["fe_hold"] = {"v": v, "dv": dv, "offset": offset, "dvx": dvx}
    return out


def load(path):
    """Read and check one corner's parameter file."""
    try:
        with open(path) as f:
            data = json.load(f)
    except json.JSONDecodeError as e:
        raise ParameterError(f"{path}: not valid JSON: {e}") from None
    return validate(data, str(path))


def save(data, path):
    """Check and write one corner's parameter file."""
    validate(data, str(path))
    with open(path, "w") as f:
        json.dump(data, f, indent=1)
        f.write("\n")

"""Reads design/channel.toml, the only source of the channel's sizes, and checks every value."""

import tomllib
from pathlib import Path

from ..checks import ParameterError, check_count, check_grid, check_size
from ..primitives import cascode_mirror, diff_pair, mim_array, pseudo_resistor

SIZES = Path("design/channel.toml")

RPPD_W = (0.5, 10.0)
RPPD_L = (0.5, 100.0)
COUNT_MAX = 200


def _number(name, value, low, high):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ParameterError(f"{name} = {value!r} is not a number")
    if not low <= value <= high:
        raise ParameterError(f"{name} = {value} is outside {low} to {high}")
    check_grid(name, value)


def _fields(entry, names):
    if not isinstance(entry, dict):
        raise ParameterError(f"is {entry!r}, not a table")
    missing = [name for name in names if name not in entry]
    extra = [name for name in entry if name not in names]
    if missing:
        raise ParameterError(f"has no {', '.join(missing)}")
    if extra:
        raise ParameterError(f"has unknown {', '.join(extra)}")


def nmos(entry):
    _fields(entry, ("w", "l", "count"))
    check_size("sg13_hv_nmos", entry["w"], entry["l"])
    check_count("count", entry["count"], 1, COUNT_MAX)


def pmos(entry):
    _fields(entry, ("w", "l", "count"))
    check_size("sg13_hv_pmos", entry["w"], entry["l"])
    check_count("count", entry["count"], 1, COUNT_MAX)


def rppd(entry):
    """Segments of rppd in series."""
    _fields(entry, ("w", "l", "count"))
    _number("w", entry["w"], *RPPD_W)
    _number("l", entry["l"], *RPPD_L)
    check_count("count", entry["count"], 1, COUNT_MAX)


def mim(entry):
    _fields(entry, ("unit", "rows", "columns"))
    mim_array.check(entry["unit"], entry["rows"], entry["columns"], True)


def pseudo(entry):
    _fields(entry, ("w", "l", "segments"))
    pseudo_resistor.check(entry["w"], entry["l"], entry["segments"])


def pair(entry):
    _fields(entry, ("w", "l", "fingers", "dummies"))
    diff_pair.check("sg13_hv_nmos", entry["w"], entry["l"], entry["fingers"], entry["dummies"])


def mirror(entry):
    _fields(entry, ("w", "l", "output", "cascode_w", "cascode_l"))
    cascode_mirror.check("sg13_hv_nmos", entry["w"], entry["l"], 1, entry["output"],
                         entry["cascode_w"], entry["cascode_l"], True, 1)


def count(entry):
    check_count("value", entry, 1, COUNT_MAX)


# every key of the file and its check
SCHEMA = {
    "preamp": {
        "cin": mim, "m1": pmos, "m2": pmos, "m0": pseudo,
    },
    "bias": {
        "m3": mirror, "trim_tail": count, "trim_pair": nmos,
        "replica": pmos, "replica_cascode": pmos,
        "vcas_diode": pmos, "vpc_diode": pmos, "pb_diode": pmos, "nw_diode": nmos, "ncas_diode": nmos,
        "nlo_diode": nmos, "plo_diode": pmos, "nq_diode": nmos,
        "m0_replica": pmos, "m0_replica_sink": nmos, "vreb_follower": pmos,
        "servo_follower": nmos, "servo_tail": count, "servo_line": pmos, "servo_pair": pmos,
        "servo_load": nmos, "servo_out": nmos, "servo_mirror": pmos, "cs": nmos,
    },
    "conveyor": {
        "pair": pair, "tail": count, "load": pmos, "mx": pmos, "copy": count, "cascode": pmos,
        "sink": count, "rt": rppd, "cti": mim, "rc": rppd, "cc": mim, "follower": pmos, "follower_source": count,
        "tref_top": rppd, "tref_bottom": rppd,
    },
}


def check(data, source=SIZES):
    for block, keys in SCHEMA.items():
        if block not in data or not isinstance(data[block], dict):
            raise ParameterError(f"{source}: no [{block}] table")
        for key, checker in keys.items():
            if key not in data[block]:
                raise ParameterError(f"{source}: {block}.{key} is missing")
            try:
                checker(data[block][key])
            except ParameterError as error:
                raise ParameterError(f"{source}: {block}.{key} {error}") from error
        extra = sorted(set(data[block]) - set(keys))
        if extra:
            raise ParameterError(f"{source}: unknown key {block}.{extra[0]}")
    extra = sorted(set(data) - set(SCHEMA))
    if extra:
        raise ParameterError(f"{source}: unknown table [{extra[0]}]")
    return data


def load(path=SIZES):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from error
    return check(data, path)

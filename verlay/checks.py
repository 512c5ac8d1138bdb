"""Parameter checks shared by the device layer and the primitives."""

from . import kit


class ParameterError(ValueError):
    pass


W_MAX = 100.0
L_MAX = 20.0


def check_grid(name, value):
    scaled = value * 1000 / kit.GRID
    if abs(scaled - round(scaled)) > 1e-6:
        raise ParameterError(f"{name} = {value} um is off the 5 nm grid")


def check_device(device):
    if device not in kit.DEVICES:
        raise ParameterError(f"device = {device!r} is not one of {', '.join(sorted(kit.DEVICES))}")
    return kit.DEVICES[device]


def check_size(device, w, l):
    """Checks a finger's width and length in um."""
    limits = check_device(device)
    for name, value, low, high in (("w", w, limits["w_min"], W_MAX), ("l", l, limits["l_min"], L_MAX)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ParameterError(f"{name} = {value!r} is not a number in um")
        if not low <= value <= high:
            raise ParameterError(f"{name} = {value} um is outside {low} to {high} um for {device}")
        check_grid(name, value)


def check_count(name, value, low, high, even=False):
    if not isinstance(value, int) or isinstance(value, bool):
        raise ParameterError(f"{name} = {value!r} is not a whole number")
    if not low <= value <= high:
        raise ParameterError(f"{name} = {value} is outside {low} to {high}")
    if even and value % 2:
        raise ParameterError(f"{name} = {value} must be even ({low} to {high})")

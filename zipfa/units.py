import re

from zipfa import tech

_SCALE = {"u": 1.0, "n": 1e-3}
_PATTERN = re.compile(r"^\s*([0-9]+(?:\.[0-9]*)?|\.[0-9]+)\s*([un])\s*$")


def length_um(text, name="length"):
    """Length in um from a string such as '0.74u' or '740n'."""
    if not isinstance(text, str):
        raise ValueError(f"{name} must be a string such as '0.74u', not {text!r}")
    match = _PATTERN.match(text)
    if not match:
        raise ValueError(f"{name} = {text!r} is not a length such as '0.74u' or '740n'")
    value = float(match.group(1)) * _SCALE[match.group(2)]
    return round(value, 6)


def device_width_um(text, name="width"):
    """Device width in um, refused below the kit's minimum activ width."""
    width = length_um(text, name)
    if width < tech.MIN_WIDTH - 1e-9:
        raise ValueError(
            f"{name} = {text!r} is below the kit's minimum device width of "
            f"{tech.MIN_WIDTH} um (rule Act.a)")
    return width

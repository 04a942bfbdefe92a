from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from zipfa import spice

KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"

# units and thresholds are taken over from the kit so that one flow reads both libraries
HEADER = (
    "delay_model", "capacitive_load_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "time_unit", "voltage_unit",
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise", "slew_derate_from_library",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
)
UNITS = {"time_unit": "1ns", "capacitive_load_unit": [1.0, "pf"], "leakage_power_unit": "1pW",
         "voltage_unit": "1V"}
THRESHOLDS = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
              "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
              "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
              "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
              "slew_derate_from_library": 1}


class LibertyError(Exception):
    pass


def read(path):
    try:
        return parse_liberty(Path(path).read_text())
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error}") from error
    except Exception as error:
        raise LibertyError(f"cannot parse {path}: {error}") from error


def plain(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, list):
        return [plain(item) for item in value]
    return value


class KitHeader:
    """Units, thresholds and index grids of the kit's Liberty at one corner."""

    def __init__(self, library, where="kit Liberty"):
        self.attributes = {}
        for name in HEADER:
            value = library.get_attributes(name)
            if len(value) != 1:
                raise LibertyError(f"{where} has no single {name}")
            self.attributes[name] = value[0]
        for name, expected in {**UNITS, **THRESHOLDS}.items():
            found = plain(self.attributes[name])
            if isinstance(expected, list):
                found = [float(found[0]), str(found[1]).lower()]
            elif isinstance(expected, int):
                found = float(found)
            if found != expected:
                raise LibertyError(f"{where}: {name} is {found}, the characteriser is written for {expected}")
        try:
            delay = library.get_group("lu_table_template", DELAY_TEMPLATE)
            power = library.get_group("power_lut_template", POWER_TEMPLATE)
        except AssertionError as error:
            raise LibertyError(f"{where}: {error}") from None
        self.slews = index(delay, "index_1", where)
        self.loads = index(delay, "index_2", where)
        if index(power, "index_1", where) != self.slews or index(power, "index_2", where) != self.loads:
            raise LibertyError(f"{where}: the power and delay templates have different grids")
        self.delay_variables = (plain(delay["variable_1"]), plain(delay["variable_2"]))
        self.power_variables = (plain(power["variable_1"]), plain(power["variable_2"]))
        self.max_transition = max(self.slews)
        self.max_capacitance = max(self.loads)


def index(group, name, where):
    try:
        values = group.get_array(name)
    except Exception as error:
        raise LibertyError(f"{where}: cannot read {name}: {error}") from None
    values = [float(value) for value in np.ravel(values)]
    if not values or any(b <= a for a, b in zip(values, values[1:])):
        raise LibertyError(f"{where}: {name} is not a rising list of numbers")
    return values


def kit_header(corner):
    path = spice.kit() / KIT_LIBERTY.format(corner=corner)
    return KitHeader(read(path), where=str(path))


def number(value):
    text = f"{value:.6g}"
    return "0" if text in ("-0", "0") else text


def row(values):
    return EscapedString(", ".join(number(value) for value in values))


def table(kind, template, slews, loads, values):
    values = np.asarray(values, dtype=float)
    if values.shape != (len(slews), len(loads)):
        raise LibertyError(f"{kind}: table of shape {values.shape} for a {len(slews)} by {len(loads)} grid")
    if not np.all(np.isfinite(values)):
        raise LibertyError(f"{kind}: table holds a value that is not a number")
    return Group(kind, args=[template], attributes=[
        Attribute("index_1", [row(slews)]),
        Attribute("index_2", [row(loads)]),
        Attribute("values", [row(line) for line in values]),
    ])


def library(name, corner, header, cells, templates=()):
    """Liberty group of one corner around the given cell groups."""
    attributes = [Attribute(key, header.attributes[key]) for key in HEADER]
    attributes += [
        Attribute("nom_process", 1),
        Attribute("nom_temperature", number(corner.temp)),
        Attribute("nom_voltage", number(corner.vdd)),
        Attribute("default_operating_conditions", name),
        Attribute("default_max_transition", number(header.max_transition)),
        Attribute("default_max_capacitance", number(header.max_capacitance)),
        Attribute("default_input_pin_cap", 0),
        Attribute("default_output_pin_cap", 0),
        Attribute("default_inout_pin_cap", 0),
        Attribute("default_cell_leakage_power", 0),
        Attribute("default_leakage_power_density", 0),
        Attribute("default_fanout_load", 1),
    ]
    groups = [
        Group("operating_conditions", args=[name], attributes=[
            Attribute("process", 1),
            Attribute("temperature", number(corner.temp)),
            Attribute("voltage", number(corner.vdd)),
        ]),
        Group("lu_table_template", args=[DELAY_TEMPLATE], attributes=[
            Attribute("variable_1", header.delay_variables[0]),
            Attribute("variable_2", header.delay_variables[1]),
            Attribute("index_1", [row(header.slews)]),
            Attribute("index_2", [row(header.loads)]),
        ]),
        Group("power_lut_template", args=[POWER_TEMPLATE], attributes=[
            Attribute("variable_1", header.power_variables[0]),
            Attribute("variable_2", header.power_variables[1]),
            Attribute("index_1", [row(header.slews)]),
            Attribute("index_2", [row(header.loads)]),
        ]),
    ]
    return Group("library", args=[name], attributes=attributes, groups=groups + list(templates) + list(cells))


def text(group, generator):
    body = str(group)
    check = parse_liberty(body)
    if check.group_name != "library":
        raise LibertyError("the written Liberty does not read back as a library")
    return f"/* written by {generator} */\n{body}\n"

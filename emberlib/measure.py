"""Delay, slew, charge and leakage measurements at the library's thresholds."""

from dataclasses import dataclass

from . import EmberError


class MeasureError(EmberError):
    pass


@dataclass(frozen=True)
class Thresholds:
    """Fractions of the supply, read once from the header."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float
    derate: float

    def delay_input(self, edge):
        return self.input_rise if edge == "rise" else self.input_fall

    def delay_output(self, edge):
        return self.output_rise if edge == "rise" else self.output_fall

    def slew_band(self, edge):
        return (self.lower_rise, self.upper_rise) if edge == "rise" else (self.lower_fall, self.upper_fall)

    def ramp(self, slew, edge):
        """Full-swing duration of a straight ramp whose Liberty slew is `slew`."""
        lower, upper = self.slew_band(edge)
        return slew * self.derate / (upper - lower)


def thresholds(header):
    """The measurement's own accessor of the header's thresholds."""
    def fraction(name):
        value = header.threshold(name)
        if not 0 < value < 100:
            raise MeasureError(f"{name} is {value}, not a percentage between 0 and 100")
        return value / 100

    result = Thresholds(
        input_rise=fraction("input_threshold_pct_rise"),
        input_fall=fraction("input_threshold_pct_fall"),
        output_rise=fraction("output_threshold_pct_rise"),
        output_fall=fraction("output_threshold_pct_fall"),
        lower_rise=fraction("slew_lower_threshold_pct_rise"),
        upper_rise=fraction("slew_upper_threshold_pct_rise"),
        lower_fall=fraction("slew_lower_threshold_pct_fall"),
        upper_fall=fraction("slew_upper_threshold_pct_fall"),
        derate=header.derate,
    )
    for edge in ("rise", "fall"):
        lower, upper = result.slew_band(edge)
        if lower >= upper:
            raise MeasureError(f"slew thresholds for {edge} are not ordered ({lower * 100}% and {upper * 100}%)")
    if not 0 < result.derate <= 1:
        raise MeasureError(f"slew_derate_from_library is {result.derate}, outside (0, 1]")
    return result


def direction(edge):
    return "rise" if edge == "rise" else "fall"


def delay_statement(name, source, target, input_edge, output_edge, levels, vdd, after):
    """A .meas for the delay from `source` crossing its threshold to `target` crossing its own."""
    trigger = levels.delay_input(input_edge) * vdd
    crossing = levels.delay_output(output_edge) * vdd
    return (f".meas tran {name} trig v({source}) val={trigger:.6g} {direction(input_edge)}=1 td={after:.6g} "
            f"targ v({target}) val={crossing:.6g} {direction(output_edge)}=1 td={after:.6g}")


def slew_statement(name, target, edge, levels, vdd, after):
    """A .meas for the time between the slew thresholds of one output edge (before derating)."""
    lower, upper = levels.slew_band(edge)
    first, second = (lower, upper) if edge == "rise" else (upper, lower)
    return (f".meas tran {name} trig v({target}) val={first * vdd:.6g} {direction(edge)}=1 td={after:.6g} "
            f"targ v({target}) val={second * vdd:.6g} {direction(edge)}=1 td={after:.6g}")


def level_statement(name, node, at):
    return f".meas tran {name} find v({node}) at={at:.6g}"


def charge_statement(name, source, start, stop):
    return f".meas tran {name} integ i({source}) from={start:.6g} to={stop:.6g}"


def current_statement(name, source, at):
    return f".meas tran {name} find i({source}) at={at:.6g}"


def slew_value(measured, levels):
    """Liberty slew from the measured threshold-to-threshold time."""
    return measured / levels.derate


def capacitance_value(charge, swing):
    """Charge drawn from the input source over a swing of `swing` volts, as a capacitance.

    ngspice reports a source's current flowing into its positive node from the circuit, so a
    source that charges the pin shows a negative current.
    """
    if swing == 0:
        raise MeasureError("zero swing")
    return -charge / swing


def leakage_value(current, vdd):
    """Power drawn from the supply source at rest."""
    return -current * vdd


def check_settled(start, end, low_to_high, vdd, what, margin=0.1):
    """An output must start at one rail and end at the other, within `margin` of the supply."""
    first, last = (0.0, vdd) if low_to_high else (vdd, 0.0)
    if abs(start - first) > margin * vdd:
        raise MeasureError(f"{what}: output starts at {start:.3f} V, not at the {'low' if low_to_high else 'high'} rail")
    if abs(end - last) > margin * vdd:
        raise MeasureError(f"{what}: output ends at {end:.3f} V, not at the {'high' if low_to_high else 'low'} rail")

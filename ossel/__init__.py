from .pick import DEFAULT_CODE, best_code, code_value, worst_max, worst_min
from .rawfile import Plot, RawFileError, parse_raw, read_plot, read_raw, write_raw
from .tone import (
    IF_PERIOD,
    ToneError,
    fourier_integral,
    last_periods,
    port_power,
    port_power_dbm,
    power_dbm,
    tone_amplitude,
    watts_to_dbm,
)

__all__ = [
    "DEFAULT_CODE",
    "IF_PERIOD",
    "Plot",
    "RawFileError",
    "ToneError",
    "best_code",
    "code_value",
    "fourier_integral",
    "last_periods",
    "parse_raw",
    "port_power",
    "port_power_dbm",
    "power_dbm",
    "read_plot",
    "read_raw",
    "tone_amplitude",
    "watts_to_dbm",
    "worst_max",
    "worst_min",
    "write_raw",
]

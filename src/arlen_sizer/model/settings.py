# ----------------------------------------------------------------------------
# settings.py
# Model settings and corners
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from ..tables import TableError

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# ---------------------------------------------------------------- settings
GM_STEP              = 10e-3     # the gm bench's DC slope, +-10 mV about VDD/2
GO_STEP              = 50e-3
RANGE_SPAN           = 0.5       # the linearity sweep, +-0.5 V differential
RANGE_STEP           = 10e-3
RANGE_CHANGE         = 0.2       # slope within 20 % of its value at zero input
HALVES_AGREE         = 1e-3      # centre-out sweep halves, of the largest current
NOISE_BAND           = (1.0, 1000.0)
NOISE_POINTS         = 60        # per decade
LOW_VDS              = 0.01      # lowest VDS of the design grid
FORWARD_VDS          = 0.1
STRONG_OFFSET        = 0.2
TOLERANCE            = 1e-8
ROOT_STEPS           = 200
SECANT_START         = 1e-4      # second point of a secant search, volts from the guess
SECANT_STEPS         = 8
CURVE_SPAN           = 8.0       # diode curves run from I/8 to 8 I
CURVE_POINTS         = 61
TRANSFER_SPAN        = 4.0       # mirror output against input, points 26 % apart
TRANSFER_POINTS      = 13
STACK_SAMPLES        = 24        # forward part and gate current along a long stack
TRIODE_POINTS        = 6         # Gauss points along a chain in triode
SETTLE_STEPS         = 4
CONTINUATION_STEP    = 0.05
OUTPUT_MIRROR_PASSES = 40
OUTPUT_NEWTON_STEPS  = 20
SUPPLY_VOLTAGE       = 1.2
YIELD_VOLTAGE        = 1.08


class ModelError(TableError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    vdd: float
    cap: str = "typ"

    @property
    def table_temperature(self):
        rounded = round(self.temperature)
        if abs(rounded - self.temperature) > 1e-9:
            raise ModelError(f"corner {self.name}: {self.temperature} C is not a whole degree of the tables")
        return rounded


TYPICAL = Corner("typical", "tt", 27, SUPPLY_VOLTAGE)

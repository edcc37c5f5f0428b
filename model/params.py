"""Loop parameters at one corner."""
import json
import math
from dataclasses import asdict, dataclass, field, fields

BANDS = 8
RATIOS = (6, 7, 8)


class ParamError(ValueError):
    """A parameter set that is incomplete, garbled or out of its range."""


@dataclass
class LoopParams:
    """What the phase-domain model needs of the transistors at one corner.

    Frequencies in Hz, Kvco in Hz per volt of differential control Vd = VCP - VCN,
    currents in A, resistance in ohm, capacitance in F, times in s."""
    corner: str
    band_hz: list                 # ring frequency of each band at Vd = 0
    kvco_hz_per_v: list           # dF/dVd of each band around Vd = 0
    icp_a: float                  # pump current, each side
    r3_ohm: float                 # zero resistor, each side
    c1_f: float                   # ripple capacitor, each side
    c2_f: float                   # integrating capacitor, each side
    loop_delay_s: float           # PFD edge to the pump's current in the filter (PFD, pump, op-amp)
    vco_pole_hz: float            # V-to-I pole
    reset_pulse_s: float          # PFD reset pulse with the inputs aligned
    perr_window_s: float          # PERR threshold on an UP or DN pulse
    vd_limit_v: float             # |Vd| at which the op-amp's outputs limit
    fref_hz: float = 100e6
    bias_settle_s: float = 300e-9  # bias settled to 1 % after EN with FAST = 1
    ring_filter_s: float = 0.5e-6  # time constant of the ring line's filter with FAST = 0
    source: dict = field(default_factory=dict)  # what measured each figure, by field name

    def __post_init__(self):
        self.check()

    def check(self):
        """Refuse a set that the model can't use."""
        if len(self.band_hz) != BANDS or len(self.kvco_hz_per_v) != BANDS:
            raise ParamError(f"band_hz and kvco_hz_per_v need {BANDS} values each")
        for item in fields(self):
            value = getattr(self, item.name)
            values = value if isinstance(value, list) else [value]
            if item.name in ("corner", "source"):
                continue
            for number in values:
                if not isinstance(number, (int, float)) or not math.isfinite(number) or number <= 0:
                    raise ParamError(f"{item.name} = {value!r} is not a positive number")
        if any(high <= low for low, high in zip(self.band_hz, self.band_hz[1:])):
            raise ParamError("band frequencies do not rise with the band code")
        for band, (frequency, gain) in enumerate(zip(self.band_hz, self.kvco_hz_per_v)):
            if frequency - gain * self.vd_limit_v <= 0:
                raise ParamError(f"band {band} stops at Vd = -{self.vd_limit_v} V")

    def to_json(self):
        return json.dumps(asdict(self), indent=1, sort_keys=True) + "\n"

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ParamError(f"parameters are not JSON: {error}") from error
        names = {item.name for item in fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ParamError(f"unknown parameters: {sorted(unknown)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ParamError(str(error)) from error

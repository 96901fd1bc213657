"""Fitted figures of the analog loop at one corner."""

import dataclasses
import json
import math
from dataclasses import dataclass
from pathlib import Path

BANDS = 32
ALPHA_CODES = 8
# the logic's reset code (ALPHA_RESET in rtl/regs.sv)
ALPHA_DEFAULT = 6
RATIOS = (28, 30, 32)
MID_CODE = 128


class ParameterError(ValueError):
    """A parameter set or a ratio that the model cannot run with."""


class DataError(ValueError):
    """Measured figures or edge offsets that the model cannot work with."""


def check_ratio(ratio):
    if ratio not in RATIOS:
        raise ParameterError(f"divide ratio {ratio!r} is not one of 28, 30, 32")
    return int(ratio)


@dataclass
class Parameters:
    reference_hz: float
    band_hz: list
    gamma: list
    tail_current_a: float
    dac_lsb_a: float
    dac_tau_s: float
    alpha_gamma_up: float
    alpha_gamma_dn: float
    alpha_steps: list
    bbpd_offset_s: float
    pfd_reset_s: float
    divider_delay_s: float
    fb_duty: float
    sigma_t_s: float = 0.0
    first_edge_offset_s: float = 0.0
    alpha_default_code: int = ALPHA_DEFAULT
    # tail current after pd falls as a share of its final value; None for a set
    # that is never powered down, and a saved set must carry the table
    startup_time_s: list = None
    startup_share: list = None
    corner: str = ""
    generator: str = ""

    def __post_init__(self):
        self.band_hz = self._series("band_hz", self.band_hz, BANDS)
        self.gamma = self._series("gamma", self.gamma, BANDS)
        self.alpha_steps = self._series("alpha_steps", self.alpha_steps, ALPHA_CODES)

        for name in ("reference_hz", "tail_current_a", "dac_lsb_a", "alpha_gamma_up", "alpha_gamma_dn"):
            if self._number(name) <= 0:
                raise ParameterError(f"{name} must be positive, got {getattr(self, name)}")
        for name in ("dac_tau_s", "pfd_reset_s", "divider_delay_s", "sigma_t_s"):
            if self._number(name) < 0:
                raise ParameterError(f"{name} is a time and must not be negative, got {getattr(self, name)}")
        self._number("bbpd_offset_s")
        self._number("first_edge_offset_s")
        if not 0 < self._number("fb_duty") < 1:
            raise ParameterError(f"fb_duty must lie between 0 and 1, got {self.fb_duty}")

        if any(value <= 0 for value in self.band_hz):
            raise ParameterError("every band_hz must be positive")
        if any(value <= 0 for value in self.gamma):
            raise ParameterError("every gamma must be positive")
        if any(value <= 0 for value in self.alpha_steps):
            raise ParameterError("every alpha_steps value must be positive")
        if isinstance(self.alpha_default_code, bool) or self.alpha_default_code not in range(ALPHA_CODES):
            raise ParameterError(f"alpha_default_code must be 0 to 7, got {self.alpha_default_code!r}")
        # the code 0 and 255 ends of the DAC must leave current in the tails
        if self.dac_lsb_a * MID_CODE >= self.tail_current_a:
            raise ParameterError("dac_lsb_a * 128 must be less than tail_current_a")
        self._startup()

    def _startup(self):
        if self.startup_time_s is None and self.startup_share is None:
            return
        if self.startup_time_s is None or self.startup_share is None:
            raise ParameterError("the start-up table needs both startup_time_s and startup_share")
        for name in ("startup_time_s", "startup_share"):
            if not isinstance(getattr(self, name), (list, tuple)):
                raise ParameterError(f"{name} must be a list of numbers")
        times = self._series("startup_time_s", self.startup_time_s, len(self.startup_time_s))
        shares = self._series("startup_share", self.startup_share, len(self.startup_share))
        if len(times) < 2 or len(times) != len(shares):
            raise ParameterError(f"the start-up table holds {len(times)} times and {len(shares)} shares, "
                                 "need two or more of each and as many of one as of the other")
        if times[0] != 0 or any(b <= a for a, b in zip(times, times[1:])):
            raise ParameterError("startup_time_s must start at 0 and rise")
        if any(not 0 <= share <= 2 for share in shares):
            raise ParameterError("every startup_share must lie in 0 .. 2")
        # the plant runs at the fitted frequency beyond the table's end
        if abs(shares[-1] - 1) > 1e-9:
            raise ParameterError(f"the start-up table must end at a share of 1, not {shares[-1]!r}")
        self.startup_time_s, self.startup_share = times, shares

    @staticmethod
    def _series(name, values, length):
        if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
            raise ParameterError(f"{name} must be a list of {length} numbers")
        if len(values) != length:
            raise ParameterError(f"{name} holds {len(values)} values, need {length}")
        result = []
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{name} holds {value!r}, not a finite number")
            result.append(float(value))
        return result

    def _number(self, name):
        value = getattr(self, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} must be a finite number, got {value!r}")
        return value

    def pump_scale(self, alpha_code):
        """Pump current of alpha_code relative to the default code."""
        if alpha_code not in range(ALPHA_CODES):
            raise ParameterError(f"alpha code {alpha_code!r} is not 0 to 7")
        return self.alpha_steps[alpha_code] / self.alpha_steps[self.alpha_default_code]

    def ring_hz(self, band, code):
        """Ring frequency with the pump off and the DAC settled at code (which may be fractional)."""
        current = self.tail_current_a + (code - MID_CODE) * self.dac_lsb_a
        return self.band_hz[band] * (current / self.tail_current_a) ** self.gamma[band]

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1) + "\n"

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ParameterError(f"parameters are not JSON: {error}") from None
        if not isinstance(data, dict):
            raise ParameterError("parameters must be a JSON object")
        names = {item.name for item in dataclasses.fields(cls)}
        required = {item.name for item in dataclasses.fields(cls)
                    if item.default is dataclasses.MISSING and item.default_factory is dataclasses.MISSING}
        missing = sorted(required - data.keys())
        if missing:
            raise ParameterError(f"parameters lack {', '.join(missing)}")
        unknown = sorted(data.keys() - names)
        if unknown:
            raise ParameterError(f"unknown parameters {', '.join(unknown)}")
        if data.get("startup_time_s") is None or data.get("startup_share") is None:
            raise ParameterError("parameters lack the start-up table (startup_time_s and startup_share)")
        return cls(**data)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"{path}: no such parameter file")
        return cls.from_json(path.read_text())

    def save(self, path):
        Path(path).write_text(self.to_json())


def nominal(**changes):
    """The design centre from the typical schematic figures, for examples and tests.

    Ring gamma 0.866 with 3.2 GHz on band 13 at mid code and 3% between bands,
    2.33 uA a DAC code on 2.0 mA of tail (3.2 MHz a code at 3.2 GHz), a
    10.5 MHz DAC filter, and alpha times gamma of 0.093 up and 0.102 down.
    The pump figures are those of alpha code 4, and the set names that code.
    The tails carry their whole current from the instant pd falls.
    A corner's own set comes from the fit of its block runs.
    """
    values = dict(reference_hz=100e6,
                  band_hz=[3.2e9 * 1.03 ** (13 - band) for band in range(BANDS)],
                  gamma=[0.866] * BANDS,
                  tail_current_a=2.0e-3,
                  dac_lsb_a=2.33e-6,
                  dac_tau_s=1 / (2 * math.pi * 10.5e6),
                  alpha_gamma_up=0.093,
                  alpha_gamma_dn=0.102,
                  alpha_steps=[(4 + 1.2 * code) / 8.8 for code in range(ALPHA_CODES)],
                  bbpd_offset_s=0.0,
                  pfd_reset_s=150e-12,
                  divider_delay_s=400e-12,
                  fb_duty=0.46,
                  sigma_t_s=0.0,
                  alpha_default_code=4,
                  startup_time_s=[0.0, 1e-6],
                  startup_share=[1.0, 1.0],
                  corner="tt",
                  generator="loopmodel.parameters.nominal")
    values.update(changes)
    return Parameters(**values)

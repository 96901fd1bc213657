"""The loop model against the ten-cycle transistor run after the same phase step."""

import math

import numpy as np

from loopmodel.loop import agreement_pct, step_offsets
from loopmodel.parameters import BANDS, DataError, Parameters

from . import model_fit
from .waveform import MeasurementError

# Not measured by the loop bench. Over the seven cycles after the step the
# integral moves a few thousandths of an LSB, so the DAC filter, the BBPD
# offset and the fb duty do not reach the compared offsets.
DAC_TAU_S = 1 / (2 * math.pi * 10e6)
PFD_RESET_S = 150e-12
FB_DUTY = 0.46


def loop_parameters(corner_name, netlist_text, mid_code_hz, band, law, held_currents, pump_shares,
                    divider_delay_s):
    """Model parameters from the loop bench's own runs at this corner.

    mid_code_hz maps band to its ring frequency at mid code; law is the
    preset band's power law (f0_hz, i0_a, gamma); held_currents maps code to
    the held tail current; pump_shares is (up, dn), the rise of the held tail
    current with the pump held up and its fall with the pump held down, each as
    a share of the current with the pump off.
    """
    if band not in mid_code_hz:
        raise MeasurementError(f"band {band} has no mid-code point")
    bits = model_fit.bank_capacitances(netlist_text)
    band_law = model_fit.fit_band_law(mid_code_hz, bits, band)
    gammas = model_fit.gamma_law({band: law.gamma}, band_law)
    codes = sorted(held_currents)
    if len(codes) < 2:
        raise MeasurementError("the DAC slope needs held tail currents at two codes")
    slope = float(np.polyfit(codes, [held_currents[c] for c in codes], 1)[0])
    tail = float(np.interp(model_fit.MID_CODE, codes, [held_currents[c] for c in codes]))
    up, dn = pump_shares
    if not (up > 0 and dn > 0):
        raise MeasurementError(f"pump shares {up:.4f} up and {dn:.4f} down must both be positive")
    return Parameters(reference_hz=100e6,
                      band_hz=[band_law.frequency(b) for b in range(BANDS)],
                      gamma=gammas,
                      tail_current_a=tail,
                      dac_lsb_a=slope,
                      dac_tau_s=DAC_TAU_S,
                      alpha_gamma_up=(1 + up) ** law.gamma - 1,
                      alpha_gamma_dn=1 - (1 - dn) ** law.gamma,
                      alpha_steps=[1.0] * 8,
                      bbpd_offset_s=0.0,
                      pfd_reset_s=PFD_RESET_S,
                      divider_delay_s=divider_delay_s,
                      fb_duty=FB_DUTY,
                      corner=corner_name,
                      generator="nilpace.agreement.loop_parameters")


def compare(parameters, ratio, band, step_s, slip_s, offsets_s, before):
    """Model offsets after the step and the largest difference as a share of the step.

    offsets_s holds the transistor run's edge offset at every reference
    edge, `before` of them ahead of the step. The model starts at the same
    offset and the same free-running slip.
    """
    offsets_s = np.asarray(offsets_s, dtype=float)
    if offsets_s.size <= before or not np.all(np.isfinite(offsets_s)):
        raise MeasurementError("the transistor run's offsets are missing or garbled")
    after = offsets_s[before:]
    try:
        model = step_offsets(parameters, ratio, step_s, slip_s, after.size, start_offset_s=float(offsets_s[0]),
                             before=before, band=band)
        return model, agreement_pct(model, after, step_s)
    except DataError as error:
        raise MeasurementError(f"model comparison: {error}") from None

import math

import numpy as np
import pytest
from scipy.integrate import quad

from loopmodel.parameters import ParameterError, nominal
from loopmodel.plant import Plant

PERIOD = 10e-9


def run_until(plant, kind, limit=1000):
    for _ in range(limit):
        levels = plant.fire()
        if levels["kind"] == kind:
            return levels
    raise AssertionError(f"no {kind} event in {limit} events")


def fb_rises(plant, count):
    rises = []
    while len(rises) < count:
        if plant.fire()["kind"] == "fb_rise":
            rises.append(plant.time_s)
    return np.array(rises)


@pytest.mark.parametrize("ratio", [28, 30, 32])
def test_fixed_frequency_gives_n_ring_periods(ratio):
    plant = Plant(nominal(), ratio=ratio, band=13, code=140)
    ring = plant.frequency_hz()
    assert ring == pytest.approx(nominal().ring_hz(13, 140))
    rises = fb_rises(plant, 12)
    assert np.diff(rises) == pytest.approx(ratio / ring, rel=1e-12)
    # the first rise comes a whole count and the divider delay after the start
    assert rises[0] == pytest.approx(ratio / ring + nominal().divider_delay_s, rel=1e-12)


def test_fb_duty():
    plant = Plant(nominal(fb_duty=0.4), ratio=30, band=13)
    run_until(plant, "fb_rise")
    rise = plant.time_s
    run_until(plant, "fb_fall")
    assert plant.time_s - rise == pytest.approx(0.4 * 30 / plant.frequency_hz(), rel=1e-12)


def second_edge(lead_s, pump):
    """Second fb rise, with a reference edge lead_s before the first, and the pulse width."""
    parameters = nominal(alpha_gamma_dn=nominal().alpha_gamma_up)
    plant = Plant(parameters, ratio=32, band=13)
    plant.set_controls(pump_enabled=pump)
    first = 32 / plant.frequency_hz() + parameters.divider_delay_s
    reference = first - lead_s
    plant.schedule_reference(start_s=reference, stop_s=reference)
    rises = fb_rises(plant, 2)
    return rises[1], abs(rises[0] - reference), parameters


@pytest.mark.parametrize("lead_s", [50e-12, 300e-12, 900e-12])
def test_up_pulse_moves_next_edge(lead_s):
    quiet, _, _ = second_edge(lead_s, pump=False)
    moved, width, parameters = second_edge(lead_s, pump=True)
    # A pulse longer than the divider delay speeds up the fb edge that ends it,
    # so the width is measured, not taken from the lead.
    assert width <= lead_s * (1 + 1e-9)
    assert quiet - moved == pytest.approx(parameters.alpha_gamma_up * width, rel=0.01)


def test_dn_pulse_delays_next_edge():
    quiet, _, _ = second_edge(-200e-12, pump=False)
    moved, width, parameters = second_edge(-200e-12, pump=True)
    assert width == pytest.approx(200e-12)
    assert moved - quiet == pytest.approx(parameters.alpha_gamma_dn * 200e-12, rel=0.01)


def test_stopped_reference_leaves_dn_high():
    plant = Plant(nominal(), ratio=32, band=13)
    plant.set_controls(pump_enabled=True)
    plant.schedule_reference(start_s=5e-9, stop_s=5e-9 + 3 * PERIOD)
    while plant.time_s < 100e-9:
        levels = plant.fire()
    assert levels["dn"] == 1 and levels["up"] == 0 and levels["ref"] == 0
    assert levels["up_first"] == 0
    # the stuck dn current slows the ring
    assert plant.frequency_hz() == pytest.approx(nominal().ring_hz(13, 128) * (1 - nominal().alpha_gamma_dn))
    plant.set_controls(pfd_reset=True)
    assert plant.levels()["dn"] == 0
    run_until(plant, "fb_rise")
    assert plant.levels()["dn"] == 0


@pytest.mark.parametrize("lead_s, early", [(20e-12, 1), (-20e-12, 0)])
def test_bbpd_reads_fb_level(lead_s, early):
    # lead_s > 0: fb rises before the reference edge
    plant = Plant(nominal(), ratio=32, band=13)
    first = 32 / plant.frequency_hz() + nominal().divider_delay_s
    plant.schedule_reference(start_s=first + lead_s, stop_s=first + lead_s)
    levels = run_until(plant, "bbpd")
    assert levels["early"] == early
    assert plant.time_s == pytest.approx(first + lead_s, abs=1e-15)
    assert levels["up_first"] == (1 - early)


def test_bbpd_offset_moves_decision():
    parameters = nominal(bbpd_offset_s=30e-12)
    plant = Plant(parameters, ratio=32, band=13)
    first = 32 / plant.frequency_hz() + parameters.divider_delay_s
    # reference 20 ps ahead of fb, but the decision is taken 30 ps after the reference
    plant.schedule_reference(start_s=first - 20e-12, stop_s=first - 20e-12)
    assert run_until(plant, "bbpd")["early"] == 1



def first_edge_flag(lead_s, offset_s):
    """up_first after one reference edge placed lead_s ahead of the first fb edge (negative: after it)."""
    parameters = nominal(first_edge_offset_s=offset_s)
    plant = Plant(parameters, ratio=32, band=13)
    first = 32 / plant.frequency_hz() + parameters.divider_delay_s
    plant.schedule_reference(start_s=first - lead_s, stop_s=first - lead_s)
    while plant.time_s < first + 1e-9:
        levels = plant.fire()
    return levels["up_first"]


@pytest.mark.parametrize("lead_s, offset_s, flag", [
    (30e-12, 0.0, 1), (30e-12, 20e-12, 1), (30e-12, 35.9e-12, 0),
    (-30e-12, 0.0, 0), (-30e-12, -20e-12, 0), (-30e-12, -39.1e-12, 1),
    (100e-12, 35.9e-12, 1), (-100e-12, -39.1e-12, 0)])
def test_first_edge_flag_decides_at_its_offset(lead_s, offset_s, flag):
    # ref leads fb by lead_s; the flag calls ref first only when fb comes more than offset_s after ref
    assert first_edge_flag(lead_s, offset_s) == flag


def test_first_edge_offset_leaves_the_bbpd_alone():
    parameters = nominal(first_edge_offset_s=35.9e-12)
    plant = Plant(parameters, ratio=32, band=13)
    first = 32 / plant.frequency_hz() + parameters.divider_delay_s
    plant.schedule_reference(start_s=first - 20e-12, stop_s=first - 20e-12)
    assert run_until(plant, "bbpd")["early"] == 0
    with pytest.raises(ParameterError):
        nominal(first_edge_offset_s=float("nan"))

def test_dac_step_settles_with_filter():
    parameters = nominal()
    tau = parameters.dac_tau_s
    plant = Plant(parameters, ratio=32, band=13, code=128)
    plant.set_controls(code=160)
    share = parameters.dac_lsb_a / parameters.tail_current_a

    def level(frequency):
        return 128 + ((frequency / parameters.band_hz[13]) ** (1 / parameters.gamma[13]) - 1) / share

    plant.schedule_reference(start_s=tau, stop_s=tau)
    run_until(plant, "ref_rise")
    assert level(plant.frequency_hz()) == pytest.approx(160 - 32 * math.exp(-1), abs=1e-6)
    plant.schedule_reference(start_s=5 * tau, stop_s=5 * tau)
    run_until(plant, "ref_rise")
    assert level(plant.frequency_hz()) == pytest.approx(160 - 32 * math.exp(-5), abs=1e-6)


def test_ring_phase_follows_filtered_dac():
    parameters = nominal()
    tau = parameters.dac_tau_s
    plant = Plant(parameters, ratio=32, band=13, code=100)
    plant.set_controls(code=200)
    rises = fb_rises(plant, 4)
    share = parameters.dac_lsb_a / parameters.tail_current_a

    def frequency(time):
        level = 200 - 100 * math.exp(-time / tau)
        return parameters.band_hz[13] * (1 + (level - 128) * share) ** parameters.gamma[13]

    for count, rise in enumerate(rises, start=1):
        cycles, _ = quad(frequency, 0, rise - parameters.divider_delay_s, epsabs=1e-10, epsrel=1e-13)
        assert cycles == pytest.approx(32 * count, abs=1e-7)


def test_bad_controls_refused():
    with pytest.raises(ParameterError, match="not one of 28, 30, 32"):
        Plant(nominal(), ratio=31)
    plant = Plant(nominal())
    with pytest.raises(ParameterError, match="band"):
        plant.set_controls(band=32)
    with pytest.raises(ParameterError, match="DAC code"):
        plant.set_controls(code=256)
    with pytest.raises(ParameterError, match="not one of"):
        plant.set_controls(ratio=2)


def test_jitter_is_seeded():
    def decisions(seed):
        parameters = nominal(sigma_t_s=5e-12)
        plant = Plant(parameters, ratio=32, band=13, seed=seed)
        first = 32 / plant.frequency_hz() + parameters.divider_delay_s
        plant.schedule_reference(start_s=first, period_s=32 / plant.frequency_hz())
        return [run_until(plant, "bbpd")["early"] for _ in range(60)]

    assert decisions(1) == decisions(1)
    assert 10 < sum(decisions(1)) < 50


def test_ratio_change_takes_the_next_count():
    plant = Plant(nominal(), ratio=32, band=13)
    fb_rises(plant, 2)
    plant.set_controls(ratio=28)
    rises = fb_rises(plant, 4)
    assert np.diff(rises) == pytest.approx(28 / plant.frequency_hz(), rel=1e-12)


def test_pfd_reset_holds_both_outputs_low():
    plant = Plant(nominal(), ratio=32, band=13)
    plant.set_controls(pump_enabled=True, pfd_reset=True)
    plant.schedule_reference(start_s=3e-9)
    ring = plant.frequency_hz()
    for _ in range(40):
        levels = plant.fire()
        assert levels["up"] == 0 and levels["dn"] == 0
    assert plant.frequency_hz() == ring
    plant.set_controls(pfd_reset=False)
    levels = run_until(plant, "ref_rise")
    assert levels["up"] == 1 or levels["dn"] == 1


def startup(times_us, shares, **changes):
    return nominal(startup_time_s=[t * 1e-6 for t in times_us], startup_share=shares, **changes)


def test_share_of_one_gives_the_settled_edges():
    settled = Plant(nominal(), ratio=32, band=13, code=140)
    started = Plant(startup([0, 1, 2], [1.0, 1.0, 1.0]), ratio=32, band=13, code=140, pd=True)
    started.set_pd(0)
    for plant in (settled, started):
        plant.set_controls(code=200)
    assert fb_rises(started, 400) == pytest.approx(fb_rises(settled, 400), rel=1e-12, abs=1e-20)


def test_quarter_share_gives_a_quarter_of_the_frequency():
    parameters = startup([0, 4.9, 5], [0.25, 0.25, 1.0], gamma=[1.0] * 32)
    plant = Plant(parameters, ratio=32, band=13, code=128, pd=True)
    plant.set_pd(0)
    rises = fb_rises(plant, 12)
    assert np.diff(rises) == pytest.approx(4 * 32 / 3.2e9, rel=1e-9)
    assert plant.frequency_hz() == pytest.approx(0.25 * 3.2e9, rel=1e-12)


def test_share_goes_with_gamma():
    # share 0.5 at gamma 0.866 runs the ring at 0.5 ** 0.866 = 0.5487 of its frequency
    plant = Plant(startup([0, 4.9, 5], [0.5, 0.5, 1.0]), ratio=32, band=13, code=128, pd=True)
    plant.set_pd(0)
    rises = fb_rises(plant, 6)
    assert np.diff(rises) == pytest.approx(32 / (3.2e9 * 0.5 ** 0.866), rel=1e-9)


def test_rising_share_is_integrated():
    # share rising linearly from 0 at pd's fall with gamma 1: cycles = f t^2 / (2 T)
    ramp_s = 4e-6
    plant = Plant(startup([0, ramp_s * 1e6], [0.0, 1.0], gamma=[1.0] * 32), ratio=32, band=13, code=128, pd=True)
    plant.set_pd(0, 0.0)
    rises = fb_rises(plant, 3)
    expected = [math.sqrt(2 * ramp_s * 32 * k / 3.2e9) + nominal().divider_delay_s for k in (1, 2, 3)]
    assert rises == pytest.approx(expected, rel=1e-9)


def test_no_fb_edge_while_pd_is_high():
    plant = Plant(startup([0, 1], [1.0, 1.0]), ratio=32, band=13, pd=True)
    plant.schedule_reference(start_s=5e-9)
    kinds = set()
    while plant.time_s < 1e-6:
        kinds.add(plant.fire()["kind"])
    assert "fb_rise" not in kinds and "ref_rise" in kinds
    assert plant.frequency_hz() == 0
    plant.set_pd(0)
    released = plant.time_s
    run_until(plant, "fb_rise")
    assert plant.time_s == pytest.approx(released + 32 / 3.2e9 + nominal().divider_delay_s, rel=1e-12)
    # pd high again stops the ring where it stands
    plant.set_pd(1)
    phase = plant.phase
    end = plant.time_s + 1e-6
    kinds = set()
    while plant.time_s < end:
        kinds.add(plant.fire()["kind"])
    assert "fb_rise" not in kinds and plant.phase == phase


def test_pd_falls_later_than_the_plant_time():
    plant = Plant(startup([0, 1], [1.0, 1.0]), ratio=32, band=13, pd=True)
    plant.set_pd(0, 2e-6)
    run_until(plant, "fb_rise")
    assert plant.time_s == pytest.approx(2e-6 + 32 / 3.2e9 + nominal().divider_delay_s, rel=1e-12)
    with pytest.raises(ParameterError, match="before the present time"):
        plant.set_pd(1, 1e-6)


def test_plant_without_start_up_table_cannot_power_down():
    parameters = nominal()
    parameters.startup_time_s = parameters.startup_share = None
    with pytest.raises(ParameterError, match="no start-up table"):
        Plant(parameters, pd=True)
    plant = Plant(parameters)
    with pytest.raises(ParameterError, match="no start-up table"):
        plant.set_pd(0)


@pytest.mark.parametrize("changes, message", [
    ({"startup_share": [0.1, 0.5]}, "end at a share of 1"),
    ({"startup_share": [0.1, float("nan")]}, "not a finite number"),
    ({"startup_share": [-0.1, 1.0]}, "0 .. 2"),
    ({"startup_time_s": [1e-6, 2e-6]}, "start at 0 and rise"),
    ({"startup_time_s": [0.0, 0.0]}, "start at 0 and rise"),
    ({"startup_time_s": [0.0, 1e-6, 2e-6]}, "2 shares"),
    ({"startup_time_s": None}, "needs both"),
    ({"startup_share": "1, 1"}, "list of numbers"),
])
def test_garbled_start_up_table_fails(changes, message):
    values = {"startup_time_s": [0.0, 1e-6], "startup_share": [0.2, 1.0], **changes}
    with pytest.raises(ParameterError, match=message):
        nominal(**values)

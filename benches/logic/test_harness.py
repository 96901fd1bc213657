"""Known answers for the cocotb harness, run on the harness fixture."""

import os

import cocotb
from cocotb.triggers import Timer

from nilpace.cosim import Cosim
from loopmodel.parameters import Parameters
from loopmodel.plant import Plant
from record import Record

# the fixture's controls, which the plant starts without
BAND = 9
CODE = 200
RATIO = 28


def fixture_plant():
    parameters = Parameters.load(os.environ["NILPACE_PARAMETERS"])
    plant = Plant(parameters, ratio=32, band=16, code=128, phase_cycles=3.7)
    plant.schedule_reference(start_s=20e-9)
    return plant


async def started(dut):
    for name in ("rst_n", "pd", "sclk", "csn", "mosi"):
        getattr(dut, name).value = {"rst_n": 0, "pd": 0, "csn": 1}.get(name, 0)
    await Timer(1, "ns")
    dut.rst_n.value = 1
    await Timer(1, "ns")
    cosim = Cosim(dut, fixture_plant(), state_path=None)
    cosim.start()
    return cosim


@cocotb.test()
async def fixed_ring(dut):
    record = Record("fixed_ring")
    cosim = await started(dut)
    await cosim.wait_s(2.995e-6)

    # the DAC filter has settled after 40 time constants
    ring_hz = cosim.plant.parameters.ring_hz(BAND, CODE)
    expected_s = RATIO / ring_hz
    settled = [cycle for cycle in cosim.cycles if cycle.time_s > 40 * cosim.plant.parameters.dac_tau_s + 50e-9]
    periods = [cycle.period_s for cycle in settled]
    worst_ps = max(abs(period - expected_s) for period in periods) * 1e12
    record.check("fb periods", len(periods) > 250 and worst_ps < 1.0,
                 f"{len(periods)} periods, worst {worst_ps:.3f} ps off {expected_s * 1e9:.4f} ns")
    edges = [cycle.simulator_time_s for cycle in settled]
    worst_ps = max(abs(later - earlier - expected_s) for earlier, later in zip(edges, edges[1:])) * 1e12
    record.check("fb edges in the simulator", worst_ps <= 1.0 + 1e-6, f"worst {worst_ps:.3f} ps")
    frequencies = [cycle.frequency_hz for cycle in settled]
    worst = max(abs(value / ring_hz - 1) for value in frequencies)
    record.check("logged frequency", worst < 1e-6, f"{worst:.2e} relative")
    record.check("fb edges seen by the DUT", int(dut.fb_rises.value) == cosim.fb_rises,
                 f"DUT {int(dut.fb_rises.value)}, harness {cosim.fb_rises}")
    record.check("reference edges seen by the DUT", int(dut.ref_rises.value) == cosim.ref_rises == 298,
                 f"DUT {int(dut.ref_rises.value)}, harness {cosim.ref_rises}, expected 298")
    record.check("controls applied", (cosim.plant.band, cosim.plant.code, cosim.plant.ratio) == (BAND, CODE, RATIO)
                 and cosim.plant.pump_enabled is False and cosim.plant.pfd_reset is True, str(cosim.controls))
    record.finish()


@cocotb.test()
async def reference_stop(dut):
    record = Record("reference_stop")
    cosim = await started(dut)
    await cosim.wait_s(1.005e-6)
    last_s = cosim.next_reference_rise_s(cosim.now_s()) + 2e-8
    before = cosim.ref_rises
    cosim.stop_reference(last_s, hold_high=True)
    await cosim.wait_s(0.5e-6)
    record.check("edges up to the last", cosim.ref_rises - before == 3 and int(dut.ref_rises.value) == cosim.ref_rises,
                 f"{cosim.ref_rises - before} edges after the stop call, DUT {int(dut.ref_rises.value)}")
    record.check("held high", int(dut.ref_clk.value) == 1, f"ref_clk {dut.ref_clk.value}")
    record.check("last edge time", abs(cosim.last_ref_rise_s - last_s) < 1e-12,
                 f"{cosim.last_ref_rise_s * 1e9:.4f} ns against {last_s * 1e9:.4f} ns")

    restart_s = cosim.now_s() + 105e-9
    cosim.restart_reference(restart_s)
    await cosim.wait_s(1e-9)
    record.check("low before the return", int(dut.ref_clk.value) == 0, f"ref_clk {dut.ref_clk.value}")
    await cosim.wait_s(0.5e-6)
    returned = cosim.ref_rises - before - 3
    record.check("edges after the return", returned == 40 and int(dut.ref_rises.value) == cosim.ref_rises,
                 f"{returned} edges in 0.5 us, expected 40")
    record.finish()


@cocotb.test()
async def register_port(dut):
    record = Record("register_port")
    cosim = await started(dut)
    frames = [0xA5C3F0, 0x5A3C0F, 0x000001]
    received = []
    for frame in frames:
        bits = [(frame >> (23 - index)) & 1 for index in range(24)]
        answer = await cosim.spi_transfer(bits)
        received.append(sum(bit << (23 - index) for index, bit in enumerate(answer)))
    record.check("read back", received[1:] == frames[:2],
                 " ".join(f"{value:06x}" for value in received))
    record.finish()

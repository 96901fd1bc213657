"""cocotb harness that closes the logic top's loops around the plant."""

import math
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer

from nilpace import wiring

CONTROL_PINS = ("band", "code", "pump_en", "alpha", "ratio", "pfd_reset")
STATUS_PINS = ("lock", "lor", "cal_fail", "out_en")
RATIO_CODES = {0: 28, 1: 30, 2: 32}
PICOSECOND = 1e-12
STUCK_EVENTS = 1000
# look again this often while the plant has no event ahead (pd high and no reference)
IDLE_POLL_PS = 10_000


class CosimError(RuntimeError):
    """A co-simulation that cannot go on, or a figure that it could not make."""


@dataclass
class FeedbackCycle:
    time_s: float
    simulator_time_s: float
    period_s: float
    ratio: int
    frequency_hz: float
    lock: int
    lor: int
    cal_fail: int
    state: int
    band: int
    code: int
    pump_en: int
    pfd_reset: int


def read_int(handle, name):
    value = handle.value
    if not value.is_resolvable:
        raise CosimError(f"{name} is {value} at {get_sim_time('ns'):.3f} ns")
    return int(value)


def find_handle(dut, path):
    handle = dut
    for part in path.split("."):
        handle = getattr(handle, part)
    return handle


class Cosim:
    """One plant joined to the DUT from the present simulation time on.

    The plant's time zero is the simulation time at construction, so several
    cases can run one after another in one simulation.
    """

    def __init__(self, dut, plant, state_path="u_sequencer.state", spi_period_s=80e-9):
        self.dut = dut
        self.plant = plant
        self.origin_ps = int(get_sim_time("ps"))
        self.state_handle = find_handle(dut, state_path) if state_path else None
        self.spi_period_s = spi_period_s
        self.cycles = []
        self.listeners = []
        self.ref_rises = 0
        self.fb_rises = 0
        self.last_ref_rise_s = None
        self.controls = {}
        self._driven = {}
        self._hold_high_from_s = None
        self._last_fb_rise_s = None
        self._period = None
        self._period_ratio = plant.ratio
        self._task = None
        self.feeds = self._analog_feeds()

    # time

    def now_s(self):
        return (get_sim_time("ps") - self.origin_ps) * PICOSECOND

    def _event_ps(self, time_s):
        return self.origin_ps + round(time_s / PICOSECOND)

    async def wait_s(self, duration_s):
        if duration_s > 0:
            await Timer(max(1, round(duration_s / PICOSECOND)), "ps")

    async def wait_until_s(self, time_s):
        await self.wait_s(time_s - self.now_s())

    async def wait_for(self, condition, timeout_s, poll_s=10e-9):
        """Waits until condition() holds; returns the plant time, or None at the timeout."""
        end_s = self.now_s() + timeout_s
        while self.now_s() < end_s:
            if condition():
                return self.now_s()
            await self.wait_s(min(poll_s, end_s - self.now_s()))
        return self.now_s() if condition() else None

    # reference

    def reference_from(self, start_s, stop_s=None):
        period_s = 1.0 / self.plant.parameters.reference_hz
        self.plant.schedule_reference(start_s=start_s, stop_s=stop_s, period_s=period_s)

    def stop_reference(self, last_rise_s, hold_high=False):
        """Ends the reference with its rising edge at last_rise_s, which must lie ahead on the present grid.

        With hold_high the pin stays high after that edge, where the plant lets it fall.
        """
        start_s = self.next_reference_rise_s(self.now_s())
        if last_rise_s < start_s - 1e-15:
            raise CosimError(f"last reference edge {last_rise_s * 1e6:.4f} us lies before the next one")
        self.reference_from(start_s, stop_s=last_rise_s)
        self._hold_high_from_s = last_rise_s if hold_high else None

    def restart_reference(self, start_s):
        if self._hold_high_from_s is not None:
            self._hold_high_from_s = None
            self._drive("ref_clk", 0)
        self.reference_from(start_s)

    def next_reference_rise_s(self, after_s):
        """First reference rising edge after after_s on the grid of the last edge seen."""
        period_s = 1.0 / self.plant.parameters.reference_hz
        if self.last_ref_rise_s is None:
            raise CosimError("no reference edge seen yet")
        count = max(0, (after_s - self.last_ref_rise_s) // period_s + 1)
        return self.last_ref_rise_s + count * period_s

    # pins

    def _analog_feeds(self):
        """Logic inputs from the analog side, each driven only through its port of the top level."""
        try:
            feeds = wiring.analog_feeds(wiring.top_ports())
        except wiring.WiringError as error:
            raise CosimError(str(error)) from None
        for name, port in feeds.items():
            if port is None:
                self.dut._log.warning(f"logic input {name} tied low: {wiring.TOP_LEVEL.name} has no port for it")
        return feeds

    def _drive(self, name, level):
        if self._driven.get(name) != level:
            getattr(self.dut, name).value = level
            self._driven[name] = level

    def drive_levels(self, levels):
        held = self._hold_high_from_s is not None and self.plant.time_s >= self._hold_high_from_s
        for name, port in self.feeds.items():
            if port is None:
                self._drive(name, 0)
            elif port == "ref" and held:
                self._drive(name, 1)
            else:
                self._drive(name, int(levels[port]))

    def set_pd(self, level):
        """Drives pd and tells the plant, whose ring stands still while pd is high."""
        self.dut.pd.value = int(level)
        self.plant.set_pd(level, self.now_s())
        # the loop may be waiting on an event that the change has moved
        if self._task is not None:
            self._task.cancel()
            self._task = cocotb.start_soon(self._run())

    def read_outputs(self):
        values = {name: read_int(getattr(self.dut, name), name) for name in CONTROL_PINS + STATUS_PINS}
        values["state"] = read_int(self.state_handle, "state") if self.state_handle is not None else -1
        return values

    def apply_controls(self):
        values = self.read_outputs()
        if values["ratio"] not in RATIO_CODES:
            raise CosimError(f"ratio code {values['ratio']} driven at {self.now_s() * 1e6:.3f} us")
        self.plant.set_controls(band=values["band"], code=values["code"], pump_enabled=bool(values["pump_en"]),
                                alpha_code=values["alpha"], ratio=RATIO_CODES[values["ratio"]],
                                pfd_reset=bool(values["pfd_reset"]))
        self.controls = values
        return values

    # event loop

    def start(self):
        """Reads the DUT's present outputs into the plant and starts the loop."""
        self.apply_controls()
        self.drive_levels(self.plant.levels())
        self._task = cocotb.start_soon(self._run())
        return self._task

    def stop(self):
        if self._task is not None:
            self._task.cancel()
            self._task = None

    async def _run(self):
        read_only = False
        while True:
            next_s = self.plant.next_event_time()
            if not math.isfinite(next_s):
                await Timer(IDLE_POLL_PS, "ps")
                continue
            target_ps = self._event_ps(next_s)
            now_ps = get_sim_time("ps")
            if target_ps > now_ps:
                await Timer(target_ps - now_ps, "ps")
            elif read_only:
                await Timer(1, "ps")
            read_only = False

            # every event due in this picosecond, then one read of the outputs
            feedback_rose = False
            for _ in range(STUCK_EVENTS):
                ratio = self.plant.ratio
                levels = self.plant.fire()
                self.drive_levels(levels)
                kind = levels["kind"]
                if kind == "ref_rise":
                    self.ref_rises += 1
                    self.last_ref_rise_s = self.plant.time_s
                elif kind == "fb_rise":
                    feedback_rose = True
                    self._count_feedback(ratio)
                next_s = self.plant.next_event_time()
                if not math.isfinite(next_s) or self._event_ps(next_s) > get_sim_time("ps"):
                    break
            else:
                raise CosimError(f"the plant fired {STUCK_EVENTS} events at {get_sim_time('ns'):.3f} ns")

            if feedback_rose:
                await ReadOnly()
                read_only = True
                values = self.apply_controls()
                self._log(values)

    def _count_feedback(self, ratio):
        now_s = self.plant.time_s
        self.fb_rises += 1
        self._period = None if self._last_fb_rise_s is None else now_s - self._last_fb_rise_s
        self._period_ratio = ratio
        self._last_fb_rise_s = now_s

    def _log(self, values):
        period_s = self._period
        frequency_hz = self._period_ratio / period_s if period_s else float("nan")
        cycle = FeedbackCycle(time_s=self.plant.time_s, simulator_time_s=self.now_s(), period_s=period_s or float("nan"),
                              ratio=self._period_ratio, frequency_hz=frequency_hz, lock=values["lock"],
                              lor=values["lor"], cal_fail=values["cal_fail"], state=values["state"],
                              band=values["band"], code=values["code"], pump_en=values["pump_en"],
                              pfd_reset=values["pfd_reset"])
        self.cycles.append(cycle)
        for listener in self.listeners:
            listener(cycle)

    def write_log(self, path):
        """Writes the per-feedback-cycle log as CSV."""
        names = list(FeedbackCycle.__dataclass_fields__)
        with open(path, "w") as stream:
            stream.write(",".join(names) + "\n")
            for cycle in self.cycles:
                stream.write(",".join(f"{getattr(cycle, name):.12g}" if isinstance(getattr(cycle, name), float)
                                      else str(getattr(cycle, name)) for name in names) + "\n")

    # register port, SPI mode 0

    async def spi_transfer(self, bits):
        """Shifts bits out on mosi (first bit first) and returns the bits read on miso."""
        half_s = self.spi_period_s / 2
        dut = self.dut
        dut.sclk.value = 0
        dut.csn.value = 0
        received = []
        for bit in bits:
            dut.mosi.value = int(bit)
            await self.wait_s(half_s)
            received.append(read_int(dut.miso, "miso"))
            dut.sclk.value = 1
            await self.wait_s(half_s)
            dut.sclk.value = 0
        await self.wait_s(half_s)
        dut.csn.value = 1
        dut.mosi.value = 0
        await self.wait_s(self.spi_period_s)
        return received


MODEL_ROWS = ("lock_time_us", "lor_flag_periods", "holdover_error_pct", "relock_time_us")


def model_rows(parameters, ratio, folder, seed=1):
    """Lock time, loss-of-reference flag, holdover error and relock time of the logic around the plant.

    Builds the logic top in folder and runs the model_rows case of the logic bench at one ratio, written
    while rst_n is low. The lock time counts from reset release. lor and holdover are the worst of eight
    stops (four phases of the divide-by-4 counter, the reference left low and high), relock the slowest.
    A figure that cannot be made raises CosimError.
    """
    from nilpace import logic_bench

    try:
        runner, parameter_path = logic_bench.build_around(folder, parameters)
    except logic_bench.BenchError as error:
        raise CosimError(str(error)) from None
    _, message, record = logic_bench.run_case(runner, folder, "test_logic", logic_bench.TOP, "model_rows",
                                              {"NILPACE_PARAMETERS": str(parameter_path),
                                               "NILPACE_RATIO": str(ratio), "NILPACE_SEED": str(seed)})
    values = (record or {}).get("values", {})
    missing = [name for name in MODEL_ROWS if name not in values]
    if missing:
        failed = [check["name"] + (f" ({check['detail']})" if check["detail"] else "")
                  for check in (record or {}).get("checks", []) if not check["ok"]]
        raise CosimError(f"N = {ratio}: no {', '.join(missing)}: {'; '.join(failed) or message}")
    return {name: values[name] for name in MODEL_ROWS}

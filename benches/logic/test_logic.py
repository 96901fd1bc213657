"""Logic bench cases: the logic top in Icarus with its loops closed around the plant."""

import math
import os
import re
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from nilpace import wiring
from nilpace.cosim import RATIO_CODES, Cosim, find_handle
from loopmodel.parameters import ALPHA_DEFAULT, Parameters
from loopmodel.plant import Plant
from record import Record

ROOT = Path(__file__).resolve().parents[2]
PARAMETERS = Parameters.load(os.environ.get("NILPACE_PARAMETERS", ROOT / "tests" / "cases" / "model_tt.json"))
REFERENCE_S = 1 / PARAMETERS.reference_hz
PD_RELEASE_S = 50e-9
LOCK_LIMIT_S = 10e-6
LOR_LIMIT_PERIODS = 8
HOLDOVER_LIMIT = 0.005
HOLDOVER_SPAN_S = 20e-6
RELOCK_STRETCH_S = 2e-6
# where lock is only the starting point, and in the model rows, a late lock is waited for and timed
LOCK_WAIT_S = 40e-6
CODES_FOR_RATIO = {ratio: code for code, ratio in RATIO_CODES.items()}

# hierarchy read by the cases
STATE = "u_sequencer.state"
SEARCH_STEP = "u_band_search.bit_index"
SEARCH_BUSY = "u_band_search.busy"
SEARCH_STAGE = "u_band_search.step"
NEIGHBOUR_STAGE = 1
SEARCH_PHASE = "u_band_search.phase"
SEARCH_COUNTING = 2
QUARTER = "ref_count"
UPDATE = "u_integral_path.update"
STEP = "u_integral_path.step"
TRACK_STEP = "u_integral_path.track_step"
SIGN_CHANGED = "u_integral_path.u_integral.sign_changed"
BBPD_SIGN = "u_integral_path.bbpd_sign"
SETTLED = "u_integral_path.settled"

# register port
READ_FLAG = 1
CONTROL, STATUS, MONITOR = 0x00, 0x10, 0x13
MONITOR_WINDOW = 1024
# manual band 16, manual off, alpha at reset, out_en low, N = 32
CONTROL_RESET = (16 << 7) | (ALPHA_DEFAULT << 3) | CODES_FOR_RATIO[32]
# reads of CONTROL before the port is given up, about 2.7 us each
PORT_READS = 12
PORT_DELAYS_US = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0)


def state_codes():
    """Sequencer state names and codes, from its localparams."""
    text = (ROOT / "rtl" / "sequencer.sv").read_text()
    codes = {name: int(value) for name, value in
             re.findall(r"localparam\s+logic\s*\[3:0\]\s+(\w+)\s*=\s*4'd(\d+)\s*;", text)}
    if "HOLDOVER" not in codes or "ACQUIRE" not in codes:
        raise RuntimeError("rtl/sequencer.sv names no HOLDOVER and ACQUIRE states that the bench can read")
    return codes


STATES = state_codes()
NAMES = {code: name for name, code in STATES.items()}


class Watch:
    """Lock, loss-of-reference and state events of one bring-up, per feedback cycle."""

    def __init__(self, cosim):
        self.cosim = cosim
        self.pd_fall_s = None
        self.port_s = None
        self.timeline = None
        self.release_s = None
        self.first_lock_s = None
        self.lock_falls = []
        self.lock_rises = []
        self.holdover_before_lock = []
        self.cal_fail_s = None
        self.lor_rises = []
        self.pump_falls = []
        self.previous = None
        cosim.listeners.append(self.cycle)

    def cycle(self, cycle):
        previous = self.previous
        self.previous = cycle
        if NAMES.get(cycle.state) == "HOLDOVER" and self.first_lock_s is None:
            self.holdover_before_lock.append(cycle.time_s)
        if previous is None:
            return
        index = len(self.cosim.cycles) - 1
        if cycle.lock and not previous.lock:
            self.lock_rises.append(cycle.time_s)
            if self.first_lock_s is None:
                self.first_lock_s = cycle.time_s
        if previous.lock and not cycle.lock:
            self.lock_falls.append(cycle.time_s)
        if cycle.cal_fail and not previous.cal_fail and self.cal_fail_s is None:
            self.cal_fail_s = cycle.time_s
        if cycle.lor and not previous.lor:
            self.lor_rises.append((cycle.time_s, index))
        if previous.pump_en and not cycle.pump_en:
            self.pump_falls.append((cycle.time_s, index))

    async def lock_after(self, start_s, limit_s):
        """Time from start_s to the first lock rise after it, or None within limit_s."""
        def locked():
            return any(time >= start_s for time in self.lock_rises)
        await self.cosim.wait_for(locked, start_s + limit_s - self.cosim.now_s() + 20e-9)
        times = [time for time in self.lock_rises if time >= start_s]
        return times[0] - start_s if times and times[0] - start_s <= limit_s else None


class PortError(RuntimeError):
    """A register port that never answered."""


async def bring_up(dut, parameters=PARAMETERS, ratio=32, reference_start_s=5e-9, seed=1, written_first=False):
    """Power-down, then pd and rst_n released together, with a fresh plant whose bias starts as pd falls.

    The port runs on fb, so a ratio other than the reset N = 32 is written once a read of CONTROL
    returns its reset value. The write restarts the search. The lock time counts from watch.release_s,
    which is pd's fall at N = 32 and the end of the write at N = 28 and 30. With written_first, rst_n
    stays low through the write and is released after it, and the lock time counts from that release.
    """
    dut.rst_n.value = 0
    dut.pd.value = 1
    dut.csn.value = 1
    dut.sclk.value = 0
    dut.mosi.value = 0
    await Timer(10, "ns")
    plant = Plant(parameters, ratio=32, seed=seed, pd=True)
    plant.schedule_reference(start_s=reference_start_s)
    cosim = Cosim(dut, plant, state_path=STATE)
    watch = Watch(cosim)
    watch.timeline = Timeline(cosim)
    cosim.start()
    await cosim.wait_until_s(PD_RELEASE_S)
    cosim.set_pd(0)
    watch.pd_fall_s = watch.release_s = cosim.now_s()
    if written_first:
        watch.port_s = await wait_for_port(cosim)
        if ratio != 32:
            await set_ratio(cosim, ratio)
        watch.release_s = cosim.now_s()
        dut.rst_n.value = 1
        return cosim, watch
    dut.rst_n.value = 1
    if ratio != 32:
        watch.port_s = await wait_for_port(cosim)
        await set_ratio(cosim, ratio)
        # the write takes effect as csn rises, one port period before the transfer returns
        watch.release_s = cosim.now_s() - cosim.spi_period_s
    return cosim, watch


async def wait_for_port(cosim):
    """Reads CONTROL until it returns its reset value; returns the end of that read."""
    for _ in range(PORT_READS):
        if await read_register(cosim, CONTROL) == CONTROL_RESET:
            return cosim.now_s()
    raise PortError(f"CONTROL did not read {CONTROL_RESET:06x} in {PORT_READS} reads, "
                    f"{cosim.now_s() * 1e6:.3f} us after the start")


BRING_UPS = []


def shut_down(cosim):
    """Stops the loop, holds the DUT in reset and leaves the cycle log beside the case's record."""
    cosim.stop()
    cosim.dut.rst_n.value = 0
    BRING_UPS.append(cosim)
    record = os.environ.get("NILPACE_RECORD")
    if record:
        cosim.write_log(Path(record).with_name(f"cycles_{len(BRING_UPS)}.csv"))


# register frames

def frame(read, address, data=0):
    word = ((READ_FLAG if read else 1 - READ_FLAG) << 31) | (address << 24) | (data & 0xFFFFFF)
    return [(word >> (31 - index)) & 1 for index in range(32)]


async def write_register(cosim, address, data):
    await cosim.spi_transfer(frame(False, address, data))


async def read_register(cosim, address):
    bits = await cosim.spi_transfer(frame(True, address))
    return sum(bit << (31 - index) for index, bit in enumerate(bits)) & 0xFFFFFF


async def set_ratio(cosim, ratio):
    """Writes the ratio, with alpha as it stands and the other control fields at their reset values."""
    await write_register(cosim, CONTROL, (cosim.controls["alpha"] << 3) | CODES_FOR_RATIO[ratio])


# figures over the log

def mean_frequency(cycles, start_s, end_s):
    values = [cycle.frequency_hz for cycle in cycles if start_s <= cycle.time_s <= end_s
              and math.isfinite(cycle.frequency_hz)]
    return sum(values) / len(values) if values else float("nan")


def check_lock_held(record, watch, until_s):
    falls = [time for time in watch.lock_falls if time <= until_s]
    record.check("lock held", not falls,
                 f"lock fell at {', '.join(f'{time * 1e6:.3f}' for time in falls[:3])} us" if falls else "")


def check_no_early_holdover(record, watch):
    times = watch.holdover_before_lock
    record.check("no holdover before the first lock", not times,
                 f"holdover at {times[0] * 1e6:.3f} us" if times else "")


def check_locked_frequency(record, cosim, ratio, span_s=1e-6):
    now_s = cosim.now_s()
    frequency = mean_frequency(cosim.cycles, now_s - span_s, now_s)
    target = ratio * PARAMETERS.reference_hz
    error = frequency / target - 1
    record.check(f"frequency at N = {ratio}", abs(error) < 1e-3, f"{frequency / 1e9:.5f} GHz, {error * 100:+.3f}%")


async def timed_lock(record, watch, start_s, title):
    """Waits for lock after start_s, checks it against the 10 us limit and returns its delay, or None."""
    lock_s = await watch.lock_after(start_s, LOCK_WAIT_S)
    record.check(title, lock_s is not None and lock_s <= LOCK_LIMIT_S,
                 f"{lock_s * 1e6:.3f} us" if lock_s is not None else f"no lock in {LOCK_WAIT_S * 1e6:.0f} us")
    return lock_s


async def normal_lock(dut, ratio):
    record = Record(f"lock_n{ratio}")
    cosim, watch = await bring_up(dut, ratio=ratio)
    start = "reset release" if ratio == 32 else "the ratio write"
    lock_s = await timed_lock(record, watch, watch.release_s, f"lock within 10 us of {start}")
    if lock_s is not None:
        from_pd_s = watch.release_s + lock_s - watch.pd_fall_s
        record.figure(f"lock {lock_s * 1e6:.3f} us after {start} ({from_pd_s * 1e6:.3f} us after pd fell "
                      f"and rst_n rose), band {cosim.controls['band']}, code {cosim.controls['code']}")
        await cosim.wait_s(8e-6)
        check_lock_held(record, watch, cosim.now_s())
        check_locked_frequency(record, cosim, ratio)
    record.check("cal_fail low", watch.cal_fail_s is None)
    check_no_early_holdover(record, watch)
    shut_down(cosim)
    record.finish()


@cocotb.test()
async def lock_n28(dut):
    await normal_lock(dut, 28)


@cocotb.test()
async def written_before_release(dut):
    """The start-up sequence of the documents: ratio written with rst_n low, then rst_n released."""
    record = Record("written_before_release")
    cosim, watch = await bring_up(dut, ratio=28, written_first=True)
    lock_s = await timed_lock(record, watch, watch.release_s, "lock within 10 us of rst_n release")
    if lock_s is not None:
        record.figure(f"port answered {(watch.port_s - watch.pd_fall_s) * 1e6:.3f} us after pd fell, rst_n released "
                      f"{(watch.release_s - watch.pd_fall_s) * 1e6:.3f} us after it, lock {lock_s * 1e6:.3f} us "
                      f"after the release, band {cosim.controls['band']}, code {cosim.controls['code']}")
        await cosim.wait_s(2e-6)
        check_locked_frequency(record, cosim, 28)
    searches = sum(1 for earlier, later in zip(watch.cosim.cycles, watch.cosim.cycles[1:])
                   if NAMES.get(later.state) == "SEARCH" and NAMES.get(earlier.state) != "SEARCH")
    record.check("one search, started by the release", searches == 1, f"{searches} searches")
    record.check("cal_fail low", watch.cal_fail_s is None)
    shut_down(cosim)
    record.finish()


@cocotb.test()
async def lock_n30(dut):
    await normal_lock(dut, 30)


@cocotb.test()
async def lock_n32(dut):
    await normal_lock(dut, 32)


@cocotb.test()
async def calibration_fails(dut):
    record = Record("calibration_fails")
    for title, scale in (("bands 2x fast", 2.0), ("bands 0.5x slow", 0.5)):
        parameters = replace(PARAMETERS, band_hz=[value * scale for value in PARAMETERS.band_hz])
        reach = (parameters.ring_hz(31, 0), parameters.ring_hz(0, 255))
        cosim, watch = await bring_up(dut, parameters)
        await cosim.wait_for(lambda: watch.cal_fail_s is not None, 30e-6)
        if record.check(f"{title}: cal_fail", watch.cal_fail_s is not None,
                        f"reach {reach[0] / 1e9:.3f} to {reach[1] / 1e9:.3f} GHz"):
            record.figure(f"{title}: cal_fail {(watch.cal_fail_s - watch.release_s) * 1e6:.3f} us after reset release")
            held = (cosim.controls["band"], cosim.controls["code"], cosim.controls["state"])
            changes = []
            cosim.listeners.append(lambda cycle: changes.append(cycle.time_s)
                                   if (cycle.band, cycle.code, cycle.state) != held or not cycle.cal_fail else None)
            await cosim.wait_s(5e-6)
            record.check(f"{title}: stays in cal_fail", not changes,
                         f"moved at {changes[0] * 1e6:.3f} us" if changes else "")
        record.check(f"{title}: lock low", not watch.lock_rises)
        shut_down(cosim)
    record.finish()


async def reference_gap(dut, record, title, stop_when, gap_s, settle_s=100e-9):
    """Removes the reference once stop_when() holds, returns it gap_s later, and checks the lock after it."""
    cosim, watch = await bring_up(dut)
    reached = await cosim.wait_for(stop_when, 12e-6)
    if not record.check(f"{title}: reached", reached is not None, "never reached"):
        shut_down(cosim)
        return
    await cosim.wait_s(settle_s)
    last_s = cosim.next_reference_rise_s(cosim.now_s())
    cosim.stop_reference(last_s)
    await cosim.wait_until_s(last_s + 1e-9)
    record.check(f"{title}: removed within it", stop_when(), "had ended by the last edge")
    await cosim.wait_until_s(last_s + gap_s)
    return_s = cosim.now_s() + 3.3e-9
    cosim.restart_reference(return_s)
    lock_s = await timed_lock(record, watch, return_s, f"{title}: lock within 10 us of the return")
    if lock_s is not None:
        record.figure(f"{title}: removed at {last_s * 1e6:.3f} us, lock {lock_s * 1e6:.3f} us after the return")
        await cosim.wait_s(2e-6)
        check_lock_held(record, watch, cosim.now_s())
    record.check(f"{title}: no holdover before the first lock", not watch.holdover_before_lock,
                 f"at {watch.holdover_before_lock[0] * 1e6:.3f} us" if watch.holdover_before_lock else "")
    record.check(f"{title}: cal_fail low", watch.cal_fail_s is None)
    shut_down(cosim)


@cocotb.test()
async def reference_late(dut):
    record = Record("reference_late")
    return_s = PD_RELEASE_S + 3e-6 + 3.3e-9
    cosim, watch = await bring_up(dut, reference_start_s=return_s)
    lock_s = await timed_lock(record, watch, return_s, "lock within 10 us of the first reference edge")
    if lock_s is not None:
        record.figure(f"reference 3 us after reset release, lock {lock_s * 1e6:.3f} us after its first edge")
        await cosim.wait_s(2e-6)
        check_lock_held(record, watch, cosim.now_s())
    check_no_early_holdover(record, watch)
    record.check("cal_fail low", watch.cal_fail_s is None)
    shut_down(cosim)
    record.finish()


@cocotb.test()
async def reference_lost_in_search(dut):
    record = Record("reference_lost_in_search")
    for step in (4, 3, 2, 1, 0, "neighbour"):
        def in_step(step=step):
            if not int(find_handle(dut, SEARCH_BUSY).value):
                return False
            index = int(find_handle(dut, SEARCH_STEP).value)
            stage = int(find_handle(dut, SEARCH_STAGE).value)
            return stage == NEIGHBOUR_STAGE if step == "neighbour" else (stage != NEIGHBOUR_STAGE and index == step)
        await reference_gap(dut, record, f"search step {step}", in_step, 1e-6)

    def slope_count():
        return NAMES.get(int(find_handle(dut, STATE).value)) == "SLOPE"
    await reference_gap(dut, record, "slope count", slope_count, 1e-6)
    record.finish()


@cocotb.test()
async def reference_lost_in_acquisition(dut):
    record = Record("reference_lost_in_acquisition")

    def acquiring():
        return NAMES.get(int(find_handle(dut, STATE).value)) == "ACQUIRE"
    await reference_gap(dut, record, "acquisition", acquiring, 1e-6, settle_s=200e-9)
    record.finish()


async def holdover_stop(cosim, watch, record, phase, hold_high, ratio):
    """From lock, stops the reference with the divide-by-4 counter at phase, holds 20 us from lor and returns it.

    Returns (lor periods, holdover error in %, relock time in s or None), or None when lor never came.
    """
    title = f"counter {phase}, reference left {'high' if hold_high else 'low'}"
    quarter = find_handle(cosim.dut, QUARTER)
    while True:
        await cosim.wait_s(REFERENCE_S / 4)
        if (int(quarter.value) + 1) % 4 == phase:
            break
    last_s = cosim.next_reference_rise_s(cosim.now_s())
    locked_hz = ratio * cosim.plant.parameters.reference_hz
    cosim.stop_reference(last_s, hold_high=hold_high)

    def flagged():
        return [(time, index) for time, index in watch.lor_rises if time > last_s]
    await cosim.wait_for(flagged, 1e-6)
    if not record.check(f"{title}: lor", flagged(), "no lor within 1 us of the last edge"):
        return None
    record.check(f"{title}: counter phase", int(quarter.value) == phase, f"counter at {int(quarter.value)}")

    lor_s, lor_index = flagged()[0]
    periods = (lor_s - last_s) / REFERENCE_S
    record.check(f"{title}: lor within 8 periods", periods <= LOR_LIMIT_PERIODS, f"{periods:.2f} periods")
    pump = [index for time, index in watch.pump_falls if time > last_s]
    record.check(f"{title}: pump off a cycle before lor", pump and lor_index - pump[0] >= 1,
                 f"pump off {lor_index - pump[0]} cycles before lor" if pump else "pump never cut")

    await cosim.wait_until_s(lor_s + HOLDOVER_SPAN_S)
    errors = [abs(cycle.frequency_hz / locked_hz - 1) for cycle in cosim.cycles
              if lor_s < cycle.time_s <= lor_s + HOLDOVER_SPAN_S]
    worst = max(errors) * 100 if errors else float("nan")
    record.check(f"{title}: holdover within 0.5%", errors and worst <= HOLDOVER_LIMIT * 100, f"{worst:.4f}%")
    record.check(f"{title}: in holdover", NAMES.get(cosim.controls["state"]) == "HOLDOVER",
                 f"state {NAMES.get(cosim.controls['state'], cosim.controls['state'])}")

    return_s = cosim.now_s() + 3.3e-9
    cosim.restart_reference(return_s)
    relock_s = await watch.lock_after(return_s, LOCK_WAIT_S)
    record.check(f"{title}: relock within 10 us", relock_s is not None and relock_s <= LOCK_LIMIT_S,
                 f"{relock_s * 1e6:.3f} us" if relock_s is not None else f"no relock in {LOCK_WAIT_S * 1e6:.0f} us")
    record.figure(f"{title}: lor {periods:.2f} periods, holdover {worst:.4f}%, relock "
                  + (f"{relock_s * 1e6:.3f} us ({'within' if relock_s <= RELOCK_STRETCH_S else 'beyond'} "
                     "the 2 us stretch)" if relock_s is not None else "none"))
    return periods, worst, relock_s


async def holdover_chain(dut, record, ratio, parameters=PARAMETERS, seed=1):
    """Locks, then runs the eight stops (four counter phases, reference left low and high) one after another."""
    cosim, watch = await bring_up(dut, parameters, ratio=ratio, seed=seed)
    lock_s = await watch.lock_after(watch.release_s, LOCK_WAIT_S)
    results = []
    stops = [(phase, hold_high) for phase in range(4) for hold_high in (False, True)]
    if record.check("lock before the stops", lock_s is not None, f"no lock within {LOCK_WAIT_S * 1e6:.0f} us"):
        for number, (phase, hold_high) in enumerate(stops):
            await cosim.wait_s(2e-6)
            result = await holdover_stop(cosim, watch, record, phase, hold_high, ratio)
            if result is None or result[2] is None:
                record.check("every stop run", False, f"{len(stops) - number - 1} stops left out")
                break
            results.append(result)
    check_no_early_holdover(record, watch)
    shut_down(cosim)
    return lock_s, results


@cocotb.test()
async def holdover_phases(dut):
    record = Record("holdover_phases")
    await holdover_chain(dut, record, 32)
    record.finish()


def midway_parameters(parameters, ratio):
    """The fit with every gamma at the least over its bands divided by sqrt(2), and the two bands around
    N * fref moved apart so that either leaves half the largest step plus 3% of count error to the DAC.

    Returns the parameters, the upper band's number and the residual.
    """
    target = ratio * parameters.reference_hz
    least = min(parameters.gamma) / math.sqrt(2)
    steps = [parameters.band_hz[band] / parameters.band_hz[band + 1] - 1 for band in range(31)]
    residual = max(steps) / 2 + 0.03
    lower = max(band for band in range(32) if parameters.band_hz[band] >= target)
    band_hz = [value * target * (1 + residual) / parameters.band_hz[lower] if band <= lower
               else value * target / (1 + residual) / parameters.band_hz[lower + 1]
               for band, value in enumerate(parameters.band_hz)]
    scale = least / parameters.gamma[lower]
    moved = replace(parameters, band_hz=band_hz, gamma=[least] * 32,
                    alpha_gamma_up=parameters.alpha_gamma_up * scale,
                    alpha_gamma_dn=parameters.alpha_gamma_dn * scale)
    return moved, lower, residual


@cocotb.test()
async def midway_low_gamma(dut):
    record = Record("midway_low_gamma")
    ratio = 32
    target = ratio * PARAMETERS.reference_hz
    parameters, lower, residual = midway_parameters(PARAMETERS, ratio)
    reach = (parameters.ring_hz(lower + 1, 255) / target - 1, parameters.ring_hz(lower, 0) / target - 1)
    record.figure(f"bands {lower} and {lower + 1} at {residual * 100:+.2f}% and {-residual * 100:.2f}% of "
                  f"{target / 1e9:.1f} GHz at mid code, gamma {parameters.gamma[0]:.3f}; band {lower + 1} at code 255 "
                  f"{reach[0] * 100:+.2f}%, band {lower} at code 0 {reach[1] * 100:+.2f}%")

    cosim, watch = await bring_up(dut, parameters)
    lock_s = await timed_lock(record, watch, watch.release_s, "lock within 10 us of reset release")
    if lock_s is not None:
        record.figure(f"lock {lock_s * 1e6:.3f} us after reset release on band {cosim.controls['band']}, "
                      f"code {cosim.controls['code']}")
        await cosim.wait_s(3e-6)
        check_lock_held(record, watch, cosim.now_s())
        check_locked_frequency(record, cosim, ratio)
    record.check("cal_fail low", watch.cal_fail_s is None)
    shut_down(cosim)
    record.finish()


@cocotb.test()
async def updates_per_cycle(dut):
    record = Record("updates_per_cycle")
    cosim, watch = await bring_up(dut)
    lock_s = await watch.lock_after(watch.release_s, LOCK_WAIT_S)
    if record.check("lock", lock_s is not None, "no lock"):
        await cosim.wait_s(1e-6)
        update = find_handle(dut, UPDATE)
        counts = {"cycles": 0, "updates": 0}

        def count(cycle):
            if counts["cycles"] < 1024:
                counts["cycles"] += 1
                counts["updates"] += int(update.value)
        first_rises = cosim.ref_rises
        cosim.listeners.append(count)
        await cosim.wait_for(lambda: counts["cycles"] >= 1024, 12e-6, poll_s=REFERENCE_S)
        cosim.listeners.remove(count)
        references = cosim.ref_rises - first_rises
        record.check("1024 updates in 1024 feedback cycles", counts["updates"] == 1024,
                     f"{counts['updates']} updates")
        record.check("one reference cycle a feedback cycle", abs(references - 1024) <= 1,
                     f"{references} reference edges")
        record.figure(f"{counts['updates']} integral updates in {counts['cycles']} feedback cycles "
                      f"({references} reference edges)")

        # the monitor's windows run back to back, so only the second after lock lies wholly in lock
        await cosim.wait_until_s(watch.release_s + lock_s + 2 * MONITOR_WINDOW * REFERENCE_S + 0.2e-6)
        monitor = await read_register(cosim, MONITOR)
        valid, count = monitor >> 14 & 1, monitor & 0x3FFF
        record.check("frequency monitor", valid and abs(count - 1024) <= 1, f"valid {valid}, count {count}")
        record.figure(f"frequency monitor {count} feedback cycles in 1024 reference cycles (valid {valid})")
        check_lock_held(record, watch, cosim.now_s())
    shut_down(cosim)
    record.finish()


@cocotb.test()
async def gear(dut):
    record = Record("gear")
    cosim, watch = await bring_up(dut)
    step = find_handle(dut, STEP)
    sign_changed = find_handle(dut, SIGN_CHANGED)
    steps = []

    def follow(cycle):
        if int(sign_changed.value):
            steps.append((cycle.time_s, int(step.value), cycle.lock))
    cosim.listeners.append(follow)
    lock_s = await watch.lock_after(watch.release_s, LOCK_WAIT_S)
    record.check("lock", lock_s is not None, "no lock")
    await cosim.wait_s(2e-6)
    track = int(find_handle(dut, TRACK_STEP).value)

    # from the first sign change of the last acquisition to the end
    start = max((index for index in range(1, len(steps)) if steps[index][0] - steps[index - 1][0] > 50e-9),
                default=0)
    trail = [value for _, value, _ in steps[start:]]
    rises = [index for index in range(1, len(trail)) if trail[index] > trail[index - 1]]
    record.check("step never rises after the first sign change", trail and not rises,
                 f"rose at update {rises[0]}: {trail[rises[0] - 1]} to {trail[rises[0]]}" if rises else
                 ("" if trail else "no sign change seen"))
    record.check("step reaches the tracking step", trail and trail[-1] == track,
                 f"last step {trail[-1] if trail else None}, tracking step {track}")
    if trail:
        record.figure(f"step from {trail[0]} down to {trail[-1]} (tracking {track}) in "
                      f"{len(set(trail))} values over {len(trail)} cycles")
    shut_down(cosim)
    record.finish()


@cocotb.test()
async def ratio_change(dut):
    record = Record("ratio_change")
    cosim, watch = await bring_up(dut)
    lock_s = await watch.lock_after(watch.release_s, LOCK_WAIT_S)
    if record.check("lock at N = 32", lock_s is not None, "no lock"):
        await cosim.wait_s(1e-6)
        writing_s = cosim.now_s()
        await set_ratio(cosim, 28)
        written_s = cosim.now_s()
        record.check("search restarted", any(writing_s < time <= written_s for time in watch.lock_falls)
                     and NAMES.get(cosim.controls["state"]) == "SEARCH",
                     f"state {NAMES.get(cosim.controls['state'])}, lock {cosim.controls['lock']}")
        lock_s = await timed_lock(record, watch, written_s, "lock at N = 28 within 10 us of the write")
        if lock_s is not None:
            record.figure(f"relock at N = 28 {lock_s * 1e6:.3f} us after the write, band {cosim.controls['band']}")
            await cosim.wait_s(2e-6)
            check_locked_frequency(record, cosim, 28)
            record.check("ratio output", cosim.controls["ratio"] == CODES_FOR_RATIO[28],
                         f"ratio code {cosim.controls['ratio']}")
    shut_down(cosim)
    record.finish()


@cocotb.test()
async def registers(dut):
    record = Record("registers")
    cosim, watch = await bring_up(dut)
    # the port runs on fb, so the reads wait until the bias has come up
    started = await cosim.wait_for(lambda: NAMES.get(cosim.controls["state"]) != "SETTLE", 12e-6)
    record.check("bias wait ended", started is not None, "still in SETTLE 12 us after pd fell")

    control = await read_register(cosim, CONTROL)
    record.check("ratio resets to N = 32", control & 0x3 == CODES_FOR_RATIO[32], f"control {control:06x}")
    record.check(f"alpha resets to code {ALPHA_DEFAULT}", control >> 3 & 0x7 == ALPHA_DEFAULT
                 and cosim.controls["alpha"] == ALPHA_DEFAULT,
                 f"control {control:06x}, alpha pins {cosim.controls['alpha']}")
    written = (control & ~0x1C) | (5 << 3)
    await write_register(cosim, CONTROL, written)
    back = await read_register(cosim, CONTROL)
    record.check("alpha written and read", back == written and cosim.controls["alpha"] == 5,
                 f"wrote {written:06x}, read {back:06x}, alpha pins {cosim.controls['alpha']}")

    await write_register(cosim, CONTROL, (written & ~0x3) | 3)
    back = await read_register(cosim, CONTROL)
    status = await read_register(cosim, STATUS)
    record.check("ratio 3 refused", back == written and cosim.controls["ratio"] == CODES_FOR_RATIO[32],
                 f"control {back:06x}, ratio pins {cosim.controls['ratio']}")
    record.check("error bit after the refused write", (status >> 7) & 1 == 1, f"status {status:06x}")

    await write_register(cosim, CONTROL, written)
    status = await read_register(cosim, STATUS)
    record.check("error bit cleared by the next write", (status >> 7) & 1 == 0, f"status {status:06x}")
    record.check("status band", (status >> 8) & 0x1F == cosim.controls["band"],
                 f"status {status:06x}, band pins {cosim.controls['band']}")
    shut_down(cosim)
    record.finish()


@cocotb.test()
async def early_write(dut):
    record = Record("early_write")
    cosim, watch = await bring_up(dut)
    started_s = cosim.now_s()
    await set_ratio(cosim, 28)
    ended_s = cosim.now_s()
    try:
        port_s = await wait_for_port(cosim)
    except PortError as error:
        record.check("port answers", False, str(error))
    else:
        control = await read_register(cosim, CONTROL)
        status = await read_register(cosim, STATUS)
        record.check("write from pd's fall lost", control == CONTROL_RESET and cosim.controls["ratio"]
                     == CODES_FOR_RATIO[32], f"control {control:06x}, ratio pins {cosim.controls['ratio']}")
        fall_s = watch.pd_fall_s
        first_s = cosim.cycles[0].time_s - fall_s
        record.figure(f"write {(started_s - fall_s) * 1e6:.3f} to {(ended_s - fall_s) * 1e6:.3f} us after pd fell, "
                      f"first fb rise at {first_s * 1e6:.3f} us, CONTROL read back its reset value by "
                      f"{(port_s - fall_s) * 1e6:.3f} us, error bit {(status >> 7) & 1}")
    shut_down(cosim)

    # reads started later and later after pd's fall, each after a bring-up of its own
    answers = []
    for delay_us in PORT_DELAYS_US:
        cosim, watch = await bring_up(dut)
        await cosim.wait_s(delay_us * 1e-6)
        answers.append(await read_register(cosim, CONTROL) == CONTROL_RESET)
        shut_down(cosim)
    first = next((k for k in range(len(answers)) if all(answers[k:])), None)
    if record.check("port answers a read started 3 us after pd fell", first is not None,
                    f"answers {answers}"):
        record.figure(f"a read of CONTROL started {PORT_DELAYS_US[first]:.1f} us or more after pd fell returns its "
                      "reset value" + (f", one started {PORT_DELAYS_US[first - 1]:.1f} us after does not"
                                       if first else ""))
    record.finish()


@cocotb.test()
async def top_level_ports(dut):
    """The logic's ports against the analog top level that a chip joins them to."""
    record = Record("top_level_ports")
    absent = [connection.logic for connection in wiring.WIRING if not hasattr(dut, connection.logic)]
    record.check("every wired port on the logic top", not absent, f"no {', '.join(absent)}" if absent else "")
    try:
        ports = wiring.top_ports()
    except wiring.WiringError as error:
        record.check("top level read", False, str(error))
        record.finish()
        return
    for side, title in (("analog", "every logic input from the analog side"),
                        ("control", "every logic control")):
        missing = wiring.missing_ports(ports, side)
        record.check(f"{title} is a port of {wiring.TOP_LEVEL.name}", not missing,
                     ", ".join(f"{logic}: {' '.join(gap)} missing" for logic, gap in missing))
    tied = [name for name, port in wiring.analog_feeds(ports).items() if port is None]
    record.figure(f"{len(ports)} top-level ports, logic inputs tied low: {', '.join(tied) or 'none'}")
    await Timer(1, "ns")
    record.finish()


@cocotb.test()
async def model_rows(dut):
    """Lock, loss-of-reference, holdover and relock figures at the ratio of NILPACE_RATIO, for the model bench."""
    record = Record("model_rows")
    ratio = int(os.environ.get("NILPACE_RATIO", "32"))
    lock_s, results = await holdover_chain(dut, record, ratio, seed=int(os.environ.get("NILPACE_SEED", "1")))
    if lock_s is not None:
        record.value("lock_time_us", lock_s * 1e6)
    if len(results) == 8:
        record.value("lor_flag_periods", max(periods for periods, _, _ in results))
        record.value("holdover_error_pct", max(error for _, error, _ in results))
        record.value("relock_time_us", max(relock for _, _, relock in results) * 1e6)
    record.finish()


# lock over BBPD offset and starting phase

LOCK_PHASES = 8


class Timeline:
    """Entry times of the sequencer's states, and the handover to the BBPD and the gear's end, per fb cycle."""

    def __init__(self, cosim):
        self.entries = []
        self.handovers = []
        self.settles = []
        self.bbpd_sign = find_handle(cosim.dut, BBPD_SIGN)
        self.settled = find_handle(cosim.dut, SETTLED)
        self.search_phase = find_handle(cosim.dut, SEARCH_PHASE)
        self.last = (1, 0)
        self.first_window_s = None
        cosim.listeners.append(self.cycle)

    def cycle(self, cycle):
        name = NAMES.get(cycle.state, str(cycle.state))
        if not self.entries or self.entries[-1][1] != name:
            self.entries.append((cycle.time_s, name))
        if self.first_window_s is None and int(self.search_phase.value) == SEARCH_COUNTING:
            self.first_window_s = cycle.time_s
        levels = (int(self.bbpd_sign.value), int(self.settled.value))
        if levels[0] and not self.last[0]:
            self.handovers.append(cycle.time_s)
        if levels[1] and not self.last[1]:
            self.settles.append(cycle.time_s)
        self.last = levels

    def marks(self, release_s, lock_s):
        """Times from reset release of the last attempt's steps before lock, and the number of searches."""
        searches = [time for time, name in self.entries if name == "SEARCH" and time <= lock_s]
        if not searches:
            return None
        marks = {"search": searches[-1]}
        for key, name in (("slope", "SLOPE"), ("arm", "ARM"), ("acquire", "ACQUIRE")):
            later = [time for time, state in self.entries if state == name and marks["search"] <= time <= lock_s]
            marks[key] = later[0] if later else float("nan")
        handovers = [time for time in self.handovers if marks["acquire"] <= time <= lock_s]
        marks["handover"] = handovers[0] if handovers else float("nan")
        settles = [time for time in self.settles if marks["handover"] <= time <= lock_s]
        marks["settled"] = settles[0] if settles else float("nan")
        marks["lock"] = lock_s
        result = {f"{key}_us": (time - release_s) * 1e6 for key, time in marks.items()}
        result["searches"] = len(searches)
        return result

    def start_up(self, pd_fall_s):
        """Times from pd's fall to the end of the bias wait and to the first count window of the search."""
        leaves = [time for time, name in self.entries if name != "SETTLE"]
        result = {}
        if leaves:
            result["wait_end_pd_us"] = (leaves[0] - pd_fall_s) * 1e6
        if self.first_window_s is not None:
            result["window_pd_us"] = (self.first_window_s - pd_fall_s) * 1e6
        return result


@cocotb.test()
async def lock_cases(dut):
    """Lock at one ratio and BBPD offset over starting phases, each case ended at its lock.

    pd and rst_n are released together. The lock time counts from then at N = 32, and from the end of
    the ratio write at N = 28 and 30. NILPACE_PHASES lists the phases, each a reference start 5 ns plus
    k/8 of a reference period later.
    """
    record = Record("lock_cases")
    ratio = int(os.environ.get("NILPACE_RATIO", "32"))
    offset_ps = float(os.environ.get("NILPACE_BBPD_OFFSET_PS", "0"))
    phases = [int(value) for value in os.environ.get("NILPACE_PHASES", "0 1 2 3 4 5 6 7").split()]
    parameters = replace(PARAMETERS, bbpd_offset_s=offset_ps * 1e-12)
    for phase in phases:
        start_s = 5e-9 + phase * REFERENCE_S / LOCK_PHASES
        cosim, watch = await bring_up(dut, parameters, ratio=ratio, reference_start_s=start_s)
        timeline = watch.timeline
        lock_s = await watch.lock_after(watch.release_s, LOCK_WAIT_S)
        title = f"phase {phase}"
        if record.check(f"{title}: lock", lock_s is not None, f"no lock within {LOCK_WAIT_S * 1e6:.0f} us"):
            marks = timeline.marks(watch.release_s, watch.release_s + lock_s)
            if record.check(f"{title}: steps seen", marks is not None, "no search before lock"):
                marks.update(timeline.start_up(watch.pd_fall_s))
                marks["lock_pd_us"] = (watch.release_s + lock_s - watch.pd_fall_s) * 1e6
                if watch.port_s is not None:
                    marks["port_pd_us"] = (watch.port_s - watch.pd_fall_s) * 1e6
                for key, value in marks.items():
                    record.value(f"{key}_{phase}", value)
        record.check(f"{title}: cal_fail low", watch.cal_fail_s is None)
        record.check(f"{title}: no holdover before the first lock", not watch.holdover_before_lock)
        shut_down(cosim)
    record.finish()

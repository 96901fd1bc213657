"""The analog side of the loop as the logic sees it, one edge at a time."""

import bisect
import math

import numpy as np

from .parameters import ALPHA_CODES, BANDS, MID_CODE, ParameterError, check_ratio

RATIO_CODES = {0: 28, 1: 30, 2: 32}
# order of events that fall on the same instant
PRIORITY = {"pfd_clear": 0, "fb_rise": 1, "fb_fall": 2, "ref_rise": 3, "ref_fall": 4, "bbpd": 5}
# Gauss-Legendre nodes and weights on 0 .. 1 for the ring phase during start-up
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(8)
GAUSS = [((float(x) + 1) / 2, float(w) / 2) for x, w in zip(_NODES, _WEIGHTS)]


class Plant:
    """Ring, divider, PFD, pump, BBPD and filtered DAC, advanced from event to event.

    The ring phase is counted in ring cycles since the last fb rising crossing.
    Between events the ring frequency changes only through the DAC filter,
    whose exponential is integrated in closed form to double precision, and
    after pd falls through the tails' start-up, integrated on the grid of the
    start-up table. With pd high the ring stands still. A plant made with pd
    low has its bias settled from the start.
    """

    def __init__(self, parameters, ratio=32, seed=1, band=16, code=MID_CODE, phase_cycles=0.0, pd=False):
        self.parameters = parameters
        self.ratio = check_ratio(ratio)
        self.random = np.random.default_rng(seed)
        self.time_s = 0.0

        # controls
        self.band = self._band(band)
        self.code = self._code(code)
        self.pump_enabled = False
        self.alpha_code = parameters.alpha_default_code
        self.pfd_reset = False

        # ring and divider
        self.dac_level = float(self.code)
        if not 0 <= phase_cycles < self.ratio:
            raise ParameterError(f"phase_cycles must lie in 0 .. {self.ratio}, got {phase_cycles}")
        self.phase = float(phase_cycles)
        self.rising_next = True
        self.fb_pending = []

        # reference
        self.reference_start = None
        self.reference_stop = None
        self.reference_period = None
        self.modulation = None
        self.reference_index = 0
        self.reference_fall = None
        self.sample_index = 0
        self.sample_time = None

        # pins and detector state
        self.ref = 0
        self.fb = 0
        self.up = 0
        self.dn = 0
        self.up_first = 0
        self.early = 0
        self.edge_times = {"up": None, "dn": None}
        self.clear_time = None

        # power-down: the time pd fell, None while it is high
        self.pd_fall_s = None if pd else -math.inf
        if pd:
            self._startup_table()

        self._crossing = None

    # controls

    def _startup_table(self):
        parameters = self.parameters
        if parameters.startup_time_s is None or parameters.startup_share is None:
            raise ParameterError("the parameters carry no start-up table, so the plant cannot be powered down")
        return parameters.startup_time_s, parameters.startup_share

    def set_pd(self, level, time_s=None):
        """pd from time_s on (the present plant time when None); the ring stands still while it is high."""
        time_s = self.time_s if time_s is None else float(time_s)
        if time_s < self.time_s:
            raise ParameterError(f"pd change at {time_s:.4e} s lies before the present time {self.time_s:.4e} s")
        self._startup_table()
        if level:
            if self.pd_fall_s is not None:
                self._advance(time_s)
                self.pd_fall_s = None
        elif self.pd_fall_s is None:
            # the phase from now to time_s is zero, so the plant need not move
            self.pd_fall_s = time_s
        self._crossing = None

    def _band(self, band):
        if isinstance(band, bool) or band not in range(BANDS):
            raise ParameterError(f"band {band!r} is not 0 to 31")
        return int(band)

    def _code(self, code):
        if isinstance(code, bool) or code not in range(256):
            raise ParameterError(f"DAC code {code!r} is not 0 to 255")
        return int(code)

    def set_controls(self, band=None, code=None, pump_enabled=None, alpha_code=None, ratio=None,
                     pfd_reset=None):
        """Apply new control levels from the present time on; None leaves a control as it is."""
        if band is not None:
            self.band = self._band(band)
        if code is not None:
            self.code = self._code(code)
        if pump_enabled is not None:
            self.pump_enabled = bool(pump_enabled)
        if alpha_code is not None:
            if isinstance(alpha_code, bool) or alpha_code not in range(ALPHA_CODES):
                raise ParameterError(f"alpha code {alpha_code!r} is not 0 to 7")
            self.alpha_code = int(alpha_code)
        if ratio is not None:
            self.ratio = check_ratio(ratio)
        if pfd_reset is not None:
            self.pfd_reset = bool(pfd_reset)
            if self.pfd_reset:
                self.up = self.dn = 0
                self.clear_time = None
        self._crossing = None

    def schedule_reference(self, start_s, stop_s=None, period_s=None, modulation=None):
        """Reference rising edges from start_s every period_s up to stop_s (None runs on).

        modulation, when given, maps the edge index to a shift of that edge in s.
        """
        period_s = 1 / self.parameters.reference_hz if period_s is None else period_s
        if period_s <= 0:
            raise ParameterError(f"reference period must be positive, got {period_s}")
        if start_s < self.time_s:
            raise ParameterError(f"reference start {start_s:.4e} s lies before the present time {self.time_s:.4e} s")
        if stop_s is not None and stop_s < start_s:
            raise ParameterError("reference stop lies before its start")
        self.reference_start = float(start_s)
        self.reference_stop = None if stop_s is None else float(stop_s)
        self.reference_period = float(period_s)
        self.modulation = modulation
        self.reference_index = 0
        self.sample_index = 0
        self.sample_time = self._sample(0)

    def _reference_edge(self, index):
        if self.reference_start is None:
            return None
        time = self.reference_start + index * self.reference_period
        # a stop time computed as start plus k periods must still include edge k
        if self.reference_stop is not None and time > self.reference_stop + 1e-6 * self.reference_period:
            return None
        if self.modulation is not None:
            time += self.modulation(index)
        return time

    def _sample(self, index):
        edge = self._reference_edge(index)
        if edge is None:
            return None
        time = edge + self.parameters.bbpd_offset_s
        if self.parameters.sigma_t_s > 0:
            time += self.parameters.sigma_t_s * self.random.standard_normal()
        return max(time, self.time_s)

    # ring

    def _pump_factor(self):
        if not self.pump_enabled or self.pfd_reset:
            return 1.0
        scale = self.parameters.pump_scale(self.alpha_code)
        return 1.0 + scale * (self.parameters.alpha_gamma_up * self.up - self.parameters.alpha_gamma_dn * self.dn)

    def _law(self):
        parameters = self.parameters
        share = parameters.dac_lsb_a / parameters.tail_current_a
        return (parameters.band_hz[self.band] * self._pump_factor(), share, parameters.gamma[self.band],
                parameters.dac_tau_s)

    def _frequency_after(self, delay, law):
        """Ring frequency delay after now with the tails settled."""
        scale, share, gamma, tau = law
        level = self.code if tau == 0 else self.code + (self.dac_level - self.code) * math.exp(-delay / tau)
        current = 1.0 + (level - MID_CODE) * share
        if current <= 0:
            raise ParameterError(f"tail current falls to zero at DAC level {level:.2f}")
        return scale * current ** gamma

    def _startup_factor(self, time, gamma):
        """Frequency factor of the tails' start-up at an absolute time.

        The ring goes as the tail current to the power gamma, the exponent
        fitted to the DAC's codes. Far below the fitted currents, early in
        the start-up, that is an extrapolation.
        """
        if self.pd_fall_s is None:
            return 0.0
        if self.pd_fall_s == -math.inf:
            return 1.0
        after = time - self.pd_fall_s
        times, shares = self.parameters.startup_time_s, self.parameters.startup_share
        if after >= times[-1]:
            return 1.0
        if after < 0:
            return 0.0
        k = bisect.bisect_right(times, after) - 1
        share = shares[k] + (shares[k + 1] - shares[k]) * (after - times[k]) / (times[k + 1] - times[k])
        return share ** gamma

    def _rate(self, delay, law):
        return self._frequency_after(delay, law) * self._startup_factor(self.time_s + delay, law[2])

    def _settled(self, law):
        return law[3] == 0 or self.dac_level == self.code

    def _startup_end(self):
        """Delay from now to the end of the start-up: 0 once past it, inf while pd is high."""
        if self.pd_fall_s is None:
            return math.inf
        if self.pd_fall_s == -math.inf:
            return 0.0
        return max(0.0, self.pd_fall_s + self.parameters.startup_time_s[-1] - self.time_s)

    def _startup_pieces(self, delay):
        """Piece ends from now to min(delay, the start-up's end): pd's fall and every table time on the way."""
        end = min(delay, self._startup_end())
        origin = self.pd_fall_s - self.time_s
        ends = [origin + value for value in self.parameters.startup_time_s]
        ends = [value for value in ends if 0 < value < end]
        if origin > 0 and origin < end and (not ends or ends[0] != origin):
            ends.insert(0, origin)
        return ends + [end]

    def _piece_cycles(self, start, end, law):
        """Ring cycles between two delays inside one piece of the start-up."""
        width = end - start
        if width <= 0:
            return 0.0
        return width * sum(weight * self._rate(start + node * width, law) for node, weight in GAUSS)

    def _advance_cycles(self, delay, law):
        """Ring cycles from now to now + delay with the present controls."""
        if delay <= 0:
            return 0.0
        startup = self._startup_end()
        if startup <= 0:
            return self._settled_cycles(delay, law)
        if self.pd_fall_s is None:
            return 0.0
        total, start = 0.0, 0.0
        for end in self._startup_pieces(delay):
            total += self._piece_cycles(start, end, law)
            start = end
        if delay > startup:
            total += self._settled_cycles(delay, law) - self._settled_cycles(startup, law)
        return total

    def _settled_cycles(self, delay, law):
        """Ring cycles from now to now + delay with the tails settled.

        With u the filter's remaining share of the tail current, the frequency
        goes as (1 + u exp(-t/tau))^gamma, whose binomial series integrates
        term by term. |u| stays well under 1 over the DAC's codes.
        """
        if delay <= 0:
            return 0.0
        scale, share, gamma, tau = law
        base = 1.0 + (self.code - MID_CODE) * share
        if base <= 0:
            raise ParameterError(f"tail current falls to zero at DAC code {self.code}")
        steady = scale * base ** gamma
        if self._settled(law):
            return delay * steady
        remaining = (self.dac_level - self.code) * share / base
        decay = math.exp(-delay / tau)
        total = delay
        coefficient, power, faded = 1.0, 1.0, 1.0
        for order in range(1, 200):
            coefficient *= (gamma - order + 1) / order
            power *= remaining
            faded *= decay
            term = coefficient * power * tau / order * (1.0 - faded)
            total += term
            if abs(term) < 1e-17 * total:
                break
        return steady * total

    def _time_to(self, cycles, law):
        """Delay until the ring has run the given number of cycles; inf while pd is high."""
        if cycles <= 0:
            return 0.0
        startup = self._startup_end()
        if startup <= 0:
            return self._settled_time_to(0.0, cycles, law)
        if self.pd_fall_s is None:
            return math.inf
        start, done = 0.0, 0.0
        for end in self._startup_pieces(math.inf):
            piece = self._piece_cycles(start, end, law)
            if done + piece >= cycles:
                return self._piece_time_to(start, end, cycles - done, law)
            done += piece
            start = end
        return self._settled_time_to(startup, cycles - done, law)

    def _piece_time_to(self, start, end, cycles, law):
        """Delay inside one start-up piece at which the ring has run cycles more than at start."""
        low, high = start, end
        delay = start + (end - start) * 0.5
        for _ in range(100):
            error = self._piece_cycles(start, delay, law) - cycles
            if error > 0:
                high = delay
            else:
                low = delay
            rate = self._rate(delay, law)
            step = error / rate if rate > 0 else math.inf
            if abs(step) <= max(1e-15 * delay, 1e-18):
                return delay - step
            if high - low <= max(1e-15 * high, 1e-18):
                return high
            # Newton while it stays inside the bracket, halving otherwise
            guess = delay - step
            delay = guess if low < guess < high else (low + high) / 2
        raise ParameterError("ring crossing in the start-up did not converge")

    def _settled_time_to(self, start, cycles, law):
        """Delay at which the settled ring has run cycles more than at the delay start."""
        if cycles <= 0:
            return start
        delay = start + cycles / self._frequency_after(start, law)
        if self._settled(law):
            return delay
        base = self._settled_cycles(start, law)
        for _ in range(60):
            error = self._settled_cycles(delay, law) - base - cycles
            step = error / self._frequency_after(delay, law)
            delay -= step
            # an absolute floor, because a crossing a picosecond away cannot meet
            # a relative bound that is below the series' rounding
            if abs(step) <= max(1e-15 * delay, 1e-18):
                return delay
        raise ParameterError("ring crossing did not converge")

    def _target(self):
        return self.ratio if self.rising_next else self.parameters.fb_duty * self.ratio

    def _next_crossing(self):
        if self._crossing is None:
            law = self._law()
            self._crossing = self.time_s + self._time_to(self._target() - self.phase, law)
        return self._crossing

    def _step_to(self, time, law):
        delay = time - self.time_s
        if delay <= 0:
            return
        self.phase += self._advance_cycles(delay, law)
        if law[3] > 0:
            self.dac_level = self.code + (self.dac_level - self.code) * math.exp(-delay / law[3])
            if abs(self.dac_level - self.code) < 1e-12:
                self.dac_level = float(self.code)
        else:
            self.dac_level = float(self.code)
        self.time_s = time

    def _advance(self, time):
        """Run the ring to time, turning every divider crossing on the way into a pending fb edge."""
        while True:
            crossing = self._next_crossing()
            if crossing > time:
                break
            self._step_to(crossing, self._law())
            delay = self.parameters.divider_delay_s
            if self.rising_next:
                self.phase -= self.ratio
                self.fb_pending.append((crossing + delay, "fb_rise"))
            else:
                self.fb_pending.append((crossing + delay, "fb_fall"))
            self.rising_next = not self.rising_next
            self._crossing = None
        self._step_to(time, self._law())
        self._crossing = None

    # events

    def _candidates(self):
        events = []
        edge = self._reference_edge(self.reference_index)
        if edge is not None:
            events.append((edge, "ref_rise"))
        if self.reference_fall is not None:
            events.append((self.reference_fall, "ref_fall"))
        if self.sample_time is not None:
            events.append((self.sample_time, "bbpd"))
        if self.clear_time is not None:
            events.append((self.clear_time, "pfd_clear"))
        events.extend(self.fb_pending)
        kind = "fb_rise" if self.rising_next else "fb_fall"
        events.append((self._next_crossing() + self.parameters.divider_delay_s, kind))
        return events

    def next_event_time(self):
        """Time of the earliest pending event (ref, fb, BBPD decision or PFD reset)."""
        return min(time for time, _ in self._candidates())

    def fire(self):
        """Advance to the next event, apply it and return the pin levels."""
        time, kind = min(self._candidates(), key=lambda event: (event[0], PRIORITY[event[1]]))
        time = max(time, self.time_s)
        self._advance(time)

        if kind in ("fb_rise", "fb_fall"):
            pending = [event for event in self.fb_pending if event[1] == kind]
            self.fb_pending.remove(min(pending))
            if kind == "fb_rise":
                self.fb = 1
                self._detector_edge("dn")
            else:
                self.fb = 0
        elif kind == "ref_rise":
            self.ref = 1
            self.reference_fall = time + self.reference_period / 2
            self.reference_index += 1
            self._detector_edge("up")
        elif kind == "ref_fall":
            self.ref = 0
            self.reference_fall = None
        elif kind == "bbpd":
            self.early = self.fb
            self.sample_index += 1
            self.sample_time = self._sample(self.sample_index)
        elif kind == "pfd_clear":
            self.up = self.dn = 0
            self.clear_time = None
        self._crossing = None
        return self.levels(kind)

    def _detector_edge(self, side):
        if self.pfd_reset:
            return
        other = self.dn if side == "up" else self.up
        if getattr(self, side):
            return
        setattr(self, side, 1)
        self.edge_times[side] = self.time_s
        if other:
            if self.clear_time is None:
                self.clear_time = self.time_s + self.parameters.pfd_reset_s
            # The flag decides at its own point, first_edge_offset_s of fb
            # against ref, so edges closer than that are settled by the second.
            offset = self.parameters.first_edge_offset_s
            if offset:
                self.up_first = int(self.edge_times["dn"] - self.edge_times["up"] > offset)
        else:
            self.up_first = int(side == "up")

    def levels(self, kind=None):
        return {"ref": self.ref, "fb": self.fb, "early": self.early, "up_first": self.up_first,
                "up": self.up, "dn": self.dn, "kind": kind}

    def frequency_hz(self):
        """Present ring frequency, pump and start-up included."""
        return self._rate(0.0, self._law())

"""The loop around dahtex_ctrl in cocotb: REF, PCLK, firmware over APB and the model plant."""

import heapq
import json
import random
import tempfile
from dataclasses import replace
from pathlib import Path

from cocotb import start_soon
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import calibration
from model.events import Plant
from model.params import C1_FARADS, C2_FARADS, RESISTOR_OHMS, ROOT, corner_parameters, read_ring

CROSSINGS = ROOT / "doc" / "crossings.json"
REF_PERIOD_PS = 4000
HALF_PERIOD_PS = REF_PERIOD_PS // 2
PCLK_PERIOD_NS = 10

# REF cycles with SETTLE low before the search: the reset value, and the bench's own shorter wait.
# The plant's floor has no step when SETTLE falls, so the wait changes no count of the bench.
FLOOR_WAIT_RESET = 32768
BENCH_FLOOR_WAIT = 64

# Registers
CTRL = 0x000
DIVIDER = 0x004
SETTLE = 0x008
STATUS = 0x00C
MEASURE = 0x010
IRQ_ENABLE = 0x014
TRIM = 0x018

EN = 1 << 0
START = 1 << 1
MANUAL = 1 << 2
LOCKED_BIT = 1 << 0
LOL_BIT = 1 << 1
REF_LOST_BIT = 1 << 2
CAL_DONE_BIT = 1 << 3
CAL_FAIL_BIT = 1 << 4

STATES = ("OFF", "BIAS", "SEARCH", "KVCO", "ACQUIRE", "LOCKED", "FAILED", "7")
KVCO_STEPS = ("SETTLE_UP", "COUNT_UP", "SETTLE_DOWN", "COUNT_DOWN", "SCALE", "SCALING", "SETTLE_ZERO", "7")
CONTROLS = ("EN", "SETTLE", "HOLD", "STEP", "BAND", "ICP", "PSEL_DIV", "S", "LOCKED")


class CaseFailure(Exception):
    """A check of the case did not hold."""


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


def status_fields(word):
    return {"locked": word & 1, "lol": word >> 1 & 1, "ref_lost": word >> 2 & 1, "cal_done": word >> 3 & 1,
            "cal_fail": word >> 4 & 1, "state": STATES[word >> 8 & 7], "band": word >> 16 & 63,
            "icp": word >> 24 & 63}


def settle_word(settle=calibration.SETTLE_CYCLES, floor_wait=FLOOR_WAIT_RESET):
    """The SETTLE register's word: settle cycles at each STEP and the floor wait after BIAS."""
    if not (0 <= settle < 1 << 12 and 0 <= floor_wait < 1 << 16):
        raise ValueError(f"settle {settle} or floor wait {floor_wait} does not fit its field")
    return settle | floor_wait << 16


def measured_difference(word):
    value = word & 0xFFFF
    return value - 0x10000 if value & 0x8000 else value


# Expected results from the model

def count_of_band(parameters, divide):
    ring, common = parameters.ring, parameters.ladder_volts[0]
    return lambda band: calibration.divided_count(ring.frequency(band, common), divide, calibration.SEARCH_CYCLES)


def expected_search(parameters, divide):
    return calibration.search(count_of_band(parameters, divide))


def cycles_of_band(parameters, divide, band):
    """DIV cycles in SEARCH_CYCLES REF cycles, unrounded, at the common mode."""
    frequency = parameters.ring.frequency(band, parameters.ladder_volts[0])
    return calibration.SEARCH_CYCLES * frequency / (divide * calibration.REFERENCE_HZ)


def crossing_parameters(name, record=CROSSINGS):
    """The plant at a crossing of the crossings record: its oscillator run's ring and passives.

    The crossing keeps its corner's models, supply and temperature, so the pump and ladder are
    the corner's measured ones with the resistors moved to the crossing's passives. The pump's
    current is a Vgs over a resistor, so it goes as one over the resistors, and the ladder's
    resistance follows them.
    """
    try:
        table = json.loads(Path(record).read_text())
        crossing = next(entry for entry in table["crossings"] if entry["name"] == name)
        run = next(entry for entry in table["runs"]
                   if entry["crossing"] == name and entry["job"] == "osc" and not entry["variant"])
        lines = "".join(f"{key} = {value}\n" for key, value in run["printed"].items())
        corner = corner_parameters(crossing["corner"])
        passives = float(crossing["passives"])
    except (OSError, ValueError, KeyError, TypeError, AttributeError, StopIteration) as error:
        raise ValueError(f"no oscillator run of crossing {name} in {Path(record).name} ({error!r})") from None
    if not passives > 0:
        raise ValueError(f"crossing {name}: passives {passives} is not a positive scale")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"osc-{name}.txt"
        path.write_text(lines)
        ring = read_ring(path)
    resistor_share = RESISTOR_OHMS * passives / corner.resistor_ohms
    return replace(corner, ring=ring, resistor_ohms=RESISTOR_OHMS * passives, c1_farads=C1_FARADS * passives,
                   c2_farads=C2_FARADS * passives, pump_amps_per_code=corner.pump_amps_per_code / resistor_share,
                   ladder_ohms=corner.ladder_ohms * resistor_share)


class Loop:
    """REF and DIV for the logic, with DIV from the model plant closed around its outputs.

    Every half REF period the outputs are read and handed to the plant, the plant runs to the
    next REF edge, and the DIV edges that it returns are scheduled. In place of the plant, a
    source of DIV edges can be given (edges_between(start_s, stop_s) -> rising edges in s).
    """

    def __init__(self, dut, parameters=None, source=None):
        self.dut = dut
        self.parameters = parameters
        self.source = source
        self.plant = None
        self.ref_running = True
        self.ref_level = 0
        self.ref_edges = 0
        self.ref_drop_pending = False
        self.ref_extra_pending = False
        self.ref_halves_skipped = 0
        self.events = []
        self.order = 0
        self.last_rise = None
        self.div_level = 0
        self.controls = None
        self.state = "OFF"
        self.trace = []
        self.now = 0
        self.last_rising = None
        self.search_windows = []
        self.kvco_step = None
        self.pclk_running = True
        self.pclk_level = None
        self.pclk_toggles = 0

    # Start-up

    active = None

    async def start(self, reset_cycles=20):
        """Stop the loop before this one, then start PCLK, REF and the plant with PRESETn low."""
        if Loop.active is not None:
            Loop.active.stop()
        Loop.active = self
        dut = self.dut
        self.clock = Clock(dut.PCLK, PCLK_PERIOD_NS, "ns")
        self.clock.start()
        dut.PRESETn.value = 0
        dut.PSEL.value = 0
        dut.PENABLE.value = 0
        dut.PWRITE.value = 0
        dut.PADDR.value = 0
        dut.PWDATA.value = 0
        dut.REF.value = 0
        dut.DIV.value = 0
        await Timer(1, "ns")
        self.now = int(get_sim_time("ps"))
        if self.parameters is not None:
            self.plant = Plant(self.parameters, start=self.now * 1e-12)
        self.task = start_soon(self._run())
        await Timer(reset_cycles * REF_PERIOD_PS, "ps")
        dut.PRESETn.value = 1
        self.started = self.now
        await Timer(5 * REF_PERIOD_PS, "ps")

    def stop(self):
        self.task.cancel()
        if self.pclk_running:
            self.clock.stop()

    # PCLK

    def stop_pclk(self):
        """Gate PCLK low, as an APB fabric does once the firmware is idle."""
        self.clock.stop()
        self.dut.PCLK.value = 0
        self.pclk_running = False
        self.pclk_level = 0
        self.pclk_toggles = 0

    def resume_pclk(self):
        self.clock = Clock(self.dut.PCLK, PCLK_PERIOD_NS, "ns")
        self.clock.start()
        self.pclk_running = True

    # REF

    def stop_reference(self):
        self.ref_running = False

    def resume_reference(self):
        self.ref_running = True

    def drop_reference_edge(self):
        """Leave out the next REF pulse, one rising and one falling edge."""
        self.ref_drop_pending = True

    def add_reference_edge(self):
        """Add one 500 ps REF pulse in the middle of the next low half period."""
        self.ref_extra_pending = True

    # Ring

    def shift_ring(self, factor):
        """Every band's centre times factor from now on, as a step of the ring's supply would."""
        self.plant.parameters = replace(self.parameters, ring=self.parameters.ring.scaled(centre_factor=factor))

    def restore_ring(self):
        self.plant.parameters = self.parameters

    # Time

    async def cycles(self, count):
        """Wait `count` REF periods of time."""
        await Timer(count * REF_PERIOD_PS, "ps")

    async def until_state(self, names, limit_cycles, step_cycles=64):
        """Wait until the sequencer is in one of `names`, at most limit_cycles REF periods."""
        names = (names,) if isinstance(names, str) else tuple(names)
        waited = 0
        while self.state not in names and waited < limit_cycles:
            await self.cycles(step_cycles)
            waited += step_cycles
        return self.state in names

    def states_after(self, time_ps):
        """Sequencer states entered after time_ps, in order."""
        return [value for when, name, value in self.trace if name == "state" and when > time_ps]

    def changes(self, name, start_ps=0, stop_ps=None):
        return [(when, value) for when, field, value in self.trace
                if field == name and when >= start_ps and (stop_ps is None or when <= stop_ps)]

    async def until_locked_pin(self, level, limit_cycles, step_cycles=16):
        """Wait until the LOCKED pin is at `level`, at most limit_cycles REF periods."""
        waited = 0
        while self.controls[8] != level and waited < limit_cycles:
            await self.cycles(step_cycles)
            waited += step_cycles
        return self.controls[8] == level

    def entered(self, state, start_ps=0):
        """Times at which the sequencer entered `state` after start_ps."""
        return [when for when, value in self.changes("state", start_ps) if value == state]

    # Firmware

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.PCLK)
        dut.PSEL.value = 1
        dut.PWRITE.value = 1
        dut.PADDR.value = address
        dut.PWDATA.value = data & 0xFFFFFFFF
        dut.PENABLE.value = 0
        await RisingEdge(dut.PCLK)
        dut.PENABLE.value = 1
        await RisingEdge(dut.PCLK)
        dut.PSEL.value = 0
        dut.PENABLE.value = 0
        dut.PWRITE.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.PCLK)
        dut.PSEL.value = 1
        dut.PWRITE.value = 0
        dut.PADDR.value = address
        dut.PENABLE.value = 0
        await RisingEdge(dut.PCLK)
        dut.PENABLE.value = 1
        await RisingEdge(dut.PCLK)
        value = int(dut.PRDATA.value)
        error = int(dut.PSLVERR.value)
        dut.PSEL.value = 0
        dut.PENABLE.value = 0
        check(not error, f"PSLVERR on a read of 0x{address:03x}")
        return value

    async def status(self):
        return status_fields(await self.read(STATUS))

    async def bring_up(self, psel, swallow, settle=None, trim=None, floor_wait=BENCH_FLOOR_WAIT):
        """The firmware's bring-up: divider, settle and floor wait times and trim if given, EN, then START.

        The bench shortens the floor wait unless floor_wait is None, which keeps the reset value.
        """
        await self.write(DIVIDER, psel | swallow << 4)
        if settle is not None or floor_wait is not None:
            await self.write(SETTLE, settle_word(calibration.SETTLE_CYCLES if settle is None else settle,
                                                 FLOOR_WAIT_RESET if floor_wait is None else floor_wait))
        if trim is not None:
            await self.write(TRIM, trim)
        await self.write(CTRL, EN)
        await self.write(CTRL, EN | START)

    # The loop

    def _read_controls(self):
        dut = self.dut
        return (int(dut.EN.value), int(dut.SETTLE.value), int(dut.HOLD.value), int(dut.STEP.value),
                int(dut.BAND.value), int(dut.ICP.value), int(dut.PSEL_DIV.value), int(dut.S.value),
                int(dut.LOCKED.value))

    def _sample(self, just_rose):
        controls = self._read_controls()
        pclk = int(self.dut.PCLK.value)
        if pclk != self.pclk_level:
            self.pclk_level = pclk
            self.pclk_toggles += 1
        sequencer = self.dut.sequencer
        state = STATES[int(sequencer.current.value)]
        if state != self.state:
            self.state = state
            self.trace.append((self.now, "state", state))

        # The count of each band in the search. Values read here are those from before the REF
        # edge just written, so just after a rising edge they are what the logic has sampled.
        if just_rose and state == "SEARCH" and int(sequencer.search_step.value) == 1 \
                and int(sequencer.timer.value) == calibration.SEARCH_CYCLES - 1:
            self.search_windows.append((controls[4], int(sequencer.window_count.value)))

        # every start of a calibration, and the KVCO steps
        if just_rose and state != "OFF" and int(sequencer.begin_calibration.value):
            self.trace.append((self.now, "calibration", 1))
            self.search_windows = []
        if state == "KVCO":
            step = KVCO_STEPS[int(sequencer.kvco_step.value)]
            if step != self.kvco_step:
                self.kvco_step = step
                self.trace.append((self.now, "kvco_step", step))
        else:
            self.kvco_step = None
        if controls == self.controls:
            return
        previous = self.controls or (None,) * len(CONTROLS)
        for name, old, new in zip(CONTROLS, previous, controls):
            if old != new:
                self.trace.append((self.now, name, new))
        self.controls = controls
        if self.plant is not None:
            enable, settle, hold, step, band, icp, psel, swallow, _ = controls
            step = step if step in (0, 1, 2) else 0
            self.plant.set_controls(enable=bool(enable), band=band, icp=icp, hold=bool(hold), step=step,
                                    settle=bool(settle), divide=calibration.divide_ratio(psel, swallow))

    def _schedule(self, rises_s):
        for rise_s in rises_s:
            rise = int(round(rise_s * 1e12))
            if self.last_rise is None:
                high = HALF_PERIOD_PS // 2
            else:
                high = max(50, int(0.45 * (rise - self.last_rise)))
            self.last_rise = rise
            heapq.heappush(self.events, (rise, self.order, "DIV", 1))
            heapq.heappush(self.events, (rise + high, self.order + 1, "DIV", 0))
            self.order += 2

    async def _run(self):
        dut = self.dut
        while True:
            edge = self.now + HALF_PERIOD_PS
            running = self.ref_running
            self._sample(running and self.ref_level == 1 and self.ref_halves_skipped == 0)

            # a dropped pulse skips the two half periods ahead of the next rising edge
            if running and self.ref_level == 0 and self.ref_drop_pending:
                self.ref_drop_pending = False
                self.ref_halves_skipped = 2
            if self.ref_halves_skipped:
                self.ref_halves_skipped -= 1
                running = False
            rising = running and self.ref_level == 0
            references = [edge] if rising else []
            if rising and self.ref_extra_pending:
                self.ref_extra_pending = False
                extra = self.now + HALF_PERIOD_PS // 4
                references.insert(0, extra)
                heapq.heappush(self.events, (extra, self.order, "REF", 1))
                heapq.heappush(self.events, (extra + HALF_PERIOD_PS // 4, self.order + 1, "REF", 0))
                self.order += 2

            # DIV edges up to the next REF edge
            if self.plant is not None:
                self._schedule(self.plant.advance(edge * 1e-12, [time * 1e-12 for time in references]))
            elif self.source is not None:
                self._schedule(self.source(self.now * 1e-12, edge * 1e-12))
            while self.events and self.events[0][0] <= edge:
                when, _, signal, level = heapq.heappop(self.events)
                if when > self.now:
                    await Timer(when - self.now, "ps")
                    self.now = when
                if signal == "REF":
                    dut.REF.value = level
                    self.ref_edges += level
                elif level != self.div_level:
                    dut.DIV.value = level
                    self.div_level = level

            # REF edge
            if edge > self.now:
                await Timer(edge - self.now, "ps")
                self.now = edge
            if running:
                self.ref_level ^= 1
                dut.REF.value = self.ref_level
                if self.ref_level:
                    self.ref_edges += 1
                    self.last_rising = self.now


class SteadyDivider:
    """DIV at REF's frequency, each edge moved from its ideal time by a seeded random offset.

    Used in manual mode, where no calibration runs, to judge the lock detector alone. A share
    of the edges falls exactly on REF's rising edges and the rest within spread_ps of them.
    set_error lengthens DIV's period by a fraction from then on.
    """

    def __init__(self, first_edge_ps, seed, spread_ps=30, exact_share=0.3):
        self.random = random.Random(seed)
        self.next_ps = float(first_edge_ps)
        self.period_ps = float(REF_PERIOD_PS)
        self.spread_ps = spread_ps
        self.exact_share = exact_share

    def set_error(self, relative):
        self.period_ps = REF_PERIOD_PS * (1 + relative)

    def __call__(self, start_s, stop_s):
        edges = []
        while self.next_ps <= stop_s * 1e12 + 0.5:
            offset = 0.0
            if self.random.random() >= self.exact_share:
                offset = self.random.uniform(-self.spread_ps, self.spread_ps)
            edges.append(max(self.next_ps + offset, start_s * 1e12 + 1) * 1e-12)
            self.next_ps += self.period_ps
        return edges

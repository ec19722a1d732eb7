"""Cases of the logic bench: dahtex_ctrl on Verilator, closed around the model plant."""

import functools
import json
import math
import os
import time
from dataclasses import replace

import cocotb

from closed_loop import (BENCH_FLOOR_WAIT, CAL_DONE_BIT, CAL_FAIL_BIT, CTRL, DIVIDER, EN, FLOOR_WAIT_RESET, IRQ_ENABLE,
                          LOL_BIT, MANUAL, MEASURE, REF_LOST_BIT, REF_PERIOD_PS, SETTLE, START, STATUS, TRIM, CaseFailure,
                          Loop, SteadyDivider, check, crossing_parameters, cycles_of_band, expected_search,
                          measured_difference, settle_word)
from model import calibration
from model.events import Ring
from model.params import corner_parameters

RESULTS = os.environ.get("DAHTEX_LOGIC_RESULTS")
TRIM_RESET = calibration.load_trim()
DIVIDER_SETTINGS = {20: (0, 0), 24: (0, 4), 25: (1, 1), 26: (1, 2), 28: (1, 4)}

# Limits in REF cycles
BRING_UP_CYCLES = 40000
SEARCH_CYCLES_ALL = 9 * (64 + 256)
KVCO_CYCLES_ALL = 2 * (300 + 4096) + 300 + 64
ACQUIRE_CYCLES = 5000
BIAS_CYCLES = 1024


def record(name, result, reason, seconds):
    line = json.dumps({"case": name, "result": result, "reason": reason, "seconds": round(seconds, 1)})
    if RESULTS:
        with open(RESULTS, "a") as stream:
            stream.write(line + "\n")


def case(function):
    """A bench case: PASS with the returned reason, FAIL with the failed check or the error."""

    @cocotb.test()
    @functools.wraps(function)
    async def run(dut):
        began = time.process_time()
        try:
            reason = await function(dut)
            result = "PASS"
        except CaseFailure as failure:
            reason, result = str(failure), "FAIL"
        except Exception as error:  # a bench error is a failing case, never a pass
            reason, result = f"bench error: {type(error).__name__}: {error}", "FAIL"
        record(function.__name__, result, reason, time.process_time() - began)

    return run


# Shared steps

def us(time_ps):
    return time_ps / 1e6


async def final_status(loop):
    status = await loop.status()
    measure = await loop.read(MEASURE)
    status["difference"] = measured_difference(measure)
    status["search_count"] = measure >> 16 & 1023
    return status


def expected_calibration(parameters, divide, settle=calibration.SETTLE_CYCLES):
    band, count = expected_search(parameters, divide)
    difference, plausible, code = calibration.calibrate(parameters, band, divide, TRIM_RESET, settle)
    return {"band": band, "count": count, "difference": difference, "plausible": plausible, "code": code}


def check_search(loop, parameters, divide, band):
    """The logic's band against the model's search, on the counts that the logic measured.

    Each measured count must be the plant's count of DIV cycles over the window, rounded down or
    up, because the window starts at an arbitrary phase of DIV. The model's search is then run
    on exactly those counts and must give the logic's band. Returns a note when the model's own
    counts, always rounded down, give another band.
    """
    windows = loop.search_windows
    check(windows, "no band counts seen in the search")
    for visited, count in windows:
        cycles = cycles_of_band(parameters, divide, visited)
        check(math.floor(cycles) <= count <= math.floor(cycles) + 1,
              f"band {visited} counted {count} over {calibration.SEARCH_CYCLES} cycles, the plant gives {cycles:.3f}")

    # The logic counts a neighbour again even when the binary steps counted it, and the two
    # windows can round apart, so the model's search replays the windows in their order.
    replay = iter(windows)

    def measured(visited):
        counted, count = next(replay, (None, None))
        if counted != visited:
            raise CaseFailure(f"the model's search counts band {visited} where the logic counted {counted}")
        return count

    searched, _ = calibration.search(measured, recount=True)
    check(next(replay, None) is None, "the logic counted more bands than the model's search")
    check(band == searched, f"BAND {band} where the model's search on the same counts gives {searched}")
    floored, _ = expected_search(parameters, divide)
    if floored != band:
        return (f"; the model's rounded-down counts give band {floored} "
                f"({cycles_of_band(parameters, divide, floored):.3f} against "
                f"{cycles_of_band(parameters, divide, band):.3f} cycles)")
    return ""


def check_calibration(loop, parameters, divide, status, settle=calibration.SETTLE_CYCLES):
    """BAND, the count difference and ICP against the model's calibration of the same plant.

    The difference may be one count off the model's, as each count's window starts at an
    arbitrary phase, and ICP must be exactly the model's scaled code of the logic's difference.
    """
    note = check_search(loop, parameters, divide, status["band"])
    difference, plausible, model_code = calibration.calibrate(parameters, status["band"], divide, TRIM_RESET, settle)
    check(abs(status["difference"] - difference) <= 1,
          f"count difference {status['difference']} where the model gives {difference}")
    check(plausible and calibration.plausible(TRIM_RESET, status["difference"]),
          f"difference {status['difference']} with K {TRIM_RESET} is not plausible")
    scaled = calibration.scaled_code(TRIM_RESET, status["difference"])
    check(status["icp"] == scaled, f"ICP {status['icp']} where the model's arithmetic gives {scaled} "
                                   f"from the logic's difference {status['difference']}")
    if model_code != status["icp"]:
        note += f"; the model's difference {difference} gives ICP {model_code}"
    return note, difference


def check_release_from_common_mode(loop, settle=calibration.SETTLE_CYCLES):
    """HOLD falls only with STEP 0, at least the settle time after STEP last moved."""
    steps = loop.changes("STEP")
    for when, hold in loop.changes("HOLD"):
        if hold:
            continue
        before = [(at, value) for at, value in steps if at <= when]
        check(before and before[-1][1] == 0, "HOLD released with the control away from STEP 0")
        if len(before) > 1:
            waited = (when - before[-1][0]) / REF_PERIOD_PS
            check(waited >= settle, f"HOLD released {waited:.0f} cycles after STEP returned to 0")


def check_settle_through_bias(loop, floor_wait=BENCH_FLOOR_WAIT):
    """SETTLE rises with EN and stays high for the bias time, then stays low with HOLD high for the floor wait
    before the search starts. Returns the REF cycles with SETTLE high and then low before the search."""
    rises = [when for when, value in loop.changes("SETTLE") if value == 1]
    falls = [when for when, value in loop.changes("SETTLE") if value == 0 and rises and when > rises[0]]
    enabled = [when for when, value in loop.changes("EN") if value == 1]
    searches = loop.entered("SEARCH")
    check(rises and falls and enabled and searches, "no SETTLE pulse, EN or search in the trace")
    check(abs(rises[0] - enabled[0]) <= REF_PERIOD_PS, "SETTLE did not rise with EN")
    high = (falls[0] - rises[0]) / REF_PERIOD_PS
    check(high >= BIAS_CYCLES - 2, f"SETTLE was high for {high:.0f} REF cycles only")
    check(falls[0] <= searches[0], "SETTLE still high when the search began")
    low = (searches[0] - falls[0]) / REF_PERIOD_PS
    check(floor_wait <= low <= floor_wait + 4, f"SETTLE low for {low:.0f} REF cycles before the search, not {floor_wait}")
    released = [when for when, value in loop.changes("HOLD", rises[0], searches[0]) if value == 0]
    check(not released, "HOLD fell between EN and the search")
    return high, low


async def bring_up(dut, parameters, divide, settle=None, limit=BRING_UP_CYCLES, stop=("LOCKED", "FAILED"), trim=None,
                   floor_wait=BENCH_FLOOR_WAIT):
    loop = Loop(dut, parameters)
    await loop.start()
    psel, swallow = DIVIDER_SETTINGS[divide]
    await loop.bring_up(psel, swallow, settle, trim, floor_wait)
    await loop.until_state(stop, limit)
    return loop


async def bring_up_to_lock(dut, corner, divide, parameters=None):
    parameters = parameters or corner_parameters(corner)
    expected = expected_calibration(parameters, divide)
    loop = await bring_up(dut, parameters, divide)
    status = await final_status(loop)
    if not expected["plausible"]:
        raise CaseFailure(f"ended in {status['state']} (CAL_FAIL {status['cal_fail']}) at band {status['band']}, "
                          f"difference {status['difference']}, because the model's own calibration finds "
                          f"{expected['difference']}, whose code with K {TRIM_RESET} lies outside "
                          f"{calibration.CODE_MIN} to {calibration.CODE_MAX}")
    check(status["state"] == "LOCKED" and status["locked"],
          f"state {status['state']} with LOCKED {status['locked']} after the bring-up, BAND {status['band']}, "
          f"ICP {status['icp']}, CAL_FAIL {status['cal_fail']}")
    check(status["cal_done"] and not status["cal_fail"], "CAL_DONE not set, or CAL_FAIL set")
    note, difference = check_calibration(loop, parameters, divide, status)
    check_release_from_common_mode(loop)
    check_settle_through_bias(loop)
    locked_at = loop.entered("LOCKED")[0] - loop.started
    return (f"LOCKED {us(locked_at):.1f} us after reset, BAND {status['band']} and ICP {status['icp']} as the model "
            f"(difference {status['difference']}, model {difference}){note}")


# Bring-up at each corner and N

@case
async def bring_up_tt_n20(dut):
    return await bring_up_to_lock(dut, "tt", 20)


@case
async def bring_up_tt_n25(dut):
    return await bring_up_to_lock(dut, "tt", 25)


@case
async def bring_up_tt_n28(dut):
    return await bring_up_to_lock(dut, "tt", 28)


@case
async def bring_up_ss_n20(dut):
    return await bring_up_to_lock(dut, "ss", 20)


@case
async def bring_up_ss_n25(dut):
    return await bring_up_to_lock(dut, "ss", 25)


@case
async def bring_up_ss_n28(dut):
    return await bring_up_to_lock(dut, "ss", 28)


@case
async def bring_up_ff_n20(dut):
    return await bring_up_to_lock(dut, "ff", 20)


@case
async def bring_up_ff_n25(dut):
    return await bring_up_to_lock(dut, "ff", 25)


@case
async def bring_up_ff_n28(dut):
    return await bring_up_to_lock(dut, "ff", 28)


# Crossing of slow transistors with passives 20% low

@case
async def bring_up_ss_passives_low_n20(dut):
    parameters = crossing_parameters("ss-passives-low")
    typical = expected_calibration(corner_parameters("tt"), 20)
    expected = expected_calibration(parameters, 20)
    result = await bring_up_to_lock(dut, "ss", 20, parameters)
    return (f"{result}; difference {expected['difference'] / typical['difference']:.2f} of tt's "
            f"{typical['difference']}")


# A calibration that can't succeed

@case
async def calibration_fails_beyond_every_band(dut):
    # every band at 0.6 of typical, so that 7.0 GHz is out of reach
    typical = corner_parameters("tt")
    parameters = replace(typical, ring=typical.ring.scaled(centre_factor=0.6, gain_factor=0.6))
    band, count = expected_search(parameters, 28)
    check(abs(count - 256) > calibration.SEARCH_REACH_COUNTS, "the plant was meant to be out of reach")
    loop = await bring_up(dut, parameters, 28)
    await loop.cycles(2000)
    status = await final_status(loop)
    check(status["state"] == "FAILED" and status["cal_fail"], f"state {status['state']}, CAL_FAIL {status['cal_fail']}")
    check_search(loop, parameters, 28, status["band"])
    check("ACQUIRE" not in loop.states_after(0) and "LOCKED" not in loop.states_after(0),
          "the loop was released after a failed search")
    check(loop.controls[2] == 1, "HOLD is not high after CAL_FAIL")
    await check_sticky_bit(loop, CAL_FAIL_BIT, "CAL_FAIL", CAL_DONE_BIT | REF_LOST_BIT)
    return (f"CAL_FAIL at band {status['band']} with {status['search_count']} counts against 256 "
            f"(model {count}), never released; CAL_FAIL kept through writes of 0 and CAL_DONE, cleared by its 1")


# Kvco off nominal

@case
async def kvco_off_nominal_moves_icp(dut):
    typical = corner_parameters("tt")
    divide = 25
    nominal = expected_calibration(typical, divide)
    results = []
    for factor in (1.18, 0.82):
        parameters = replace(typical, ring=typical.ring.scaled(gain_factor=factor))
        loop = await bring_up(dut, parameters, divide)
        status = await final_status(loop)
        check(status["state"] == "LOCKED", f"Kvco times {factor}: state {status['state']}")
        check_calibration(loop, parameters, divide, status)
        gain = status["icp"] * status["difference"] / TRIM_RESET
        check(abs(gain - 1) <= 0.5 / status["icp"] + 0.01,
              f"Kvco times {factor}: loop gain {gain:.3f} of the trim's after calibration")
        results.append((factor, status["icp"], gain))
    (high, icp_high, gain_high), (low, icp_low, gain_low) = results
    check(icp_high < nominal["code"] < icp_low,
          f"ICP {icp_high} at Kvco times {high} and {icp_low} at {low}, against {nominal['code']} at nominal")
    return (f"ICP {icp_high} at Kvco times {high} and {icp_low} at {low} (nominal {nominal['code']}), "
            f"loop gain {gain_high:.3f} and {gain_low:.3f} of the trim's")


# Lock detector with DIV on REF's edges

async def manual_lock(dut, seed, error=0.0, spread_ps=30):
    """Manual mode with DIV from a steady source aligned with REF, then EN and START."""
    loop = Loop(dut)
    await loop.start()
    divider = SteadyDivider(loop.last_rising + 4 * REF_PERIOD_PS, seed, spread_ps)
    divider.set_error(error)
    loop.source = divider
    await loop.write(SETTLE, settle_word(floor_wait=BENCH_FLOOR_WAIT))
    await loop.write(CTRL, EN | MANUAL | 21 << 8 | 16 << 16)
    await loop.write(CTRL, EN | MANUAL | START | 21 << 8 | 16 << 16)
    return loop, divider


@case
async def lock_with_div_on_ref_edges_over_seeds(dut):
    worst = 0
    for seed in range(1, 13):
        loop, _ = await manual_lock(dut, seed)
        check(await loop.until_state("ACQUIRE", 2000, 8), f"seed {seed}: no ACQUIRE")
        acquire = loop.entered("ACQUIRE")[0]
        check(await loop.until_state("LOCKED", 1400, 8), f"seed {seed}: not LOCKED 1400 cycles into ACQUIRE")
        taken = (loop.entered("LOCKED")[0] - acquire) / REF_PERIOD_PS
        worst = max(worst, taken)
        await loop.cycles(2048)
        status = await loop.status()
        check(status["state"] == "LOCKED" and status["locked"] and not status["lol"],
              f"seed {seed}: lock not held for 2048 cycles")
    return f"12 seeds, 30% of DIV's edges exactly on REF's and the rest within 30 ps, LOCKED within {worst:.0f} cycles"


@case
async def frequency_error_raises_loss_of_lock(dut):
    # locked, then DIV 0.3% slow
    loop, divider = await manual_lock(dut, 21)
    check(await loop.until_state("LOCKED", 3500, 8), "not LOCKED before the error")
    await loop.cycles(512)
    began = loop.now
    divider.set_error(0.003)
    await loop.cycles(1000)
    losses = [when for when, value in loop.changes("LOCKED", began) if value == 0]
    check(losses, "LOCKED did not fall within 4 us of a 0.3% error")
    taken = us(losses[0] - began)
    check(taken <= 3.0, f"loss of lock {taken:.2f} us after a 0.3% error")
    status = await loop.status()
    check(status["lol"], "LOL not set")

    # 0.3% and 0.1% from the start, both ways, must never lock
    for error in (0.003, -0.003, 0.001, -0.001):
        loop, _ = await manual_lock(dut, 22, error)
        await loop.cycles(BIAS_CYCLES + BENCH_FLOOR_WAIT + 6000)
        check("LOCKED" not in loop.states_after(0), f"LOCKED with a {error:+.1%} error")
    return f"loss of lock {taken:.2f} us after a 0.3% error, and no lock with 0.3% or 0.1% either way over 24 us"


# Reference loss

@case
async def ref_stopped_while_locked(dut):
    parameters = corner_parameters("tt")
    loop = await bring_up(dut, parameters, 25)
    check(loop.state == "LOCKED", f"state {loop.state} before REF stopped")
    loop.stop_reference()
    stopped = loop.now
    await loop.cycles(250)
    status = await loop.status()
    check(status["ref_lost"] and status["lol"], f"REF_LOST {status['ref_lost']}, LOL {status['lol']} with REF stopped")
    check(not status["locked"] and loop.controls[8] == 0, "LOCKED still set with REF stopped")
    check(loop.controls[2] == 1, "the loop is not held while REF is missing")
    held = [when for when, value in loop.changes("HOLD", stopped) if value == 1]
    loop.resume_reference()
    resumed = loop.now
    check(await loop.until_state("ACQUIRE", 64, 4), "LOCKED kept once REF was back")
    check(await loop.until_state("LOCKED", 4000, 16), "no relock once REF was back")
    await loop.write(STATUS, LOL_BIT | REF_LOST_BIT)
    status = await loop.status()
    check(not status["ref_lost"] and not status["lol"], "REF_LOST or LOL not cleared by writing 1")
    return (f"REF_LOST and LOL read over APB 1 us after REF stopped, HOLD high {us(held[0] - stopped):.2f} us "
            f"after, relocked {us(loop.entered('LOCKED', resumed)[0] - resumed):.1f} us after REF came back")


# One REF edge more or less while locked

async def ref_edge_while_locked(dut, change, extra_edges):
    parameters = corner_parameters("tt")
    loop = await bring_up(dut, parameters, 25)
    check(loop.state == "LOCKED", f"state {loop.state} before the REF edge")
    await loop.cycles(500)
    edges = loop.ref_edges
    changed = loop.now
    change(loop)
    await loop.cycles(64)
    made = loop.ref_edges - edges
    status = await loop.status()
    check(made == 64 + extra_edges, f"REF made {made} rising edges in 64 cycles")
    check(status["lol"], f"LOL not set 64 cycles after the REF edge, state {status['state']}")
    check(not status["ref_lost"], "REF_LOST set by one REF edge")
    losses = [when for when, value in loop.changes("LOCKED", changed) if value == 0]
    check(losses, "the LOCKED pin stayed high")
    taken = (losses[0] - changed) / REF_PERIOD_PS
    check(await loop.until_state("LOCKED", ACQUIRE_CYCLES, 16), f"no relock, state {loop.state}")
    states = loop.states_after(changed)
    check(states == ["ACQUIRE", "LOCKED"], f"states after the REF edge: {', '.join(states)}")
    relocked = us(loop.entered("LOCKED", changed)[0] - changed)
    return f"LOL set and the LOCKED pin low {taken:.0f} REF cycles after it, relocked {relocked:.1f} us after it"


@case
async def ref_edge_missing_while_locked_sets_lol(dut):
    return "one REF pulse left out: " + await ref_edge_while_locked(dut, Loop.drop_reference_edge, -1)


@case
async def ref_edge_extra_while_locked_sets_lol(dut):
    return "one extra REF pulse: " + await ref_edge_while_locked(dut, Loop.add_reference_edge, 1)


# PCLK gated after lock

@case
async def pclk_stopped_through_two_losses(dut):
    parameters = corner_parameters("tt")
    loop = await bring_up(dut, parameters, 25)
    check(loop.state == "LOCKED" and loop.controls[8] == 1, f"state {loop.state}, LOCKED pin {loop.controls[8]}")
    loop.stop_pclk()
    await loop.cycles(500)

    # first loss: the ring 20% fast for 100 REF cycles, beyond the control's reach
    disturbed = loop.now
    loop.shift_ring(1.2)
    await loop.cycles(100)
    loop.restore_ring()
    check(await loop.until_locked_pin(0, 64), "the LOCKED pin stayed high through the ring's step")
    check(await loop.until_locked_pin(1, ACQUIRE_CYCLES), "the LOCKED pin did not rise again after the first loss")
    first = loop.states_after(disturbed)
    check(first == ["ACQUIRE", "LOCKED"], f"states after the first loss: {', '.join(first)}")
    first_relock = us(loop.changes("LOCKED", disturbed)[-1][0] - disturbed)
    await loop.cycles(500)

    # second loss, REF stopped for 1 us
    stopped = loop.now
    loop.stop_reference()
    await loop.cycles(250)
    loop.resume_reference()
    resumed = loop.now
    check(await loop.until_locked_pin(1, BRING_UP_CYCLES), "the LOCKED pin did not rise again after the second loss")
    second = loop.states_after(stopped)
    check(second == ["SEARCH", "KVCO", "ACQUIRE", "LOCKED"],
          f"states after the second loss: {', '.join(second)}")
    pin = loop.changes("LOCKED", stopped)
    check([value for _, value in pin] == [0, 1] and pin[1][0] >= loop.entered("LOCKED", resumed)[0],
          f"the LOCKED pin moved {pin} after REF stopped")
    check(us(pin[0][0] - stopped) < 0.1, f"the LOCKED pin fell {us(pin[0][0] - stopped):.2f} us after REF stopped")
    second_relock = us(pin[1][0] - resumed)
    check(loop.pclk_toggles == 0, f"PCLK moved {loop.pclk_toggles} times while gated")

    # PCLK back: the status caught up and the calibration is the model's
    loop.resume_pclk()
    await loop.cycles(64)
    status = await final_status(loop)
    check(status["state"] == "LOCKED" and status["locked"] and status["lol"] and status["ref_lost"],
          f"after PCLK returned: state {status['state']}, LOCKED {status['locked']}, LOL {status['lol']}, "
          f"REF_LOST {status['ref_lost']}")
    note, _ = check_calibration(loop, parameters, 25, status)
    return (f"PCLK gated after lock: the LOCKED pin fell and rose {first_relock:.1f} us after a ring step "
            f"(ACQUIRE), and {second_relock:.1f} us after a REF stop within 1 ms (SEARCH and KVCO again, "
            f"BAND {status['band']} and ICP {status['icp']} as the model{note})")


# Divider setting

@case
async def swallow_above_four_stored_as_four(dut):
    loop = Loop(dut, corner_parameters("tt"))
    await loop.start()
    for psel in (0, 1):
        for swallow in (5, 6, 7):
            await loop.write(DIVIDER, psel | swallow << 4)
            word = await loop.read(DIVIDER)
            check(word & 1 == psel and word >> 4 & 7 == 4, f"PSEL {psel}, S {swallow} read back as 0x{word:x}")
            await loop.cycles(8)
            check(loop.controls[6] == psel and loop.controls[7] == 4,
                  f"PSEL {psel}, S {swallow} drives PSEL_DIV {loop.controls[6]}, S {loop.controls[7]}")

    # used as 4: S written 7 locks where N = 28 does
    loop = Loop(dut, corner_parameters("tt"))
    await loop.start()
    await loop.write(DIVIDER, 1 | 7 << 4)
    await loop.write(SETTLE, settle_word(floor_wait=BENCH_FLOOR_WAIT))
    await loop.write(CTRL, EN)
    await loop.write(CTRL, EN | START)
    await loop.until_state(("LOCKED", "FAILED"), BRING_UP_CYCLES)
    status = await final_status(loop)
    check(status["state"] == "LOCKED", f"state {status['state']} with S written 7")
    check_calibration(loop, loop.parameters, 28, status)
    return f"S 5, 6 and 7 read back and drive 4 with each PSEL, and S written 7 locks at band {status['band']} as N 28"


# Changes of N

@case
async def n_changed_while_locked_searches_again(dut):
    parameters = corner_parameters("tt")
    loop = await bring_up(dut, parameters, 25)
    check(loop.state == "LOCKED", f"state {loop.state} before N changed")
    first = await final_status(loop)
    changed = loop.now
    await loop.write(DIVIDER, 1 | 2 << 4)
    check(await loop.until_state("SEARCH", 64, 4), "no SEARCH after N changed from 25 to 26")
    held = [when for when, value in loop.changes("HOLD", changed) if value == 1]
    check(held, "the loop was not held for the new search")
    check(await loop.until_state("KVCO", 4000, 16), "no KVCO after the new search")
    check(await loop.until_state(("LOCKED", "FAILED"), BRING_UP_CYCLES), "not LOCKED at N 26")
    status = await final_status(loop)
    check(status["state"] == "LOCKED", f"state {status['state']} at N 26")
    note, _ = check_calibration(loop, parameters, 26, status)
    return (f"N 25 to 26 held the loop and searched again: BAND {first['band']} to {status['band']}, "
            f"ICP {first['icp']} to {status['icp']}, as the model{note}")


@case
async def same_n_rewritten_keeps_lock(dut):
    parameters = corner_parameters("tt")
    loop = await bring_up(dut, parameters, 25)
    check(loop.state == "LOCKED", f"state {loop.state} before N was rewritten")
    rewritten = loop.now
    await loop.write(DIVIDER, 1 | 1 << 4)
    await loop.write(DIVIDER, 1 | 1 << 4)
    await loop.cycles(2000)
    check(not loop.changes("calibration", rewritten), "a rewrite of the same N started a new calibration")
    check(loop.states_after(rewritten) == [], f"states after the rewrite: {loop.states_after(rewritten)}")
    status = await loop.status()
    check(status["locked"] and not status["lol"], "lock lost after the rewrite")
    return "N 25 written twice more while locked: no search, LOCKED held for 8 us"


# Writes during calibration

# Points of a calibration at which the firmware writes, and REF cycles into each
WRITE_POINTS = (("SEARCH", 100), ("COUNT_UP", 1000), ("COUNT_DOWN", 1000))


async def until_point(loop, point, into_cycles):
    if point == "SEARCH":
        check(await loop.until_state("SEARCH", BRING_UP_CYCLES, 8), f"no SEARCH, state {loop.state}")
    else:
        waited = 0
        while loop.kvco_step != point and waited < 20000:
            await loop.cycles(8)
            waited += 8
        check(loop.kvco_step == point, f"never reached {point}, state {loop.state}")
    await loop.cycles(into_cycles)


async def check_sticky_bit(loop, bit, name, other):
    """A set STATUS bit stays through writes of 0 and of another bit, and clears on its own 1."""
    await loop.write(IRQ_ENABLE, bit)
    await loop.cycles(2)
    check(int(loop.dut.IRQ.value) == 1, f"IRQ low with {name} set and enabled")
    for word in (0, other):
        await loop.write(STATUS, word)
        check(await loop.read(STATUS) & bit, f"{name} cleared by writing 0x{word:02x} to STATUS")
    await loop.write(STATUS, bit)
    check(not await loop.read(STATUS) & bit, f"{name} not cleared by writing 1")
    await loop.cycles(2)
    check(int(loop.dut.IRQ.value) == 0, f"IRQ high after {name} was cleared")
    await loop.write(IRQ_ENABLE, 0)


@case
async def start_written_during_calibration_restarts_it(dut):
    parameters = corner_parameters("tt")
    loop = await bring_up(dut, parameters, 25, stop=("SEARCH",))
    delays = []
    for point, into in WRITE_POINTS:
        await until_point(loop, point, into)
        written = loop.now
        await loop.write(CTRL, EN | START)
        await loop.cycles(16)
        restarts = loop.changes("calibration", written)
        check(len(restarts) == 1 and loop.state == "SEARCH" and loop.controls[4] == 32,
              f"START in {point}: {len(restarts)} restarts, state {loop.state}, BAND {loop.controls[4]}")
        delays.append(us(restarts[0][0] - written) * 1000)
    check(await loop.until_state(("LOCKED", "FAILED"), BRING_UP_CYCLES), f"state {loop.state} after the last START")
    status = await final_status(loop)
    check(status["state"] == "LOCKED" and status["cal_done"] and not status["cal_fail"],
          f"state {status['state']}, CAL_DONE {status['cal_done']}, CAL_FAIL {status['cal_fail']}")
    note, _ = check_calibration(loop, parameters, 25, status)
    check_release_from_common_mode(loop)
    await check_sticky_bit(loop, CAL_DONE_BIT, "CAL_DONE", CAL_FAIL_BIT | LOL_BIT)
    return (f"START in SEARCH, COUNT_UP and COUNT_DOWN restarted the search from band 32 "
            f"{max(delays):.0f} ns after each write at most, then LOCKED at BAND {status['band']} and ICP "
            f"{status['icp']} as the model{note}; CAL_DONE kept through writes of 0 and CAL_FAIL, cleared by its 1")


@case
async def enable_cleared_during_calibration_turns_off(dut):
    parameters = corner_parameters("tt")
    loop = await bring_up(dut, parameters, 25, stop=("SEARCH",))
    for number, (point, into) in enumerate(WRITE_POINTS):
        if number:
            await loop.write(CTRL, EN)
            await loop.write(CTRL, EN | START)
        await until_point(loop, point, into)
        written = loop.now
        await loop.write(CTRL, 0)
        await loop.cycles(200)
        enable, _, hold, step = loop.controls[:4]
        check(loop.states_after(written) == ["OFF"] and (enable, hold, step) == (0, 1, 0),
              f"EN cleared in {point}: states {loop.states_after(written)}, EN {enable}, HOLD {hold}, STEP {step}")
    status = await final_status(loop)
    check(status["state"] == "OFF" and not status["cal_done"] and not status["cal_fail"],
          f"state {status['state']}, CAL_DONE {status['cal_done']}, CAL_FAIL {status['cal_fail']}")
    return "EN cleared in SEARCH, COUNT_UP and COUNT_DOWN: OFF with EN low and HOLD high at STEP 0 each time"


@case
async def manual_written_during_calibration_restarts(dut):
    parameters = corner_parameters("tt")
    expected = expected_calibration(parameters, 25)
    manual = EN | MANUAL | expected["band"] << 8 | expected["code"] << 16
    loop = await bring_up(dut, parameters, 25, stop=("SEARCH",))
    for number, (point, into) in enumerate(WRITE_POINTS):
        if number:
            # MANUAL cleared alone restarts the automatic calibration
            cleared = loop.now
            await loop.write(CTRL, EN)
            check(await loop.until_state("SEARCH", 64, 4), f"no SEARCH after MANUAL was cleared, state {loop.state}")
            check(len(loop.changes("calibration", cleared)) == 1, "MANUAL cleared did not restart once")
        await until_point(loop, point, into)
        written = loop.now
        await loop.write(CTRL, manual)
        check(await loop.until_state("ACQUIRE", 64, 4), f"MANUAL in {point}: state {loop.state}")
        _, _, hold, step, band, icp = loop.controls[:6]
        check((hold, step, band, icp) == (0, 0, expected["band"], expected["code"]),
              f"MANUAL in {point}: HOLD {hold}, STEP {step}, BAND {band}, ICP {icp}")
        check(await loop.until_state(("LOCKED", "FAILED", "SEARCH"), ACQUIRE_CYCLES, 16),
              f"MANUAL in {point}: state {loop.state}")
        states = loop.states_after(written)
        check(states == ["ACQUIRE", "LOCKED"], f"MANUAL in {point}: states {', '.join(states)}")
    status = await final_status(loop)
    check(status["state"] == "LOCKED" and status["locked"] and not status["cal_fail"],
          f"state {status['state']}, LOCKED {status['locked']}, CAL_FAIL {status['cal_fail']}")
    return (f"MANUAL set in SEARCH, COUNT_UP and COUNT_DOWN went to ACQUIRE and LOCKED at BAND {expected['band']} and "
            f"ICP {expected['code']}, and MANUAL cleared each time searched again without START")


@case
async def settle_written_during_calibration_is_used_next(dut):
    parameters = corner_parameters("tt")
    loop = await bring_up(dut, parameters, 25, stop=("SEARCH",))
    began = loop.now
    settles = dict(zip((point for point, _ in WRITE_POINTS), (200, 250, 300)))
    for point, into in WRITE_POINTS:
        await until_point(loop, point, into)
        await loop.write(SETTLE, settle_word(settles[point], BENCH_FLOOR_WAIT))
    check(await loop.until_state(("LOCKED", "FAILED"), BRING_UP_CYCLES), f"state {loop.state}")
    check(len(loop.changes("calibration", began)) == 0, "a SETTLE write restarted the calibration")
    steps = loop.changes("STEP")
    for count, value, settle in (("COUNT_UP", 1, 200), ("COUNT_DOWN", 2, 250)):
        counted = [when for when, step in loop.changes("kvco_step") if step == count]
        moved = [when for when, step in steps if step == value]
        check(counted and moved and moved[-1] < counted[-1], f"no {count} after STEP {value}")
        waited = (counted[-1] - moved[-1]) / REF_PERIOD_PS
        check(settle <= waited <= settle + 2, f"{count} began {waited:.1f} cycles after STEP {value}, not {settle}")
    check_release_from_common_mode(loop, 300)
    status = await final_status(loop)
    check(status["state"] == "LOCKED", f"state {status['state']}")
    note, _ = check_calibration(loop, parameters, 25, status, 250)
    return (f"SETTLE written 200 in SEARCH, 250 in COUNT_UP and 300 in COUNT_DOWN: no restart, each taken at the "
            f"next settling, LOCKED at BAND {status['band']} and ICP {status['icp']} as the model{note}")


# Reference loss during calibration

async def ref_stop_during(dut, state, kvco_step=None, into_cycles=1000, stopped_cycles=250):
    parameters = corner_parameters("tt")
    expected = expected_calibration(parameters, 25)
    loop = await bring_up(dut, parameters, 25, stop=(state,))
    if kvco_step is not None:
        waited = 0
        while loop.kvco_step != kvco_step and waited < 12000:
            await loop.cycles(16)
            waited += 16
        check(loop.kvco_step == kvco_step, f"never reached {kvco_step}")
    await loop.cycles(into_cycles)
    icp_before = loop.controls[5]
    loop.stop_reference()
    stopped = loop.now
    await loop.cycles(stopped_cycles)
    loop.resume_reference()
    resumed = loop.now
    check(await loop.until_state(("LOCKED", "FAILED"), BRING_UP_CYCLES), f"state {loop.state} after REF came back")
    restarts = [when for when, _ in loop.changes("calibration", resumed)]
    check(restarts and us(restarts[0] - resumed) < 0.1, "the search did not restart once REF was back")
    icps = [value for _, value in loop.changes("ICP", stopped)]
    status = await final_status(loop)
    check(status["state"] == "LOCKED", f"state {status['state']} after the restarted calibration")
    note, _ = check_calibration(loop, parameters, 25, status)
    check(icps == [status["icp"]] or (not icps and icp_before == status["icp"]),
          f"ICP took {icps} after the stop, from {icp_before}")
    check(expected["code"] == status["icp"] or note, "ICP is not the model's")
    return (f"REF stopped for {us(stopped_cycles * REF_PERIOD_PS):.1f} us in {kvco_step or state}: search restarted "
            f"{us(restarts[0] - resumed) * 1000:.0f} ns after REF came back, ICP {icp_before} until the new "
            f"calibration set {status['icp']} as the model{note}")


@case
async def ref_stopped_during_search_restarts_it(dut):
    return await ref_stop_during(dut, "SEARCH")


@case
async def ref_stopped_during_step_one_count_restarts_search(dut):
    return await ref_stop_during(dut, "KVCO", "COUNT_UP")


@case
async def ref_stopped_during_step_two_count_restarts_search(dut):
    return await ref_stop_during(dut, "KVCO", "COUNT_DOWN")


@case
async def short_ref_dropout_in_count_restarts_search(dut):
    return await ref_stop_during(dut, "KVCO", "COUNT_UP", stopped_cycles=25)


# Count difference out of range

async def implausible_difference(dut, parameters, trim=TRIM_RESET):
    loop = Loop(dut, parameters)
    await loop.start()
    await loop.bring_up(*DIVIDER_SETTINGS[25], trim=None if trim == TRIM_RESET else trim)
    await loop.until_state(("FAILED", "ACQUIRE", "LOCKED"), BRING_UP_CYCLES)
    written = await loop.read(TRIM)
    check(written == trim, f"TRIM reads {written} where {trim} was meant")
    status = await final_status(loop)
    check(status["state"] == "FAILED" and status["cal_fail"],
          f"state {status['state']}, CAL_FAIL {status['cal_fail']}, difference {status['difference']}")
    check(loop.entered("KVCO"), "CAL_FAIL came from the search, not from the Kvco counts")
    check_search(loop, parameters, 25, status["band"])
    difference, plausible, _ = calibration.calibrate(parameters, status["band"], 25, trim)
    check(not plausible and abs(status["difference"] - difference) <= 1,
          f"difference {status['difference']} where the model gives {difference}, with K {trim}")
    check(status["icp"] == 32 and not loop.changes("ICP", loop.started + REF_PERIOD_PS),
          f"ICP moved to {status['icp']} in a failed calibration")
    check(not loop.entered("ACQUIRE"), "the loop was released after CAL_FAIL")
    return status["difference"], calibration.unclamped_code(trim, difference)


@case
async def trim_written_wrong_ends_in_cal_fail(dut):
    # K far too small, so that the code rounds to 0
    trim = 150
    difference, code = await implausible_difference(dut, corner_parameters("tt"), trim)
    return f"K written as {trim}: difference {difference} gives code {code}, CAL_FAIL with ICP untouched"


@case
async def kvco_far_off_ends_in_cal_fail(dut):
    typical = corner_parameters("tt")
    lines = []
    for factor in (0.5, 1.8):
        parameters = replace(typical, ring=typical.ring.scaled(gain_factor=factor))
        difference, code = await implausible_difference(dut, parameters)
        lines.append(f"Kvco times {factor}: difference {difference}, code {code}")
    return ", ".join(lines) + ", each CAL_FAIL with ICP untouched"


@case
async def kvco_beyond_code_range_ends_in_cal_fail(dut):
    # a tenth of typical Kvco asks for a code far above 63
    typical = corner_parameters("tt")
    parameters = replace(typical, ring=typical.ring.scaled(gain_factor=0.1))
    difference, code = await implausible_difference(dut, parameters)
    return f"Kvco times 0.1: difference {difference} asks for code {code}, CAL_FAIL with ICP untouched"


# Target beyond the band's reach

def gapped_ring(parameters, divide, margin=0.001, reach_share=0.04):
    """The typical ring with a gap around N times fREF, just wider than each side's reach.

    The control limit is cut so that the searched band reaches 4% of the target, which with
    the margin lies inside the search's 13 counts (5.1%), and the bands on each side of the
    target are moved so that the target is `margin` beyond the reach of both.
    """
    ring = parameters.ring
    target = divide * calibration.REFERENCE_HZ
    band, _ = expected_search(parameters, divide)
    limit = reach_share * target / ring.gains_hz_per_v[band]
    centres = ring.centres_hz.copy()
    for index in range(len(centres)):
        reach = ring.gains_hz_per_v[index] * limit
        if index < band:
            centres[index] = max(centres[index], target * (1 + margin) + reach)
        else:
            centres[index] = min(centres[index], target / (1 + margin) - reach)
    return Ring(centres, ring.gains_hz_per_v, control_limit_v=limit)


@case
async def target_far_beyond_band_reach_times_out(dut):
    typical = corner_parameters("tt")
    parameters = replace(typical, ring=gapped_ring(typical, 25, margin=0.01))
    band, count = expected_search(parameters, 25)
    check(abs(count - 256) <= calibration.SEARCH_REACH_COUNTS, "the gap was meant to be inside the search's reach")
    loop = await bring_up(dut, parameters, 25, stop=("ACQUIRE",))
    check(loop.entered("ACQUIRE"), f"state {loop.state}: the loop was never released")
    released = loop.entered("ACQUIRE")[0]
    await loop.until_state("SEARCH", ACQUIRE_CYCLES + 1000, 16)
    check(loop.state == "SEARCH", f"state {loop.state} after 24 us in ACQUIRE")
    taken = us(loop.entered("SEARCH", released)[0] - released)
    check(abs(taken - 20) < 0.1, f"searched again {taken:.2f} us after release, not at the 20 us time-out")
    check("LOCKED" not in loop.states_after(0), "LOCKED with the target beyond the band's reach")
    return f"target 1% beyond the band's reach: never LOCKED, ACQUIRE timed out and searched again {taken:.2f} us after release"


@case
async def target_beyond_band_reach_searches_again(dut):
    typical = corner_parameters("tt")
    parameters = replace(typical, ring=gapped_ring(typical, 25))
    band, count = expected_search(parameters, 25)
    check(abs(count - 256) <= calibration.SEARCH_REACH_COUNTS, "the gap was meant to be inside the search's reach")
    loop = await bring_up(dut, parameters, 25, stop=("ACQUIRE",))
    check(loop.entered("ACQUIRE"), f"state {loop.state}: the loop was never released")
    released = loop.entered("ACQUIRE")[0]
    searched = (await loop.status())["band"]
    await loop.until_state("SEARCH", ACQUIRE_CYCLES + 1000, 16)
    status = await loop.status()
    check(loop.state == "SEARCH" or loop.changes("calibration", released),
          f"no new search after ACQUIRE, state {status['state']}")
    again = us(loop.changes("calibration", released)[0][0] - released)
    check("LOCKED" not in loop.states_after(0),
          f"LOCKED with the target 0.1% beyond the band's reach: states after release "
          f"{', '.join(loop.states_after(released))}, searching again {again:.1f} us after release")
    check(abs(again - 20) < 0.1, f"searched again {again:.2f} us after release, not at the 20 us time-out")
    return (f"band {searched} could not reach 6.25 GHz by 0.1%: never LOCKED, ACQUIRE timed out and searched "
            f"again {again:.2f} us after release")


# Floor and ladder settling in the model

@case
async def bias_settles_floor_before_search(dut):
    # the one bring-up with the floor wait at its reset value
    parameters = corner_parameters("ss")
    loop = await bring_up(dut, parameters, 25, limit=BIAS_CYCLES + FLOOR_WAIT_RESET + 2000, stop=("SEARCH",),
                          floor_wait=None)
    word = await loop.read(SETTLE)
    check(word == settle_word(), f"SETTLE reads 0x{word:08x} after reset")
    floor = loop.plant.floor
    high, low = check_settle_through_bias(loop, FLOOR_WAIT_RESET)
    check(floor > 0.9999, f"the floor was at {floor:.5f} when the search began")
    await loop.until_state(("KVCO", "FAILED"), 4000, 16)
    status = await loop.status()
    note = check_search(loop, parameters, 25, status["band"])
    return (f"SETTLE high for {high:.0f} REF cycles, then low with HOLD high for {low:.0f}, floor at {floor:.6f} "
            f"when the search began (tau {parameters.floor_tau_s * 1e6:.0f} us without SETTLE), band "
            f"{status['band']} as the model{note}")


def check_counts_after_settle(loop, settle):
    """Each Kvco count begins the settle time after STEP moved to its value."""
    steps = loop.changes("STEP")
    for count, value in (("COUNT_UP", 1), ("COUNT_DOWN", 2)):
        began = [when for when, step in loop.changes("kvco_step") if step == count]
        moved = [when for when, step in steps if step == value]
        check(began and moved and moved[-1] < began[-1], f"no {count} after STEP {value}")
        waited = (began[-1] - moved[-1]) / REF_PERIOD_PS
        check(settle <= waited <= settle + 2, f"{count} began {waited:.1f} cycles after STEP {value}, not {settle}")


@case
async def kvco_count_before_ladder_settles(dut):
    # slowest passives
    parameters = corner_parameters("ss")
    short_settle, results = 16, {}
    for settle in (short_settle, calibration.SETTLE_CYCLES):
        loop = await bring_up(dut, parameters, 25, settle=settle, stop=("ACQUIRE", "FAILED"))
        # STATUS is the APB domain's copy, a handshake behind the sequencer
        await loop.cycles(16)
        status = await final_status(loop)
        check(status["state"] == "ACQUIRE", f"settle {settle}: state {status['state']}")
        check_calibration(loop, parameters, 25, status, settle)
        check_counts_after_settle(loop, settle)
        check_release_from_common_mode(loop, settle)
        results[settle] = status
    short, settled = results[short_settle], results[calibration.SETTLE_CYCLES]
    check(short["band"] == settled["band"], f"band {short['band']} with {short_settle} cycles, {settled['band']} with 300")

    # The ring sees about 72% of a ladder step at once, and each 4096-cycle count averages
    # the rest of the settling, so the early counts cost the model's tail below, about 0.5%.
    # With 1.25 uA a code, rounding edges lie about 4.5% apart at ss, so the tail can still
    # cross one. ICP must then rise by exactly one code, and hold otherwise.
    edge = TRIM_RESET / (settled["icp"] + 0.5)
    model_short = calibration.calibrate(parameters, settled["band"], 25, TRIM_RESET, short_settle)[0]
    model_settled = calibration.calibrate(parameters, settled["band"], 25, TRIM_RESET)[0]
    tail = model_settled - model_short
    check(0 <= tail <= 0.01 * model_settled,
          f"the model loses {tail} counts of {model_settled} when counting {short_settle} cycles after each step")
    near = model_settled - 2 * tail - 1 <= edge
    allowed = (settled["icp"], settled["icp"] + 1) if near else (settled["icp"],)
    check(short["icp"] in allowed,
          f"ICP {short['icp']} with {short_settle} cycles of settling against {settled['icp']} with 300, "
          f"difference {short['difference']} against {settled['difference']}, ICP moving below {edge:.1f}")
    return (f"ICP {short['icp']} with {short_settle} cycles of settling and {settled['icp']} with 300, difference "
            f"{short['difference']} against {settled['difference']} (model {model_short} against {model_settled}), "
            f"where ICP moves below {edge:.1f}{', within the tail' if near else ''}")

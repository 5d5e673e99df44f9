# ----------------------------------------------------------------------------
# judge.py : lock clauses and figures of the closed run
# ----------------------------------------------------------------------------

import math

from settings import (DIVIDE_RATIO, DRIFT_LIMIT, END_WINDOWS, FLIP_BAND,
                      FRAC_ONE, LAST, LOCKED_FLAG, PRESET_BAND, REF_PERIOD,
                      SLIP_SEEN, START_STATE, TAIL_CURRENT, TE_BAND, TEN_CYCLES,
                      TRACK_STATE, WORD_MOVE, fail, progress)
from waves import (cycle_currents, fit_line, measure, read_trace, state_cycle,
                   time_errors)


# ----------------------------------------------------------------------------
# Lock judge
# ----------------------------------------------------------------------------
def window_clauses(errors, tracking, back, preset_word, kp, flip, length=LAST):
    """Lock clauses of the `length` cycles that end back cycles before the
    last edge; time errors and tracking rows are aligned at the end."""
    end = len(errors) - back
    last = errors[end - length:end]
    rows = tracking[len(tracking) - back - length:len(tracking) - back]
    lock_point = sum(last) / len(last)
    peak = max(abs(e - lock_point) for e in last)
    rms = math.sqrt(sum((e - lock_point) ** 2 for e in last) / len(last))
    drift, _ = fit_line(list(enumerate(last)))
    words = [row["word"] for row in rows]
    word_move = (max(words) - min(words)) / FRAC_ONE
    decisions = [1 if row["early"] else -1 for row in rows]
    mean_word = sum(words) / len(words) / FRAC_ONE
    balance = sum(decisions) / len(decisions)
    preset_error = mean_word + kp / FRAC_ONE * balance - preset_word / FRAC_ONE
    clauses = {
        "te_peak": peak <= TE_BAND,
        "integral_move": word_move <= WORD_MOVE,
        "preset_error": abs(preset_error) <= PRESET_BAND,
        "flip_offset": abs(lock_point - flip) <= FLIP_BAND,
        "te_drift": abs(drift) <= DRIFT_LIMIT,
    }
    values = {"lock_point": lock_point, "peak": peak, "rms": rms,
              "drift": drift, "preset_error": preset_error,
              "word_move": word_move, "balance": balance,
              "decisions": decisions}
    return clauses, values


def first_flip(errors, flip):
    """First cycle at which the time error reaches or passes the flip point
    from the side it started on, or None."""
    side = errors[0] > flip
    return next((n for n, error in enumerate(errors) if (error > flip) != side
                 or error == flip), None)


def closed_trace(run_dir, edges, stop, needed):
    """Logic trace and its tracking rows from closure, and whether the
    sequencer stayed in TRACK with no slip seen."""
    trace, kick = read_trace(run_dir, edges, stop)
    tracking = [row for row in trace if row["state"] == TRACK_STATE]
    if len(tracking) < needed:
        fail(f"the loop tracked for only {len(tracking)} cycles")
    after = [row for row in trace if row["cycle"] >= tracking[0]["cycle"]]
    stayed = all(row["state"] == TRACK_STATE for row in after)

    # The traced status is the register port's read data, which shows the
    # register being written during a write, so only rows whose state field
    # matches the sequencer's state are read for the slip flag
    status = [row["status"] for row in after if row["status"] & 0xf == row["state"]]
    if not status:
        fail("the register port never showed STATUS after closure")
    slip_free = all(value & SLIP_SEEN == status[0] & SLIP_SEEN for value in status)
    return trace, kick, tracking, stayed, slip_free


def judge(args, run_dir, edges, stop, preset, preset_word, kp, flip):
    """Lock clauses and figures of the closed run."""
    trace, kick, tracking, stayed, slip_free = closed_trace(
        run_dir, edges, stop, LAST + END_WINDOWS)
    first_track = tracking[0]["cycle"]

    # Time error at the sampler input, from closure on
    rows = time_errors(run_dir, args.vdd, edges[first_track] - 2e-9, 1.0)
    errors = [e for _, _, e in rows]
    if len(errors) < LAST + 10:
        fail(f"only {len(errors)} divided edges after closure")
    clauses, values = window_clauses(errors, tracking, 0, preset_word, kp, flip)
    lock_point, peak, rms, drift, preset_error, word_move = (
        values[name] for name in ("lock_point", "peak", "rms", "drift",
                                  "preset_error", "word_move"))
    start_error = errors[0] - lock_point
    pull_in = first_flip(errors, flip)
    balance = values["balance"]
    clauses["tracking_stayed"] = stayed
    clauses["slip_free"] = slip_free

    # Windows met, counted back from the last. Settling is the first cycle
    # from which every window meets every clause, so a limit cycle of the
    # bang-bang loop cannot move it, and it is -1 when the last window misses.
    windows = min(len(errors), len(tracking)) - LAST + 1
    met = [all(window_clauses(errors, tracking, back, preset_word, kp,
                              flip)[0].values()) for back in range(windows)]
    settled = next((back for back in range(windows) if not met[back]), windows)
    settle = len(errors) - (settled - 1) - LAST if settled else -1
    ending = range(min(END_WINDOWS, windows))
    end_missed = [back for back in ending if not met[back]]
    locked = stayed and slip_free and not end_missed

    # Tail and supply current drift, the worst of the same end windows. The
    # supply current moves by about 10 uA rms a cycle with the bank codes'
    # activity, so only the tail device's own current can show a settling tail.
    starts = [t for _, t, _ in rows if t + REF_PERIOD <= stop][-(LAST + len(ending) - 1):]
    transistors = not (args.behavioural or args.fitted)
    names = ("i(vdd)", TAIL_CURRENT) if transistors else ("i(vdd)",)
    drifts = []
    for currents in cycle_currents(run_dir / "waves.txt", starts, names):
        worst = 0.0
        for back in ending:
            window = currents[len(currents) - back - LAST:len(currents) - back]
            slope, _ = fit_line(list(enumerate(window)))
            worst = max(worst, abs(slope) * LAST)
        drifts.append(worst)

    # Kick against the DCO enable
    enable = edges[state_cycle(trace, START_STATE)]
    kicked = [moment for moment, level in kick if level == 1]
    if not kicked and not (args.behavioural or args.fitted):
        fail("the start kick never fired")

    figures = {
        "locked": int(locked),
        "tracking_stayed": int(stayed),
        "slip_free": int(slip_free),
        "te_peak_ps": peak * 1e12,
        "integral_move_lsb": word_move,
        "preset_error_lsb": abs(preset_error),
        "flip_offset_ps": (lock_point - flip) * 1e12,
        "te_drift_ps_per_cycle": drift * 1e12,
        "preset_code": preset["exact"],
        "fine_lsb_khz": preset["unit_hz"] / 1e3,
        "sampler_flip_ps": flip * 1e12,
        "start_error_ps": start_error * 1e12,
        "static_offset_ps": lock_point * 1e12,
        "settle_cycles": settle,
        "te_rms_ps": rms * 1e12,
        "decision_balance": balance,
        "supply_drift_ua": drifts[0] * 1e6,
        "logic_locked": int(bool(trace[-1]["status"] & LOCKED_FLAG)),
        "settled_windows": settled,
        "end_windows": len(ending),
        "end_windows_missed": len(end_missed),
    }
    if transistors:
        figures["tail_drift_ua"] = drifts[1] * 1e6
    if pull_in is not None:
        figures["first_flip_cycles"] = pull_in
        figures["pull_in_slew_ps"] = (errors[0] - flip) / pull_in * 1e12
    if settled < windows:
        figures["last_missed_window_end"] = len(errors) - settled
    if kicked:
        figures["kick_after_enable_ns"] = (kicked[0] - enable) * 1e9

    # Spur and power only from a locked loop, because a loop that slews or
    # runs free makes no periodic correction and looks clean. The fitted top
    # holds clk_out low and draws only the reference buffer's and the
    # sampler's current, so it has neither.
    if locked and not args.fitted:
        end = rows[-1][1]
        start = end - 10 * REF_PERIOD
        waves = str(run_dir / "waves.txt")
        power = measure(["power", waves, "--current", "i(vdd)", "--vdd",
                         f"{args.vdd}", "--from", f"{start:.6e}", "--to",
                         f"{end:.6e}"])
        spur = measure(["spur", waves, "--signal", "v(clk_out)", "--from",
                        f"{start:.6e}", "--cycles", "10", "--fref", "1e8"])
        figures["power_mw"] = power["power_mw"]
        figures["spur_dbc"] = spur["spur_dbc"]
    elif not locked:
        failed = [name for name, held in clauses.items() if not held]
        progress(f"not locked ({len(end_missed)} of {len(ending)} windows ending "
                 f"in the last {END_WINDOWS} cycles missed; the last window "
                 f"missed: {', '.join(failed) or 'none'}), so power_mw and "
                 "spur_dbc are not printed")
    zero_word = (values["preset_error"] + preset_word / FRAC_ONE) * FRAC_ONE
    return figures, zero_word, errors[0] - flip


# ----------------------------------------------------------------------------
# Ten cycles on transistors, started in lock
# ----------------------------------------------------------------------------
def dco_counts(path, divided, level):
    """Rising crossings of clk_out between consecutive divided edges."""
    counts = [0] * (len(divided) - 1)
    with open(path) as handle:
        names = handle.readline().split()
        if "v(clk_out)" not in names:
            fail(f"no v(clk_out) column in {path}")
        column = names.index("v(clk_out)")
        previous = None
        window = 0
        for line in handle:
            fields = line.split()
            moment, value = float(fields[0]), float(fields[column])
            if previous is not None and previous[1] < level <= value:
                crossing = previous[0] + (level - previous[1]) / (value - previous[1]) \
                    * (moment - previous[0])
                while window < len(counts) and crossing >= divided[window + 1]:
                    window += 1
                if window == len(counts):
                    break
                if crossing >= divided[window]:
                    counts[window] += 1
            previous = (moment, value)
    if previous is None or previous[0] < divided[-1]:
        fail(f"{path.name} ends before the last divided edge")
    return counts


def judge_ten(args, run_dir, edges, stop, flip, preset_word, kp):
    """DCO cycles a reference cycle, the sign of each correction and the
    lock clauses that ten cycles can hold, over the tracking cycles of a run
    closed at the flip point that end at stop."""
    _, _, tracking, stayed, slip_free = closed_trace(run_dir, edges, stop, TEN_CYCLES)
    first_track = tracking[0]["cycle"]

    rows = time_errors(run_dir, args.vdd, edges[first_track] - 2e-9, 1.0)
    rows = [row for row in rows if row[1] + REF_PERIOD <= stop][-(TEN_CYCLES + 1):]
    if len(rows) < TEN_CYCLES + 1:
        fail(f"only {len(rows)} divided edges after closure")
    counts = dco_counts(run_dir / "waves.txt", [t + e for _, t, e in rows], args.vdd / 2)

    # An early decision means a fast DCO, so the word must rise
    moves = [(row["word"] - before["word"]) * (1 if row["early"] else -1)
             for before, row in zip(tracking, tracking[1:])][-TEN_CYCLES:]
    right = sum(1 for move in moves if move > 0)
    errors = [e for _, _, e in rows]
    clauses, values = window_clauses(errors, tracking, 0, preset_word, kp, flip,
                                     TEN_CYCLES)

    # A fit of the time error over ten cycles reads the bang-bang limit
    # cycle more than the DCO's offset, so the zero is taken from the words
    # and decisions alone, as in the 100-cycle windows. An offset beyond Kp
    # saturates the decisions and shows in the peak instead.
    preset_error = values["preset_error"]
    zero = preset_error + preset_word / FRAC_ONE
    decisions = values["decisions"]
    held = {
        "dco_cycles": all(count == DIVIDE_RATIO for count in counts),
        "corrections": right == len(moves),
        "flip_offset": clauses["flip_offset"],
        "te_peak": clauses["te_peak"],
        "integral_move": clauses["integral_move"],
        "preset_error": abs(preset_error) <= PRESET_BAND,
        "both_decisions": 1 in decisions and -1 in decisions,
        "tracking_stayed": stayed,
        "slip_free": slip_free,
    }
    missed = [name for name, met in held.items() if not met]
    if missed:
        progress(f"the ten cycles miss {', '.join(missed)}")

    start, end = rows[0][1], rows[-1][1]
    waves = str(run_dir / "waves.txt")
    power = measure(["power", waves, "--current", "i(vdd)", "--vdd",
                     f"{args.vdd}", "--from", f"{start:.6e}", "--to", f"{end:.6e}"])
    spur = measure(["spur", waves, "--signal", "v(clk_out)", "--from",
                    f"{start:.6e}", "--cycles", f"{TEN_CYCLES}", "--fref", "1e8"])
    figures = {
        "ten_held": int(not missed),
        "ten_dco_cycles_min": min(counts),
        "ten_dco_cycles_max": max(counts),
        "ten_corrections": len(moves),
        "ten_corrections_right": right,
        "ten_flip_offset_ps": (values["lock_point"] - flip) * 1e12,
        "ten_te_peak_ps": values["peak"] * 1e12,
        "ten_te_drift_ps_per_cycle": values["drift"] * 1e12,
        "ten_integral_move_lsb": values["word_move"],
        "ten_preset_error_lsb": preset_error,
        "ten_early_decisions": decisions.count(1),
        "ten_late_decisions": decisions.count(-1),
        "ten_tracking_stayed": int(stayed),
        "ten_slip_free": int(slip_free),
        "power_mw": power["power_mw"],
        "spur_dbc": spur["spur_dbc"],
    }
    return figures, zero * FRAC_ONE


# ----------------------------------------------------------------------------
# Pull-in from a phase step, after the ten cycles
# ----------------------------------------------------------------------------
def judge_pull(args, run_dir, edges, step_cycle, stop, flip):
    """Cycles to the first flip from the phase step at step_cycle, the
    integral word just before it, and whether tracking held."""
    trace, _, _, stayed, slip_free = closed_trace(run_dir, edges, stop, TEN_CYCLES)
    before = [row for row in trace if row["cycle"] < step_cycle]
    rows = time_errors(run_dir, args.vdd, edges[step_cycle] - 2e-9, 1.0)
    errors = [e for _, t, e in rows if t + REF_PERIOD <= stop]
    if len(errors) < 2:
        fail(f"only {len(errors)} divided edges after the phase step")
    figures = {"pull_start_error_ps": (errors[0] - flip) * 1e12,
               "pull_cycles": len(errors),
               "pull_tracking_stayed": int(stayed and slip_free)}
    pull_in = first_flip(errors, flip)
    if not (stayed and slip_free):
        progress("the loop left tracking or slipped in the pull-in, so it has "
                 "no first flip")
    elif pull_in is None:
        progress(f"the pull-in never reached the flip point in {len(errors)} cycles")
    else:
        figures["first_flip_cycles"] = pull_in
        figures["pull_in_slew_ps"] = (errors[0] - flip) / pull_in * 1e12
    return figures, before[-1]["word"], errors[0] - flip

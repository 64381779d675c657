"""Production trim of the offset, and the enable glitch of a trimmed part."""

import re
import sys
from contextlib import contextmanager
from pathlib import Path

from gavot import drivers, measure, ngspice
from gavot.ngspice import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent
GAIN = 8
TRIM_TEMP = 27
TRIM_VDD = 4.5
FIRST_CODE = 16
LOWEST_CODE = 0
HIGHEST_CODE = 31
LIMIT_MV = 1.5
LSB_RANGE_MV = (0.3, 3.0)

# sequencer runs: 2 us past OFF, out settled within 5 mV, 1 ns steps at most
GLITCH_STOP = 20
SETTLED_V = 5e-3
MAX_STEP = "1n"
BAND_LEAD = 0.3e-6

# en changes by sequencer state, in clock cycles from the last change, starting from OFF
CLOCK_PERIOD = 50e-9
EN_EDGE = 2e-9
OFF_CYCLES = 123
SETTLE_CYCLES = 40
START_US = 1.0
REENABLE_CHANGES = [
    (0, 0, "reenable", "rise in OFF"),
    (12, 0, "reenable", "fall in BIAS"),
    (4, 0, "reenable", "rise in STOP"),
    (31, 0, "reenable", "fall in OPEN"),
    (6, 0, "reenable", "rise in CLAMP"),
    (55, 0, "reenable", "fall in TRICKLE"),
    (55, 0, "reenable", "rise in OFF"),
    (100, 0, "reenable", "fall in RAMP_UP"),
    (30, 0, "reenable", "rise in TAIL"),
    (44, 0, "reenable", "fall in SETTLE"),
    (59, 0, "reenable", "rise in RAMP_DOWN"),
    # The last clamp unit closes at the 85th edge after a fall in ON, and at the 100th after a fall
    # in RELEASE; an edge lies 25.5 ns after a change on the falling edge.
    (57, 0, "late_reenable", "fall in ON"),
    (85, 35.5, "late_reenable", "rise in HOLD, 10 ns after the clamps close"),
    (163, -35.5, "late_reenable", "fall in RELEASE"),
    (100, 325.5, "late_reenable", "rise in HOLD, 300 ns after the clamps close"),
    (195, -325.5, "late_reenable", "fall in ON"),
    (85, 725.5, "late_reenable", "rise in HOLD, 700 ns after the clamps close"),
    (195, -725.5, "reenable", "fall in ON"),
]
RECORDED = ("v(out)", "v(vmid)", "v(xdut.g)", "v(xdut.inm)", "v(xdut.seq_bias)", "v(xdut.clamp_n0)", "v(xdut.hold15)",
            "v(xdut.ramp31)")

# design step, input-referred, and the reach of the second code
NOMINAL_LSB_MV = 1.6
SECOND_CODE_MARGIN = 2
SECOND_CODE_MIN_STEP = 4

# feedback network at 27 C on the typical corner
R2_OHM = 10.0e3
R1A_OHM = 10.0e3
R1B_OHM = 1.62e3


def environment(name):
    return ngspice.environment(name, "tester")


def trim_header(text):
    """The corner's header with the temperature and supply of the trim."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {TRIM_TEMP}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={TRIM_VDD}", text)
    if temps != 1 or supplies != 1:
        raise SimulationError("the header must hold one .temp and one .param vdd line")
    return text


def write_deck(folder, enable, logic=False):
    """A deck of the amplifier at gain 8, trimmed to the code parameter, with en as given.

    With logic the sequencer runs in d_cosim from OFF, and logic may name the function that gives its
    deck lines. Without it the sequencer is held in ON, and en starts at en_start, so the trim's
    operating points find the part enabled."""
    header = trim_header(Path(environment("SIGNOFF_HEADER")).read_text())
    netlist = environment("SIGNOFF_NETLIST")
    lines = logic if callable(logic) else ngspice.logic_lines
    sequencer = lines(folder) if logic else [f".include {ROOT}/benches/seq_held.sp"]
    deck = Path(folder) / ("tester_logic.sp" if logic else "tester.sp")
    deck.write_text("\n".join([
        "Gavot tester",
        header,
        f".include {netlist}",
        f".include {ROOT}/circuits/gavot.sp",
        *sequencer,
        ".param gain8=1 code=16 en_start=5",
        f".include {ROOT}/benches/fixture.sp",
        "xdut inp out vmid iref en g8 trim4 trim3 trim2 trim1 trim0 vccd clk rst_n vdd 0 gavot",
        f"ven en_s 0 {enable}",
        "vin in_s 0 dc {vdd/2}",
        ".end", ""]))
    return deck


def output_offset(session, code):
    session.command(f"alterparam code={code}")
    session.command("reset")
    session.command("op")
    return session.value("v(out)-v(vmid)")


def inm_current_ua(session):
    """Current that the feedback network draws out of inm at the last operating point, in uA.

    It is taken from the network's own nodes, so it holds when the core is extracted."""
    out, inm, vmid, switch = (session.value(f"v({node})") for node in ("out", "xdut.inm", "vmid", "xdut.xfb.sw"))
    return measure.inm_current(out, inm, vmid, switch, R2_OHM, R1A_OHM, R1B_OHM) * 1e6


def trim(session):
    """Measure at two codes, compute the code, apply it and measure again."""
    print(f"tester: output offset at code {FIRST_CODE}", flush=True)
    first = output_offset(session, FIRST_CODE)
    # Take the slope on the side that the offset asks for and interpolate, because the step bends by
    # about 10 % over the range and a slope from a fixed pair of codes misplaces the far codes.
    second_at = measure.second_trim_code(FIRST_CODE, first / GAIN * 1e3, NOMINAL_LSB_MV, SECOND_CODE_MARGIN,
                                         SECOND_CODE_MIN_STEP, LOWEST_CODE, HIGHEST_CODE)
    print(f"tester: output offset at code {second_at}", flush=True)
    second = output_offset(session, second_at)
    code, slope = measure.trim_code(FIRST_CODE, first, second_at, second, LOWEST_CODE, HIGHEST_CODE)
    lsb_mv = slope / GAIN * 1e3
    if not LSB_RANGE_MV[0] <= abs(lsb_mv) <= LSB_RANGE_MV[1]:
        raise measure.MeasurementError(f"the trim step is {lsb_mv:.3g} mV, so the part is not trimming")
    print(f"tester: code {code}", flush=True)
    after = output_offset(session, code)
    return {"code": code, "vos_before_mv": first / GAIN * 1e3, "vos_after_mv": after / GAIN * 1e3,
            "lsb_mv": lsb_mv}


def offset(folder):
    with trimmed_session(folder, "pulse(5 5 0 2n 2n 1 2)") as (session, found):
        # measure the reach of the trim at both end codes
        print(f"tester: output offset at codes {LOWEST_CODE} and {HIGHEST_CODE}", flush=True)
        lowest = output_offset(session, LOWEST_CODE)
        highest = output_offset(session, HIGHEST_CODE)

        # return to the untrimmed code for the inverting-input current
        print(f"tester: inverting-input current at code {FIRST_CODE}", flush=True)
        untrimmed = output_offset(session, FIRST_CODE)
        found["inm_current_ua"] = inm_current_ua(session)
    found["span_negative_mv"] = (untrimmed - highest) / GAIN * 1e3
    found["span_positive_mv"] = (untrimmed - lowest) / GAIN * 1e3
    found["trimmed_ok"] = int(abs(found["vos_after_mv"]) <= LIMIT_MV)
    return found


def at_corner(session, code, enabled):
    """Set the corner's supply and temperature with the trimmed code, starting enabled or not."""
    session.command(f"alterparam vdd={float(environment('SIGNOFF_VDD'))}")
    session.command(f"alterparam code={code}")
    session.command(f"alterparam en_start={5 if enabled else 0}")
    session.command("reset")
    # reset brings back the deck's temperature, so set the corner's after it
    session.command(f"option temp={float(environment('SIGNOFF_TEMP'))}")
    session.command("option method=gear")


@contextmanager
def trimmed_session(folder, enable):
    """An ngspice session on the held deck, with the part trimmed at 27 C and 4.5 V."""
    deck = write_deck(folder, enable)
    with Session(deck, Path(folder) / "tester.log") as session:
        yield session, trim(session)


def trimmed(folder):
    """The trim code and the trimmed output offset at 27 C and 4.5 V, from the held deck."""
    with trimmed_session(folder, "pulse(5 5 0 2n 2n 1 2)") as (session, found):
        session.command(f"alterparam code={found['code']}")
        session.command("reset")
        session.command("op")
        found["trimmed_offset_mv"] = session.value("v(out)-v(vmid)") * 1e3
    return found


def edges(folder, enable, stop, windows, quiet=None, bands=None, logic=True):
    """Trim at 27 C and 4.5 V, then run en as given through the sequencer at the corner.

    The trim runs on the held deck and the edges on the logic deck, whose devices take the same
    mismatch draws. windows maps each figure to the time window whose peak of |out - vmid| it
    reports, in mV. quiet, a window of the enabled interval, gives drift_mv: the mean of out - vmid
    there less the trimmed offset, in mV. bands maps each figure to the (start, stop) window whose
    peak of out - vmid through the 2 to 8 MHz band-pass it reports, in mV."""
    found = trimmed(folder)
    deck = write_deck(folder, enable, logic=logic)
    with Session(deck, Path(folder) / "tester_logic.log") as session:
        at_corner(session, found["code"], enabled=False)
        print(f"tester: en as {enable}, run to {stop} through the sequencer", flush=True)
        session.command(f"save {' '.join(RECORDED)}")
        session.command(f"tran 1n {stop} 0 {MAX_STEP}")
        session.command(f"linearize {' '.join(RECORDED)}")
        session.command(f"wrdata edges.txt {' '.join(RECORDED)}")
        session.command("let swing = v(out)-v(vmid)")
        for name, window in windows.items():
            session.command(f"meas tran top max swing {window}")
            session.command(f"meas tran bottom min swing {window}")
            found[name] = max(abs(session.value("top")), abs(session.value("bottom"))) * 1e3
        if quiet:
            # the drift means nothing unless the order has reached ON
            session.command(f"meas tran last_leg max v(xdut.hold15) {quiet}")
            session.command(f"meas tran last_unit min v(xdut.ramp31) {quiet}")
            session.command(f"meas tran bias_min min v(xdut.seq_bias) {quiet}")
            vdd = float(environment("SIGNOFF_VDD"))
            if session.value("last_leg") > 0.1 * vdd or session.value("last_unit") < 1.0 or session.value("bias_min") < 0.9 * vdd:
                raise measure.MeasurementError(f"the order has not reached ON in the window {quiet}")
            session.command(f"meas tran quiet avg swing {quiet}")
            found["drift_mv"] = abs(session.value("quiet") * 1e3 - found["trimmed_offset_mv"])

    time, columns = measure.read_columns(Path(folder) / "edges.txt", len(RECORDED))
    swing = columns[0] - columns[1]
    for name, (start, stop) in (bands or {}).items():
        # start the filter at rest shortly before its window, clear of the start of the record
        kept = time >= start - BAND_LEAD
        found[name] = measure.inband_peak(time[kept], swing[kept], start, stop) * 1e3
    return found, time, swing, columns[RECORDED.index("v(xdut.hold15)")]


def glitch(folder, logic=True):
    """Enable at 1 us and disable at 11.5 us, 2 us after ON is reached."""
    found, time, swing, last_leg = edges(folder, "pulse({en_start} 5 1u 2n 2n 10.5u 60u)", f"{GLITCH_STOP}u",
                               {"on_mv": "from=1u to=11.5u", "off_mv": f"from=11.5u to={GLITCH_STOP}u"},
                               quiet="from=10.5u to=11.4u",
                               bands={"inband_on_mv": (1e-6, 11.5e-6), "inband_off_mv": (11.5e-6, GLITCH_STOP * 1e-6)},
                               logic=logic)
    # turn-on ends with the last hold leg open and out settled, whichever comes later
    final = measure.window_mean(time, swing, 10.5e-6, 11.4e-6)
    settled = measure.settled_after(time, swing, final, SETTLED_V, 1e-6, 11.4e-6)
    released = measure.first_crossing(time, -last_leg, -0.5 * float(environment("SIGNOFF_VDD")), 1e-6, 11.4e-6)
    found["turn_on_us"] = (max(settled, released) - 1e-6) * 1e6
    return found


def glitch_drivers(folder):
    """The glitch run with the cells that drive the sequencer's lines on the kit's transistors."""
    return glitch(folder, logic=drivers.logic_lines)


def en_pwl(changes, start_us):
    """An en source that changes as listed, each change a number of clock cycles and ns after the last.

    Returns the source and the time of each change. A change with no ns lands on the clock's falling
    edge, half a cycle from the edges that sample en."""
    points, level, time, times = ["0 0"], 0, start_us * 1e-6, []
    for cycles, extra_ns, *_ in changes:
        time += cycles * CLOCK_PERIOD + extra_ns * 1e-9
        times.append(time)
        points.append(f"{time:.7g} {5 * level}")
        level = 1 - level
        points.append(f"{time + EN_EDGE:.7g} {5 * level}")
    return f"pwl({' '.join(points)})", times


def reenable(folder):
    """One run in which en changes in each state of the order both ways, then three late re-enables.

    reenable_mv is the peak of |out - vmid| after the changes by state and late_reenable_mv after the
    late re-enables, each from its first change to the next group's."""
    enable, times = en_pwl(REENABLE_CHANGES, START_US)
    stop = times[-1] + (OFF_CYCLES + SETTLE_CYCLES) * CLOCK_PERIOD
    windows = {}
    for index, (_, _, group, _) in enumerate(REENABLE_CHANGES):
        start = times[index] if index else START_US * 1e-6
        end = times[index + 1] if index + 1 < len(times) else stop
        windows.setdefault(group, []).append((start, end))
    found, time, swing, _ = edges(folder, enable, f"{stop * 1e6:.5g}u", {})
    for group, spans in windows.items():
        peak = max(measure.window_peak(time, swing, start, end) for start, end in spans)
        found[f"{group}_mv"] = peak * 1e3
    found["reenable_inband_mv"] = measure.inband_peak(time, swing, START_US * 1e-6, stop) * 1e3
    found.pop("trimmed_offset_mv")
    return found


def main():
    procedures = {"offset": offset, "glitch": glitch, "glitch_drivers": glitch_drivers, "reenable": reenable}
    if len(sys.argv) != 2 or sys.argv[1] not in procedures:
        sys.exit(f"usage: python3 -m gavot.tester {'|'.join(procedures)}")
    ngspice.report("tester", procedures[sys.argv[1]], (SimulationError, measure.MeasurementError))


if __name__ == "__main__":
    main()

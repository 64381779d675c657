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

# sequencer runs: en rises at 0.5 us, falls 1.2 us after ON and the run ends 1.2 us after OFF
# The band-pass starts 0.3 us before en, once the power-up reset has settled.
EN_AT = 0.5e-6
UP_CYCLES = 140
DOWN_CYCLES = 124
ON_DWELL = 1.2e-6
QUIET = 0.9e-6
OFF_DWELL = 1.2e-6
SETTLED_V = 5e-3
# The clock's edges set most time points, and 5 ns moved no figure by more than 0.3 % from 1 ns.
MAX_STEP = "5n"
# ngspice cuts trtol from 7 to 1 once a deck holds XSPICE devices; at 7 the runs take 30 % less time
# and no figure moved by more than 1.6 % at tt.
XTRTOL = 7
BAND_LEAD = 0.3e-6

# iref 5 us after en, and the order from bias good to ON
IREF_LATE = 5e-6
IREF_EDGE = 100e-9
LATE_UP_CYCLES = 126

# en changes by sequencer state, in clock cycles from the last change, starting from OFF
CLOCK_PERIOD = 50e-9
EN_EDGE = 2e-9
LAST_TO_OFF_CYCLES = 30
START_US = 1.0
REENABLE_CHANGES = [
    (0, None, "reenable", "rise in OFF"),
    (1, None, "reenable", "fall in GRIP"),
    (1, None, "reenable", "rise in LOOSE"),
    (21, None, "reenable", "fall in BIAS"),
    (1, None, "reenable", "rise in STOP"),
    (21, None, "reenable", "fall in OPEN"),
    (1, None, "reenable", "rise in CLAMP"),
    (17, None, "reenable", "fall in TRICKLE"),
    (1, None, "reenable", "rise in CLAMP"),
    (8, None, "reenable", "fall in RAMP_UP"),
    (2, None, "reenable", "rise in TAIL"),
    (33, None, "reenable", "fall in SETTLE"),
    (1, None, "reenable", "rise in RAMP_DOWN"),
    (12, None, "reenable", "fall in RELEASE"),
    (1, None, "reenable", "rise in GRAB"),
    (31, None, "reenable", "fall in ON"),
    # A late rise is counted to the falling edge just before the rising edge at which the last clamp
    # unit closes, 92 cycles after a fall in ON and 3 after a fall in OPEN. The rise 300 ns after it
    # enters BIAS at an edge that depends on the clock, so the fall in BIAS that follows puts the
    # order back on the same cycle at 16, 20 and 25 MHz.
    (92, 10, "late_reenable", "rise in STOP, 10 ns after the clamps close"),
    (22, None, "late_reenable", "fall in OPEN"),
    (3, 300, "late_reenable", "rise in STOP, 300 ns after the clamps close"),
    (9, None, "late_reenable", "fall in BIAS"),
    (1, None, "late_reenable", "rise in STOP"),
    (21, None, "late_reenable", "fall in OPEN"),
    (3, 700, "late_reenable", "rise in LOOSE, 700 ns after the clamps close"),
    (19, None, "reenable", "fall in GRIP"),
]
RECORDED = ("v(out)", "v(vmid)", "v(xdut.g)", "v(xdut.xctl.ghold)", "v(xdut.seq_start)", "v(xdut.seq_bias)",
            "v(xdut.clamp_n0)", "v(xdut.hold0)", "v(xdut.hold15)", "v(xdut.ramp31)")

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


def write_deck(folder, enable, logic=None, extra=()):
    """A deck of the amplifier at gain 8, trimmed to the code parameter, with en as given.

    logic is the function that gives the sequencer's deck lines, with the logic in d_cosim from OFF.
    Without it the sequencer is held in ON, and en starts at en_start, so the trim's operating points
    find the part enabled. extra lines go after the fixture."""
    header = trim_header(Path(environment("SIGNOFF_HEADER")).read_text())
    netlist = environment("SIGNOFF_NETLIST")
    sequencer = logic(folder) if logic else [f".include {ROOT}/benches/seq_held.sp"]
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
        *extra,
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


def clock_source(period, pulses=None):
    """The fixture's clk source at another period, 1.8 V with 1 ns edges, stopping low after pulses if given."""
    count = f" {pulses}" if pulses is not None else ""
    return f"alter @vclk[pulse] = [ 0 1.8 {period / 2:.6g} 1n 1n {period / 2 - 1e-9:.6g} {period:.6g}{count} ]"


def edges(folder, enable, stop, period=CLOCK_PERIOD, iref_at=None, logic=ngspice.logic_lines):
    """Trim at 27 C and 4.5 V, then run en as given through the sequencer at the corner.

    The trim runs on the held deck and the edges on the logic deck, whose devices take the same
    mismatch draws. With iref_at the reference is off until then and rises in 100 ns. Returns the
    trim's figures and the record, {node: values} with its time."""
    found = trimmed(folder)
    extra = []
    if iref_at is not None:
        extra = [f"ilate 0 iref pwl(0 0 {iref_at:.6g} 0 {iref_at + IREF_EDGE:.6g} 20u)"]
    deck = write_deck(folder, enable, logic=logic, extra=extra)
    with Session(deck, Path(folder) / "tester_logic.log") as session:
        at_corner(session, found["code"], enabled=False)
        session.command(clock_source(period))
        if iref_at is not None:
            session.command("alter iref dc = 0")
        print(f"tester: en as {enable}, clock {1e-6 / period:.4g} MHz, run to {stop * 1e6:.4g} us through the sequencer",
              flush=True)
        session.command(f"save {' '.join(RECORDED)}")
        session.command(f"option xtrtol={XTRTOL}")
        session.command(f"tran 1n {stop:.6g} 0 {MAX_STEP}")
        session.command(f"linearize {' '.join(RECORDED)}")
        session.command(f"wrdata edges.txt {' '.join(RECORDED)}")
    time, columns = measure.read_columns(Path(folder) / "edges.txt", len(RECORDED))
    if time[-1] < stop * (1 - 1e-6):
        raise measure.MeasurementError(f"the run ended at {time[-1]:g} s, before {stop:g} s")
    return found, time, dict(zip(RECORDED, columns))


def check_levels(record, time, start, stop, state):
    """Fail unless the order sits in ON (or OFF) over the window, by the lines that it drives."""
    vdd = float(environment("SIGNOFF_VDD"))
    inside = (time >= start) & (time <= stop)
    bias = record["v(xdut.seq_bias)"][inside]
    last_leg = record["v(xdut.hold15)"][inside]
    if state == "ON":
        reached = bias.min() > 0.9 * vdd and last_leg.max() < 0.1 * vdd and record["v(xdut.ramp31)"][inside].min() > 1.0
    else:
        reached = bias.max() < 0.1 * vdd and last_leg.min() > 0.9 * vdd
    if not reached:
        raise measure.MeasurementError(f"the order is not in {state} from {start:g} to {stop:g} s")


def order_figures(found, time, record, en_at, fall_at, stop):
    """Peaks, in-band peaks, drift, turn-on time and the G hold's departure of one enable and disable."""
    swing = record["v(out)"] - record["v(vmid)"]
    quiet = (fall_at - QUIET - 0.1e-6, fall_at - 0.1e-6)
    check_levels(record, time, *quiet, "ON")
    check_levels(record, time, stop - 0.3e-6, stop, "OFF")

    found["on_mv"] = measure.window_peak(time, swing, en_at, fall_at) * 1e3
    found["off_mv"] = measure.window_peak(time, swing, fall_at, stop) * 1e3
    # start the filter at rest shortly before each window, clear of the start of the record
    for name, (start, end) in {"inband_on_mv": (en_at, fall_at), "inband_off_mv": (fall_at, stop)}.items():
        kept = time >= start - BAND_LEAD
        found[name] = measure.inband_peak(time[kept], swing[kept], start, end) * 1e3
    final = measure.window_mean(time, swing, *quiet)
    found["drift_mv"] = abs(final * 1e3 - found.pop("trimmed_offset_mv"))

    # turn-on ends with the last hold leg open and out settled, whichever comes later
    vdd = float(environment("SIGNOFF_VDD"))
    settled = measure.settled_after(time, swing, final, SETTLED_V, en_at, quiet[1])
    released = measure.first_crossing(time, -record["v(xdut.hold15)"], -0.5 * vdd, en_at, quiet[1])
    found["turn_on_us"] = (max(settled, released) - en_at) * 1e6

    # G against its hold reference, from the first clamp unit opening to the first leg opening
    # G steps from vmid down to the reference when the start hold lets go, before any clamp opens.
    clamp = record["v(xdut.clamp_n0)"]
    first_clamp = measure.first_crossing(time, -clamp, -0.5 * clamp.max(), en_at, quiet[1])
    first_leg = measure.first_crossing(time, -record["v(xdut.hold0)"], -0.5 * vdd, first_clamp, quiet[1])
    departure = record["v(xdut.g)"] - record["v(xdut.xctl.ghold)"]
    found["g_departure_mv"] = measure.window_peak(time, departure, first_clamp, first_leg) * 1e3
    return found


def order_run(folder, period, iref_late=False, logic=ngspice.logic_lines):
    """One enable and disable through the sequencer at the clock period, iref late or on time."""
    up = UP_CYCLES * period
    if iref_late:
        up = IREF_LATE + LATE_UP_CYCLES * period
    fall_at = EN_AT + up + ON_DWELL
    stop = fall_at + DOWN_CYCLES * period + OFF_DWELL
    enable = f"pulse({{en_start}} 5 {EN_AT:.6g} 2n 2n {fall_at - EN_AT:.6g} 100u)"
    found, time, record = edges(folder, enable, stop, period, EN_AT + IREF_LATE if iref_late else None, logic)
    return order_figures(found, time, record, EN_AT, fall_at, stop)


def glitch(folder):
    return order_run(folder, CLOCK_PERIOD)


def glitch_drivers(folder):
    """The glitch run with the cells that drive the sequencer's lines on the kit's transistors."""
    found = order_run(folder, CLOCK_PERIOD, logic=drivers.logic_lines)
    found["peak_mv"] = max(found["on_mv"], found["off_mv"])
    found["inband_peak_mv"] = max(found["inband_on_mv"], found["inband_off_mv"])
    return found


def glitch_16mhz(folder):
    return order_run(folder, 62.5e-9)


def glitch_late_iref(folder):
    found = order_run(folder, CLOCK_PERIOD, iref_late=True)
    found["peak_mv"] = max(found["on_mv"], found["off_mv"])
    return found


def en_pwl(changes, start_us, period=CLOCK_PERIOD):
    """An en source that changes as listed, each change a number of clock periods after the last.

    Returns the source and the time of each change. A change with no ns lands on the clock's falling
    edge, half a period before the edge that samples en. A change with ns lands that long after the
    middle of the next rising edge, half a period and half of the clock's 1 ns edge later, and the
    change after it is counted from the falling edge again."""
    rising_edge = period / 2 + 0.5e-9
    points, level, grid, times = ["0 0"], 0, start_us * 1e-6, []
    for cycles, after_edge_ns, *_ in changes:
        grid += cycles * period
        time = grid if after_edge_ns is None else grid + rising_edge + after_edge_ns * 1e-9
        times.append(time)
        points.append(f"{time:.7g} {5 * level}")
        level = 1 - level
        points.append(f"{time + EN_EDGE:.7g} {5 * level}")
    return f"pwl({' '.join(points)})", times


def reenable(folder, period=CLOCK_PERIOD):
    """One run in which en changes in each state of the order both ways, then three late re-enables.

    reenable_mv is the peak of |out - vmid| after the changes by state and late_reenable_mv after the
    late re-enables, each from its first change to the next group's."""
    enable, times = en_pwl(REENABLE_CHANGES, START_US, period)
    stop = times[-1] + LAST_TO_OFF_CYCLES * period + OFF_DWELL
    windows = {}
    for index, (_, _, group, _) in enumerate(REENABLE_CHANGES):
        start = times[index] if index else START_US * 1e-6
        end = times[index + 1] if index + 1 < len(times) else stop
        windows.setdefault(group, []).append((start, end))
    found, time, record = edges(folder, enable, stop, period)
    check_levels(record, time, stop - 0.3e-6, stop, "OFF")
    swing = record["v(out)"] - record["v(vmid)"]
    for group, spans in windows.items():
        peak = max(measure.window_peak(time, swing, start, end) for start, end in spans)
        found[f"{group}_mv"] = peak * 1e3
    found["reenable_inband_mv"] = measure.inband_peak(time, swing, START_US * 1e-6, stop) * 1e3
    found.pop("trimmed_offset_mv")
    return found


def reenable_16mhz(folder):
    return reenable(folder, 62.5e-9)


def reenable_25mhz(folder):
    return reenable(folder, 40e-9)


def main():
    procedures = {"offset": offset, "glitch": glitch, "glitch_16mhz": glitch_16mhz, "glitch_late_iref": glitch_late_iref,
                  "glitch_drivers": glitch_drivers, "reenable": reenable, "reenable_16mhz": reenable_16mhz, "reenable_25mhz": reenable_25mhz}
    if len(sys.argv) != 2 or sys.argv[1] not in procedures:
        sys.exit(f"usage: python3 -m gavot.tester {'|'.join(procedures)}")
    ngspice.report("tester", procedures[sys.argv[1]], (SimulationError, measure.MeasurementError))


if __name__ == "__main__":
    main()

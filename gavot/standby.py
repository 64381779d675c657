"""Disabled supply current with the sequencer's logic, one transient a case.

The plain cases start disabled. The after-disable case enables the part through the sequencer in
d_cosim, disables it, stops clk once the order is in OFF and takes the supply current 300 us after
en falls, so that any node that the bias leaves charged shows in it."""

import sys
from pathlib import Path

from gavot import logic_current, measure, ngspice, tester
from gavot.ngspice import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ngspice.LOGIC_NETLIST
VCCD_HIGH = 1.98
WINDOW = "from=1u to=2u"
CLOCK_RUNNING = "[ 0 1.8 20n 1n 1n 19n 40n ]"
CLOCK_STOPPED = "[ 0 0 20n 1n 1n 19n 40n ]"

# name: (vccd, clk running, g8 and trim pins left floating at mid-rail)
CASES = {
    "running": (VCCD_HIGH, True, False),
    "stopped": (VCCD_HIGH, False, False),
    "unpowered": (0.0, False, False),
    "floating": (VCCD_HIGH, True, True),
}
PINS = ("vg8", "vt4", "vt3", "vt2", "vt1", "vt0")

# after-disable case at 25 MHz, the fastest clock, whose edges set most of the run's time points:
# en rises and the orders take as long as in the tester's glitch run, en falls 0.5 us after the
# order reaches ON, clk stops 140 cycles after en falls, 16 cycles after the order reaches OFF, and
# the current is averaged from 300 to 320 us after en falls
PERIOD = 40e-9
ON_DWELL = 0.5e-6
CLOCK_CYCLES_AFTER_FALL = 140
AFTER_FALL = (300e-6, 320e-6)
# Once clk stops only slow decays remain; the step still follows the clock's and the logic's edges.
AFTER_MAX_STEP = "0.5u"


def environment(name):
    return ngspice.environment(name, "standby")


def write_deck(folder, case, code=31, enable="dc 0"):
    """The amplifier with g8 high, the code given and en as given (low throughout by default)."""
    lines = [
        "Gavot standby",
        Path(environment("SIGNOFF_HEADER")).read_text(),
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT}/circuits/gavot.sp",
        *ngspice.logic_lines(folder),
        f".param gain8=1 code={code}",
        f".include {ROOT}/benches/fixture.sp",
        "xdut inp out vmid iref en g8 trim4 trim3 trim2 trim1 trim0 vccd clk rst_n vdd 0 gavot",
        f"ven en_s 0 {enable}",
        "vin in_s 0 dc {vdd/2}",
        ".end", ""]
    deck = Path(folder) / f"standby_{case}.sp"
    deck.write_text("\n".join(lines))
    return deck


def current(folder, case):
    """vdd and vccd currents summed over the window, in uA, and the highest bias enable seen."""
    vccd, running, floating = CASES[case]
    deck = write_deck(folder, case)
    with Session(deck, Path(folder) / f"standby_{case}.log") as session:
        session.command(f"alter vccd dc = {vccd}")
        session.command(f"alter @vclk[pulse] = {CLOCK_RUNNING if running else CLOCK_STOPPED}")
        if floating:
            mid = float(environment("SIGNOFF_VDD")) / 2
            for source in PINS:
                session.command(f"alter @{source}[pulse] = [ {mid:g} {mid:g} 0 2n 2n 1 2 ]")
        session.command("option method=gear")
        session.command("save i(vdd) i(vccd) v(xdut.seq_bias)")
        print(f"standby: {case}, vccd {vccd:g} V, clk {'running' if running else 'stopped'}", flush=True)
        session.command("tran 1n 2u 0 2n")
        session.command(f"meas tran idd avg i(vdd) {WINDOW}")
        session.command(f"meas tran iccd avg i(vccd) {WINDOW}")
        session.command(f"meas tran bias max v(xdut.seq_bias) {WINDOW}")
        total = -(session.value("idd") + session.value("iccd")) * 1e6
        return total, session.value("bias")


def after_disable_enable():
    """The en source of the after-disable case, and the time at which en falls."""
    fall_at = tester.EN_AT + tester.UP_CYCLES * PERIOD + ON_DWELL
    return f"pulse(0 5 {tester.EN_AT:.6g} 2n 2n {fall_at - tester.EN_AT:.6g} 1)", fall_at


def after_disable(folder, share):
    """vdd and vccd current 300 to 320 us after en falls, in uA, with the logic's share added.

    The part is enabled at code 16, held in ON for 0.5 us and disabled; clk stops once the order is
    in OFF. The share is the logic's vccd current with clk running, the larger of its two, since a
    user may leave clk running."""
    enable, fall_at = after_disable_enable()
    off_at = fall_at + tester.DOWN_CYCLES * PERIOD
    stop = fall_at + AFTER_FALL[1]
    pulses = int(round((fall_at + CLOCK_CYCLES_AFTER_FALL * PERIOD) / PERIOD))
    deck = write_deck(folder, "after_disable", code=16, enable=enable)
    with Session(deck, Path(folder) / "standby_after_disable.log") as session:
        session.command(f"alter vccd dc = {VCCD_HIGH}")
        session.command(tester.clock_source(PERIOD, pulses))
        session.command("option method=gear")
        session.command(f"option xtrtol={tester.XTRTOL}")
        session.command("save i(vdd) i(vccd) v(xdut.seq_bias) v(xdut.hold15)")
        print(f"standby: after disable, en falls at {fall_at * 1e6:.4g} us, clk stops after {pulses} cycles,"
              f" run to {stop * 1e6:.4g} us", flush=True)
        session.command(f"tran 1n {stop:.6g} 0 {AFTER_MAX_STEP}")
        window = f"from={fall_at + AFTER_FALL[0]:.6g} to={stop:.6g}"
        session.command(f"meas tran idd avg i(vdd) {window}")
        session.command(f"meas tran iccd avg i(vccd) {window}")
        for name, node, at in (("bias_on", "v(xdut.seq_bias)", fall_at - ON_DWELL / 2),
                               ("bias_off", "v(xdut.seq_bias)", off_at + 0.5e-6),
                               ("last_leg_off", "v(xdut.hold15)", off_at + 0.5e-6)):
            session.command(f"meas tran {name} find {node} at={at:.6g}")
        vdd = float(environment("SIGNOFF_VDD"))
        if not (session.value("bias_on") > 0.9 * vdd and session.value("bias_off") < 0.1 * vdd
                and session.value("last_leg_off") > 0.9 * vdd):
            raise measure.MeasurementError("the order did not go from ON to OFF before clk stopped")
        amplifier = -(session.value("idd") + session.value("iccd")) * 1e6
    return {"after_disable_ua": amplifier + share, "after_disable_amplifier_ua": amplifier}


def logic_share(folder):
    """The logic's own vccd current in OFF for each case, in uA, from the kit's transistor cells."""
    if not NETLIST.is_file():
        raise SimulationError(f"{NETLIST} is missing; run make cosim")
    drawn = logic_current.logic_current(NETLIST, folder, environment("SIGNOFF_HEADER"), VCCD_HIGH)
    shares = {}
    for case, (vccd, running, _) in CASES.items():
        if vccd == 0:
            shares[case] = 0.0
        elif vccd == VCCD_HIGH:
            shares[case] = drawn["running" if running else "stopped"] * 1e6
        else:
            raise SimulationError(f"the logic's current is taken at {VCCD_HIGH} V only, not at {vccd} V")
    return shares


def standby(folder):
    """Each case's vdd and vccd current, the logic's own share added."""
    shares = logic_share(folder)
    found, biases = {}, []
    for case in CASES:
        amplifier, bias = current(folder, case)
        found[f"{case}_ua"] = amplifier + shares[case]
        found[f"logic_{case}_ua"] = shares[case]
        biases.append(bias)
    if max(biases) > 0.5:
        raise measure.MeasurementError(f"the bias enable rose to {max(biases):.3g} V with en low")
    found["idd_ua"] = max(found["running_ua"], found["stopped_ua"], found["unpowered_ua"])
    found["idd_floating_ua"] = found.pop("floating_ua")
    return found


def standby_after_disable(folder):
    """The after-disable case alone, with the logic's share at clk running."""
    return after_disable(folder, logic_share(folder)["running"])


def main():
    procedures = {(): standby, ("after_disable",): standby_after_disable}
    procedure = procedures.get(tuple(sys.argv[1:]))
    if procedure is None:
        sys.exit("usage: python3 -m gavot.standby [after_disable]")
    ngspice.report("standby", procedure, (SimulationError, measure.MeasurementError, *logic_current.ERRORS))


if __name__ == "__main__":
    main()

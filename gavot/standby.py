"""Disabled supply current with the sequencer's logic, one transient a case."""

import sys
from pathlib import Path

from gavot import logic_current, measure, ngspice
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


def environment(name):
    return ngspice.environment(name, "standby")


def write_deck(folder, case):
    """The amplifier with en low, g8 high and the top code, for one case."""
    lines = [
        "Gavot standby",
        Path(environment("SIGNOFF_HEADER")).read_text(),
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT}/circuits/gavot.sp",
        *ngspice.logic_lines(folder),
        ".param gain8=1 code=31",
        f".include {ROOT}/benches/fixture.sp",
        "xdut inp out vmid iref en g8 trim4 trim3 trim2 trim1 trim0 vccd clk rst_n vdd 0 gavot",
        "ven en_s 0 dc 0",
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


def main():
    if len(sys.argv) != 1:
        sys.exit("usage: python3 -m gavot.standby")
    ngspice.report("standby", standby, (SimulationError, measure.MeasurementError, *logic_current.ERRORS))


if __name__ == "__main__":
    main()

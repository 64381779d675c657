"""Static drift of the output offset at fixed trim codes, from 27 C and 4.5 V to the corner."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gavot import tester  # noqa: E402
from gavot.ngspice import Session  # noqa: E402

CODES = [0, 8, 16, 24, 31]


def offsets(session, temp, codes):
    found = {}
    for code in codes:
        session.command(f"alterparam code={code}")
        session.command("reset")
        session.command(f"option temp={temp}")
        session.command("op")
        found[code] = session.value("v(out)-v(vmid)") * 1e3
        print(f"trim_static: code {code}, out - vmid {found[code]:.3f} mV", flush=True)
    return found


def main():
    folder = Path(tester.environment("SIGNOFF_DIR"))
    deck = tester.write_deck(folder, "pulse(5 5 0 2n 2n 1 2)")
    with Session(deck, folder / "tester.log") as session:
        # offsets at the trim's supply and temperature
        print("trim_static: at 27 C and 4.5 V", flush=True)
        trimmed = offsets(session, tester.TRIM_TEMP, CODES)

        # trim as the tester does, and keep its code
        found = tester.trim(session)
        trim_code = found["code"]
        codes = CODES + ([] if trim_code in CODES else [trim_code])
        trimmed[trim_code] = found["vos_after_mv"] * tester.GAIN

        # offsets at the corner
        vdd = float(tester.environment("SIGNOFF_VDD"))
        temp = float(tester.environment("SIGNOFF_TEMP"))
        print(f"trim_static: at {temp:g} C and {vdd:g} V", flush=True)
        session.command(f"alterparam vdd={vdd}")
        moved = offsets(session, temp, codes)

    # signed drift at each code, and the part that grows with the distance from code 16
    for code in CODES:
        print(f"drift_code{code}_mv = {moved[code] - trimmed[code]:.4f}")
    for code in (0, 31):
        dac = (moved[code] - trimmed[code]) - (moved[16] - trimmed[16])
        print(f"dac_drift_code{code}_mv = {dac:.4f}")
    print(f"code = {trim_code}")
    print(f"drift_mv = {abs(moved[trim_code] - trimmed[trim_code]):.4f}")
    step = (trimmed[31] - trimmed[0]) / 31 / tester.GAIN
    print(f"step_mv = {step:.4f}")


if __name__ == "__main__":
    main()

"""Inner nodes and branch currents of the trimmed amplifier around its en edges."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gavot import tester  # noqa: E402
from gavot.ngspice import Session, SimulationError  # noqa: E402

TOP_NETS = ["inm", "g", "on", "on_b", "clamp", "clamp_b", "bias_on", "bias_on_b", "nb", "pb", "tup", "tlo",
            "dtop", "dbot", "g8_b"]
INNER_NETS = ["xbuf.b", "xbuf.servo_gate", "xbuf.replica_out", "xbuf.replica_dbot", "xctl.a", "xctl.d0q",
              "xctl.d1q", "xctl.d2q", "xctl.d3q", "xctl.d4q", "xctl.inm_hold", "xctl.hold", "xctl.ghold",
              "xout.pbias", "xout.pslow", "xout.nturn", "xout.gn", "xout.gp", "xout.dn", "xout.dp", "xout.nref"]
NODES = ["out", "vmid", "inp"] + [f"xdut.{net}" for net in TOP_NETS + INNER_NETS]
CURRENTS = ["vi_fb", "vi_dtop", "vi_dbot", "vi_g"]


def probe_top():
    """The top with ammeters at inm, at the buffer's drains and at G."""
    text = (ROOT / "circuits" / "gavot.sp").read_text()
    replacements = [
        (r"\.subckt gavot ", ".subckt gavot_probe "),
        (r"\nxbuf inp inm vmid dtop dbot ", "\nxbuf inp inm vmid dtop_buf dbot_buf "),
        (r"\nxout g out ", "\nxout g_out out "),
        (r"\nxfb out inm ", "\nxfb out inm_fb "),
        (r"\.ends gavot\b", "vi_fb inm inm_fb 0\nvi_dtop dtop dtop_buf 0\nvi_dbot dbot_buf dbot 0\n"
                            "vi_g g g_out 0\n.ends gavot_probe"),
    ]
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise SimulationError(f"the top no longer matches '{pattern}'")
    return text


def write_deck(folder, enable):
    deck = tester.write_deck(folder, enable)
    top = Path(folder) / "probe_top.sp"
    top.write_text(probe_top())
    text = deck.read_text().replace(f".include {ROOT}/circuits/gavot.sp", f".include {top}")
    text = text.replace(" vdd 0 gavot\n", " vdd 0 gavot_probe\n")
    deck.write_text(text)
    return deck


def static(session, label):
    """Print the operating point's offset and the pieces that make it."""
    session.command("op")
    values = {
        "out_mv": "(v(out)-v(vmid))*1e3",
        "buffer_mv": "(v(xdut.inm)-v(vmid))*1e3",
        "inm_current_ua": "v.xdut.vi_fb#branch*1e6",
        "top_ua": "v.xdut.vi_dtop#branch*1e6",
        "bottom_ua": "v.xdut.vi_dbot#branch*1e6",
        "g": "v(xdut.g)",
        "replica_mv": "(v(xdut.xbuf.replica_out)-v(vmid))*1e3",
        "rt_mv": "(v(xdut.tup)-v(xdut.tlo))*1e3",
        "replica_rt_mv": "(v(xdut.xbuf.replica_a)-v(xdut.xbuf.replica_tlo))*1e3",
        "m0_mv": "(v(xdut.tlo)-v(inp))*1e3",
        "replica_m0_mv": "(v(xdut.xbuf.replica_tlo)-v(vmid))*1e3",
        "m1_mv": "(v(inp)-v(xdut.xbuf.b))*1e3",
        "replica_m1_mv": "(v(vmid)-v(xdut.xbuf.replica_b))*1e3",
        "m2_vds": "v(xdut.dtop)-v(xdut.inm)",
        "replica_m2_vds": "v(xdut.xbuf.replica_dtop)-v(xdut.xbuf.replica_out)",
        "m3_vds": "v(xdut.inm)-v(xdut.dbot)",
        "replica_m3_vds": "v(xdut.xbuf.replica_out)-v(xdut.xbuf.replica_dbot)",
    }
    devices = {"m0": ("xm0a", "pfet"), "replica_m0": ("xr0", "pfet"), "m4": ("xm4a", "pfet"),
               "replica_m4": ("xr4", "pfet"), "m9": ("xm9a", "nfet"), "replica_m9": ("xr13", "nfet"),
               "replica_share_up": ("xr7", "pfet"), "replica_share_down": ("xr8", "pfet"),
               "m2": ("xm2a", "nfet"), "replica_m2": ("xr2", "nfet"), "m1": ("xm1a", "nfet"),
               "replica_m1": ("xr1", "nfet")}
    for name, (instance, kind) in devices.items():
        values[f"{name}_ua"] = f"abs(@m.xdut.xbuf.{instance}.msky130_fd_pr__{kind}_g5v0d10v5[id])*1e6"
    for name, expression in values.items():
        session.command(f"let probe = {expression}")
        print(f"{label}_{name} = {session.value('probe'):.6g}", flush=True)


def main():
    """Trim, print the static offset at the trim and at the corner, then record the en edges.

    PROBE_MODE=static stops after the offsets, and PROBE_MODE=split adds the corner's supply at 27 C."""
    folder = tester.environment("SIGNOFF_DIR")
    mode = os.environ.get("PROBE_MODE", "edges")
    enable = "pulse({en_start} 5 1u 2n 2n 9u 60u)"
    deck = write_deck(folder, enable)
    with Session(deck, Path(folder) / "probe.log") as session:
        found = tester.trim(session)
        print(f"probe: code {found['code']}", flush=True)
        session.command(f"alterparam code={found['code']}")
        session.command("reset")
        static(session, "trim")
        session.command(f"alterparam vdd={float(tester.environment('SIGNOFF_VDD'))}")
        session.command("reset")
        session.command(f"option temp={float(tester.environment('SIGNOFF_TEMP'))}")
        static(session, "corner")
        if mode == "split":
            # Set the temperature after every reset, because reset restores the deck's .temp.
            session.command(f"alterparam vdd={tester.TRIM_VDD}")
            session.command("reset")
            session.command(f"option temp={float(tester.environment('SIGNOFF_TEMP'))}")
            static(session, "corner_temp")
            session.command(f"alterparam vdd={float(tester.environment('SIGNOFF_VDD'))}")
            session.command("reset")
            session.command(f"option temp={tester.TRIM_TEMP}")
            static(session, "corner_vdd")
        if mode != "edges":
            return
        session.command("alterparam en_start=0")
        session.command("reset")
        session.command(f"option temp={float(tester.environment('SIGNOFF_TEMP'))}")
        session.command("option method=gear")
        print("probe: transient to 22 us", flush=True)
        session.command("tran 1n 22u 0 1n")
        vectors = " ".join([f"v({node})" for node in NODES] + [f"v.xdut.{name}#branch" for name in CURRENTS])
        session.command(f"linearize {vectors}")
        session.command(f"wrdata probe.txt {vectors}")
        (Path(folder) / "probe_names.txt").write_text("\n".join(NODES + CURRENTS) + "\n")
        print(f"probe: {len(NODES) + len(CURRENTS)} records in probe.txt", flush=True)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"probe: {error}")

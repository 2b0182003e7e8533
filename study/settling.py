# The settling tail's mechanism: how the output and the inputs reach the reference's gate lines,
# and how fast the reference's loop recovers, by hand from the operating point and by simulation
import argparse
import math
import pathlib
import re
import sys

from inclay import bench, spice
from inclay.checks import operating_point

ROOT = pathlib.Path(__file__).resolve().parents[1]
NUMBER = bench.NUMBER
STEP = 0.3            # V, the output's or the inputs' step
EDGE = 10e-9          # s, the step's edge
RECORD = 40e-6        # s, long enough for the slowest recovery seen (about 10 us)
# The circuit of the settling bench at its operating point, with out or the inputs driven
FORCED = {
    "out": "vdd vdd 0 {{vdd}}\nvin inp 0 {{vref}}\nvout out 0 pulse({{vref}} {{vref+{step}}} 0.1u {edge} {edge} 1 2)\n"
           "xdut vdd 0 inp inp out ota\n",
    "inputs": "vdd vdd 0 {{vdd}}\nvin inp 0 pulse({{vref}} {{vref+{step}}} 0.1u {edge} {edge} 1 2)\nvout out 0 {{vref}}\n"
              "xdut vdd 0 inp inp out ota\n",
}
FOLLOWER = "vdd vdd 0 {vdd}\nvin inp 0 {vref}\nxdut vdd 0 inp out out ota\ncl out 0 {cl}\n"
GAIN_ROW = 70        # dB, the specification's gain row
QUANTITIES = ("id", "gm", "gmbs", "cgg", "cgdo", "cgso", "cgd", "cgs")


class StudyError(RuntimeError):
    pass


def run(folder, name, text):
    """Run one deck in its own folder through the bench runner's ngspice call, which refuses a
    failed run, and return the figures that it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    output = bench.run_ngspice(deck, folder, log=f"{name}.log")
    return {key.lower(): float(value) for key, value in re.findall(rf"(?m)^\s*(\S+)\s*=\s*({NUMBER})", output)}


def inputs(run_folder, corner):
    """The header and netlist that signoff handed the settling bench at a corner, R1 as simulated."""
    folder = pathlib.Path(run_folder).resolve() / "spec" / "settling" / corner
    header, cells = folder / "header.spice", folder / "sim" / "cells.spice"
    for path in (header, cells):
        if not path.is_file():
            raise StudyError(f"{path} is missing; run 'signoff sim signoff/ota.toml settling' into {run_folder}")
    return header, cells


def on(net, name):
    """A terminal on the amplifier's net, or on a piece of it in an extracted netlist. Inner nets
    are named as xdut.NET, the bench's own nets (out) as they are."""
    return operating_point.on_net(name, net if net == "out" else f"xdut.{net}")


def channel(device, net):
    """The channel terminal that lies on the net: extraction may turn a device round, so its
    netlist drain can be the schematic's source."""
    return "drain" if on(net, device.drain) else "source" if on(net, device.source) else None


def hand(folder, header, cells):
    """Couplings, gate-line capacitances, conductances and the reference loop by hand from the operating point."""
    text = cells.read_text()
    devices = bench.root_pieces(spice.devices(text + "\n" + FOLLOWER), text + "\n" + FOLLOWER)
    devices = [device for device in devices
               if any(on(net, device.gate) or channel(device, net) for net in ("pb", "n1", "tail"))]
    if not devices:
        raise StudyError(f"{cells} holds no device on pb, n1 or tail")
    prints = [f"print {' '.join(device.vector(quantity) for quantity in QUANTITIES)}" for device in devices]
    body = FOLLOWER.format(vdd="{vdd}", vref="{vref}", cl="{cl}")
    figures = run(folder, "op", f"* operating point\n.include {header}\n.include {cells}\n{body}.control\n"
                                f"set num_threads=1\noption sparse\nop\nprint v(xdut.nr)\n" + "\n".join(prints) + "\n.endc\n.end\n")

    def value(device, quantity):
        key = device.vector(quantity).lower()
        if key not in figures:
            raise StudyError(f"ngspice printed no {quantity} for {device.name}")
        return figures[key]

    def total(kind, select):
        return sum(kind(device) for device in devices if select(device))

    def gate_cap(device):
        return value(device, "cgg") + value(device, "cgso") + value(device, "cgdo")

    def coupling(side):
        """Gate to a channel terminal: the overlap, equal on both sides, and the intrinsic
        capacitance to the drain (the smaller, in saturation) or to the source (the larger).
        ngspice gives cgd and cgs in the device's own sense, which extraction may have turned
        round, so the side is told by size and not by name."""
        pick = min if side == "drain" else max
        return lambda device: value(device, "cgdo") + pick(abs(value(device, "cgd")), abs(value(device, "cgs")))

    def gate_and_channel(gate, net):
        return lambda device: on(gate, device.gate) and channel(device, net) is not None

    def diode(net):
        return gate_and_channel(net, net)

    def gm(device):
        return value(device, "gm")

    result = {
        "c_out_pb": total(coupling("drain"), gate_and_channel("pb", "out")),
        "c_tail_pb": total(coupling("drain"), gate_and_channel("pb", "tail")),
        "c_n1_pb": total(coupling("drain"), gate_and_channel("pb", "n1")),
        # the pair's gates are inp and, in unity feedback, out
        "c_in_tail": total(coupling("source"), lambda device: channel(device, "tail")
                           and (device.gate == "inp" or device.gate.startswith("inp__") or on("out", device.gate))),
        "c_pb": total(gate_cap, lambda device: on("pb", device.gate)),
        "c_n1": total(gate_cap, lambda device: on("n1", device.gate)),
        "gm44": total(gm, diode("pb")),
        "gm11": total(gm, diode("n1")),
        "gm22": total(gm, gate_and_channel("n1", "pb")),
        "gmb22": total(lambda device: value(device, "gmbs"), gate_and_channel("n1", "pb")),
        "gm33": total(gm, gate_and_channel("pb", "n1")),
        "iref": total(lambda device: abs(value(device, "id")), diode("pb")),
    }
    if min(result["gm44"], result["gm11"], result["gm22"], result["gm33"], result["c_pb"], result["iref"]) <= 0:
        raise StudyError(f"the reference's devices are not all found in {cells}: {result}")
    r1 = figures["v(xdut.nr)"] / result["iref"]
    # The loop pb -> M33 -> n1 -> M22 (degenerated by R1) -> pb, with its DC gain T below one
    gain = result["gm33"] / result["gm44"] * result["gm22"] / result["gm11"] / (1 + (result["gm22"] + result["gmb22"]) * r1)
    tau_pb, tau_n1 = result["c_pb"] / result["gm44"], result["c_n1"] / result["gm11"]
    result.update(r1=r1, loop_gain=gain, tau_pb=tau_pb, tau_n1=tau_n1,
                  # the slow root of tau_pb tau_n1 s^2 + (tau_pb + tau_n1) s + 1 - T
                  tau_slow=slow_root(tau_pb, tau_n1, gain),
                  kick_out=STEP * result["c_out_pb"] / result["c_pb"],
                  kick_tail=STEP * result["c_tail_pb"] / result["c_pb"])
    return result


def slow_root(tau_a, tau_b, gain):
    """The time constant of the slower root of tau_a tau_b s^2 + (tau_a + tau_b) s + (1 - gain)."""
    if not 0 <= gain < 1:
        raise StudyError(f"the reference loop's gain {gain:.3g} is not between 0 and 1")
    a, b, c = tau_a * tau_b, tau_a + tau_b, 1 - gain
    root = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a) if a > 0 else -c / b
    return -1 / root


def simulated(folder, header, cells, driven):
    """The kick on pb and n1 for a 0.3 V step of out or of both inputs, and pb's recovery time,
    from a transient with out or the inputs driven by a source."""
    body = FORCED[driven].format(step=STEP, edge=EDGE)
    figures = run(folder, driven, f"* {driven} stepped by {STEP} V\n.include {header}\n.include {cells}\n{body}.control\n"
                  "set num_threads=1\noption sparse\nsave v(xdut.pb) v(xdut.n1)\n"
                  f"tran 2n {RECORD} 0 20n\n"
                  "let dpb = v(xdut.pb) - v(xdut.pb)[0]\nlet dn1 = v(xdut.n1) - v(xdut.n1)[0]\n"
                  "let settled = dpb[length(dpb) - 1]\n"
                  "meas tran kick_pb find dpb at=0.2u\nmeas tran kick_n1 find dn1 at=0.2u\n"
                  "let rest = abs(dpb - settled)\n"
                  "meas tran peak_pb max rest from=0.1u to=1u\n"
                  "let target = peak_pb/exp(1)\n"
                  "meas tran fall_at when rest=target fall=last\n"
                  "let tau_pb_sim = fall_at - 0.2u\n"
                  "print kick_pb kick_n1 settled peak_pb tau_pb_sim\n.endc\n.end\n")
    missing = [name for name in ("kick_pb", "kick_n1", "tau_pb_sim") if name not in figures]
    if missing:
        raise StudyError(f"the {driven} run printed no {', '.join(missing)}")
    return figures


def loop_at(folder, header, cells, level):
    """The loop bench with its feedback source shifted so that out sits at level with the inputs at vref."""
    body = bench.deck_body(ROOT / "build" / "benches" / "loop.spice")
    probe = re.compile(r"(?m)^vb nj inn 0$", re.I)
    if len(probe.findall(body)) != 1:
        raise StudyError("the loop bench has no single 'Vb nj inn 0' to shift")
    body = probe.sub(f"Vb nj inn {{{level:g} - vref}}", body)
    return run(folder, "loop", f"* loop gain with out at {level:g} V\n.include {header}\n.include {cells}\n"
                               f".control\noption sparse\n.endc\n{body}\n.end\n")


def output_range(options):
    """The loop gain, unity-gain frequency and phase margin with out held from 0.1 to 1.5 V."""
    levels = [round(0.1 * step, 1) for step in range(1, 16)]
    for corner in options.corners.split(","):
        header, cells = inputs(options.run, corner)
        kept = []
        for level in levels:
            figures = loop_at(pathlib.Path(options.out) / corner / f"out_{level:g}", header, cells, level)
            if not {"gain_db", "ugf_khz", "pm_deg"} <= figures.keys():
                raise StudyError(f"the loop bench at {corner}, out {level:g} V printed no gain, ugf or margin")
            if figures["gain_db"] >= GAIN_ROW:
                kept.append(level)
            print(f"{corner}: out {level:.1f} V: gain {figures['gain_db']:.2f} dB, ugf {figures['ugf_khz']:.1f} kHz, "
                  f"pm {figures['pm_deg']:.2f} deg")
        edges = f"from {min(kept):.1f} to {max(kept):.1f} V" if kept else "nowhere"
        print(f"{corner}: the gain row ({GAIN_ROW:g} dB) holds {edges} in steps of 0.1 V")


def mechanism(options):
    """Couplings, kicks and recovery times at each corner, by hand and by simulation."""
    for corner in options.corners.split(","):
        header, cells = inputs(options.run, corner)
        out = pathlib.Path(options.out) / corner
        by_hand = hand(out / "op", header, cells)
        print(f"{corner}: Iref {by_hand['iref'] * 1e9:.1f} nA, R1 {by_hand['r1'] / 1e3:.1f} kOhm, "
              f"out to pb {by_hand['c_out_pb'] * 1e15:.1f} fF, tail to pb {by_hand['c_tail_pb'] * 1e15:.1f} fF, "
              f"n1 to pb {by_hand['c_n1_pb'] * 1e15:.1f} fF, inputs to tail {by_hand['c_in_tail'] * 1e15:.1f} fF, "
              f"pb {by_hand['c_pb'] * 1e12:.3f} pF, n1 {by_hand['c_n1'] * 1e12:.3f} pF")
        print(f"{corner}: gm44 {by_hand['gm44'] * 1e6:.2f} uS, gm11 {by_hand['gm11'] * 1e6:.2f} uS, "
              f"gm22 {by_hand['gm22'] * 1e6:.2f} uS, gm33 {by_hand['gm33'] * 1e6:.2f} uS, loop gain {by_hand['loop_gain']:.3f}, "
              f"tau pb {by_hand['tau_pb'] * 1e6:.3f} us, tau n1 {by_hand['tau_n1'] * 1e6:.3f} us, "
              f"recovery by hand {by_hand['tau_slow'] * 1e6:.2f} us")
        for driven in FORCED:
            sim = simulated(out / driven, header, cells, driven)
            hand_kick = by_hand["kick_out" if driven == "out" else "kick_tail"]
            print(f"{corner}: {driven} stepped by {STEP} V: kick on pb {sim['kick_pb'] * 1e3:.3f} mV "
                  f"(by hand {hand_kick * 1e3:.3f} mV), on n1 {sim['kick_n1'] * 1e3:.3f} mV, "
                  f"pb recovers in {sim['tau_pb_sim'] * 1e6:.2f} us to 1/e")
        nets = options.hold.split(",")
        errors = held(out / "held", options.run, corner, nets)
        print(f"{corner}: err_5us {errors['as_run']:.3g} as run, "
              + ", ".join(f"{errors[f'{net}_held']:.3g} with {net} held by 10 nF" for net in nets))


def held(folder, run_folder, corner, nets=("pb",)):
    """The settling bench's own deck at a corner, R1 as simulated, as it ran and with each of the
    amplifier's inner nets in turn held by a 10 nF capacitor to vss: err_5us of each."""
    source = pathlib.Path(run_folder).resolve() / "spec" / "settling" / corner / "sim"
    deck, cells = source / "settling.spice", source / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise StudyError(f"{path} is missing; run 'signoff sim signoff/ota.toml settling' into {run_folder}")
    text = cells.read_text()
    header = re.compile(r"(?im)^(\.subckt ota vdd vss inp inn out)\s*$")
    if len(header.findall(text)) != 1:
        raise StudyError(f"{cells} has no single '.subckt ota vdd vss inp inn out'")
    figures = {}
    cases = [("as_run", text)] + [(f"{net}_held", header.sub(rf"\1\nchold {net} vss 10n", text)) for net in nets]
    for case, netlist in cases:
        out = folder / case
        out.mkdir(parents=True, exist_ok=True)
        (out / "cells.spice").write_text(netlist)
        printed = run(out, "settling", deck.read_text())
        if "err_5us" not in printed:
            raise StudyError(f"the settling deck printed no err_5us in {out}")
        figures[case] = printed["err_5us"]
    return figures


def held_only(options):
    """err_5us of the settling bench's deck as it ran and with each net held, at each corner."""
    nets = options.hold.split(",")
    for corner in options.corners.split(","):
        errors = held(pathlib.Path(options.out) / corner, options.run, corner, nets)
        print(f"{corner}: err_5us {errors['as_run']:.3g} as run, "
              + ", ".join(f"{errors[f'{net}_held']:.3g} with {net} held by 10 nF" for net in nets))


def main(argv=None):
    parser = argparse.ArgumentParser(description="The settling tail's mechanism, and the loop gain over the output's range")
    parser.add_argument("study", choices=["mechanism", "range", "held"])
    parser.add_argument("run", help="a 'signoff sim signoff/ota.toml settling' output folder, whose headers and netlists are used")
    parser.add_argument("--corners", help="default: tt,ss_cold for mechanism, ss_cold,ff_hot_low for range")
    parser.add_argument("--out", help="default: build/study/settling_STUDY")
    parser.add_argument("--hold", default="pb", help="mechanism and held: inner nets to hold in turn, comma-separated")
    options = parser.parse_args(argv)
    options.corners = options.corners or ("ss_cold,ff_hot_low" if options.study == "range" else "tt,ss_cold")
    options.out = options.out or str(ROOT / "build" / "study" / f"settling_{options.study}")
    try:
        {"mechanism": mechanism, "range": output_range, "held": held_only}[options.study](options)
    except (StudyError, bench.BenchError, spice.NetlistError, OSError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

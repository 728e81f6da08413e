#!/usr/bin/env python3
"""TDC netlist writer"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
TARGET = ROOT / "cells" / "tdc.sp"

BITS = 40
PAD = 6


class Netlist:
    def __init__(self):
        self.lines = []
        self.nets = set()

    def device(self, name, drain, gate, source, polarity, flavour, fins, reason):
        bulk = "vdd" if polarity == "p" else "vss"
        self.lines.append(f"N{name} {drain} {gate} {source} {bulk} {polarity}mos_{flavour} l=20n nfin={fins}    $ {reason}")
        self.nets.update((drain, gate, source))

    def inverter(self, name, a, y, flavour, fins, reason):
        self.device(name + "p", y, a, "vdd", "p", flavour, fins, reason)
        self.device(name + "n", y, a, "vss", "n", flavour, fins, reason)

    def comment(self, text):
        self.lines.append("")
        self.lines.append(f"* {text}")


def build():
    net = Netlist()

    # phase detector halves: armed node, latched output, buffer
    net.comment("phase detector: each half arms while its input is low and latches on its rising edge")
    for side, edge, out in (("ref", "ref", "up"), ("div", "div", "dn")):
        armed = f"armed_{side}"
        net.device(f"{side}_arm1", f"{armed}_pu", "rst", "vdd", "p", "rvt", 1, "rvt: armed node is dynamic for up to 2 ns")
        net.device(f"{side}_arm2", armed, edge, f"{armed}_pu", "p", "rvt", 1, "input next to the node, so release shares no charge")
        net.device(f"{side}_arm3", armed, "rst", "vss", "n", "rvt", 1, "clears the armed node")
        net.device(f"{side}_hold", f"{out}_n", armed, "vdd", "p", "rvt", 1, "output low until re-armed")
        net.device(f"{side}_fire1", f"{out}_n", edge, f"{out}_n_pd", "n", "rvt", 1, "input on top, isolates the latched node")
        net.device(f"{side}_fire2", f"{out}_n_pd", armed, "vss", "n", "rvt", 1, "fires only when armed")
        net.inverter(f"{side}_out", f"{out}_n", out, "rvt", 1, "drives four gate inputs")

    net.comment("arbiter: remembers which edge came first while either output is high")
    net.device("arb_ref1", "ref_first_n", "up", "vdd", "p", "rvt", 1, "nand of up and the other side")
    net.device("arb_ref2", "ref_first_n", "div_first_n", "vdd", "p", "rvt", 1, "cross-coupled input")
    net.device("arb_ref3", "ref_first_n", "up", "arb_ref_pd", "n", "rvt", 1, "minimum: arbiter only loads the sign sampler")
    net.device("arb_ref4", "arb_ref_pd", "div_first_n", "vss", "n", "rvt", 1, "cross-coupled input")
    net.device("arb_div1", "div_first_n", "dn", "vdd", "p", "rvt", 1, "nand of dn and the other side")
    net.device("arb_div2", "div_first_n", "ref_first_n", "vdd", "p", "rvt", 1, "cross-coupled input")
    net.device("arb_div3", "div_first_n", "dn", "arb_div_pd", "n", "rvt", 1, "minimum: arbiter only loads the sign sampler")
    net.device("arb_div4", "arb_div_pd", "ref_first_n", "vss", "n", "rvt", 1, "cross-coupled input")

    net.comment("start: whichever output rises first, delayed to match the sampling path")
    net.device("start1", "start_pu", "up", "vdd", "p", "lvt", 2, "2 fins: sharp edge into the pad")
    net.device("start2", "start_n", "dn", "start_pu", "p", "lvt", 2, "2 fins: sharp edge into the pad")
    net.device("start3", "start_n", "up", "vss", "n", "lvt", 2, "2 fins: sharp edge into the pad")
    net.device("start4", "start_n", "dn", "vss", "n", "lvt", 2, "2 fins: sharp edge into the pad")
    previous = "start_n"
    for index in range(1, PAD + 1):
        net.inverter(f"pad{index}", previous, f"pad{index}", "lvt", 1, "1 fin: about one step each, tracks the chain")
        previous = f"pad{index}"

    net.comment("delay chain: tap k rises when the leading edge passes it for even k, falls for odd k")
    taps = []
    for index in range(BITS):
        tap = f"tap{index}"
        net.inverter(f"stage{index}", previous, tap, "lvt", 2, "2 fins lvt: 4.7 ps step at fast, 8 ps at slow, sampler load")
        previous = tap
        taps.append(tap)

    net.comment("strobe: lagging edge (both outputs high) or the leading edge leaving the chain")
    net.device("strobe1", "strobe_pu", "up_n", "vdd", "p", "lvt", 4, "4 fins: drives the window gate and its delay")
    net.device("strobe2", "strobe", "dn_n", "strobe_pu", "p", "lvt", 4, "4 fins: drives the window gate and its delay")
    net.device("strobe3", "strobe", taps[-1], "vdd", "p", "lvt", 4, "last tap falls when the chain is passed")
    net.device("strobe4", "strobe", "up_n", "strobe_pd", "n", "lvt", 4, "4 fins: drives the window gate and its delay")
    net.device("strobe5", "strobe", "dn_n", "strobe_pd", "n", "lvt", 4, "4 fins: drives the window gate and its delay")
    net.device("strobe6", "strobe_pd", taps[-1], "vss", "n", "lvt", 4, "4 fins: drives the window gate and its delay")

    net.comment("window: about 30 ps at typical, set by five stages")
    previous = "strobe"
    for index in range(1, 6):
        net.inverter(f"width{index}", previous, f"width{index}", "lvt", 1, "1 fin: window width tracks the chain")
        previous = f"width{index}"
    net.device("window1", "window_drive_n", "strobe", "vdd", "p", "lvt", 12, "12 fins: drives the inverter and the pass gate")
    net.device("window2", "window_drive_n", "width5", "vdd", "p", "lvt", 12, "12 fins: closes the window sharply")
    net.device("window3", "window_drive_n", "strobe", "window_pd", "n", "lvt", 12, "12 fins: opens the window sharply")
    net.device("window4", "window_pd", "width5", "vss", "n", "lvt", 12, "12 fins: opens the window sharply")
    net.inverter("window_open", "window_drive_n", "window", "lvt", 16, "16 fins: 123 fins of sampler gates")
    net.device("window_pass1", "window_n", "vdd", "window_drive_n", "n", "lvt", 5, "always-on pass gate, 5 fins: matches the inverter delay")
    net.device("window_pass2", "window_n", "vss", "window_drive_n", "p", "lvt", 5, "always-on pass gate, 5 fins: matches the inverter delay")

    net.comment("reset: both outputs high, chain passed and window closed; or sync")
    net.device("clear1", "clear_pu1", "up_n", "vdd", "p", "rvt", 1, "slow four-high pull-up adds reset delay")
    net.device("clear2", "clear_pu2", "dn_n", "clear_pu1", "p", "rvt", 1, "slow four-high pull-up adds reset delay")
    net.device("clear3", "clear_pu3", taps[-1], "clear_pu2", "p", "rvt", 1, "holds reset until the chain end has switched")
    net.device("clear4", "clear", "width5", "clear_pu3", "p", "rvt", 1, "holds reset until the window has closed")
    for index, gate in enumerate(("up_n", "dn_n", taps[-1], "width5"), start=5):
        net.device(f"clear{index}", "clear", gate, "vss", "n", "rvt", 1, "parallel pull-down ends the reset pulse")
    net.device("rst1", "rst_pu", "clear", "vdd", "p", "rvt", 1, "nor with sync")
    net.device("rst2", "rst_n", "sync", "rst_pu", "p", "rvt", 1, "nor with sync")
    net.device("rst3", "rst_n", "clear", "vss", "n", "rvt", 1, "nor with sync")
    net.device("rst4", "rst_n", "sync", "vss", "n", "rvt", 1, "nor with sync")
    net.inverter("rst_drive", "rst_n", "rst", "rvt", 2, "2 fins: four gates in the phase detector")

    # samplers: pulsed static latches, output polarity chosen per bit
    net.comment("samplers: clocked inverter into a latch whose feedback is off while the window is open")
    outputs = []

    def sampler(name, data, true_output):
        store, forward = f"{name}_store", f"{name}_fwd"
        net.device(f"{name}_w1", f"{name}_pu", data, "vdd", "p", "lvt", 4, "4 fins: pmos write as fast as the nmos side")
        net.device(f"{name}_w2", store, "window_n", f"{name}_pu", "p", "lvt", 3, "3 fins: pmos write as fast as the nmos side")
        net.device(f"{name}_w3", store, "window", f"{name}_pd", "n", "lvt", 2, "2 fins: writes the store within the window at slow")
        net.device(f"{name}_w4", f"{name}_pd", data, "vss", "n", "lvt", 3, "3 fins: writes the store within the window at slow")
        if true_output:
            net.inverter(f"{name}_f", store, forward, "rvt", 3, "3 fins: drives the output and loads the store like the logic input")
        else:
            net.inverter(f"{name}_f", store, forward, "rvt", 1, "minimum: the output load is on the store")
        net.device(f"{name}_k1", f"{name}_kpu", forward, "vdd", "p", "rvt", 1, "minimum keeper, no fight with the writer")
        net.device(f"{name}_k2", store, "window", f"{name}_kpu", "p", "rvt", 1, "keeper off while the window is open")
        net.device(f"{name}_k3", store, "window_n", f"{name}_kpd", "n", "rvt", 1, "keeper off while the window is open")
        net.device(f"{name}_k4", f"{name}_kpd", forward, "vss", "n", "rvt", 1, "minimum keeper, no fight with the writer")
        return forward if true_output else store

    for index, tap in enumerate(taps):
        outputs.append((f"q{index}", sampler(f"bit{index}", tap, index % 2 == 0)))
    outputs.append(("sign", sampler("sign", "div_first_n", True)))

    # rename each sampler output net to its port
    text = "\n".join(net.lines)
    for port, node in outputs:
        text = text.replace(f" {node} ", f" {port} ")
        net.nets.discard(node)
        net.nets.add(port)
    ports = ["ref", "div", "sync"] + [port for port, _ in outputs] + ["vdd", "vss"]
    local = sorted(net.nets - set(ports))
    count = sum(1 for line in net.lines if line.startswith("N"))

    lines = ["* Flash TDC",
             f"* Written by benches/tdc_netlist.py, which is the source: {count} FinFETs.",
             "",
             ".subckt tdc " + " ".join(ports),
             text,
             "",
             "* wire load on every local net",
             *(f"Cw_{name} {name} vss {{cwire}}" for name in local),
             ".ends tdc",
             ""]
    return "\n".join(lines), count


def main():
    text, count = build()
    target = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else TARGET
    target.write_text(text)
    print(f"wrote {target} with {count} FinFETs")


if __name__ == "__main__":
    main()

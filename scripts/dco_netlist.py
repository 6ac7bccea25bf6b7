#!/usr/bin/env python3
# DCO netlist writer
"""Write spice/dco.spice, the ring DCO with its coarse and tracking banks."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "spice" / "dco.spice"

BITS = 7
TRACKING = 63
RINGS = ("ring1", "ring2", "ring3")
CLOCK = "ring3"

# coarse unit and group
SWITCH = 1.0
RETURN = 0.42
VARACTOR_LENGTH = 0.42

# bit drivers, widths a unit of a bit of at least PADDED units
PADDED = 16
LAST_STAGE = 0.11
FIRST_STAGE = 0.0625

# junction areas of a single-finger device with 0.29 um diffusion ends
EXTENSION = 0.29


def junctions(width):
    area = round(width * EXTENSION, 4)
    perimeter = round(2 * width + 2 * EXTENSION, 4)
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def device(kind, name, drain, gate, source, width, length, bulk, multiplier, note):
    line = f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 w={width} l={length} {junctions(width)}"
    if multiplier > 1:
        line += f" m={multiplier}"
    return line + (f" $ {note}" if note else "")


def nfet(name, drain, gate, source, width, length=0.15, note="", multiplier=1):
    return device("nfet", name, drain, gate, source, width, length, "vssa", multiplier, note)


def pfet(name, drain, gate, source, width, length=0.15, note="", multiplier=1):
    return device("pfet", name, drain, gate, source, width, length, "vdda", multiplier, note)


def inverter(name, output, data, nwidth, pwidth, note=""):
    return [nfet(f"{name}n", output, data, "vssa", round(nwidth, 2), note=note),
            pfet(f"{name}p", output, data, "vdda", round(pwidth, 2))]


def nor(name, output, first_input, second_input, nwidth, note=""):
    nwidth = max(round(nwidth, 2), 0.42)
    return [nfet(f"{name}n1", output, first_input, "vssa", nwidth, note=note),
            nfet(f"{name}n2", output, second_input, "vssa", nwidth),
            pfet(f"{name}p1", f"{name}m", first_input, "vdda", round(4 * nwidth, 2), note="series pair, 2x" if note else ""),
            pfet(f"{name}p2", output, second_input, f"{name}m", round(4 * nwidth, 2))]


def groups():
    """Units of every bit on every ring node, dealt over the nodes in turn."""
    found = {}
    unit = 0
    for bit in range(BITS):
        for _ in range(2 ** bit):
            key = (bit, unit % 3 + 1)
            found[key] = found.get(key, 0) + 1
            unit += 1
    return found


def header():
    return [
        "Ring DCO",
        "* Written by scripts/dco_netlist.py, which holds the sizes; run it after any change there.",
        ".subckt dco c0 c1 c2 c3 c4 c5 c6",
        "+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15",
        "+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31",
        "+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47",
        "+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62",
        "+ d ckv vdda vssa",
    ]


def ring():
    lines = ["", "* close the three-stage ring"]
    for stage in range(3):
        data, output = RINGS[stage], RINGS[(stage + 1) % 3]
        note_n = "sets f_high at the slow corner over the bank parasitics, L 0.3 for flicker noise" if stage == 0 else ""
        note_p = "P to N of 3 brings the ring node duty cycle near 50%" if stage == 0 else ""
        lines.append(nfet(f"ringn{stage + 1}", output, data, "vssa", 12, 0.3, note_n))
        lines.append(pfet(f"ringp{stage + 1}", output, data, "vdda", 36, 0.3, note_p))
    return lines


def buffers():
    return ["", "* buffer ring1 to ckv",
            "* Every ring node carries the same two stages so that the three nodes stay equally loaded.",
            nfet("bufn1", "tap", "ring1", "vssa", 2,
                 note="P to N of 1.5 sets a low threshold, which evens out the short high time of the ring"),
            pfet("bufp1", "tap", "ring1", "vdda", 3),
            nfet("bufn2", "dummy2", "ring2", "vssa", 2),
            pfet("bufp2", "dummy2", "ring2", "vdda", 3),
            nfet("bufn3", "dummy3", "ring3", "vssa", 2),
            pfet("bufp3", "dummy3", "ring3", "vdda", 3),
            nfet("drivern1", "ckv", "tap", "vssa", 3, note="drives about 50 fF of ckv load"),
            pfet("driverp1", "ckv", "tap", "vdda", 6.6),
            nfet("drivern2", "spare2", "dummy2", "vssa", 3),
            pfet("driverp2", "spare2", "dummy2", "vdda", 6.6),
            nfet("drivern3", "spare3", "dummy3", "vssa", 3),
            pfet("driverp3", "spare3", "dummy3", "vdda", 6.6),
            "",
            "* add estimated wire loads, 0.1 fF/um of route",
            "cwire_ring1 ring1 vssa 12f $ 120 um across the banks",
            "cwire_ring2 ring2 vssa 12f $ 120 um across the banks",
            "cwire_ring3 ring3 vssa 12f $ 120 um across the banks",
            "cwire_tap tap vssa 1f $ 10 um to the second stage",
            "cwire_dummy2 dummy2 vssa 1f",
            "cwire_dummy3 dummy3 vssa 1f"]


def scale(bit):
    """Drive strength of a bit's flop and stages, relative to the smallest."""
    return max(2 ** bit, PADDED) / PADDED


def flop(name, data, output, size, first):
    """TSPC flip-flop on the rise of retime, output inverted."""
    def width(base):
        return round(base * size, 2)
    pull = width(FIRST_STAGE * PADDED)
    return [
        pfet(f"{name}p1", f"{name}a", data, "vdda", width(0.84), note="series pair, 2x to match n1" if first else ""),
        pfet(f"{name}p2", f"{name}x", "retime", f"{name}a", width(0.84)),
        nfet(f"{name}n1", f"{name}x", data, "vssa", width(0.42), note="minimum, light input load" if first else ""),
        pfet(f"{name}p3", f"{name}y", "retime", "vdda", width(0.84), note="precharge within half a period" if first else ""),
        nfet(f"{name}n2", f"{name}y", f"{name}x", f"{name}e", width(0.84)),
        nfet(f"{name}n3", f"{name}e", "retime", "vssa", width(0.84)),
        pfet(f"{name}p4", output, f"{name}y", "vdda", round(2 * pull, 2), note="sets the output fall" if first else ""),
        nfet(f"{name}n4", output, "retime", f"{name}h", pull, note="stack of 2, sets the output rise" if first else ""),
        nfet(f"{name}n5", f"{name}h", f"{name}y", "vssa", pull),
    ]


def clock_load():
    """Gate width that the seven flops put on the retiming clock."""
    return round(sum((0.84 * 3 + FIRST_STAGE * PADDED) * scale(bit) for bit in range(BITS)), 2)


def retiming(clock):
    load = clock_load()
    lines = ["", f"* clock the coarse register from {clock}",
             "* Each node drives one equal inverter, so the three nodes stay equally loaded. The spare",
             "* outputs carry a gate pad equal to the register's clock load.",
             *inverter("retime", "retime", clock, 3, 6, note=f"about 4 into {load} um of flop clock gates"),
             "cwire_retime retime vssa 4f $ 40 um to the register"]
    for node in RINGS:
        if node == clock:
            continue
        spare = f"retimespare{node[-1]}"
        lines += inverter(spare, spare, node, 3, 6)
        lines.append(nfet(f"retimepad{node[-1]}", "vssa", spare, "vssa", load))
        lines.append(f"cwire_{spare} {spare} vssa 4f")

    lines += ["", f"* retime the coarse code on {clock} falling",
              "* One register takes the whole word on one edge, so the bank never sees a mix of old and new",
              "* bits. On ring3's fall the gates move while ring1 is low and ring2 alone is high, which keeps",
              "* the charge that closing plates dump and opening plates take small. The flop and both stages",
              "* behind it scale with the bit's switch load, and bits below 16 units carry a gate pad up to",
              "* 16, so every gate moves at the same time.",
              "* The return switches take a NOR of the gate and the register's output, so they close only",
              "* after the plate switches open and open before the plate switches close. The ring node then",
              "* never sees a path to ground through both."]
    for bit in range(BITS):
        units = 2 ** bit
        size = scale(bit)
        last = LAST_STAGE * PADDED * size
        middle_stage = FIRST_STAGE * PADDED * size
        first = bit == 0
        lines.append(f"* bit {bit}")
        lines += inverter(f"input{bit}", f"data{bit}", f"c{bit}", 0.42, 0.84,
                          note="minimum, isolates the pin from the register" if first else "")
        lines += flop(f"register{bit}", f"data{bit}", f"held{bit}", size, first)
        lines += inverter(f"stage{bit}", f"gateb{bit}", f"held{bit}", middle_stage, 2 * middle_stage,
                          note="about 2 into the last stage" if first else "")
        lines += inverter(f"gate{bit}", f"gate{bit}", f"gateb{bit}", last, 2 * last,
                          note="about 4 into 16 switch gates and their route" if first else "")
        if units < PADDED:
            lines.append(nfet(f"gatepad{bit}", "vssa", f"gate{bit}", "vssa", SWITCH, multiplier=PADDED - units,
                              note="pads the gate to 16 switch loads" if first else ""))
        lines.append(f"cwire_gate{bit} gate{bit} vssa {round(0.25 * units + 0.5, 2)}f"
                     + (" $ 2.5 um of route a unit and 5 um to the driver" if first else ""))
        lines.append(f"cwire_gateb{bit} gateb{bit} vssa 0.5f")
        lines += nor(f"returndriver{bit}", f"returngate{bit}", f"gate{bit}", f"held{bit}", RETURN / SWITCH * last,
                     note="about 2 into 16 return gates and their route" if first else "")
        if units < PADDED:
            lines.append(nfet(f"returnpad{bit}", "vssa", f"returngate{bit}", "vssa", RETURN, multiplier=PADDED - units,
                              note="pads the return gate to 16 loads" if first else ""))
        lines.append(f"cwire_returngate{bit} returngate{bit} vssa {round(0.25 * units + 0.5, 2)}f")
    return lines


def bank():
    lines = ["", "* switch coarse units to ground, 2^i units for bit i, dealt over the ring nodes in turn",
             "* Each group instance below stands for its identical units in parallel, each unit with its own",
             "* switch and its own return switch, written with the kit's multiplier. While a unit is out, its",
             "* return switch ties the plate to the ring node, so the plate follows the node and never floats.",
             "* It carries only the plate's small offset from the node, so the bank does not damp the ring at",
             "* its operating point, and the ring starts at every code."]
    found = groups()
    for bit in range(BITS):
        lines.append(f"* bit {bit}")
        for node in range(1, 4):
            units = found.get((bit, node), 0)
            if not units:
                continue
            plate = f"plate{bit}_{node}"
            first = (bit, node) == (0, 1)
            lines.append(f"xcoarse{bit}_{node} ring{node} {plate} sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33"
                         + (f" m={units}" if units > 1 else "")
                         + (" $ sets f_low at the fast corner with all 127 units in" if first else ""))
            lines.append(nfet(f"switch{bit}_{node}", plate, f"gate{bit}", "vssa", SWITCH, multiplier=units,
                              note="holds a switched-in plate within about 0.1 V of ground" if first else ""))
            lines.append(nfet(f"return{bit}_{node}", f"ring{node}", f"returngate{bit}", plate, RETURN, multiplier=units,
                              note="minimum, its channel loads the node while the unit is out" if first else ""))
            lines.append(f"cwire_plate{bit}_{node} {plate} vssa {round(0.2 * units, 2)}f"
                         + (" $ 2 um from each plate to its switch" if first else ""))
    return lines


def varactors():
    lines = ["", "* buffer the tracking and dither controls from vdda",
             "* The control lines are p+ inside the vdda well, so they are driven from vdda and never rise above it."]
    controls = [(f"t{unit}", f"track{unit}") for unit in range(TRACKING)] + [("d", "dither")]
    for port, line in controls:
        lines += inverter(f"{line}buf1", f"{line}b", port, 0.42, 0.84, note="minimum, one varactor behind" if port == "t0" else "")
        lines += inverter(f"{line}buf2", line, f"{line}b", 0.42, 0.84)

    lines += ["", "* load the ring with tracking and dither varactors",
              "* A PMOS with its source and drain on the control inverts over most of the cycle only when the control is high."]
    for unit in range(TRACKING):
        node = RINGS[unit % 3]
        note = " $ gate length trades tracking span against the 1 MHz unit limit at the slow corner" if unit == 0 else ""
        lines.append(f"xtrack{unit} track{unit} {node} track{unit} vdda sky130_fd_pr__pfet_01v8 w=0.42 l={VARACTOR_LENGTH} "
                     f"{junctions(0.42)}{note}")
    lines.append(f"xdither dither ring3 dither vdda sky130_fd_pr__pfet_01v8 w=0.42 l={VARACTOR_LENGTH} {junctions(0.42)}")
    lines.append(".ends dco")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clock", choices=RINGS, default=CLOCK, help="ring node that clocks the coarse register")
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    options = parser.parse_args()

    lines = header() + ring() + buffers() + retiming(options.clock) + bank() + varactors()
    options.output.write_text("\n".join(lines) + "\n")
    print(f"dco_netlist: wrote {options.output}, {sum(1 for line in lines if line.startswith('x'))} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())

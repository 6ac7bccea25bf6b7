"""Characterisation decks"""

import re

from benches import loopdeck
from benches.loopdeck import ROOT, STAGES, TOP_OPTIONS, SimulationError, bus

PACKAGE = ROOT / "spice" / "package.spice"
ROUTE = ROOT / "spice" / "route.spice"
TOP = ROOT / "spice" / "umaret.spice"
CODES = 64
GROUNDS = ("vss", "vssa", "vssd")
SUPPLIES = {"vdda": "a", "vddd": "d"}
FLYBACK_START = 100e-12


def subckt_ports(text, name):
    """Port names of a subcircuit, in order, from netlist text."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not match:
        raise SimulationError(f"no subcircuit {name} in the netlist")
    words = match[1].replace("\n+", " ").split()
    return [word.lower() for word in words if "=" not in word]


def instance(label, name, ports, nets=None):
    """An instance line whose nets follow the port names, with some renamed."""
    nets = nets or {}
    names = [nets.get(port, port) for port in ports]
    lines, line = [], f"x{label}"
    for word in names + [name]:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line])


def includes(corner, top=False):
    lines = [f'.include "{corner.header}"', f'.include "{PACKAGE}"', f'.include "{ROUTE}"', f'.include "{corner.netlist}"']
    if top:
        lines.append(f'.include "{TOP}"')
    return "\n".join(lines)


def supplies(nets):
    """Each supply and ground used, fed through its own package pin."""
    lines = ["* supplies through the package"]
    for net, suffix in SUPPLIES.items():
        if net in nets:
            lines += [f"vsupply{suffix} pin{suffix} 0 {{vdd}}", f"xpackage{suffix} pin{suffix} {net} package"]
    for net in GROUNDS:
        if net in nets:
            lines.append(f"xpackage_{net} 0 {net} package")
    return "\n".join(lines)


def ground_of(ports, domain):
    """The ground port that pairs with a supply domain."""
    for name in (f"vss{domain}", "vss"):
        if name in ports:
            return name
    raise SimulationError(f"no ground port among {' '.join(ports)}")


def decap(label, supply, ground):
    return f"xdecap{label} {supply} {ground} decap"


def driven(nodes, levels, resistance="1k"):
    """Static control levels through a resistance like a kit buffer output."""
    lines = []
    for node, level in zip(nodes, levels):
        lines += [f"vdrive_{node} drive_{node} 0 {'{vdd}' if level else 0}", f"rdrive_{node} drive_{node} {node} {resistance}"]
    return lines


def routes(kind, nodes, ground):
    """The top level's route load of one kind on each node."""
    return [f"xroute_{node} {node} {ground} route_{kind}" for node in nodes]


def control_levels(coarse, units):
    return [(coarse >> i) & 1 for i in range(7)] + [1 if i < units else 0 for i in range(63)]


def ckv_loads(ground):
    """The output buffer into its pad, the CKV route and the clock inputs of the blocks on it."""
    return [f"xoutbuf ckv clk_out vdda {ground} outbuf", f"cpad clk_out {ground} 200f", f"xroute_ckv ckv {ground} route_ckv",
            "* clock inputs of the TDC, counter, retimer and divider", f"cinputs ckv {ground} 15f"]


def dco_block(corner, netlist_text):
    """The DCO with its loads and decoupling, controls driven through 1 kOhm, d named d."""
    ports = subckt_ports(netlist_text, "dco")
    ground = ground_of(ports, "a")
    lines = [instance("dco", "dco", ports), *ckv_loads(ground), decap("a", "vdda", ground)]
    if "ring1" in netlist_text.split(".subckt dco", 1)[-1].split(".ends", 1)[0]:
        lines.append(".ic v(xdco.ring1)=0")
    return ports, ground, lines


def dco_sweep_deck(corner, netlist_text, points, step, estimate, growth):
    """The DCO at each (coarse, units) point, one transient each, timing rises 4 to 10.

    Each run lasts 11 expected periods, the first expected at `estimate` and each later one at
    `growth` times the period just measured, and runs again three times as long when rise 10 is missing.
    """
    ports, ground, block = dco_block(corner, netlist_text)
    controls = bus("c", 7) + bus("t", 63)
    lines = [f"* DCO characterisation at {corner.name}", includes(corner), "", supplies({"vdda", ground}), ""]
    lines += driven(controls, control_levels(*points[0])) + driven(["d"], [0]) + block
    half = corner.vdd / 2
    lines += ["", ".control", "set num_threads=1", "save v(ckv)", f"let estimate = {estimate:.6e}"]
    for k, (coarse, units) in enumerate(points):
        for node, level in zip(controls, control_levels(coarse, units)):
            lines.append(f"alter vdrive_{node} dc = {corner.vdd * level:g}")
        meas = f"meas tran span{k} trig v(ckv) val={half:g} rise=4 targ v(ckv) val={half:g} rise=10"
        lines += ["let finish = 11 * estimate", f"tran {step:.4e} $&finish 0 {step:.4e}", f"let span{k} = -1", meas,
                  f"if span{k} < 0", "  destroy all", "  let finish = 3 * finish", f"  tran {step:.4e} $&finish 0 {step:.4e}",
                  f"  {meas}", "end",
                  f"echo point {k} coarse {coarse} units {units} span $&span{k}",
                  f"if span{k} > 0", f"  let estimate = {growth:g} * span{k} / 6", "end", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dither_deck(corner, netlist_text, coarse, units, step, windows):
    """The DCO at one point with d stepped 0, 1, 0 at the given times, CKV saved."""
    ports, ground, block = dco_block(corner, netlist_text)
    switches = windows["switches"]
    pairs = ["0 0"]
    for k, when in enumerate(switches):
        level = "{vdd}" if k % 2 == 0 else "0"
        before = "0" if k % 2 == 0 else "{vdd}"
        pairs += [f"{when - 25e-12:.6e} {before}", f"{when + 25e-12:.6e} {level}"]
    lines = [f"* Dither unit weight at {corner.name}", includes(corner), "", supplies({"vdda", ground}), ""]
    lines += driven(bus("c", 7) + bus("t", 63), control_levels(coarse, units))
    lines += ["* d through 1 kOhm like the modulator's output", f"vdrive_d drive_d 0 pwl({' '.join(pairs)})", "rdrive_d drive_d d 1k"]
    lines += routes("d", ["d"], ground)
    lines += block
    lines += ["", ".control", "set num_threads=1", "set filetype=binary", "save v(ckv) v(d)",
              f"tran {step:.4e} {windows['stop']:.6e} 0 {step:.4e}", "write dco_dither.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value}" for time, value in points) + ")"


def disturbance_deck(corner, netlist_text, coarse, units, step, pause, pause_rises, offsets, switch, word, stop):
    """The DCO with the modulator on its own clock, all supplies through the package.

    The run pauses once the ring has settled, takes its period from the five periods before rise
    `pause_rises`, and then places each CKD rising edge at its offset in DCO periods from the last CKV
    rise, and the word change at `switch` periods.
    """
    ports, ground, block = dco_block(corner, netlist_text)
    sdm_ports = subckt_ports(netlist_text, "sdm")
    sdm_ground = ground_of(sdm_ports, "d")
    nets = {"vdda", ground, "vddd", sdm_ground}
    lines = [f"* Dither disturbance at {corner.name}", includes(corner), "", supplies(nets), ""]
    lines += driven(bus("c", 7) + bus("t", 63), control_levels(coarse, units))
    lines += block
    lines += [decap("d", "vddd", sdm_ground), instance("sdm", "sdm", sdm_ports)]
    lines += routes("ckd", ["ckd"], sdm_ground) + routes("f", bus("f", 3), sdm_ground) + routes("d", ["d"], sdm_ground)

    # Corners of the clock and the word, in DCO periods from the last CKV rise
    edge = 40e-12
    clock = []
    for k, offset in enumerate(offsets):
        following = offsets[k + 1] if k + 1 < len(offsets) else offset + 3.0
        fall = 0.5 * (offset + following)
        clock += [(offset, -edge / 2, 0), (offset, edge / 2, 1), (fall, -edge / 2, 1), (fall, edge / 2, 0)]

    # Hold both sources idle with as many corners as they will be given
    def idle(count):
        return "pwl(0 0 " + " ".join(f"{stop + 1e-9 * (k + 1):.6e} 0" for k in range(count)) + ")"

    lines += ["* modulator clock through 100 Ohm like the line's output, placed once the ring runs",
              f"vclock clock_source 0 {idle(len(clock))}", "rclock clock_source ckd 100",
              "* word through 1 kOhm like a kit buffer output"]
    for bit in range(3):
        lines += [f"vword{bit} word{bit}_source 0 {idle(2)}", f"rword{bit} word{bit}_source f{bit} 1k"]
    half = corner.vdd / 2
    control = ["", ".control", "set num_threads=1", "set filetype=binary", "save v(ckv) v(ckd) v(d) v(f0) v(f1) v(f2)",
               f"stop when time > {pause:.6e}", f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
               f"meas tran ckv_last when v(ckv)={half:g} rise=last",
               f"meas tran ckv_span trig v(ckv) val={half:g} rise={pause_rises - 5} targ v(ckv) val={half:g} rise={pause_rises}",
               "let measured = ckv_span / 5", "echo ring period before the clock starts $&measured s"]
    for k, (offset, shift, _) in enumerate(clock):
        control.append(f"let clock{k} = ckv_last + {offset:.6f} * measured + {shift:.4e}")
    pairs = " ".join(f"$&clock{k} {corner.vdd * level:g}" for k, (_, _, level) in enumerate(clock))
    control.append(f"alter @vclock[pwl] = [ 0 0 {pairs} ]")
    control += [f"let word_a = ckv_last + {switch:.6f} * measured - 25p", f"let word_b = ckv_last + {switch:.6f} * measured + 25p"]
    for bit in range(3):
        if (word >> bit) & 1:
            control.append(f"alter @vword{bit}[pwl] = [ 0 0 $&word_a 0 $&word_b {corner.vdd:g} ]")
    control += ["delete all", "resume", "write dco_disturbance.raw", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def retimer_deck(corner, netlist_text, period, edge, references, stop, step):
    """The retimer on an ideal CKV, with FREF placed at the given times."""
    ports = subckt_ports(netlist_text, "retimer")
    ground = ground_of(ports, "d")
    lines = [f"* Retimer sampling point at {corner.name}", includes(corner), "", supplies({"vddd", ground}), "",
             decap("d", "vddd", ground)]
    lines += ["* CKV through 100 Ohm, FREF through 50 Ohm",
              f"vckv ckv_source 0 pulse(0 {{vdd}} {period:.6e} {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})",
              "rckv ckv_source ckv 100", *routes("ckv", ["ckv"], ground)]
    points = [(0.0, "0")]
    for rise, fall in references:
        points += [(rise - 15e-12, "0"), (rise + 15e-12, "{vdd}"), (fall - 15e-12, "{vdd}"), (fall + 15e-12, "0")]
    lines += [f"vreference fref_source 0 {pwl(points)}", "rreference fref_source fref 50", *routes("fref", ["fref"], ground)]
    lines += [f"vcount_{node} {node} 0 0" for node in bus("cnt", 6)]
    lines.append(instance("retimer", "retimer", ports))
    lines += ["* route to the logic and its flip-flop input on each output", *routes("ckr", ["ckr"], ground)]
    lines += routes("cv", bus("cv", 6), ground)
    lines += [f"xlogic_{node} {node} {ground} logic_input" for node in bus("cv", 6) + ["ckr"]]
    lines += ["", ".control", "set num_threads=1", "set filetype=binary", "save v(ckv) v(fref) v(ckr)",
              f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", "write retimer.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def top_deck(corner, netlist_text, coarse, units, code, reference_period, high, start, stop, step, taps, flyback_taps):
    """The whole top level with static controls, FREF fast enough to give several TDC words."""
    ports = subckt_ports(TOP.read_text(), "umaret")
    nets = set(ports)
    lines = [f"* Top level characterisation at {corner.name}", includes(corner, top=True), "", supplies(nets), ""]
    controls = bus("c", 7) + bus("t", 63) + bus("f", 3) + bus("code", 6)
    levels = control_levels(coarse, units) + [0, 0, 0] + [(code >> i) & 1 for i in range(6)]
    lines += driven(controls, levels)
    lines += ["* fast reference through 50 Ohm, low long enough for an edge to cross the TDC chain",
              f"vreference fsource 0 pulse(0 {{vdd}} {start:.6e} 30p 30p {high - 30e-12:.4e} {reference_period:.4e})",
              "rreference fsource fref 50", ""]
    lines.append(instance("top", "umaret", ports))
    ground = "vssd" if "vssd" in nets else "vss"
    pad = "vssa" if "vssa" in nets else ground
    lines += ["* output pad", f"cpad clk_out {pad} 200f", "* logic flip-flop inputs"]
    lines += [f"xlogic_{node} {node} {ground} logic_input" for node in bus("q", STAGES) + bus("cv", 6) + ["ckr"]]
    if re.search(r"\bring1\b", netlist_text):
        lines.append(".ic v(xtop.xdco.ring1)=0")
    saved = ["v(clk_out)", "v(xtop.ckv)", "v(fref)", "v(ckr)", "v(xtop.ckd0)", "v(xtop.ckd)"]
    saved += [f"v({node})" for node in bus("q", STAGES)]
    saved += [f"v(xtop.xtdc.{node})" for node in taps] + [f"v(xtop.xfly.{node})" for node in flyback_taps]
    lines += ["", ".control", "set num_threads=1", "set filetype=binary"]
    for k in range(0, len(saved), 40):
        lines.append("save " + " ".join(saved[k:k + 40]))
    lines += [TOP_OPTIONS, f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", "write top_characterisation.raw", "rusage all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def flyback_deck(corner, netlist_text, conditions, code, last, period, edge, stop, step):
    """The flyback line at one code, its bias and the modulator's clock input, one transient for each condition.

    conditions: (name, supply in V, temperature in C). Each run ends once the first CKD0 edge has
    reached tap `last`, or at `stop`, and writes flyback_NAME.raw with taps 0 to `last`.
    """
    ports = subckt_ports(netlist_text, "flyback")
    ground = ground_of(ports, "d")
    lines = [f"* Flyback line at supply and temperature ends at {corner.name}", includes(corner), "",
             supplies({"vddd", ground}), "", decap("d", "vddd", ground)]
    lines += driven(bus("code", 6), [(code >> i) & 1 for i in range(6)]) + driven(bus("f", 3), [0, 0, 0])

    def clock(supply):
        return f"0 {supply} {FLYBACK_START:.3e} {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e}"

    lines += ["* CKD0 through 200 Ohm like the divider's output", f"vclock clock_source 0 pulse({clock('{vdd}')})",
              "rclock clock_source ckd0 200", f"xbias pbias nbias vddd {ground} bias",
              instance("fly", "flyback", ports, {"a": "ckd0", "y": "ckd"}),
              "* the modulator as the line's load", f"xsdm ckd f0 f1 f2 d vddd {ground} sdm"]
    lines += routes("ckd0", ["ckd0"], ground) + routes("bias", ["pbias", "nbias"], ground) + routes("code", bus("code", 6), ground)
    lines += routes("f", bus("f", 3), ground) + routes("ckd", ["ckd"], ground)
    saved = ["v(ckd0)", "v(ckd)", "v(vddd)"] + [f"v(xfly.tap{k})" for k in range(last + 1)]
    # The raised iteration limit lets the operating point converge without gmin stepping, which took about
    # 20 s a run at typical
    lines += ["", ".control", "set num_threads=1", "set filetype=binary", TOP_OPTIONS]

    # Supply and temperature of each run
    # Give the save list again for every run, because delete all drops it with the stop condition.
    high = [f"drive_code{i}" for i in range(6) if (code >> i) & 1]
    for name, supply, temperature in conditions:
        lines += [f"echo flyback run {name} at {supply:g} V and {temperature:g} C", f"alter vsupplyd dc = {supply:g}"]
        lines += ["save " + " ".join(saved[k:k + 40]) for k in range(0, len(saved), 40)]
        lines += [f"alter v{node} dc = {supply:g}" for node in high]
        lines += [f"alter @vclock[pulse] = [ {clock(f'{supply:g}')} ]", f"option temp={temperature:g}",
                  f"stop when v(xfly.tap{last}) > {0.9 * supply:g}",
                  f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"write flyback_{name}.raw", "delete all", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_frequency_deck(corner, coarse, units, fraction, code, pause, cycles, seen, stop, step, name):
    """The whole top level as the loop runs it, with static controls and the modulator dithering.

    The controls come through the loop's kit buffers on vddd, and FREF is held low until `pause` and then
    placed `seen` of a DCO period before a CKV rise for `cycles` reference cycles.
    """
    source, placement = loopdeck.aligned_reference(corner, loopdeck.reference_points(cycles), pause, stop, seen)
    lines = [f"* DCO frequency under the loop's conditions at {corner.name}", corner.includes(), f'.include "{TOP}"',
             "", loopdeck.supplies(corner), "", source, ""]

    # Logic levels into the kit buffers
    targets = bus("c", 7) + bus("t", 63) + bus("f", 3) + bus("code", 6)
    levels = control_levels(coarse, units) + [(fraction >> i) & 1 for i in range(3)] + [(code >> i) & 1 for i in range(6)]
    lines.append("* logic outputs held at the word under test")
    lines += [f"vlogic_{node} l{node} 0 {'{vdd}' if level else 0}" for node, level in zip(targets, levels)]
    lines += loopdeck.buffered([f"l{node}" for node in targets], targets)
    lines.append("")

    lines.append(loopdeck.top_instance({"c": bus("c", 7), "t": bus("t", 63), "f": bus("f", 3), "code": bus("code", 6)}))
    lines += loopdeck.loads()
    start = loopdeck.ring_start(corner)
    if start:
        lines.append(start.format("xtop.xdco."))
    lines += ["", ".control", "set num_threads=1", "set filetype=binary",
              "save v(xtop.ckv) v(fref) v(xtop.d) v(xtop.ckd)", TOP_OPTIONS,
              f"stop when time > {pause:.6e}", f"tran 1p {stop:.6e} 0 {step:.4e}"]
    lines += placement + ["delete all", "resume", f"write {name}.raw", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"

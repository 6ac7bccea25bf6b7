"""DCO noise decks"""

import re
from pathlib import Path

from benches.loopdeck import ROOT, SimulationError, bus
from model.decks import ckv_loads


# Subcircuit the decks instantiate in place of the DCO, with its ring nodes brought out as ports
PROBE = "dco_noise_probe"


def subcircuit(text, name):
    """Return (ports, body) of one subcircuit in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends\b", joined, re.S | re.M | re.I)
    if not match:
        raise SimulationError(f"the netlist holds no subcircuit {name}")
    ports = [port for port in match[1].split() if "=" not in port]
    return ports, match[2]


def ring_nodes(body):
    """Nodes of the ring, ring1 to ringN in order."""
    found = sorted({int(number) for number in re.findall(r"(?<![\w.])ring(\d+)(?![\w.])", body)})
    if len(found) < 3 or len(found) % 2 == 0 or found != list(range(1, len(found) + 1)):
        raise SimulationError(f"the DCO's ring nodes are not ring1 to an odd ringN (found {found})")
    return [f"ring{number}" for number in found]


def probe_subcircuit(netlist):
    """Copy the netlist's DCO as the probe subcircuit, ring nodes appended to its ports."""
    ports, body = subcircuit(Path(netlist).read_text(errors="replace"), "dco")
    rings = ring_nodes(body)
    text = f".subckt {PROBE} {' '.join(ports + rings)}\n{body}.ends {PROBE}\n"
    return text, ports, rings


def port_node(port):
    """Top-level node of a DCO port: every ground pin returns through the one vss package pin."""
    return "vss" if port.startswith("vss") else port


def control_levels(coarse, units):
    levels = {f"c{i}": (coarse >> i) & 1 for i in range(7)}
    levels.update({f"t{i}": int(i < units) for i in range(63)})
    return levels


def dco_with_loads(corner, netlist, coarse, units):
    """The probe DCO at one coarse code and tracking count, loaded and supplied as on the chip."""
    probe, ports, rings = probe_subcircuit(netlist)
    levels = control_levels(coarse, units)
    unknown = [port for port in ports if not (port in levels or port in ("d", "ckv") or port.startswith(("vdd", "vss")))]
    if unknown:
        raise SimulationError("the DCO has ports that the noise decks do not drive: " + " ".join(unknown))
    lines = [f'.include "{corner.header}"', f'.include "{ROOT / "spice" / "package.spice"}"',
             f'.include "{ROOT / "spice" / "route.spice"}"',
             f'.include "{netlist}"', "", probe]

    # Feed the supplies through the package
    supplies = sorted({port_node(port) for port in ports if port.startswith("vdd")})
    lines.append("* supplies through the package, decoupled on chip")
    for supply in supplies:
        lines += [f"vsupply_{supply} pin_{supply} 0 {{vdd}}", f"xpackage_{supply} pin_{supply} {supply} package",
                  f"xdecap_{supply} {supply} vss decap"]
    lines.append("xpackage_vss 0 vss package")

    # Drive the controls through 1 kOhm like a kit buffer
    lines.append("* controls through 1 kOhm, like a kit buffer output")
    for node in bus("c", 7) + bus("t", 63):
        level = "{vdd}" if levels[node] else "0"
        lines += [f"vdrive_{node} drive_{node} 0 {level}", f"rdrive_{node} drive_{node} {node} 1k"]
    lines.append("rdither d 0 1k")

    # Load the ring as the chip does
    lines.append(f"xdco {' '.join(port_node(port) for port in ports + rings)} {PROBE}")
    lines += ckv_loads("vss")
    return "\n".join(lines), rings


def kick_deck(corner, netlist, coarse, units, plan):
    """One transient of the free-running ring with a charge kick in each slot of the plan.

    The run pauses after the warm-up, measures the period and the last ring1 rise, places every kick
    from them and resumes, so the kicks land at the planned phases of the cycle.
    """
    body, rings = dco_with_loads(corner, netlist, coarse, units)
    level = corner.vdd / 2
    lines = [f"* DCO impulse sensitivity at {corner.name}", body, ""]
    lines.append("* kicks into each ring node, placed once the ring has settled")
    for node in rings:
        idle = " ".join(f"{plan['stop'] + 1e-9 * (k + 1):.6e} 0" for k in range(3 * len(plan["kicks"][node])))
        lines.append(f"ikick_{node} 0 {node} pwl(0 0 {idle})")
    lines.append(f".ic v({rings[0]})=0")

    saved = " ".join(f"v({node})" for node in rings)
    control = [".control", "set filetype=binary", f"save {saved}", f"stop when time > {plan['pause']:.6e}",
               f"tran {plan['step']:.4e} {plan['stop']:.6e} 0 {plan['step']:.4e}",
               f"meas tran period_start when v({rings[0]})={level:g} rise={plan['count_from']}",
               f"meas tran period_end when v({rings[0]})={level:g} rise={plan['count_to']}",
               f"let period = (period_end - period_start) / {plan['count_to'] - plan['count_from']}",
               f"meas tran last_rise when v({rings[0]})={level:g} rise=last",
               "let base = last_rise + 2 * period",
               "echo period $&period last rise $&last_rise base $&base"]

    # Place each triangle from the measured period
    half = plan["width"] / 2
    for node in rings:
        values = []
        for number, (slot, phase, charge) in enumerate(plan["kicks"][node]):
            centre = f"kick_{node}_{number}"
            control.append(f"let {centre} = base + ({slot * plan['spacing'] + phase:.6f}) * period")
            control.append(f"echo kick {node} {number} at $&{centre} charge {charge:.4e}")
            for side, offset in (("a", -half), ("b", 0.0), ("c", half)):
                control.append(f"let {centre}{side} = {centre} + {offset:.4e}")
            values.append(f"$&{centre}a 0 $&{centre}b {charge / half:.6e} $&{centre}c 0")
        control.append(f"alter @ikick_{node}[pwl] = [ 0 0 {' '.join(values)} ]")
    control += ["delete all", "resume", "write kicks.raw", "rusage all", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def bias_noise_deck(corner, netlist, coarse, units, points, frequencies):
    """.noise of every ring node's short-circuit current with the ring held at each bias point.

    KLU breaks .noise in ngspice, so this deck runs on the sparse solver.
    """
    body, rings = dco_with_loads(corner, netlist, coarse, units)
    start, stop, per_decade = frequencies
    lines = [f"* DCO device noise at bias points of the cycle at {corner.name}", body, "", ".option sparse",
             "* ring held at the bias point, each node's current read as a voltage"]
    for k, node in enumerate(rings):
        lines += [f"vhold_{node} {node} 0 {points[0][k]:.6f}", f"hsense_{node} sense_{node} 0 vhold_{node} 1"]
    lines += ["* input of the noise analysis, not connected", "vnoiseinput noiseinput 0 dc 0 ac 1"]

    # Drop each run's plots once written, because every plot keeps a vector for each device's noise and
    # together they filled several gigabytes. The spectral plot is then always noise1.
    control = [".control", "set filetype=binary", "option sparse"]
    run = 0
    for j, levels in enumerate(points):
        for k, node in enumerate(rings):
            control.append(f"alter vhold_{node} dc = {levels[k]:.6f}")
        for node in rings:
            control += [f"noise v(sense_{node}) vnoiseinput dec {per_decade} {start:g} {stop:g} 1",
                        "setplot noise1", f"write bias{j}_{node}.raw", "destroy all", f"echo noise run {run} done"]
            run += 1
    control += ["rusage all", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"

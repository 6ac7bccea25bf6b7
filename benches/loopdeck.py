"""Loop bench decks and runs"""

import fcntl
import os
import re
import subprocess
import time
from contextlib import contextmanager, nullcontext
from pathlib import Path

import numpy as np


ROOT = Path(__file__).resolve().parent.parent
BEHAVIOURAL = ROOT / "benches" / "behavioural"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4")

REFERENCE = 50e6
STAGES = 112

# Solver options of the top-level decks
# At the slow corner the operating point needs several hundred Newton iterations from its first guess. With the
# default limit of 100, gmin and source stepping both failed and ngspice fell back on a transient operating point,
# which follows the ring for microseconds, so a run that falls back on it is refused.
# The direct Newton attempt is skipped, because with the coarse plates' kit resistors it diverges to 1e156 V or
# more and the resistor's expression prints an error before gmin stepping takes over. Gmin stepping alone gives
# the same operating point to ten digits at all three corners.
TOP_OPTIONS = "option klu itl1=1000 noopiter"
TRANSIENT_OPERATING_POINT = "Transient op started"

# Keep the default truncation tolerance with the logic in the deck
# ngspice lowers trtol from 7 to 1 for the whole circuit as soon as it holds an XSPICE device, which cost the
# loop run about 40% more time points, a fifth of them rejected, and ran the ring under another step control
# than its characterisation. Device bypass stays off, because it moved the ring by about 900 ppm.
LOGIC_TOLERANCE = "set xtrtol=7"

# Log lines that void a run
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                   r"^Too (few|many) parameters for subcircuit|Cannot open|time reversal")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
REDUCED_TOLERANCE = "Reducing trtol"
STATISTICS = {"points": "Transient timepoints", "accepted": "Accepted timepoints", "rejected": "Rejected timepoints",
              "iterations": "Transient iterations"}


class SimulationError(RuntimeError):
    """An ngspice or Icarus run that failed or left no result."""


def bus(name, width):
    return [f"{name}{i}" for i in range(width)]


def log(text):
    print(text, flush=True)


class Corner:
    """Settings of one sign-off run, read from the environment."""

    def __init__(self):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        self.name = os.environ.get("SIGNOFF_CORNER", "typical")
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.ratio = int(os.environ.get("SIGNOFF_RATIO", "20"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.fnom = self.ratio * REFERENCE
        self.cpu = {}
        self.points = {}
        self.urgent = False

    def includes(self, netlist=True):
        lines = [f'.include "{self.header}"', f'.include "{ROOT / "spice" / "package.spice"}"',
                 f'.include "{ROOT / "spice" / "route.spice"}"']
        if netlist:
            lines.append(f'.include "{self.netlist}"')
        lines.append(f'.include "{self.folder / "kit_cells.spice"}"')
        return "\n".join(lines)


def write_cells(folder):
    """Copy the kit cells that the benches use into the run folder."""
    text = KIT_CELLS.read_text()
    found = []
    for name in CELLS:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M | re.I)
        if not match:
            raise SimulationError(f"{name} is not in {KIT_CELLS}")
        found.append(match[0])
    (folder / "kit_cells.spice").write_text("* Kit cells\n" + "\n\n".join(found) + "\n")


def statistics(text):
    """Time point and iteration counts from the last rusage report of a log."""
    found = {}
    for key, label in STATISTICS.items():
        values = re.findall(rf"^{label}\s*=\s*(\d+)\s*$", text, re.M)
        if not values:
            raise SimulationError(f"the log holds no '{label}' line")
        found[key] = int(values[-1])
    if found["accepted"] + found["rejected"] != found["points"]:
        raise SimulationError(f"the log's time point counts do not add up: {found}")
    return found


# Memory slots of the top-level decks
# A deck of the whole top level holds about 2.9 GB, so every bench that runs one first takes a slot of 4 GB, and
# no more run at once than the machine's memory holds. The slots are lock files that the benches of one checkout
# share. The last slot is kept for the loop bench's transistor runs: with six characterisation decks of 2.9 GB
# and the block benches of a twelve-job sign-off beside them, a 24 GB machine ran out of memory.
TOP_LEVEL = "umaret.spice"
SLOT_BYTES = 4e9
SLOT_FOLDER = ROOT / "build" / "slots"


def slot_count():
    memory = os.sysconf("SC_PAGE_SIZE") * os.sysconf("SC_PHYS_PAGES")
    return max(1, int(memory // SLOT_BYTES))


def shared_slot_count(count=None):
    """Slots open to every top-level deck but the loop bench's transistor runs, which may take them all."""
    return max(1, (count or slot_count()) - 1)


# Priority of the decks on the loop bench's serial path
# The DCO sweep, its dither run, the loop-condition run and the transistor runs follow one another at each
# corner and set the length of a sign-off run, while the block benches beside them can wait. Started by root,
# these decks run at a raised priority; for any other user they run at the normal one, which only makes the run
# longer.
URGENT = re.compile(r"dco_coarse|dco_fine|dco_dither|loop_frequency_\d+|lock_run|window_run|twin_run")
URGENT_NICE = -5


def raise_priority(pid, name, setter=os.setpriority):
    """Raise one process's priority, or log why it stays at the normal one."""
    try:
        setter(os.PRIO_PROCESS, pid, URGENT_NICE)
    except OSError as error:
        log(f"* {name} runs at the normal priority: {error}")
        return False
    return True


def take_slot(folder, count):
    """Lock one free slot file and return its open handle, or None when every slot is held."""
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(count):
        handle = open(folder / f"slot{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


@contextmanager
def memory_slot(name, folder=SLOT_FOLDER, count=None, pause=2.0):
    """Hold a slot while the block runs, waiting for one to free."""
    count = count or slot_count()
    handle = take_slot(folder, count)
    if handle is None:
        log(f"* {name} waits for one of {count} top-level slots")
        while handle is None:
            time.sleep(pause)
            handle = take_slot(folder, count)
    try:
        yield
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


# Launch gate
# Other decks, such as the block benches and the phase-noise decks, also grow to a few GB, so a deck starts only
# once the memory it needs is free, one start at a time, and after a top-level deck the next start waits until
# that deck has built its circuit.
LAUNCH_SETTLE = 20.0
TOP_LEVEL_NEED = 6e9
DECK_NEED = 3e9


def available_memory(path="/proc/meminfo"):
    """MemAvailable in bytes."""
    text = Path(path).read_text()
    found = re.search(r"^MemAvailable:\s+(\d+) kB", text, re.M)
    if not found:
        raise SimulationError(f"{path} gives no MemAvailable")
    return int(found[1]) * 1024


@contextmanager
def launch_gate(name, need, folder=SLOT_FOLDER, pause=2.0, settle=LAUNCH_SETTLE, memory=available_memory):
    """Start one deck at a time, once `need` bytes are free, and hold the next start while this one builds."""
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "launch", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            if memory() < need:
                log(f"* {name} waits for {need / 1e9:.0f} GB of free memory")
                while memory() < need:
                    time.sleep(pause)
            yield
            time.sleep(settle)
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def run_spice(corner, name, text, raw=False, span=None, transistor=False):
    """Run one deck in the run folder and return its log, raising on any failure.

    With span (the simulated time in seconds) the deck must end in rusage all, and its time points are logged.
    A transistor run of the loop bench may take the memory slot that other top-level decks leave free.
    """
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    logfile = corner.folder / f"{name}.log"

    # Take the CPU time from this child alone, because two runs may go side by side
    top = TOP_LEVEL in text
    slot = nullcontext()
    if top:
        slot = memory_slot(name) if transistor else memory_slot(name, count=shared_slot_count())
    with slot, open(logfile, "w") as out:
        with launch_gate(name, TOP_LEVEL_NEED if top else DECK_NEED, settle=LAUNCH_SETTLE if top else 0.0):
            process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=corner.folder, stdout=out,
                                       stderr=subprocess.STDOUT)
            if corner.urgent and URGENT.fullmatch(name):
                raise_priority(process.pid, name)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    corner.cpu[name] = cpu
    text = logfile.read_text(errors="replace")
    errors = [line.strip()[:200] for line in text.split("\n") if ERROR.search(line) and not FAILED_MEASURE.match(line)]
    if returncode != 0 or errors:
        raise SimulationError(f"{name} failed (exit {returncode}): " + "; ".join(errors[:3]) + f"; see {logfile}")
    if raw and not (corner.folder / f"{name}.raw").is_file():
        raise SimulationError(f"{name} wrote no waveforms; see {logfile}")
    if REDUCED_TOLERANCE in text:
        raise SimulationError(f"{name} ran with trtol lowered for its XSPICE devices; see {logfile}")
    if span is None:
        log(f"* run {name}: {cpu:.1f} s CPU")
        return text

    # Time points of a long run
    counts = statistics(text)
    corner.points[name] = counts
    log(f"* run {name}: {cpu:.1f} s CPU, {counts['points']} time points over {span * 1e9:.1f} ns "
        f"({counts['points'] / (span * 1e9):.1f} a ns), {counts['rejected']} rejected, "
        f"{counts['iterations'] / counts['points']:.2f} iterations a point, {cpu / counts['points'] * 1e3:.1f} ms CPU a point")
    return text


def compile_logic(corner, top, defines, name=None):
    """Compile the logic and the co-simulation top with Icarus into the run folder, as NAME.vvp when named."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    wrapper = ROOT / "benches" / "cosim" / "umaret_cosim.sv"
    if not sources or not wrapper.is_file():
        raise SimulationError("the logic (rtl/*.sv and benches/cosim/umaret_cosim.sv) is missing")
    output = corner.folder / f"{name or top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)]
    command += [f"-D{key}={value}" for key, value in defines.items()]
    command += [str(path) for path in sources]
    command += [str(wrapper), str(BEHAVIOURAL / "loop_tops.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed: {done.stderr.strip()[:600]}")
    return output.name


def vector_nodes(ports):
    """Node names of a d_cosim vector, ports in declaration order and each port MSB first."""
    nodes = []
    for names in ports:
        nodes += list(reversed(names))
    return " ".join(nodes)


def read_raw(path):
    """Return {vector name: array} from an ngspice binary raw file."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
    count = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", header.split("Variables:", 2)[-1], re.M)[:count]
    if "complex" in header.split("Flags:")[1].split("\n")[0] or len(names) != count:
        raise SimulationError(f"{path} has an unexpected layout")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len("Binary:\n"))
    if body.size < points * count:
        raise SimulationError(f"{path} is cut short")
    table = body[:points * count].reshape(points, count)
    return {name.lower(): table[:, i].copy() for i, name in enumerate(names)}


def decode_bus(raw, names, times, threshold):
    """Read a bus of bridged logic outputs at the given times, LSB first, as an unsigned integer."""
    time = raw["time"]
    value = np.zeros(len(times), dtype=np.int64)
    for bit, name in enumerate(names):
        level = np.interp(times, time, raw[f"v({name})"])
        value |= (level > threshold).astype(np.int64) << bit
    return value


def tracking_word(raw, times, threshold):
    """Tracking word at the bank inputs, from the thermometer and fraction nodes read as bits."""
    time = raw["time"]
    units = sum((np.interp(times, time, raw[f"v(t{i})"]) > threshold).astype(float) for i in range(63))
    return units + decode_bus(raw, bus("f", 3), times, threshold) / 8.0


def supplies(corner):
    """Package pins from the corner's supply, with a measurable source on each."""
    source = "{vdd}"
    return "\n".join([
        "* supplies through the package",
        f"vsupplya pina 0 {source}",
        f"vsupplyd pind 0 {source}",
        "xpackagea pina vdda package",
        "xpackaged pind vddd package",
        "xpackagesa 0 vssa package",
        "xpackagesd 0 vssd package",
    ])


def reference_points(cycles, step_cycle=None, step=0.0, edge=30e-12):
    """FREF corners as (time from the first rising edge, high), with an optional phase step in seconds."""
    period = 1.0 / REFERENCE
    points = []
    for k in range(cycles + 1):
        shift = step if step_cycle is not None and k >= step_cycle else 0.0
        rise = k * period + shift
        fall = rise + period / 2
        points += [(rise - edge / 2, 0), (rise + edge / 2, 1), (fall - edge / 2, 1), (fall + edge / 2, 0)]
    return points


def aligned_reference(corner, points, pause, stop, seen):
    """FREF held low until the pause, then placed so that the next CKV rise follows it by `seen` of a period."""
    period = 1.0 / corner.fnom
    idle = " ".join(f"{stop + 1e-9 * (k + 1):.6e} 0" for k in range(len(points)))
    source = ["* reference through a 50 Ohm source, placed once the ring has run",
              f"vreference fsource 0 pwl(0 0 {idle})", "rreference fsource fref 50"]
    control = [f"meas tran ckv_last when v(xtop.ckv)={corner.vdd / 2:g} rise=last",
               f"let first = ckv_last + {period * (1.0 - seen):.6e}",
               f"while first < {pause + 0.1 * period:.6e}",
               f"  let first = first + {period:.6e}",
               "end",
               "echo first FREF edge at $&first s"]
    control += [f"let corner{k} = first + {when:.6e}" for k, (when, _) in enumerate(points)]
    pairs = " ".join(f"$&corner{k} {corner.vdd * high:g}" for k, (_, high) in enumerate(points))
    control.append(f"alter @vreference[pwl] = [ 0 0 {pairs} ]")
    return "\n".join(source), control


def bridge_models(vvp, delay):
    return "\n".join([
        "* bridges at the logic boundary",
        ".model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        ".model fromlogic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={delay:g}",
    ])


def buffered(names, targets):
    """Drive block inputs from bridged logic outputs through kit buffers."""
    lines = []
    for name, target in zip(names, targets):
        lines.append(f"xbuffer_{target} {name} vssd vssd vddd vddd {target} sky130_fd_sc_hd__buf_1")
    return lines


def q_ports(prefix):
    """The TDC word as the four 28-bit ports of the co-simulation tops, LSB port first."""
    return [[f"{prefix}{28 * port + bit}" for bit in range(28)] for port in range(4)]


def t_ports(prefix):
    return [[f"{prefix}{21 * port + bit}" for bit in range(21)] for port in range(3)]


def ring_start(corner):
    """Hold one ring node low in the operating point, so every transient starts at once."""
    text = (ROOT / "spice" / "dco.spice").read_text()
    return ".ic v({}ring1)=0" if re.search(r"\bring1\b", text) else ""


def top_instance(control):
    """The top level with every analog block, control nodes named by the caller."""
    ports = ["fref"] + control["c"] + control["t"] + control["f"] + control["code"] + bus("q", STAGES)
    ports += ["ckr"] + bus("cv", 6) + ["clk_out", "vdda", "vssa", "vddd", "vssd", "umaret"]
    return "xtop " + " ".join(ports)


def loads():
    """The output pad and a logic flip-flop input on each q, cv and ckr, whose routes the top level holds."""
    lines = ["* output pad", "cpad clk_out vssa 200f", "* logic flip-flop inputs"]
    lines += [f"xlogic_{node} {node} vssd logic_input" for node in bus("q", STAGES) + bus("cv", 6) + ["ckr"]]
    return lines


def transistor_stop(corner, pause, cycles):
    """End of a transistor loop run, half a reference cycle after its last counted FREF edge."""
    return pause + 1.0 / corner.fnom + (cycles + 0.5) / REFERENCE


def transistor_deck(corner, vvp, cycles, pause, seen, maximum_step, name, step_cycle=None, step=0.0,
                    logic_delay=100e-12):
    """The closed loop on the RTL with every analog block as transistors."""
    # The run pauses once the ring has settled, reads the last CKV rise and only then places FREF, because the
    # ring's phase at that time is known from no other run.
    stop = transistor_stop(corner, pause, cycles)
    source, placement = aligned_reference(corner, reference_points(cycles, step_cycle, step), pause, stop, seen)
    lines = [f"* Loop on transistors at {corner.name}", corner.includes(),
             f'.include "{ROOT / "spice" / "umaret.spice"}"', "",
             supplies(corner), "",
             source, "",
             "* reset released before the first reference edge",
             f"vreset reset 0 pwl(0 0 {pause / 2:.4e} 0 {pause / 2 + 50e-12:.4e} {{vdd}})", "",
             bridge_models(vvp, logic_delay), ""]

    # Bridge the logic inputs
    analog_in = ["fref", "reset"] + bus("cv", 6) + bus("q", STAGES)
    digital_in = ["d" + node for node in analog_in]
    lines.append(f"ainputs [{' '.join(analog_in)}] [{' '.join(digital_in)}] tologic")
    inputs = vector_nodes([["dfref"], ["dreset"], bus("dcv", 6)] + q_ports("dq"))
    outputs = vector_nodes([bus("dc", 7)] + t_ports("dt") + [bus("df", 3), bus("dcode", 6), ["dlock"], bus("dphe", 16)])
    lines.append(f"alogic [{inputs}] [{outputs}] logic")

    # Bring the outputs back through kit buffers
    digital_out = bus("dc", 7) + bus("dt", 63) + bus("df", 3) + bus("dcode", 6) + ["dlock"] + bus("dphe", 16)
    analog_out = bus("lc", 7) + bus("lt", 63) + bus("lf", 3) + bus("lcode", 6) + ["lock"] + bus("phe", 16)
    lines.append(f"aoutputs [{' '.join(digital_out)}] [{' '.join(analog_out)}] fromlogic")
    driven = bus("c", 7) + bus("t", 63) + bus("f", 3) + bus("code", 6)
    lines += buffered(bus("lc", 7) + bus("lt", 63) + bus("lf", 3) + bus("lcode", 6), driven)
    lines.append("")

    control = {"c": bus("c", 7), "t": bus("t", 63), "f": bus("f", 3), "code": bus("code", 6)}
    lines.append(top_instance(control))
    lines += loads()
    start_line = ring_start(corner)
    if start_line:
        lines.append(start_line.format("xtop.xdco."))

    saved = ["v(clk_out)", "v(xtop.ckv)", "v(fref)", "v(lock)", "i(vsupplya)", "i(vsupplyd)", "v(pina)", "v(pind)"]
    saved += [f"v({node})" for node in bus("phe", 16) + bus("cv", 6) + bus("q", STAGES) + bus("t", 63) + bus("f", 3)]
    lines += ["", ".control", "set filetype=binary", LOGIC_TOLERANCE, "save " + " ".join(saved),
              TOP_OPTIONS, f"stop when time > {pause:.6e}", f"tran 1p {stop:.6e} 0 {maximum_step:.4e}"]
    lines += placement + ["delete all", "resume", f"write {name}.raw", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"

"""Clock-cycle stimulus for the macro benches."""

from kaoret import nodes, supplies
from kaoret.errors import KaoretError
from kaoret.sleep_decks import NOMINAL_CODE

PERIOD_NS = 20.0
EDGE_NS = 0.1

# Sense-enable window after a read's clock edge, in ns, and the breakpoint spacing inside it
# The window spans the sense enable's rise from the fastest lock corner (1.60 ns at ff, 0 C)
# to the slowest (3.56 ns at ss, 0 C), with about 0.4 ns to spare at each end.
SENSE_WINDOW_NS = (1.2, 4.0)
SENSE_STEP_NS = 0.4
INPUTS = ["clk", "rst_n", "cs", "we", "sleep"] + [f"addr{i}" for i in range(4)] + [f"din{i}" for i in range(16)] + ["trim0", "trim1", "trim2", "test_en"]
PORTS = ("clk rst_n cs we sleep " + " ".join(f"addr{i}" for i in range(4)) + " " + " ".join(f"din{i}" for i in range(16))
         + " trim0 trim1 trim2 test_en " + " ".join(f"dout{i}" for i in range(16)) + " ready vgnd_test vdd 0 vssa")


def word(address):
    """Distinct word for each address, near-complementary between neighbours."""
    mask = 0xAAAA if address & 1 else 0x5555
    return mask ^ (address * 0x0101)


class Stimulus:
    """Cycle-by-cycle pin values, turned into PWL sources behind kit buffers."""

    def __init__(self, trim_code=NOMINAL_CODE, sense_step_ns=SENSE_STEP_NS, asleep=False):
        self.cycles = []
        self.trim_code = trim_code
        self.reads = []
        self.sense_step_ns = sense_step_ns
        self.sensed_reads = None
        self.asleep = asleep

    def cycle(self, cs=0, we=0, sleep=0, address=0, data=0, expect=None, clock=True):
        """One clock cycle whose rising edge samples these inputs, or a cycle with the clock held low."""
        self.cycles.append(dict(cs=cs, we=we, sleep=sleep, address=address, data=data, clock=clock))
        if expect is not None:
            self.reads.append((len(self.cycles), expect))
        return len(self.cycles)

    def edge_ns(self, number):
        return number * PERIOD_NS

    def end_ns(self):
        return (len(self.cycles) + 1) * PERIOD_NS

    def sources(self):
        """PWL sources into sky130_fd_sc_hd__buf_2 drivers on the bench supply."""
        values = {name: [] for name in INPUTS}
        for number, pins in enumerate(self.cycles, start=1):
            change = self.edge_ns(number) - PERIOD_NS / 2
            bits = dict(cs=pins["cs"], we=pins["we"], sleep=pins["sleep"], test_en=0)
            bits.update({f"addr{i}": pins["address"] >> i & 1 for i in range(4)})
            bits.update({f"din{i}": pins["data"] >> i & 1 for i in range(16)})
            for name, bit in bits.items():
                values[name].append((change, bit))
        for i in range(3):
            values[f"trim{i}"] = [(0.0, self.trim_code >> i & 1)]
        values["rst_n"] = [(0.0, 0), (PERIOD_NS * 0.6, 1)]

        # Start a macro that an operating point has put to sleep with no reset pulse
        if self.asleep:
            values["rst_n"] = [(0.0, 1)]
            values["sleep"].insert(0, (0.0, 1))
        values["clk"] = [(0.0, 0)]
        for number, pins in enumerate(self.cycles, start=1):
            if pins["clock"]:
                values["clk"] += [(self.edge_ns(number), 1), (self.edge_ns(number) + PERIOD_NS / 2, 0)]
        lines = ["* Input drivers, 100 ps edges into kit buffers"]
        for name in INPUTS:
            lines += driver(name, f"pwl({pwl(values[name])})")
        return lines + self.sense_steps()

    def sense_steps(self):
        """A source on a node of its own whose corners are breakpoints around the sense-enable rise of every read, or of sensed_reads.

        The latch resolves in about 100 ps, and a coarse step across it once resolved a
        40 mV split backwards, so the steps are kept fine there and coarse elsewhere.
        ngspice cuts the step after each breakpoint to a tenth of the gap to the next, so
        400 ps corners give steps of 40 to 200 ps, and every extra corner costs a few steps.
        The windows keep 50 ps clear of the clock's and the inputs' own corners, because two
        breakpoints a rounding error apart stop the run with a time step too small.
        """
        corners = []
        for number, pins in enumerate(self.cycles, start=1):
            if pins["clock"] and pins["cs"] and not pins["we"] and not pins["sleep"] and (self.sensed_reads is None or number in self.sensed_reads):
                start, stop = SENSE_WINDOW_NS
                count = round((stop - start) / self.sense_step_ns)
                corners += [self.edge_ns(number) + start + index * self.sense_step_ns for index in range(count + 1)]
        if not corners:
            return []
        points = " ".join(f"{time:.4f}n {index % 2}" for index, time in enumerate(corners))
        return ["", "* Breakpoints around the sense-enable rises, on a node that nothing else uses",
                f"vsense_steps sense_steps 0 pwl(0 0 {points})", "rsense_steps sense_steps 0 1meg"]


def held_sources(levels):
    """DC sources into the same kit buffers as Stimulus.sources, for a deck with no clock.

    levels maps an input to a bit, or to a parameter expression that gives its level
    as a fraction of vdd. Every other input is held at 0.
    """
    if unknown := sorted(set(levels) - set(INPUTS)):
        raise KaoretError(f"no such macro input: {', '.join(unknown)}")
    lines = ["* Input drivers, held levels into kit buffers"]
    for name in INPUTS:
        level = levels.get(name, 0)
        lines += driver(name, f"{{vdd*({level})}}" if isinstance(level, str) else "{vdd}" if level else "0")
    return lines


def driver(name, source):
    """A bench source and the sky130_fd_sc_hd__buf_2 on the bench supply that drives node name from it."""
    return [f"v{name}_src {name}_src 0 {source}", f"x{name}_drive {name}_src 0 0 vdrv vdrv {name} sky130_fd_sc_hd__buf_2"]


def pwl(points):
    """PWL text for a list of (time_ns, bit), holding each level until the next change."""
    text, level = ["0 {%s}" % ("vdd" if points[0][1] and points[0][0] == 0 else "0")], points[0][1] if points[0][0] == 0 else 0
    for time, bit in points:
        if bit != level and time > 0:
            text += [f"{time:g}n {{{'0' if bit else 'vdd'}}}", f"{time + EDGE_NS:g}n {{{'vdd' if bit else '0'}}}"]
            level = bit
    # Hold the last level well past any run's end
    return " ".join(text).replace("{0}", "0") + f" 1 {{{'vdd' if level else '0'}}}".replace("{0}", "0")


def macro_lines():
    """Supplies, the macro and its output loads."""
    # Device bypass skips the model evaluation of a device whose terminals have not moved,
    # which most of the macro's devices are in any time step, and saves about a fifth of a run.
    lines = [".option bypass=1", "", "* Supplies, one source a block", "vdd vdd 0 {vdd}", "vdrv vdrv 0 {vdd}", "vvssa vssa 0 0"]
    lines += supplies.sources() + ["", "* Macro with its blocks' supplies apart"] + supplies.split_subcircuits()
    block_ports = PORTS.replace(" vdd ", " " + " ".join(f"vdd_{name}" for name in supplies.NAMES) + " ")
    lines += [f"xdut {block_ports} kaoret_split", "", "* Output loads, an inverter input and 5 fF each"]
    for name in [f"dout{i}" for i in range(16)] + ["ready"]:
        lines.append(f"x{name}_load {name} 0 0 vdrv vdrv {name}_sink sky130_fd_sc_hd__inv_1")
        lines.append(f"x{name}_cap {name} 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5")
    return lines


def read_checks(stimulus, sample_ns_after_edge=18.0, name="bit_errors", first=0, last=None):
    """Measures of every dout bit after each read, and the count of wrong ones."""
    lines, terms = [], []
    for number, expect in stimulus.reads[first:last]:
        at = stimulus.edge_ns(number) + sample_ns_after_edge
        for bit in range(16):
            label = f"r{number}b{bit}"
            lines.append(f"meas tran {label} find v(dout{bit}) at={at:g}n")
            wanted = expect >> bit & 1
            terms.append(f"({label} lt vdd_half)" if wanted else f"({label} gt vdd_half)")
    lines.append(f"let {name} = 0")
    for start in range(0, len(terms), 16):
        lines.append(f"let {name} = {name} + " + " + ".join(terms[start:start + 16]))
    return lines


def stored_pattern(word_of_row, guided=False):
    """Every cell's state at the start, and each output latch at 0, as initial conditions on both nodes of each latch.

    With guided, for a deck that solves an operating point, the high nodes are held by
    .ic and the low nodes only guided by .nodeset, because an .ic on a low node would pin
    the rail to vssa through the cell's pull-down.
    """
    netlist = nodes.simulated()
    lines = ["* Starting state"]
    pairs = list(netlist.storage("xdut.xarray.", word_of_row))
    for column in range(16):
        q, qb = (f"xdut.xarray.xcolumn{column}." + netlist.inner("column", f"xsense.{node}") for node in ("q", "qb"))
        pairs.append((qb, q))
    for high, low in pairs:
        lines += [f".ic v({high})={{vdd}}", f".nodeset v({low})=0"] if guided else [f".ic v({high})={{vdd}} v({low})=0"]
    return lines


def macro_tran(step_ns, stop_ns, limit_ns, guided=False):
    """The transient of a macro deck, started from the initial conditions, or with guided from an operating point.

    ngspice holds each .ic and .nodeset node in every iteration of an operating point by
    scanning every node of the circuit, so the macro's operating point costs about 30 s of
    gmin stepping a run. Started from the initial conditions, every other node begins at
    0 V and settles within the first cycle, which holds the reset and no access. Nodes
    that nothing drives, such as those of the unpowered test buffer, still drift for
    microseconds, so a deck that reads nanoamperes of leakage starts from the operating point.
    """
    return f"tran {step_ns:g}n {stop_ns:g}n 0 {limit_ns:g}n" + ("" if guided else " uic")


def saved(*extra):
    """Save only the supply, the outputs and the named nodes, to keep a long run's memory small."""
    return "save v(vdd) i(vdd) " + " ".join([f"v(dout{bit})" for bit in range(16)] + list(extra))

"""Decisions on residues close to the comparators' own thresholds, with the hold-phase kick in place."""

import os
import subprocess
import sys
from pathlib import Path

from adc10 import blocks, codes, convert, oplog
from adc10.convert import value

PERIOD = convert.PERIOD
MARGIN = 0.030                 # V from the threshold, either side
MARGIN_TOLERANCE = 0.010       # V; a residue placed further off than this voids the run
CM_SPREAD = 0.010              # V; residue common mode across the cases
CMC_TOLERANCE = 0.002          # V; cmc against vbn at t = 0
EDGE_DELAY = 1.5e-9            # logic outputs move this long after their clock edge
EDGE = 0.5e-9
CMC_NODE = "xanalog.xmdac.cmc"

# Each case is a short frame: cycle 0 (tracking from its falling edge), cycle 1 (sampling and D1),
# then the last conversion cycle, whose amplification and hold phases are those of every cycle.
CASE_CYCLES = (0, 1, 10)
TRACKING_CYCLES = (14,)                # one tracking cycle, since the CMFB starts settled


def converting(cycle):
    return 1 <= cycle <= 9


def tracking(cycle):
    return cycle == 0 or cycle >= 11


def enables(cycles):
    """trk, first, en1 and en2 over a cycle sequence, registered as the logic registers them.

    Returns each line as a list of (time, level) steps, level 0 or 1.
    """
    levels = {"first": 0, "en1": 0, "en2": 0, "trk": 1}
    steps = {name: [(0.0, level)] for name, level in levels.items()}

    def move(name, time, level):
        if level != levels[name]:
            levels[name] = level
            steps[name].append((time, level))

    for slot, cycle in enumerate(cycles):
        rise = slot * PERIOD
        if slot:
            move("first", rise + EDGE_DELAY, int(cycles[slot - 1] == 0))
            move("en1", rise + EDGE_DELAY, int(converting(cycles[slot - 1])))
        fall = rise + PERIOD / 2
        move("en2", fall + EDGE_DELAY, int(converting(cycle)))
        move("trk", fall + EDGE_DELAY, int(tracking(cycle)))
    return steps


def pwl(steps, high="{vdd}"):
    points = []
    for time, level in steps:
        value = high if level else "0"
        if points:
            before = "0" if value != "0" else high
            points.append(f"{time:.6g} {before}")
            time += EDGE
        points.append(f"{time:.6g} {value}")
    return "pwl(" + " ".join(points) + ")"


def cases(upper, lower, names=("upper",)):
    """(previous digit, threshold name, side, residue) for every case; thresholds in V.

    The lower comparator is the upper one with its signal pair swapped, and the kick moves the
    residue by about kappa (D Vref - r), so the upper threshold after a first digit of each sign
    meets both signs of kick on both sides. CI runs the upper one alone, which halves the run.
    """
    thresholds = {"upper": upper, "lower": lower}
    found = []
    for previous in (1, -1):
        for name in names:
            for side in (1, -1):
                found.append((previous, name, side, thresholds[name] + side * MARGIN))
    return found


def input_for(residue, previous):
    """The input whose first residue is this one, with the first digit given."""
    return (residue + previous * codes.VREF) / 2


def expected(name, side):
    """The decision the comparators must give: the upper one fires above, the lower one below."""
    if name == "upper":
        return 1 if side > 0 else 0
    return -1 if side < 0 else 0


def case_deck(header, netlist, root, trim, upper, lower):
    """The converter's analog part with the logic's outputs played back, one case a frame tail."""
    found = cases(upper, lower)
    cycles = list(TRACKING_CYCLES) + [cycle for _ in found for cycle in CASE_CYCLES]
    steps = enables(cycles)
    starts = [(len(TRACKING_CYCLES) + index * len(CASE_CYCLES)) * PERIOD for index in range(len(found))]
    stop = len(cycles) * PERIOD

    # each input is set once its case tracks, 245 ns before it is sampled
    points = [(0.0, input_for(found[0][3], found[0][0]))]
    for index in range(1, len(found)):
        change = starts[index] + PERIOD / 2 + 5e-9
        points += [(change, points[-1][1]), (change + 2e-9, input_for(found[index][3], found[index][0]))]
    source = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)

    lines = [
        f"kick_decisions: {len(found)} residues {MARGIN * 1e3:.0f} mV from a threshold, after a digit of each sign",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/spice/adc10.spice"',
    ] + convert.sources(source)
    for bit in range(5):
        lines.append(f"vtrim{bit} trim{bit} 0 " + ("{vdd}" if trim >> bit & 1 else "0"))
    lines.append("")
    lines.append("* logic outputs, as the logic registers them on each clock edge")
    for name in ("trk", "first", "en1", "en2"):
        lines.append(f"v{name} {name}src 0 {pwl(steps[name])}")
        lines.append(f"r{name} {name}src {name} 100")
        lines.append(f"cw{name} {name} vssd 10f")
    lines += [
        "",
        "xanalog vdda vssa vddd vssd vinp vinn vrefp vrefn vcm clk trim0 trim1 trim2 trim3 trim4 trk first en1 en2 dp dn adc10_analog",
        "",
        "* CMFB START",
        "* cmc touches only capacitors and gates, so the operating point leaves the outputs near vdda, and",
        "* the loop then needs about 3 us to settle at ff_1v62. The comparator trip rises with the residue's",
        "* common mode (by 51 mV at 133 mV above vcm there), so the outputs start at vcm and cmc at vbn,",
        "* where the refresh capacitors balance the loop, and both are released at t = 0.",
        ".param cmc_start=0.8",
        f".ic v(xanalog.outp)=0.9 v(xanalog.outn)=0.9 v({CMC_NODE})={{cmc_start}}",
        "",
        "* As in the converter runs, where d_cosim sets trtol to 1.",
        ".option trtol=1",
        f".tran 0.5n {stop:.6g} 0 1n",
        f".save v(xanalog.outp) v(xanalog.outn) v(dp) v(dn) v(xanalog.vbn) v({CMC_NODE})",
        ".control",
        "op",
        "let balance = v(xanalog.vbn)",
        "alterparam cmc_start = $&balance",
        "reset",
        "run",
        "let residue = v(xanalog.outp) - v(xanalog.outn)",
        "let common = (v(xanalog.outp) + v(xanalog.outn)) / 2",
        f"meas tran cmc_initial find v({CMC_NODE}) at=0",
        "meas tran vbn_initial find v(xanalog.vbn) at=0",
    ]
    for index, start in enumerate(starts, start=1):
        amplified = start + 2 * PERIOD + PERIOD / 2 - 1e-9
        decided = start + 3 * PERIOD - 1e-9     # before the edge that would register it
        lines += [
            f"meas tran case{index}_residue find residue at={amplified:.6g}",
            f"meas tran case{index}_cm find common at={amplified:.6g}",
            f"meas tran case{index}_dp find v(dp) at={decided:.6g}",
            f"meas tran case{index}_dn find v(dn) at={decided:.6g}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", found


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        returned = subprocess.call(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if returned:
        raise SystemExit(f"kick: ngspice exited with {returned}; see {folder / (name + '.log')}")
    oplog.check(folder / f"{name}.log")
    return (folder / f"{name}.log").read_text(errors="replace")


def started(text):
    """cmc at t = 0, which must be vbn as read from the operating point."""
    initial, bias = value(text, "cmc_initial"), value(text, "vbn_initial")
    if abs(initial - bias) > CMC_TOLERANCE:
        raise SystemExit(f"kick: cmc started at {initial:.4f} V, not at vbn ({bias:.4f} V)")
    return initial


def judge(text, found, high):
    """Wrong decisions, the least distance of a placed residue from its threshold, and the spread
    of the residue's common mode over the cases."""
    wrong, margins, commons = 0, [], []
    for index, (previous, name, side, target) in enumerate(found, start=1):
        residue = value(text, f"case{index}_residue")
        common = value(text, f"case{index}_cm")
        threshold = target - side * MARGIN
        margin = side * (residue - threshold)
        if abs(margin - MARGIN) > MARGIN_TOLERANCE:
            raise SystemExit(f"kick: case {index} placed its residue {margin * 1e3:.1f} mV from the {name} threshold, "
                             f"not {MARGIN * 1e3:.0f} mV")
        decided = convert.decision(value(text, f"case{index}_dp"), value(text, f"case{index}_dn"), high)
        right = expected(name, side)
        print(f"# case {index}: D1 {previous:+d}, {name} threshold {threshold * 1e3:.1f} mV, residue "
              f"{residue * 1e3:.1f} mV at {common * 1e3:.1f} mV common mode, decided {decided:+d}, expected {right:+d}")
        wrong += decided != right
        margins.append(margin)
        commons.append(common)
    spread = max(commons) - min(commons)
    if spread > CM_SPREAD:
        raise SystemExit(f"kick: the residue common mode spans {spread * 1e3:.1f} mV over the cases, "
                         f"more than {CM_SPREAD * 1e3:.0f} mV, so the CMFB has not settled")
    return wrong, min(margins), spread


def main(argv):
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    high = float(os.environ["SIGNOFF_VDD"])
    trim = convert.trim_code(root)

    # the comparators as they see the residue, searched from 128 mV down to 0.25 mV
    text = simulate(folder, "thresholds", blocks.threshold_deck(header, netlist, root, "residue", 0.128, 10))
    try:
        lower, upper = blocks.read_thresholds(text)
    except blocks.BlockError as error:
        raise SystemExit(f"kick: {error}")
    print(f"trip_upper_mv = {upper * 1e3:.2f}")
    print(f"trip_lower_mv = {lower * 1e3:.2f}")

    deck, found = case_deck(header, netlist, root, trim, upper, lower)
    text = simulate(folder, "cases", deck)
    started(text)
    wrong, least, spread = judge(text, found, high)
    print(f"least_margin_mv = {least * 1e3:.2f}")
    print(f"cm_spread_mv = {spread * 1e3:.2f}")
    print(f"wrong_decisions = {wrong}")


if __name__ == "__main__":
    main(sys.argv)

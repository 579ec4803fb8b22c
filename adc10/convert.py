"""Whole-converter benches: DC inputs through the transistor macro, codes read from its outputs."""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

from adc10 import blocks, codes, model, oplog

PERIOD = 250e-9
FRAME = 16 * PERIOD
TT_INPUTS = (-0.6, 0.05, 0.65)

# The first frame after reset is valid, so reset is held for 1 us with the clock running while
# the CMFB settles, and released in the low half before the edge that starts cycle 1.
RELEASE = 1180e-9
FIRST_EDGE = 1250e-9


def frame_start(frame):
    """Time of the edge that starts cycle 1 of a frame (1, 2, ...)."""
    return FIRST_EDGE + (frame - 1) * FRAME


def decision_edges(frame):
    """Rising edges at which the logic registers D1 to D10 of a frame."""
    return [frame_start(frame) + number * PERIOD for number in range(1, 11)]


def trim_code(root):
    lines = (root / "trim" / "production_code").read_text().splitlines()
    text = [word for line in lines if not line.startswith("#") for word in line.split()]
    if len(text) != 1 or not text[0].isdigit() or not 0 <= int(text[0]) < 32:
        raise SystemExit("convert: trim/production_code must hold one code from 0 to 31 besides its # lines")
    return int(text[0])


def input_source(inputs):
    """Differential input as a PWL: each input is sampled in its own valid frame and changes after sampling."""
    points = [(0, inputs[0])]
    for index, value in enumerate(inputs[1:], start=1):
        change = frame_start(index) + PERIOD
        points += [(change, inputs[index - 1]), (change + 2e-9, value)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


IMAGE = "build/logic/adc10_logic.vvp"


def cosim_wrapper(root, folder):
    """The RTL wrapper, its d_cosim image linked into the run folder.

    ngspice lowers the case of sim_args, so the image is named from the run folder and not by
    the project's absolute path.
    """
    image = root / IMAGE
    if not image.is_file():
        raise SystemExit(f"convert: no logic image at {image}; run make first")
    template = (root / "spice" / "adc10_logic_cosim.spice").read_text()
    if f"$ROOT/{IMAGE}" not in template:
        raise SystemExit(f"convert: spice/adc10_logic_cosim.spice names no $ROOT/{IMAGE}")
    link = folder / image.name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(image)
    path = folder / "adc10_logic_cosim.spice"
    path.write_text(template.replace(f"$ROOT/{IMAGE}", image.name))
    return path


DECISION_READ = 1e-9           # before the edge that registers a decision

CMC_NODE = "xanalog.xmdac.cmc"
CMC_TOLERANCE = 0.05           # V
CMC_BAND = 0.01                # V, around its level at the first valid sample


def power_window(inputs, logic):
    """Sixteen cycles with the make-up of a frame: ten converting, six tracking.

    With one input the window takes the last two reset cycles as tracking cycles 15 and 0, because
    the run holds no whole frame after the CMFB has settled. With more, it is the second frame.
    A single conversion under d_cosim judges no power, so its run ends once the code is out and
    its window holds the two reset cycles and cycles 1 to 11 alone.
    """
    if len(inputs) == 1 and logic == "cosim":
        return frame_start(1) - 2 * PERIOD, frame_start(1) + 11 * PERIOD
    if len(inputs) == 1:
        return frame_start(1) - 2 * PERIOD, frame_start(1) + 14 * PERIOD
    return frame_start(2) - 5 * PERIOD, frame_start(2) + 11 * PERIOD


def sources(differential):
    """Supplies, the input through 1 kOhm a side, the references and the clock, as the macro's benches drive them."""
    return [
        "",
        "* SUPPLIES",
        "vdda vdda 0 {vdd}",
        "vssa vssa 0 0",
        "vddd vddd 0 {vdd}",
        "vssd vssd 0 0",
        "",
        "* INPUT, 1 kOhm a side",
        f"vdiff diff 0 pwl({differential})",
        "bsp sp 0 v='0.9 + v(diff)/2'",
        "bsn sn 0 v='0.9 - v(diff)/2'",
        "rsp sp vinp 1k",
        "rsn sn vinn 1k",
        "",
        "* REFERENCES, 200 Ohm each",
        "vrp rp 0 1.3",
        "rrp rp vrefp 200",
        "vrn rn 0 0.5",
        "rrn rn vrefn 200",
        "vcmsrc cm 0 0.9",
        "rcm cm vcm 200",
        "",
        "* CLOCK, 50 Ohm and 2 ns edges",
        f"vclk ck 0 pulse(0 {{vdd}} 0 2n 2n {PERIOD / 2 - 2e-9:.6g} {PERIOD:.6g})",
        "rclk ck clk 50",
    ]


def deck(root, header, netlist, inputs, logic, trim, high, wrapper=None, cmc_start=None):
    window = power_window(inputs, logic)
    # valid rises at the edge that starts cycle 12 and dout is read 100 ns later
    stop = max(frame_start(len(inputs)) + 11 * PERIOD + 200e-9, window[1] + 50e-9)
    lines = [
        f"* whole converter, {logic} logic, inputs {' '.join(map(str, inputs))}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/spice/adc10.spice"',
    ]
    if logic == "cosim":
        lines.append(f'.include "{wrapper}"')
    lines += sources(input_source(inputs)) + [
        "",
        "* RESET, 50 Ohm",
        f"vrst rs 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + 2e-9:.6g} {{vdd}})",
        "rrst rs rst_n 50",
        "",
        "* TRIM, static",
    ]
    for bit in range(5):
        level = "{vdd}" if trim >> bit & 1 else "0"
        lines.append(f"vtrim{bit} trim{bit} 0 {level}")
    dout = " ".join(f"dout{bit}" for bit in range(10))
    lines += [
        "",
        "xanalog vdda vssa vddd vssd vinp vinn vrefp vrefn vcm clk trim0 trim1 trim2 trim3 trim4 trk first en1 en2 dp dn adc10_analog",
        f"xlogic vddd vssd clk rst_n dp dn trk first en1 en2 valid {dout} "
        + ("adc10_logic_cosim" if logic == "cosim" else "adc10_logic"),
        "",
        "* With the default trtol of 7 the kit-cell flip-flops flipped during clock edges taken in",
        "* 0.3 ns steps and the counter skipped. ngspice sets 1 by itself when d_cosim is present.",
        ".option trtol=1",
        f".tran 0.5n {stop:.6g} 0 1n",
    ]
    if cmc_start is not None:
        lines += [
            "* CMFB START, held only while the operating point is found and released at t = 0",
            f".ic v({CMC_NODE})={cmc_start:.6g}",
        ]
    probe = f" v({CMC_NODE})" if cmc_start is not None else ""
    lines += [
        ".save v(valid) " + " ".join(f"v(dout{bit})" for bit in range(10))
        + " v(dp) v(dn) v(vrefp) v(vrefn) v(vcm) i(vdda) i(vddd) i(vrp) i(vrn) i(vcmsrc)" + probe,
        ".control",
        "run",
        f"let half = {high / 2}",
    ]
    if cmc_start is not None:
        sample = frame_start(1) + PERIOD / 2
        lines += [
            f"meas tran cmc_initial find v({CMC_NODE}) at=0",
            f"meas tran cmc_sampled find v({CMC_NODE}) at={sample:.6g}",
            f"let cmc_edge = cmc_sampled + {CMC_BAND}*((cmc_initial gt cmc_sampled) - (cmc_initial lt cmc_sampled))",
            f"meas tran cmc_settled when v({CMC_NODE})=$&cmc_edge cross=1",
        ]
    for number in range(1, len(inputs) + 1):
        lines += [
            f"meas tran tvalid{number} when v(valid)=$&half rise={number}",
            f"let tread = tvalid{number} + 100n",
        ]
        lines += [f"meas tran frame{number}_bit{bit} find v(dout{bit}) at=$&tread" for bit in range(10)]
        for digit, edge in enumerate(decision_edges(number), start=1):
            before = edge - DECISION_READ
            lines += [f"meas tran frame{number}_dp{digit} find v(dp) at={before:.6g}",
                      f"meas tran frame{number}_dn{digit} find v(dn) at={before:.6g}"]
    lines += [
        f"let power = -{high}*i(vdda) - {high}*i(vddd) - v(vrefp)*i(vrp) - v(vrefn)*i(vrn) - v(vcm)*i(vcmsrc)",
        f"meas tran power_w avg power from={window[0]:.6g} to={window[1]:.6g}",
        f"meas tran ivrefp avg i(vrp) from={window[0]:.6g} to={window[1]:.6g}",
        f"meas tran ivrefn avg i(vrn) from={window[0]:.6g} to={window[1]:.6g}",
        f"meas tran ivcm avg i(vcmsrc) from={window[0]:.6g} to={window[1]:.6g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def value(text, name):
    found = re.findall(rf"(?im)^{name}\s*=\s*(\S+)", text)
    if not found:
        raise SystemExit(f"convert: ngspice printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SystemExit(f"convert: {name} = {found[-1]} is not a number")


def decision(plus, minus, high):
    """Digit from the comparator outputs dp and dn, as the logic decodes them (both high counts as 0)."""
    high_plus, high_minus = codes.logic_level("dp", plus, high), codes.logic_level("dn", minus, high)
    return 1 if high_plus and not high_minus else -1 if high_minus and not high_plus else 0


def frame_digits(text, number, high):
    """D1 to D10 of a frame from the levels read before the edges that register them."""
    return [decision(value(text, f"frame{number}_dp{digit}"), value(text, f"frame{number}_dn{digit}"), high)
            for digit in range(1, 11)]


def cmc_started(text, cmc_start):
    """The CMFB node's level at t = 0, which must be the one the deck asked for."""
    initial = value(text, "cmc_initial")
    if abs(initial - cmc_start) > CMC_TOLERANCE:
        raise SystemExit(f"convert: cmc started at {initial:.3f} V, not at {cmc_start} V")
    return initial


def start(root, folder, inputs, logic, trim, high, cmc_start=None):
    """Writes one deck in its own folder and starts ngspice on it."""
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = cosim_wrapper(root, folder) if logic == "cosim" else None
    text = deck(root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], inputs, logic, trim, high, wrapper,
                cmc_start)
    (folder / "convert.sp").write_text(text)
    handle = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "convert.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)


def report(folder, inputs, high, cmc_start=None, power=True):
    log = folder / "run.log"
    oplog.check(log)
    text = log.read_text(errors="replace")
    found_codes = []
    if cmc_start is not None:
        print(f"cmc_start_v = {cmc_started(text, cmc_start):.4f}")
        print(f"cmc_sampled_v = {value(text, 'cmc_sampled'):.4f}")
        print(f"cmc_settle_us = {value(text, 'cmc_settled') * 1e6:.3f}")
    for number, vin in enumerate(inputs, start=1):
        levels = [value(text, f"frame{number}_bit{bit}") for bit in range(10)]
        try:
            measured = codes.from_bits(levels, high)
        except ValueError as error:
            raise SystemExit(f"convert: frame {number} of {folder.name}: {error}")
        print(f"vin_v = {vin}")
        print(f"code = {measured}")
        found_codes.append(measured)
        print(f"error_lsb = {abs(codes.error_lsb(measured, vin)):.3f}")

        # The digits trace an error to its cycle. They judge no row, so a reading that cannot be
        # decoded, or that gives another code than the logic put out, is printed as a note.
        try:
            found = frame_digits(text, number, high)
        except ValueError as error:
            print(f"# digits of frame {number} not read: {error}")
            continue
        if codes.code(found) != measured:
            print(f"# digits {found} give code {codes.code(found)}, the logic put out {measured}")
        for digit, found_digit in enumerate(found, start=1):
            print(f"digit{digit} = {found_digit}")
    # A single conversion under d_cosim ends before its frame does, so its average is no frame's power.
    if power:
        print(f"power_mw = {value(text, 'power_w') * 1e3:.4f}")
    for pin in ("ivrefp", "ivrefn", "ivcm"):
        print(f"{pin}_ua = {-value(text, pin) * 1e6:.4f}")
    return found_codes


def model_report(blocks_run, vin, measured, trim):
    """The model's code for the same input and trim code, from the block runs of this corner."""
    figures = blocks_run.result()
    parameters = model.Parameters(figures["ratios"][trim], figures["transfer"], figures["thresholds"],
                                  bypass=figures["bypass"])
    found = model.code(parameters, vin)
    print(f"# model C1/C2 {parameters.ratio:.6f}, C2 bypass {parameters.bypass:.6f}, thresholds "
          f"{parameters.thresholds[0]:+.4f} and {parameters.thresholds[1]:+.4f} V")
    print(f"model_code = {found}")
    print(f"model_delta_lsb = {abs(found - measured)}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("dc", "tt"):
        raise SystemExit("usage: python3 -m adc10.convert dc|tt")
    mode = argv[1]
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    high = float(os.environ["SIGNOFF_VDD"])
    trim = trim_code(root)
    cmc_start = None
    if "SIGNOFF_CMC_START" in os.environ:
        try:
            cmc_start = float(os.environ["SIGNOFF_CMC_START"])
        except ValueError:
            raise SystemExit(f"convert: cmc_start = {os.environ['SIGNOFF_CMC_START']} is not a voltage")

    # adc_dc converts one input under d_cosim. adc_tt converts each input in its own run, one
    # ngspice thread each, because the kit-cell logic makes one long run too slow.
    if mode == "dc":
        if "SIGNOFF_VIN" not in os.environ:
            raise SystemExit("convert: adc_dc needs the input SIGNOFF_VIN")
        runs = [(folder, (float(os.environ["SIGNOFF_VIN"]),))]
        logic = "cosim"
    else:
        runs = [(folder / f"input{number}", (vin,)) for number, vin in enumerate(TT_INPUTS, start=1)]
        logic = "transistors"
    jobs = [start(root, run_folder, inputs, logic, trim, high, cmc_start) for run_folder, inputs in runs]

    # The model's block runs go in a thread beside the converter's ngspice, so they add no wall time.
    blocks_run = None
    if mode == "dc":
        pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
        blocks_run = pool.submit(blocks.measure, folder / "model", Path(os.environ["SIGNOFF_HEADER"]),
                                 Path(os.environ["SIGNOFF_NETLIST"]), root, [trim], trim=trim, noise=False,
                                 parallel=1)
        pool.shutdown(wait=False)
    codes_returned = [job.wait() for job in jobs]
    for (run_folder, _), returned in zip(runs, codes_returned):
        if returned:
            raise SystemExit(f"convert: ngspice exited with {returned}; see {run_folder / 'run.log'}")

    print(f"trim_code = {trim}")
    for run_folder, inputs in runs:
        measured = report(run_folder, inputs, high, cmc_start, power=mode == "tt")
        if blocks_run is not None:
            try:
                model_report(blocks_run, inputs[0], measured[0], trim)
            except (blocks.BlockError, KeyError, ValueError) as error:
                raise SystemExit(f"convert: model block runs failed: {error}")


if __name__ == "__main__":
    main(sys.argv)

"""Block runs of the converter model: capacitor ratio per trim code, C2 bypass, amplifier transfer, thresholds, noise."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from adc10 import oplog

BITS_CODES = (0, 1, 2, 4, 8, 16)
BOLTZMANN = 1.380649e-23


class BlockError(RuntimeError):
    pass


# HEADERS

TT_SETTINGS = (
    (r"parameters_fet_\w+\.spice", "parameters_fet_tt.spice"),
    (r"parameters_res_\w+\.spice", "parameters_res_nom.spice"),
    (r"parameters_cap_\w+\.spice", "parameters_cap_nom.spice"),
    (r"corners/\w+\.spice", "corners/tt.spice"),
    (r"corners/\w+/specialized_cells\.spice", "corners/tt/specialized_cells.spice"),
    (r"rescap/res_[a-z]+__cap_[a-z]+\.spice", "rescap/res_typical__cap_typical.spice"),
    (r"rescap/res_[a-z]+__cap_[a-z]+__lin\.spice", "rescap/res_typical__cap_typical__lin.spice"),
    (r"(?m)^\.temp\s+\S+$", ".temp 27"),
    (r"(?m)^\.param\s+vdd\s*=\s*\S+$", ".param vdd=1.8"),
)


def typical_header(text):
    """The header of the same sample at tt, 27 C and 1.8 V.

    Only the process, resistor and capacitor corner files, the temperature and the supply are
    replaced, so the seed and the mismatch switches of the sample stay as they are.
    """
    for pattern, replacement in TT_SETTINGS:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise BlockError(f"header: '{pattern}' found {count} times, not once")
    return text


# DECKS

PHASES_AMPLIFY = """\
vpta pta 0 0
vptab ptab 0 {vdd}
vp1a p1a 0 0
vp1ab p1ab 0 {vdd}
vp2a p2a 0 {vdd}
vp2ab p2ab 0 0
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vpcv pcv 0 {vdd}
vpcvb pcvb 0 0
vptd ptd 0 0
vptdb ptdb 0 {vdd}
vdacp dacp 0 {vdd}
vdacpb dacpb 0 0
vdacn dacn 0 0
vdacnb dacnb 0 {vdd}
vdacz dacz 0 0
vdaczb daczb 0 {vdd}
"""


def ratio_deck(header, netlist, codes):
    """C1 against C2 at each code, from the currents into ideal virtual grounds at 100 kHz.

    C1 is driven through the references, as the DAC connects it in amplification, and C2 through
    the outputs, both differentially. The imaginary parts give the capacitances, so leakage drops
    out. At ss the switch resistances move the ratio by 2e-4 at 1 MHz and by 2e-6 at 100 kHz.
    """
    listed = " ".join(str(code) for code in codes)
    return f"""model ratio: C1 with its trim array against C2, codes {listed}
.include "{header}"
.include "{netlist}"

* SUPPLIES
vdda vdda 0 {{vdd}}
vssa vssa 0 0
vcmsrc vcm 0 0.9
vinp vinp 0 0.9
vinn vinn 0 0.9

* TRIM CODE, set in the loop
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0

* PHASES HELD AS IN AMPLIFICATION, C1 on the references
{PHASES_AMPLIFY}
* DRIVES
vrefp vrefp 0 dc 1.3 ac 1
vrefn vrefn 0 dc 0.5 ac 1 180
voutp outp 0 dc 0.9 ac 0
voutn outn 0 dc 0.9 ac 0 180

xarray vdda vssa vinp vinn vrefp vrefn vcm xp xn outp outn trim0 trim1 trim2 trim3 trim4
+ p1a p1ab p2a p2ab p1d p1db ptd ptdb pta ptab pcv pcvb dacp dacpb dacn dacnb dacz daczb mdac_array

* VIRTUAL GROUNDS
vxp xp vcm 0
vxn xn vcm 0

* The bridge nodes of the trim arrays float in amplification. Ideal inductors hold them at vcm
* in the operating point, as after the reset, and leave them floating at 100 kHz.
lbridgep xarray.bridgep vcm 1e9
lbridgen xarray.bridgen vcm 1e9
lbridgecp xarray.bridgecp vcm 1e9
lbridgecn xarray.bridgecn vcm 1e9

.control
op
let supply = v(vdda)
set supply = "$&supply"
destroy all
foreach code {listed}
  let bits = $code
  let level = $supply*(bits - 2*floor(bits/2))
  alter vt0 dc = level
  let level = $supply*(floor(bits/2) - 2*floor(bits/4))
  alter vt1 dc = level
  let level = $supply*(floor(bits/4) - 2*floor(bits/8))
  alter vt2 dc = level
  let level = $supply*(floor(bits/8) - 2*floor(bits/16))
  alter vt3 dc = level
  let level = $supply*floor(bits/16)
  alter vt4 dc = level

  alter vrefp acmag = 1
  alter vrefn acmag = 1
  alter voutp acmag = 0
  alter voutn acmag = 0
  ac lin 1 100k 100k
  let charge_p = imag(i(vxp))
  let charge_n = imag(i(vxn))
  set c1_p = "$&charge_p"
  set c1_n = "$&charge_n"

  alter vrefp acmag = 0
  alter vrefn acmag = 0
  alter voutp acmag = 1
  alter voutn acmag = 1
  ac lin 1 100k 100k
  let ratio_p = $c1_p/imag(i(vxp))
  let ratio_n = $c1_n/imag(i(vxn))
  echo "ratio $code $&ratio_p $&ratio_n"
  destroy all
end
.endc
.end
"""


def bypass_deck(header, netlist):
    """Charge from the output side straight into the summing nodes, against C2's through the top plates.

    The top-plate switch is open and the top plates and C3's summing-side plates are held at vcm,
    so the outputs reach x only by wiring and device capacitance. That capacitance is in the
    feedback as C2 is but held no charge when C1 and C2 sampled, so it lowers the gain for the
    input and leaves the DAC step alone.
    """
    phases = PHASES_AMPLIFY.replace("vp2a p2a 0 {vdd}", "vp2a p2a 0 0").replace("vp2ab p2ab 0 0", "vp2ab p2ab 0 {vdd}")
    if phases == PHASES_AMPLIFY:
        raise BlockError("bypass: the amplification phases hold no p2a line to open")
    return f"""model bypass: output to summing node outside C2
.include "{header}"
.include "{netlist}"

* SUPPLIES
vdda vdda 0 {{vdd}}
vssa vssa 0 0
vcmsrc vcm 0 0.9
vinp vinp 0 0.9
vinn vinn 0 0.9
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5

* TRIM CODE 16
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {{vdd}}

* PHASES AS IN AMPLIFICATION, TOP-PLATE SWITCH OPEN
{phases}
* DRIVES
voutp outp 0 dc 0.9 ac 1
voutn outn 0 dc 0.9 ac 1 180

xarray vdda vssa vinp vinn vrefp vrefn vcm xp xn outp outn trim0 trim1 trim2 trim3 trim4
+ p1a p1ab p2a p2ab p1d p1db ptd ptdb pta ptab pcv pcvb dacp dacpb dacn dacnb dacz daczb mdac_array

* VIRTUAL GROUNDS
vxp xp vcm 0
vxn xn vcm 0
vtopp xarray.topp vcm 0
vtopn xarray.topn vcm 0
vc3bp xarray.c3bp vcm 0
vc3bn xarray.c3bn vcm 0
lbridgep xarray.bridgep vcm 1e9
lbridgen xarray.bridgen vcm 1e9
lbridgecp xarray.bridgecp vcm 1e9
lbridgecn xarray.bridgecn vcm 1e9

.control
ac lin 1 100k 100k
let share_p = imag(i(vxp))/(imag(i(vxp)) + imag(i(vtopp)))
let share_n = imag(i(vxn))/(imag(i(vxn)) + imag(i(vtopn)))
echo "bypass $&share_p $&share_n"
.endc
.end
"""


PHASES_FROZEN = """\
vp1a sp1a vssa 0
rp1a sp1a p1a 50
vp1ab sp1ab vssa {vdd}
rp1ab sp1ab p1ab 50
vp2a sp2a vssa {vdd}
rp2a sp2a p2a 50
vp2ab sp2ab vssa 0
rp2ab sp2ab p2ab 50
vp1d sp1d vssa 0
rp1d sp1d p1d 50
vp1db sp1db vssa {vdd}
rp1db sp1db p1db 50
vpcv spcv vssa {vdd}
rpcv spcv pcv 50
vpcvb spcvb vssa 0
rpcvb spcvb pcvb 50
vptd sptd vssa 0
rptd sptd ptd 50
vptdb sptdb vssa {vdd}
rptdb sptdb ptdb 50
vpta spta vssa 0
rpta spta pta 50
vptab sptab vssa {vdd}
rptab sptab ptab 50
vdacp sdacp vssa 0
rdacp sdacp dacp 50
vdacpb sdacpb vssa {vdd}
rdacpb sdacpb dacpb 50
vdacn sdacn vssa 0
rdacn sdacn dacn 50
vdacnb sdacnb vssa {vdd}
rdacnb sdacnb dacnb 50
vdacz sdacz vssa {vdd}
rdacz sdacz dacz 50
vdaczb sdaczb vssa 0
rdaczb sdaczb daczb 50
vc1 sc1 vssa {vdd}
rc1 sc1 c1 50
vc1b sc1b vssa 0
rc1b sc1b c1b 50
vc2 sc2 vssa 0
rc2 sc2 c2 50
vc2b sc2b vssa {vdd}
rc2b sc2b c2b 50
"""


def core_deck(title, header, netlist, root, trim):
    """The MDAC and sub-ADC frozen in the amplification phase, as in ota_dc, without a control block."""
    trim_sources = "\n".join(f"vt{bit} trim{bit} vssa {{vdd}}" if trim >> bit & 1 else f"vt{bit} trim{bit} vssa 0"
                             for bit in range(5))
    return f"""{title}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/subadc.spice"
.include "{root}/spice/mdac.spice"

* SUPPLIES
* Every source hangs from vssa at -0.9 V, so the summing nodes solve near 0 V and are resolved
* to a few nV, as in ota_dc.
vdda vdda vssa {{vdd}}
vssa vssa 0 -0.9

* INPUTS AND REFERENCES
vsp sp vssa 0.9
rsp sp vinp 1k
vsn sn vssa 0.9
rsn sn vinn 1k
vrp rp vssa 1.3
rrp rp vrefp 200
vrn rn vssa 0.5
rrn rn vrefn 200
vcmsrc cm vssa 0.9
rcm cm vcm 200

* TRIM
{trim_sources}

* PHASES FROZEN AS IN PHI2
{PHASES_FROZEN}
xbias vdda vssa vbn vbcn vbp vbcp bias
xmdac vdda vssa vinp vinn vrefp vrefn vcm outp outn vbn vbcn vbp vbcp
+ trim0 trim1 trim2 trim3 trim4 c1 c1b c2 c2b
+ p1a p1ab p2a p2ab p1d p1db ptd ptdb pta ptab pcv pcvb dacp dacpb dacn dacnb dacz daczb mdac

* COMPARATOR INPUTS in reset
vsel ssel vssa {{vdd}}
rsel ssel sel 50
vselb sselb vssa 0
rselb sselb selb 50
vstrobe sstrobe vssa 0
rstrobe sstrobe strobe 50
xsubadc vdda vssa vinp vinn outp outn sel selb strobe sdp sdpb sdn sdnb subadc
csdp sdp vssa 20f
csdpb sdpb vssa 20f
csdn sdn vssa 20f
csdnb sdnb vssa 20f

* COMMON MODE, the refreshed CMFB state as a DC path
* The path holds cmc at the output common mode minus (vcm - vbn), the offset that the refresh
* caps carry. A behavioural source gives that offset within the one operating point, where
* ota_dc needs a first operating point to set it.
rcmp outp ocm 20meg
rcmn outn ocm 20meg
bshift ocm cmset v = v(vcm) - v(vbn)
rcmc cmset xmdac.cmc 10meg
"""


def gain_deck(header, netlist, root, trim):
    """Static transfer of the amplifier in the amplification loop: input against output at -0.8, 0 and 0.8 V."""
    return core_deck("model gain: amplifier input against output over the residue range", header, netlist, root,
                     trim) + """
* OUTPUT LEVEL, inverting networks of kit poly resistors, as in ota_dc
vlevel lp ln dc 0
rlp lp lsp 1k
rln ln lsn 1k
xrinp lsp xmdac.xp vssa sky130_fd_pr__res_high_po_0p35 L=1000 mult=1
xrfbp outp xmdac.xp vssa sky130_fd_pr__res_high_po_0p35 L=1000 mult=1
xrinn lsn xmdac.xn vssa sky130_fd_pr__res_high_po_0p35 L=1000 mult=1
xrfbn outn xmdac.xn vssa sky130_fd_pr__res_high_po_0p35 L=1000 mult=1
.nodeset v(outp)=0 v(outn)=0 v(xmdac.xp)=0 v(xmdac.xn)=0

* Every point of this loop needs gmin stepping and costs as much as an operating point, so the
* transfer is read at three levels only, and reltol is relaxed to 1e-4: the summing nodes sit
* near 0 V, where vntol sets their resolution.
.option reltol=1e-4 vntol=1e-9
.control
op
let vout = v(outp) - v(outn)
let vin = v(xmdac.xn) - v(xmdac.xp)
echo "level $&vout $&vin"
dc vlevel -0.82 0.82 1.64
let vout = v(outp) - v(outn)
let vin = v(xmdac.xn) - v(xmdac.xp)
let vout_low = vout[0]
let vin_low = vin[0]
let vout_high = vout[1]
let vin_high = vin[1]
echo "level $&vout_low $&vin_low"
echo "level $&vout_high $&vin_high"
.endc
.end
"""


def noise_deck(header, netlist, root, trim):
    """Output noise of the amplification loop, and the noise sampled across C1 and C2 in tracking.

    The DC paths that hold the summing nodes are noiseless ideal resistors, because at any value
    they would add a kT/C of their own to the integrated noise.
    """
    return core_deck("model noise: amplification loop and sampling network", header, netlist, root, trim) + """
* DC PATHS of the summing nodes, noiseless
rdcp outp xmdac.xp 1g noisy=0
rdcn outn xmdac.xn 1g noisy=0
vac acin 0 dc 0 ac 1
.nodeset v(outp)=0 v(outn)=0 v(xmdac.xp)=0 v(xmdac.xn)=0

* The default sparse solver is used, because KLU gives wrong .noise results.
.option sparse
.control
noise v(outp,outn) vac dec 10 1k 10g
setplot noise2
let amplifier_out_v2 = onoise_total^2
echo "amplifier_out_v2 $&amplifier_out_v2"
.endc
.end
"""


def threshold_deck(header, netlist, root, path="input", step=0.064, halvings=6):
    """Trip points of both comparators by successive approximation, as in comp_offset.

    path "input" moves the converter's input with the select on vin; "residue" moves the residue
    with the select on it, as the comparators see it in the hold phase. The search starts `step`
    from each nominal threshold and halves it `halvings` times; the model's six halvings from 64 mV
    leave 2 mV, far below what the redundancy of the 1.5-bit stage makes of a threshold.
    """
    levels = ("{0.9+level0/2}", "{0.9+level1/2}", "{0.9+level2/2}")
    minus = tuple(level.replace("+", "-") for level in levels)
    moving = (f"pwl(0 {levels[0]} 120n {levels[0]} 122n {levels[1]} 240n {levels[1]}\n"
              f"+ 242n {levels[2]})")
    moving_minus = (f"pwl(0 {minus[0]} 120n {minus[0]} 122n {minus[1]} 240n {minus[1]}\n"
                    f"+ 242n {minus[2]})")
    if path == "input":
        sources = f"""vsp sp 0 {moving}
vsn sn 0 {moving_minus}
rsp sp vinp 1k
rsn sn vinn 1k

vres res 0 0.9
rresp res outp 1k
rresn res outn 1k

vsel selsrc 0 0
rsel selsrc sel 50
vselb selbsrc 0 {{vdd}}
rselb selbsrc selb 50"""
    elif path == "residue":
        sources = f"""vrp rp 0 {moving}
vrn rn 0 {moving_minus}
rrp rp outp 1k
rrn rn outn 1k

vin vi 0 0.9
rinp vi vinp 1k
rinn vi vinn 1k

vsel selsrc 0 {{vdd}}
rsel selsrc sel 50
vselb selbsrc 0 0
rselb selbsrc selb 50"""
    else:
        raise ValueError(f"no comparator path {path!r}")
    return f"""thresholds: trip points of both sub-ADC comparators on the {path} path
.include "{header}"
.include "{netlist}"
.include "{root}/spice/subadc.spice"

vdda vdda 0 {{vdd}}
vssa vssa 0 0

* one level in each 120 ns slot, 1 kOhm a side
.param level0=0.2 level1=0.2 level2=-0.2
{sources}

vstrobe strobesrc 0 pulse(0 {{vdd}} 92n 2n 2n 18n 120n)
rstrobe strobesrc strobe 50

xsubadc vdda vssa vinp vinn outp outn sel selb strobe dp dpb dn dnb subadc
cdp dp 0 20f
cdpb dpb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f

.save v(vdda) v(dp) v(dn)
.option trtol=1
.control
set upper = 0.2
set lower = -0.2
set step = {step}
repeat {halvings}
  alterparam level0 = $upper
  alterparam level1 = $upper
  alterparam level2 = $lower
  reset
  tran 0.5n 360n
  meas tran supply find v(vdda) at=5n
  meas tran above find v(dp) at=231n
  meas tran below find v(dn) at=351n
  if above > supply/2
    let next = $upper - $step
  else
    let next = $upper + $step
  end
  set upper = "$&next"
  if below > supply/2
    let next = $lower + $step
  else
    let next = $lower - $step
  end
  set lower = "$&next"
  let next = $step / 2
  set step = "$&next"
  destroy all
end
echo "thresholds $upper $lower"
.endc
.end
"""


def sampling_deck(header, netlist, root):
    """Noise sampled across the input capacitors while the array tracks the input."""
    return f"""model sampling noise: array tracking through 1 kOhm a side
.include "{header}"
.include "{netlist}"

vdda vdda 0 {{vdd}}
vssa vssa 0 0
vcmsrc cm 0 0.9
rcm cm vcm 200
vsp sp 0 0.9
rsp sp vinp 1k
vsn sn 0 0.9
rsn sn vinn 1k
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
voutp outp 0 0.9
voutn outn 0 0.9
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {{vdd}}

* PHASES AS IN TRACKING, top plates on vcm and bottom plates on the input
vp1a p1a 0 {{vdd}}
vp1ab p1ab 0 0
vp2a p2a 0 0
vp2ab p2ab 0 {{vdd}}
vp1d p1d 0 0
vp1db p1db 0 {{vdd}}
vptd ptd 0 {{vdd}}
vptdb ptdb 0 0
vpta pta 0 {{vdd}}
vptab ptab 0 0
vpcv pcv 0 0
vpcvb pcvb 0 {{vdd}}
vdacp dacp 0 0
vdacpb dacpb 0 {{vdd}}
vdacn dacn 0 0
vdacnb dacnb 0 {{vdd}}
vdacz dacz 0 0
vdaczb daczb 0 {{vdd}}

xarray vdda vssa vinp vinn vrefp vrefn vcm xp xn outp outn trim0 trim1 trim2 trim3 trim4
+ p1a p1ab p2a p2ab p1d p1db ptd ptdb pta ptab pcv pcvb dacp dacpb dacn dacnb dacz daczb mdac_array

* The charge held when the top-plate switches open, over C1 + C2, from the voltages across both
bsample sample 0 v = v(xarray.topp) - (v(xarray.bot1p) + v(xarray.bot2p))/2
+ - v(xarray.topn) + (v(xarray.bot1n) + v(xarray.bot2n))/2
vac acin 0 dc 0 ac 1
.option sparse
.control
op
noise v(sample) vac dec 10 1k 100g
setplot noise2
let sampled_v2 = onoise_total^2
echo "sampled_v2 $&sampled_v2"
.endc
.end
"""


# RUNS

def start(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(folder, name, job):
    returned = job.wait()
    if returned:
        raise BlockError(f"ngspice exited with {returned} on {folder / (name + '.sp')}")
    try:
        oplog.check(folder / f"{name}.log")
    except SystemExit as error:
        raise BlockError(str(error))
    text = (folder / f"{name}.log").read_text(errors="replace")
    if re.search(r"(?im)^\s*error", text):
        raise BlockError(f"{name}.log reports an error")
    return text


def run_all(folder, decks, parallel=2):
    """Runs (name, text) decks, at most `parallel` at a time, and returns their logs by name."""
    logs, pending, running = {}, list(decks), []
    while pending or running:
        while pending and len(running) < parallel:
            name, text = pending.pop(0)
            running.append((name, start(folder, name, text)))
        name, job = running.pop(0)
        logs[name] = finish(folder, name, job)
    return logs


# READERS

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_ratios(text, codes):
    """C1/C2 at each code, the mean of both sides."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "ratio":
            continue
        if len(words) != 4 or not all(re.fullmatch(NUMBER, word) for word in words[1:]):
            raise BlockError(f"unreadable ratio line: {line!r}")
        code, plus, minus = int(float(words[1])), float(words[2]), float(words[3])
        if not (0.5 < plus < 2 and 0.5 < minus < 2):
            raise BlockError(f"C1/C2 at code {code} reads {plus} and {minus}")
        found[code] = (plus + minus) / 2
    missing = [code for code in codes if code not in found]
    if missing:
        raise BlockError(f"no ratio for codes {missing}")
    return found


def all_codes(measured):
    """C1/C2 at the 32 codes from code 0 and the five single bits.

    The trim units switch their bottom plates between the C1 bottom plate and vcm, and the bridge
    node sees the same capacitance at every code, so each bit adds its own charge.
    """
    base = measured[0]
    weights = [measured[1 << bit] - base for bit in range(5)]
    return [base + sum(weights[bit] for bit in range(5) if code >> bit & 1) for code in range(32)]


def read_bypass(text):
    """Share of the feedback charge that bypasses C2, the mean of both sides."""
    found = re.findall(rf"(?m)^bypass\s+({NUMBER})\s+({NUMBER})\s*$", text)
    if len(found) != 1:
        raise BlockError("no bypass line")
    plus, minus = float(found[0][0]), float(found[0][1])
    if not (0 <= plus < 0.02 and 0 <= minus < 0.02):
        raise BlockError(f"bypass shares {plus} and {minus} are out of range")
    return (plus + minus) / 2


def read_transfer(text):
    """Amplifier input against differential output, sorted by output."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "level":
            continue
        if len(words) != 3 or not all(re.fullmatch(NUMBER, word) for word in words[1:]):
            raise BlockError(f"unreadable transfer line: {line!r}")
        rows.append((float(words[1]), float(words[2])))
    if len(rows) != 3:
        raise BlockError(f"{len(rows)} transfer levels, not 3")
    vout, vin = np.array(sorted(rows)).T
    if vout[0] > -0.79 or vout[-1] < 0.79:
        raise BlockError(f"transfer spans {vout[0]:.3f} to {vout[-1]:.3f} V, not the +-0.8 V range")
    if np.any(np.diff(vout) <= 0) or np.any(np.diff(vin) <= 0):
        raise BlockError("the transfer is not monotonic, so the loop or its sign is wrong")
    return vout, vin


def read_thresholds(text):
    found = re.findall(rf"(?m)^thresholds\s+({NUMBER})\s+({NUMBER})\s*$", text)
    if len(found) != 1:
        raise BlockError("no thresholds line")
    high, low = float(found[0][0]), float(found[0][1])
    if not (0 < high < 0.4 and -0.4 < low < 0):
        raise BlockError(f"thresholds {high} and {low} V are out of range")
    return low, high


def read_value(text, name):
    found = re.findall(rf"(?m)^{name}\s+({NUMBER})\s*$", text)
    if len(found) != 1:
        raise BlockError(f"no {name} line")
    value = float(found[0])
    if not math.isfinite(value) or value <= 0:
        raise BlockError(f"{name} = {value} is not a positive number")
    return value


# PARAMETERS

def environment():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise BlockError(f"{error.args[0]} is not set; run under signoff")


def measure(folder, header, netlist, root, codes, trim=16, noise=True, thresholds=True, parallel=2):
    """Block figures of one corner and sample: C1/C2 at each code, transfer, thresholds, noise."""
    decks = [("ratio", ratio_deck(header, netlist, codes)), ("gain", gain_deck(header, netlist, root, trim)),
             ("bypass", bypass_deck(header, netlist))]
    if thresholds:
        decks.append(("thresholds", threshold_deck(header, netlist, root)))
    if noise:
        decks += [("noise", noise_deck(header, netlist, root, trim)), ("sampling", sampling_deck(header, netlist, root))]
    logs = run_all(folder, decks, parallel)
    figures = {"ratios": read_ratios(logs["ratio"], codes), "transfer": read_transfer(logs["gain"]),
               "bypass": read_bypass(logs["bypass"])}
    if thresholds:
        figures["thresholds"] = read_thresholds(logs["thresholds"])
    if noise:
        figures["amplifier_out_v2"] = read_value(logs["noise"], "amplifier_out_v2")
        figures["sampled_v2"] = read_value(logs["sampling"], "sampled_v2")
    return figures

ota_dc_clocked: local DC gain of the amplifier across the output range, in the real loop with the CMFB clocked
.include ../spice/subadc.spice
.include ../spice/mdac.spice

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0

* INPUTS AND REFERENCES
vsp sp 0 0.9
rsp sp vinp 1k
vsn sn 0 0.9
rsn sn vinn 1k
vrp rp 0 1.3
rrp rp vrefp 200
vrn rn 0 0.5
rrn rn vrefn 200
vcmsrc cm 0 0.9
rcm cm vcm 200

* TRIM at code 16
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}

* PHASES FROZEN AS IN PHI2, 50 Ohm drivers
vp1a sp1a 0 0
rp1a sp1a p1a 50
vp1ab sp1ab 0 {vdd}
rp1ab sp1ab p1ab 50
vp2a sp2a 0 {vdd}
rp2a sp2a p2a 50
vp2ab sp2ab 0 0
rp2ab sp2ab p2ab 50
vp1d sp1d 0 0
rp1d sp1d p1d 50
vp1db sp1db 0 {vdd}
rp1db sp1db p1db 50
vpcv spcv 0 {vdd}
rpcv spcv pcv 50
vpcvb spcvb 0 0
rpcvb spcvb pcvb 50
vptd sptd 0 0
rptd sptd ptd 50
vptdb sptdb 0 {vdd}
rptdb sptdb ptdb 50
vpta spta 0 0
rpta spta pta 50
vptab sptab 0 {vdd}
rptab sptab ptab 50
vdacp sdacp 0 0
rdacp sdacp dacp 50
vdacpb sdacpb 0 {vdd}
rdacpb sdacpb dacpb 50
vdacn sdacn 0 0
rdacn sdacn dacn 50
vdacnb sdacnb 0 {vdd}
rdacnb sdacnb dacnb 50
vdacz sdacz 0 {vdd}
rdacz sdacz dacz 50
vdaczb sdaczb 0 0
rdaczb sdaczb daczb 50

* CMFB PHASES, clocked as in operation
* clk falls at 100 ns and every 250 ns after. c1 is the clock-high phase and c2 the clock-low one,
* with the delays and 0.1 ns edges that clkgen gives them at tt.
vc1 sc1 0 pulse({vdd} 0 100.52n 0.1n 0.1n 129.0n 250n)
rc1 sc1 c1 50
vc1b sc1b 0 pulse(0 {vdd} 100.52n 0.1n 0.1n 129.0n 250n)
rc1b sc1b c1b 50
vc2 sc2 0 pulse(0 {vdd} 104.66n 0.1n 0.1n 120.68n 250n)
rc2 sc2 c2 50
vc2b sc2b 0 pulse({vdd} 0 104.66n 0.1n 0.1n 120.68n 250n)
rc2b sc2b c2b 50

* DEVICE UNDER TEST
xbias vdda vssa vbn vbcn vbp vbcp bias
xmdac vdda vssa vinp vinn vrefp vrefn vcm outp outn vbn vbcn vbp vbcp
+ trim0 trim1 trim2 trim3 trim4 c1 c1b c2 c2b
+ p1a p1ab p2a p2ab p1d p1db ptd ptdb pta ptab pcv pcvb dacp dacpb dacn dacnb dacz daczb mdac

* COMPARATOR INPUTS
* the sub-ADC selects the residue and its comparators sit in reset, as in the amplification phase
vsel ssel 0 {vdd}
rsel ssel sel 50
vselb sselb 0 0
rselb sselb selb 50
vstrobe sstrobe 0 0
rstrobe sstrobe strobe 50
xsubadc vdda vssa vinp vinn outp outn sel selb strobe sdp sdpb sdn sdnb subadc
csdp sdp 0 20f
csdpb sdpb 0 20f
csdn sdn 0 20f
csdnb sdnb 0 20f

* OUTPUT LEVEL
* An inverting resistor network around each side sets the output level. Its feedback resistor is
* driven by an ideal copy of the output, so the amplifier sees only its own capacitive load and the
* gain is read unloaded. The network's pole (5 kOhm on C2) lies near the loop's own bandwidth, so a
* step settles within one clock cycle.
vlevel lp ln pwl(0 0 1 0)
rlp lp lsp 1k
rln ln lsn 1k
rinp lsp xmdac.xp 4k
rinn lsn xmdac.xn 4k
ebufp bufp 0 outp 0 1
ebufn bufn 0 outn 0 1
rfbp bufp xmdac.xp 5k
rfbn bufn xmdac.xn 5k

* COMMON MODE
* cmc touches only capacitors and gates, so for the operating point it is held through 10 MOhm at
* the output common mode minus (vcm - vbn), the offset that the refresh caps carry. The path opens
* at 20 ns and the clocked CMFB takes over.
rcmp outp ocm 20meg
rcmn outn ocm 20meg
vshift ocm cmset dc 0.1
rcmc cmset cmhold 10meg
shold cmhold xmdac.cmc hold 0 opening
vhold hold 0 pwl(0 1 20n 1 21n 0)
.model opening sw vt=0.5 vh=0.1 ron=1 roff=1e16
.nodeset v(outp)=0.9 v(outn)=0.9 v(xmdac.xp)=0.9 v(xmdac.xn)=0.9

.option reltol=1e-4 vntol=1e-9
.save v(outp) v(outn) v(xmdac.xp) v(xmdac.xn) v(vcm) v(vbn)
.control
option numdgt=12

* timing, kept in the constants plot so that every analysis sees it
setplot const
let period = 250n
let start = 1410n
let count = 27

op
let shift = v(vcm) - v(vbn)
alter vshift dc = shift

* map vlevel onto the output from two points, so that an input offset moves no level
dc vlevel -0.8 0.8 1.6
let ends = v(outp) - v(outn)
let ratio = (ends[1] - ends[0]) / 1.6
let middle = (ends[1] + ends[0]) / 2

* STEPS
* One point a clock cycle, three points 10 mV apart at each level. A point starts 60 ns after a
* falling clock edge and is read 1 ns before the next one, at the end of a c1 phase, where a
* corner of vlevel puts a time point. The levels run from the centre up and then down, so the
* common mode has settled from the operating point before the ends of the range. The return from
* +0.81 V to -0.19 V ramps over two cycles, because a 1 V step slews and upsets the common mode.
set dcplot = $curplot
let readings = vector(count)
let levelrow = vector(count)
let corners = vector(6*count)
let now = start
let k = 0
foreach level 0 0.2 0.4 0.6 0.8 -0.2 -0.4 -0.6 -0.8
  let direction = 1
  if $level lt 0
    let direction = -1
  end
  foreach step -1 0 1
    let source = ($level + direction*$step*0.01 - middle) / ratio
    if k eq 0
      let before = source
    end
    let lead = 0
    if abs(source - before) gt 0.5
      let lead = 2*period
    end
    let readings[k] = now + lead + period - 61n
    let levelrow[k] = $level
    let corners[6*k] = now
    let corners[6*k+1] = before
    let corners[6*k+2] = now + lead + 1n
    let corners[6*k+3] = source
    let corners[6*k+4] = readings[k]
    let corners[6*k+5] = source
    let now = now + lead + period
    let before = source
    let k = k + 1
  end
end
alter @vlevel[pwl] = corners
* the 5 ns step also caps the time step, which the ripple inside a phase needs (50 ns moved the
* reading by 0.08 dB)
tran 5n $&now
set tranplot = $curplot

* READINGS
* meas keeps only seven digits, so each reading is taken from the vectors
let vdiff = v(outp) - v(outn)
let vsum = v(xmdac.xn) - v(xmdac.xp)
let points = length(time)
let readings = {$dcplot}.readings
let voutrow = vector(count)
let vinrow = vector(count)
let k = 0
while k lt count
  let at = readings[k]
  let after = floor(mean(time lt at) * points + 0.5)
  let weight = (at - time[after-1]) / (time[after] - time[after-1])
  let voutrow[k] = vdiff[after-1] + weight*(vdiff[after] - vdiff[after-1])
  let vinrow[k] = vsum[after-1] + weight*(vsum[after] - vsum[after-1])
  let k = k + 1
end
rusage

* one row a point: read time, level, vout, vin
setplot new
let time = {$tranplot}.readings
let level = {$dcplot}.levelrow
let vout = {$tranplot}.voutrow
let vin = {$tranplot}.vinrow
set wr_singlescale
wrdata ota_dc.txt level vout vin
.endc
.end

trim_steps: C1 with its trim array against C2 at every trim code, by charge into ideal virtual grounds

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0
vcmsrc vcm 0 0.9
vinp vinp 0 0.9
vinn vinn 0 0.9

* TRIM CODE, one bit a source
.param code=16
vt0 trim0 0 {vdd*(code - 2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 trim4 0 {vdd*floor(code/16)}

* PHASES HELD AS IN AMPLIFICATION
* The bridge reset opens at 5 ns, as at the end of tracking, so the bridge nodes float from vcm.
vpta pta 0 pwl(0 {vdd} 5n {vdd} 6n 0)
vptab ptab 0 pwl(0 0 5n 0 6n {vdd})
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
vdacn dacn 0 0
vdacnb dacnb 0 {vdd}

* C1 STEP
* The DAC moves from vcm to the references at 40 ns, break before make. The reference switches barely conduct at 0.9 V at ss, -40 C, so bottom plates held there by
* them creep for hundreds of ns. The vcm pair holds them firmly until the step.
vdacz dacz 0 pwl(0 {vdd} 39n {vdd} 40n 0)
vdaczb daczb 0 pwl(0 0 39n 0 40n {vdd})
vdacp dacp 0 pwl(0 0 40.5n 0 41.5n {vdd})
vdacpb dacpb 0 pwl(0 {vdd} 40.5n {vdd} 41.5n 0)
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5

* C2 STEP, 0.4 V on the outputs at 100 ns
voutp outp 0 pwl(0 0.9 100n 0.9 101n 1.3)
voutn outn 0 pwl(0 0.9 100n 0.9 101n 0.5)

* DEVICE UNDER TEST
xarray vdda vssa vinp vinn vrefp vrefn vcm xp xn outp outn trim0 trim1 trim2 trim3 trim4
+ p1a p1ab p2a p2ab p1d p1db ptd ptdb pta ptab pcv pcvb dacp dacpb dacn dacnb dacz daczb mdac_array

* VIRTUAL GROUNDS, ideal integrators with 1 pF of feedback on xp and xn
* A gain of 1e6 leaves 2.3 ppm of each charge on the summing node. With 1e8 the operating
* point of the extracted array did not converge, because its wiring capacitors reorder the pivots.
* A 1 mS conductance across each feedback capacitor until 10 ns gives the operating point and
* takes up the charge of the bridge reset, so the readings start from a held summing node.
vrelease release 0 pwl(0 1 10n 1 11n 0)
eintp qp vcm vcm xp 1e6
cfp qp xp 1p
bresetp qp xp i = 1e-3*v(release)*v(qp,xp)
eintn qn vcm vcm xn 1e6
cfn qn xn 1p
bresetn qn xn i = 1e-3*v(release)*v(qn,xn)

* Tight tolerances, because a step of 0.05% is 0.2 mV at the integrator outputs.
.option reltol=1e-7 vntol=1e-10
.save v(qp) v(qn)
.control
set code = 0
set previous_p = 0
set previous_n = 0
set step_max = -1e9
set step_min = 1e9
set span_low = 1e9
set span_high = -1e9
repeat 32
  alterparam code = $code
  reset
  tran 0.5n 160n

  * charges as integrator steps, C1 first, then C2
  meas tran p0 find v(qp) at=38n
  meas tran p1 find v(qp) at=99n
  meas tran p2 find v(qp) at=159n
  meas tran n0 find v(qn) at=38n
  meas tran n1 find v(qn) at=99n
  meas tran n2 find v(qn) at=159n
  let c1_c2_p = 100*((p1 - p0)/(p2 - p1) - 1)
  let c1_c2_n = 100*((n1 - n0)/(n2 - n1) - 1)
  echo "code $code c1_c2_p_pct $&c1_c2_p c1_c2_n_pct $&c1_c2_n"

  * extremes over both sides
  let low = min(c1_c2_p, c1_c2_n)
  let high = max(c1_c2_p, c1_c2_n)
  if low < $span_low
    set span_low = "$&low"
  end
  if high > $span_high
    set span_high = "$&high"
  end
  if $code > 0
    let step_p = c1_c2_p - ($previous_p)
    let step_n = c1_c2_n - ($previous_n)
    let low = min(step_p, step_n)
    let high = max(step_p, step_n)
    echo "step to $code p_pct $&step_p n_pct $&step_n"
    if low < $step_min
      set step_min = "$&low"
    end
    if high > $step_max
      set step_max = "$&high"
    end
  end
  if $code eq 16
    let middle = c1_c2_p
    if abs(c1_c2_n) > abs(c1_c2_p)
      let middle = c1_c2_n
    end
    set code16 = "$&middle"
  end

  set previous_p = "$&c1_c2_p"
  set previous_n = "$&c1_c2_n"
  let next = $code + 1
  set code = "$&next"
  destroy all
end

let step_max_pct = $step_max
let step_min_pct = $step_min
let span_low_pct = $span_low
let span_high_pct = $span_high
let c1_c2_code16_pct = $code16
print step_max_pct step_min_pct span_low_pct span_high_pct c1_c2_code16_pct
.endc
.end

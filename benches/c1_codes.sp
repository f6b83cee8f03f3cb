c1_codes: C1 between its plates and the top-plate capacitance at each trim code

.param vcm=0.35 vrefp=0.65 vrefn=0.05
.param phi2_level={vdd}

* supply and bench reference
Vsupply VDD 0 {vdd}
Vcm_source cm_source 0 {vcm}

* front end with SELP on, its inputs at common mode
* The bottom plate is driven through VREFN and the current is read at eps, so the
* bottom plate's parasitic to the substrate is not counted in C1. With phi2 off it is
* in phi1, which holds the top plates at VCM as in the loop.
Vlow low 0 0
Vhigh high 0 {vdd}
Vphi1 PHI1 0 {vdd-phi2_level}
Vphi2 PHI2 0 {phi2_level}
Vrefp_source VREFP 0 {vrefp}
Vrefn_source VREFN 0 dc {vrefn} ac 1
Vepsp EPSP 0 dc {vcm} ac 0
Vepsn EPSN 0 {vcm}
.include $ROOT/benches/trim.inc
X1 cm_source cm_source VREFP VREFN cm_source EPSP EPSN PHI1 PHI2 high low low TRIM0 TRIM1 TRIM2 VDD 0 rsc_lpf

* shunt every node with 1 Tohm
* Some nodes reach the rest only by leakage, and without the shunts code 0 fell back to a
* transient operating point.
.option rshunt=1e12

.control
* Every analysis follows a reset, and its sources are set after it, because reset restores the
* deck's values. Started from the last solution instead, ngspice fell back to a transient
* operating point.
op
let supply = v(VDD)
set vdd_value = "$&supply"
let corner_code = floor((v(TRIM0) + 2 * v(TRIM1) + 4 * v(TRIM2)) / supply + 0.5)
set corner_code_value = "$&corner_code"
setplot const
let c1 = vector(8)
let ctop = vector(8)

* step through the codes
let code = 0
while code < 8
  set code_value = "$&code"
  alterparam trim = $code_value

  * read C1 from the reference side's drive
  alterparam phi2_level = $vdd_value
  reset
  ac lin 1 100meg 100meg
  let c_between = -1 / (2 * pi * 100e6 * imag(1 / i(Vepsp)))
  set c_between_value = "$&c_between"

  * read the top plate's own capacitance as what phi2 adds to eps beyond C1
  reset
  alter Vrefn_source acmag = 0
  alter Vepsp acmag = 1
  ac lin 1 100meg 100meg
  let c_eps = imag(-i(Vepsp)) / (2 * pi * 100e6)
  set c_eps_value = "$&c_eps"

  * read eps again in phi1
  alterparam phi2_level = 0
  reset
  alter Vrefn_source acmag = 0
  alter Vepsp acmag = 1
  ac lin 1 100meg 100meg
  let c_off = imag(-i(Vepsp)) / (2 * pi * 100e6)
  set c_off_value = "$&c_off"
  setplot const

  let c1[code] = $c_between_value
  let ctop[code] = $c_eps_value - $c_off_value - $c_between_value
  let c1_ff = c1[code] * 1e15
  let ctop_ff = ctop[code] * 1e15
  echo "code $&code: c1 $&c1_ff fF, top plate $&ctop_ff fF"
  let code = code + 1
end

* compare each step with the corner's own mean step
* The passives' corner scales every unit alike, and the code absorbs it.
let step_mean_ff = (c1[7] - c1[0]) / 7 * 1e15
let step_min_ff = 1e3
let step_max_ff = 0
let code = 1
while code < 8
  let step = (c1[code] - c1[code - 1]) * 1e15
  let step_min_ff = min(step_min_ff, step)
  let step_max_ff = max(step_max_ff, step)
  let code = code + 1
end
let c1_code0_ff = c1[0] * 1e15
let c1_code7_ff = c1[7] * 1e15
let c_top_code3_ff = ctop[3] * 1e15
let c_top_max_ff = vecmax(ctop) * 1e15
let step_error_ff = max(abs(step_max_ff - step_mean_ff), abs(step_min_ff - step_mean_ff))
echo "c1_code0_ff = $&c1_code0_ff"
echo "c1_code7_ff = $&c1_code7_ff"
echo "c_top_code3_ff = $&c_top_code3_ff"
echo "c_top_max_ff = $&c_top_max_ff"
echo "step_mean_ff = $&step_mean_ff"
echo "step_min_ff = $&step_min_ff"
echo "step_max_ff = $&step_max_ff"
echo "step_error_ff = $&step_error_ff"
.endc
.end

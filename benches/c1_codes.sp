c1_codes: C1 between its plates and the top-plate capacitance at each trim code

.param vcm=0.35 vrefp=0.65 vrefn=0.05

* supply and bench reference
Vsupply VDD 0 {vdd}
Vcm_source cm_source 0 {vcm}

* front end in phi2 with SELP on, its inputs at common mode
* The bottom plate is driven through VREFN and the current is read at eps, so the
* bottom plate's parasitic to the substrate is not counted in C1.
Vlow low 0 0
Vhigh high 0 {vdd}
Vphi2 PHI2 0 {vdd}
Vrefp_source VREFP 0 {vrefp}
Vrefn_source VREFN 0 dc {vrefn} ac 1
Vepsp EPSP 0 dc {vcm} ac 0
Vepsn EPSN 0 {vcm}
Vtrim0 TRIM0 0 0
Vtrim1 TRIM1 0 0
Vtrim2 TRIM2 0 0
X1 cm_source cm_source VREFP VREFN cm_source EPSP EPSN low PHI2 high low low TRIM0 TRIM1 TRIM2 VDD 0 rsc_lpf

.control
op
let supply = v(VDD)
set vdd_value = "$&supply"
setplot const
let c1 = vector(8)
let ctop = vector(8)

* read eps with phi2 off, which leaves CP and Rin alone
alter Vphi2 dc = 0
alter Vrefn_source acmag = 0
alter Vepsp acmag = 1
ac lin 1 100meg 100meg
let c_off = imag(-i(Vepsp)) / (2 * pi * 100e6)
set c_off_value = "$&c_off"
alter Vphi2 dc = $vdd_value
setplot const

* step through the codes
let code = 0
while code < 8
  let b0 = (code - 2 * floor(code / 2)) * $vdd_value
  let b1 = (floor(code / 2) - 2 * floor(code / 4)) * $vdd_value
  let b2 = floor(code / 4) * $vdd_value
  alter Vtrim0 dc = $&b0
  alter Vtrim1 dc = $&b1
  alter Vtrim2 dc = $&b2

  * read C1 from the reference side's drive
  alter Vrefn_source acmag = 1
  alter Vepsp acmag = 0
  ac lin 1 100meg 100meg
  let c_between = -1 / (2 * pi * 100e6 * imag(1 / i(Vepsp)))
  set c_between_value = "$&c_between"
  setplot const

  * read the top plate's own capacitance as what phi2 adds to eps beyond C1
  alter Vrefn_source acmag = 0
  alter Vepsp acmag = 1
  ac lin 1 100meg 100meg
  let c_eps = imag(-i(Vepsp)) / (2 * pi * 100e6)
  set c_eps_value = "$&c_eps"
  setplot const

  let c1[code] = $c_between_value
  let ctop[code] = $c_eps_value - $c_off_value - $c_between_value
  let c1_ff = c1[code] * 1e15
  let ctop_ff = ctop[code] * 1e15
  echo "code $&code: c1 $&c1_ff fF, top plate $&ctop_ff fF"
  let code = code + 1
end

* compare each step with one unit
let unit_ff = 12.2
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
let c_top_ff = ctop[3] * 1e15
let step_error_ff = max(abs(step_max_ff - unit_ff), abs(step_min_ff - unit_ff))
echo "c1_code0_ff = $&c1_code0_ff"
echo "c1_code7_ff = $&c1_code7_ff"
echo "c_top_code3_ff = $&c_top_ff"
echo "step_min_ff = $&step_min_ff"
echo "step_max_ff = $&step_max_ff"
echo "step_error_ff = $&step_error_ff"
.endc
.end

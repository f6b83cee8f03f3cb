* gmc_integrator bias start-up from a supply ramp

* Supply ramp
Vdd vdd_src 0 pwl(0 0 10u {vdd})
Rdd vdd_src vdd 1

* Reference
Vcm vcm_src 0 0.35
Rcm vcm_src vcm 50

* Input drive: Rin in parallel with the switched-capacitor branch, CP to VSS
Rip vcm epsp 10k
Rin vcm epsn 10k
Cpp epsp 0 16p
Cpn epsn 0 16p

* Device under test
* trim code from the same ramping supply
.param trim0 = {trim - 2*floor(trim/2)}
.param trim1 = {floor(trim/2) - 2*floor(trim/4)}
.param trim2 = {floor(trim/4)}
Vtrim0 TRIM0 0 pwl(0 0 10u {vdd*trim0})
Vtrim1 TRIM1 0 pwl(0 0 10u {vdd*trim1})
Vtrim2 TRIM2 0 pwl(0 0 10u {vdd*trim2})
Xdut epsp epsn outp outn vcm TRIM0 TRIM1 TRIM2 vdd 0 gmc_integrator

* Quantizer as the load, held in reset
Vclkq clkq 0 0
Xload outp outn clkq bit bitb vdd 0 quantizer
Cwp outp 0 10f
Cwn outn 0 10f

.option method=gear reltol=1e-4
.control
save vdd xdut.rs outp outn
tran 5n 30u

* Take the reference current from the drop across Rref
let drop = v(vdd) - v(xdut.rs)
let tt = time
let npts = length(drop)

* Average the last microsecond for the final value
let navg = 0
let acc = 0
let k = 0
while k < npts
  if tt[k] >= 29u
    let acc = acc + drop[k]
    let navg = navg + 1
  end
  let k = k + 1
end
let final = acc/navg
let final_mv = final*1e3
echo "bias_drop_mv = $&final_mv"

* Find the last sample outside the 2% band
let tlast = 10u
let k = 0
while k < npts
  if tt[k] > 10u
    if abs(drop[k] - final) > 0.02*abs(final)
      let tlast = tt[k]
    end
  end
  let k = k + 1
end

* Report a failing time when the reference never starts.
if final < 0.01
  let settle = 1000
else
  let settle = (tlast - 10u)*1e6
end
echo "settle_us = $&settle"
.endc
.end

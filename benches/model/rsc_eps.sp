rsc_eps: capacitance at eps at every code with the integrator attached, front end idle

.include @HEADER@
.include @NETLIST@
.param vcm=0.35 vrefp=0.65 vrefn=0.05

* supply and bench reference
Vsupply VDD 0 {vdd}
Vcm_source cm_source 0 {vcm}
Rcm cm_source VCM 50
Vrefp_source refp_source 0 {vrefp}
Rrefp refp_source VREFP 50
Vrefn_source refn_source 0 {vrefn}
Rrefn refn_source VREFN 50

* input pins at common mode through 50 ohm
Rinp cm_source INP 50
Rinn cm_source INN 50

* eps driven differentially around VCM
Vid id 0 0
Vepsp EPSP drive_p dc 0 ac 1
Vepsn EPSN drive_n dc 0 ac 1 180
Eep drive_p cm_source id 0 0.5
Een drive_n cm_source id 0 -0.5

* front end between transfers, C1 held at VCM by phi1
Vlow low 0 0
Vhigh high 0 {vdd}
Vtrim0 TRIM0 0 @TRIM0@
Vtrim1 TRIM1 0 @TRIM1@
Vtrim2 TRIM2 0 @TRIM2@
Xfront INP INN VREFP VREFN VCM EPSP EPSN high low low low low TRIM0 TRIM1 TRIM2 VDD 0 rsc_lpf

* integrator with its quantizer load in reset and the top level's wiring
Xintegrator EPSP EPSN OUTP OUTN VCM TRIM0 TRIM1 TRIM2 VDD 0 gmc_integrator
Xquantizer OUTP OUTN low bit bitb VDD 0 quantizer
Cw_outp OUTP 0 10f
Cw_outn OUTN 0 10f

.control
set num_threads=1

* balance the integrator, so its outputs sit near VCM
let vid0 = 0
dc Vid -30e-3 30e-3 0.25e-3
let vod = v(OUTP) - v(OUTN)
meas dc vid0 when vod=0 cross=1
echo "eps_balance_v = $&vid0"
alter Vid dc = $&vid0

* read the capacitance of each eps from the imaginary part of its admittance at every code
* Rin and the integrator's input conductance only add to the real part.
let code = 0
while code < 8
  let b0 = (code - 2 * floor(code / 2)) * @VDD@
  let b1 = (floor(code / 2) - 2 * floor(code / 4)) * @VDD@
  let b2 = floor(code / 4) * @VDD@
  alter Vtrim0 dc = $&b0
  alter Vtrim1 dc = $&b1
  alter Vtrim2 dc = $&b2
  set code = "$&code"
  ac lin 1 @EPS_FREQUENCY@ @EPS_FREQUENCY@
  let c_p_p = imag(-i(Vepsp) / v(EPSP)) / (2 * pi * @EPS_FREQUENCY@)
  let c_p_n = imag(-i(Vepsn) / v(EPSN)) / (2 * pi * @EPS_FREQUENCY@)
  echo "c_p_p_$code = $&c_p_p"
  echo "c_p_n_$code = $&c_p_n"
  let code = $code + 1
end
.endc
.end

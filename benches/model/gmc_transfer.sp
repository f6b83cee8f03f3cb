gmc_transfer: integrator transfer and output impedance at every code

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

* differential input at the front end's pins through 50 ohm
Vid id 0 0
Eip drive_p cm_source id 0 0.5
Ein drive_n cm_source id 0 -0.5
Rinp drive_p INP 50
Rinn drive_n INN 50

* front end between transfers, so eps sees Rin and CP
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

* differential test current, into OUTP and out of OUTN
Iout OUTN OUTP dc 0 ac 1

.control
set num_threads=1

* find the balanced input
let vid0 = 0
dc Vid -30e-3 30e-3 0.25e-3
let vod = v(OUTP) - v(OUTN)
meas dc vid0 when vod=0 cross=1
echo "balance_v = $&vid0"
set vid0 = "$&vid0"

* sweep the large-signal transfer around it, then hold the balance
let from = vid0 - @SPAN@
let to = vid0 + @SPAN@
set from = "$&from"
set to = "$&to"
dc Vid $from $to @STEP@
let vod = v(OUTP) - v(OUTN)
let vcm_out = (v(OUTP) + v(OUTN)) / 2
wrdata @PREFIX@_transfer.dat vod vcm_out
alter Vid dc = $vid0

* read the differential output impedance at every code
let code = 0
while code < 8
  let b0 = (code - 2 * floor(code / 2)) * @VDD@
  let b1 = (floor(code / 2) - 2 * floor(code / 4)) * @VDD@
  let b2 = floor(code / 4) * @VDD@
  alter Vtrim0 dc = $&b0
  alter Vtrim1 dc = $&b1
  alter Vtrim2 dc = $&b2
  set code = "$&code"
  ac dec @POINTS@ @F_START@ @F_STOP@
  let z_diff = v(OUTP) - v(OUTN)
  wrdata @PREFIX@_impedance_$code z_diff
  let code = $code + 1
end
.endc
.end

gmc_dc: integrator output current against eps and against its differential output

.include @HEADER@
.include @NETLIST@
.param vcm=0.35

* supply and reference
Vsupply VDD 0 {vdd}
Vcm_source cm_source 0 {vcm}
Rcm cm_source VCM 50

* differential input around VCM through 50 ohm
Vid id 0 0
Eip drive_p cm_source id 0 0.5
Ein drive_n cm_source id 0 -0.5
Rsp drive_p EPSP 50
Rsn drive_n EPSN 50

* outputs held around VCM; each source reads the current out of its output
Vod od 0 0
Eop hold_p cm_source od 0 0.5
Eon hold_n cm_source od 0 -0.5
Vholdp OUTP hold_p 0
Vholdn OUTN hold_n 0

Vtrim0 TRIM0 0 @TRIM0@
Vtrim1 TRIM1 0 @TRIM1@
Vtrim2 TRIM2 0 @TRIM2@
Xintegrator EPSP EPSN OUTP OUTN VCM TRIM0 TRIM1 TRIM2 VDD 0 gmc_integrator

.control
set num_threads=1

* find the input that balances the output current
let vid0 = 0
dc Vid -30e-3 30e-3 0.25e-3
let i_diff = i(Vholdp) - i(Vholdn)
meas dc vid0 when i_diff=0 cross=1
echo "balance_v = $&vid0"

* current against eps around the balance, outputs at VCM
let from = vid0 - @EPS_SPAN@
let to = vid0 + @EPS_SPAN@ + @EPS_STEP@ / 4
set from = "$&from"
set to = "$&to"
dc Vid $from $to @EPS_STEP@
let i_diff = i(Vholdp) - i(Vholdn)
let v_diff = v(EPSP) - v(EPSN)
wrdata @PREFIX@_eps.dat v_diff i_diff

* current against the differential output at the balanced input
alter Vid dc = $&vid0
let to = @OUT_SPAN@ + @OUT_STEP@ / 4
set to = "$&to"
dc Vod -@OUT_SPAN@ $to @OUT_STEP@
let i_diff = i(Vholdp) - i(Vholdn)
let v_out = v(OUTP) - v(OUTN)
wrdata @PREFIX@_out.dat v_out i_diff
.endc
.end

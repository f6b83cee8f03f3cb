gmc_dc: integrator transconductance with its outputs held at VCM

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

* outputs held at VCM; each source reads the current out of its output
Vholdp OUTP cm_source 0
Vholdn OUTN cm_source 0

Vtrim0 TRIM0 0 @TRIM0@
Vtrim1 TRIM1 0 @TRIM1@
Vtrim2 TRIM2 0 @TRIM2@
Xintegrator EPSP EPSN OUTP OUTN VCM TRIM0 TRIM1 TRIM2 VDD 0 gmc_integrator

.control
set num_threads=1
dc Vid -2e-3 2e-3 1e-3
let i_diff = i(Vholdp) - i(Vholdn)
let v_diff = v(EPSP) - v(EPSN)
wrdata @OUT@ v_diff i_diff
.endc
.end

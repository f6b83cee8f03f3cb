offset_integrator: input-referred offset of the Gm-C integrator

.include @HEADER@
.include @NETLIST@
.option rshunt=1e12
.param vcm=0.35

* supply and reference
Vsupply VDD 0 {vdd}
Vcm_source cm_source 0 {vcm}
Rcm cm_source VCM 50

* integrator input, a differential source around VCM
Vid id 0 0
Eip drive_p VCM id 0 0.5
Ein drive_n VCM id 0 -0.5

* eps as the front end leaves it: Rin in parallel with Ts/C1, and CP to VSS
Rdrive_p drive_p EPSP 10k
Rdrive_n drive_n EPSN 10k
Cpole_p EPSP 0 16p
Cpole_n EPSN 0 16p

Vtrim0 TRIM0 0 @TRIM0@
Vtrim1 TRIM1 0 @TRIM1@
Vtrim2 TRIM2 0 @TRIM2@
Xintegrator EPSP EPSN OUTP OUTN VCM TRIM0 TRIM1 TRIM2 VDD 0 gmc_integrator

* integrator load, a quantizer held in reset and the top level's wiring
Vclkq_low clkq_low 0 0
Xload_quantizer OUTP OUTN clkq_low load_bit load_bitb VDD 0 quantizer
Cw_outp OUTP 0 10f
Cw_outn OUTN 0 10f

.control
set num_threads=1
save v(OUTP) v(OUTN)

* sweep coarsely, then in 5 uV steps around the crossing
let vid_coarse = 1
dc Vid -30e-3 30e-3 0.25e-3
let vod = v(OUTP) - v(OUTN)
meas dc vid_coarse when vod=0 cross=1
echo "integrator_coarse_v = $&vid_coarse"
let fine_from = vid_coarse - 0.5e-3
let fine_to = vid_coarse + 0.5e-3
set fine_from = "$&fine_from"
set fine_to = "$&fine_to"
dc Vid $fine_from $fine_to 5e-6
let vod = v(OUTP) - v(OUTN)
let vcm_out = (v(OUTP) + v(OUTN)) / 2
wrdata @PREFIX@_fine.dat vod vcm_out
.endc
.end

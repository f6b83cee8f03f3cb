phases: clock phases and quantizer decision with the real loads

.include @HEADER@
.include @NETLIST@
.option rshunt=1e12
.param vcm=0.35 vrefp=0.65 vrefn=0.05 period=@PERIOD@ vin=@DECISION_INPUT@

* supplies and bench reference
Vsupply VDD 0 {vdd}
Vcm_source cm_source 0 {vcm}
Rcm cm_source VCM 50
Vrefp_source refp_source 0 {vrefp}
Rrefp refp_source VREFP 50
Vrefn_source refn_source 0 {vrefn}
Rrefn refn_source VREFN 50

* clock through 50 ohm
Vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
Rclock clock_source CLK 50

* quantizer input alternating between +vin and -vin, changed in the reset phase
Vqp qp_source 0 pulse({vcm+vin/2} {vcm-vin/2} {1n+0.75*period} 100p 100p {period-100p} {2*period})
Vqn qn_source 0 pulse({vcm-vin/2} {vcm+vin/2} {1n+0.75*period} 100p 100p {period-100p} {2*period})
Rqp qp_source qp_mid 50
Rqn qn_source qn_mid 50
XRe_p qp_mid QINP 0 rppd w=1u l=9.45u b=0
XRe_n qn_mid QINN 0 rppd w=1u l=9.45u b=0
Cw_qinp QINP 0 10f
Cw_qinn QINN 0 10f

* clock generator, quantizer and the front end whose switches they drive
Vlow low 0 0
Vtrim0 TRIM0 0 @TRIM0@
Vtrim1 TRIM1 0 @TRIM1@
Vtrim2 TRIM2 0 @TRIM2@
Rinp cm_source INP 50
Rinn cm_source INN 50
Xfront INP INN VREFP VREFN VCM EPSP EPSN PHI1 PHI2 SELP SELN low TRIM0 TRIM1 TRIM2 VDD 0 rsc_lpf
Xquantizer QINP QINN CLKQ BIT BITB VDD 0 quantizer
Xclocks CLK BIT BITB PHI1 PHI2 SELP SELN CLKQ VDD 0 clock_gen

* top-level wiring
Cw_bit BIT 0 10f
Cw_bitb BITB 0 10f
Cw_phi1 PHI1 0 15f
Cw_phi2 PHI2 0 15f
Cw_selp SELP 0 10f
Cw_seln SELN 0 10f
Cw_clkq CLKQ 0 10f

* BIT pin load, one gate and the pad wiring
XMpin_n bit_pin BIT 0 0 sg13_lv_nmos w=1u l=0.13u
XMpin_p bit_pin BIT VDD VDD sg13_lv_pmos w=2u l=0.13u
Cpin BIT 0 20f

.ic v(EPSP)={vcm} v(EPSN)={vcm}

.control
set num_threads=1
save v(CLK) v(PHI1) v(PHI2) v(CLKQ) v(BIT)
tran 20p @STOP@
wrdata @PREFIX@.dat v(CLK) v(PHI1) v(PHI2) v(CLKQ) v(BIT)
.endc
.end

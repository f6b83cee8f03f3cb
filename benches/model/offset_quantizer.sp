offset_quantizer: clocked decisions of the quantizer on a staircase of inputs

.include @HEADER@
.include @NETLIST@
.option rshunt=1e12
.param vcm=0.35 period=@PERIOD@

* supplies
* The quantizer side is powered up at the start, because its latches made the
* operating point fail in some mismatch samples.
Vsupply_q VDDQ 0 pwl(0 0 200p {vdd})
Vcm_source cm_source 0 {vcm}

* quantizer input, one level a clock, changed while the latch is in reset
Vqd qd 0 pwl(@LEVELS@)
Eqp source_qp cm_source qd 0 0.5
Eqn source_qn cm_source qd 0 -0.5

* integrator output impedance seen by the quantizer
* C_I holds its voltage over a decision, so each input sees R_E to a steady source.
XRe_p source_qp QINP 0 rppd w=1u l=9.45u b=0
XRe_n source_qn QINN 0 rppd w=1u l=9.45u b=0
Cw_qinp QINP 0 15f
Cw_qinn QINN 0 15f

* quantizer under test, clocked by the clock generator
Vclock clock_source 0 pulse(0 {vdd} 0.5n 100p 100p {period/2-100p} {period})
Rclock clock_source CLK 50
Xquantizer QINP QINN CLKQ BIT BITB VDDQ 0 quantizer
Xclocks CLK BIT BITB PHI1 PHI2 SELP SELN CLKQ VDDQ 0 clock_gen

* top-level wiring around the clock generator
Cw_bit BIT 0 10f
Cw_bitb BITB 0 10f
Cw_phi1 PHI1 0 15f
Cw_phi2 PHI2 0 15f
Cw_selp SELP 0 10f
Cw_seln SELN 0 10f
Cw_clkq CLKQ 0 10f

* front-end switch gates on the clock generator's outputs
XMg_phi1a cm_source PHI1 cm_source 0 sg13_lv_nmos w=5u l=0.13u
XMg_phi1b cm_source PHI1 cm_source 0 sg13_lv_nmos w=5u l=0.13u
XMg_phi1c cm_source PHI1 cm_source 0 sg13_lv_nmos w=5u l=0.13u
XMg_phi1d cm_source PHI1 cm_source 0 sg13_lv_nmos w=5u l=0.13u
XMg_phi2a cm_source PHI2 cm_source 0 sg13_lv_nmos w=10u l=0.2u
XMg_phi2b cm_source PHI2 cm_source 0 sg13_lv_nmos w=10u l=0.2u
XMg_selp 0 SELP 0 0 sg13_lv_nmos w=10u l=0.13u
XMg_seln 0 SELN 0 0 sg13_lv_nmos w=10u l=0.13u
XMi_selpn selp_out SELP 0 0 sg13_lv_nmos w=2u l=0.13u
XMi_selpp selp_out SELP VDDQ VDDQ sg13_lv_pmos w=4u l=0.13u
XMi_selnn seln_out SELN 0 0 sg13_lv_nmos w=2u l=0.13u
XMi_selnp seln_out SELN VDDQ VDDQ sg13_lv_pmos w=4u l=0.13u

* BIT pin load, one gate and the pad wiring
XMpin_n bit_pin BIT 0 0 sg13_lv_nmos w=1u l=0.13u
XMpin_p bit_pin BIT VDDQ VDDQ sg13_lv_pmos w=2u l=0.13u
Cpin BIT 0 20f

.control
set num_threads=1
save v(BIT)
tran @TSTEP@ @STOP@
wrdata @PREFIX@.dat v(BIT)
.endc
.end

* RSC-LPF front end
.subckt rsc_lpf INP INN VREFP VREFN VCM EPSP EPSN PHI1 PHI2 SELP SELN TEST VDD VSS

* input resistors, positive side
XRp1 INP TAPP1 VSS rppd w=1u l=38.65u b=0         ; 10 kohm, first third of Rin = Ts/C1
XRp2 TAPP1 TAPP2 VSS rppd w=1u l=19.2u b=0        ; 5 kohm
XRp3 TAPP2 EPSP VSS rppd w=1u l=19.2u b=0         ; 5 kohm

* input resistors, negative side
XRn1 INN TAPN1 VSS rppd w=1u l=38.65u b=0
XRn2 TAPN1 TAPN2 VSS rppd w=1u l=19.2u b=0
XRn3 TAPN2 EPSN VSS rppd w=1u l=19.2u b=0

* test-mode shorts of both taps to VCM
* Two shorts in a row give over 60 dB from a driven pin to eps, which one short at the midpoint does not.
XMtp1 TAPP1 TEST VCM VSS sg13_lv_nmos w=20u l=0.13u ng=2   ; 145 ohm at slow against 10 kohm
XMtp2 TAPP2 TEST VCM VSS sg13_lv_nmos w=20u l=0.13u ng=2   ; 145 ohm at slow against 5 kohm
XMtn1 TAPN1 TEST VCM VSS sg13_lv_nmos w=20u l=0.13u ng=2
XMtn2 TAPN2 TEST VCM VSS sg13_lv_nmos w=20u l=0.13u ng=2

* pole capacitors CP
* Four 3.95 pF units make 15.8 pF, and the integrator's gates and the switches bring eps to about 16 pF.
XCpp1 EPSP VSS cap_cmim w=51.3u l=51.3u
XCpp2 EPSP VSS cap_cmim w=51.3u l=51.3u
XCpp3 EPSP VSS cap_cmim w=51.3u l=51.3u
XCpp4 EPSP VSS cap_cmim w=51.3u l=51.3u
XCpn1 EPSN VSS cap_cmim w=51.3u l=51.3u
XCpn2 EPSN VSS cap_cmim w=51.3u l=51.3u
XCpn3 EPSN VSS cap_cmim w=51.3u l=51.3u
XCpn4 EPSN VSS cap_cmim w=51.3u l=51.3u

* feedback capacitors C1
XC1p TOPP BOTP cap_cmim w=11.35u l=11.35u          ; 195 fF, Rin*C1 = Ts
XC1n TOPN BOTN cap_cmim w=11.35u l=11.35u

* phi1 reset of both plates to VCM
XMrtp TOPP PHI1 VCM VSS sg13_lv_nmos w=5u l=0.13u   ; 1.16 kohm series at slow, 6 time constants in phi1
XMrbp BOTP PHI1 VCM VSS sg13_lv_nmos w=5u l=0.13u
XMrtn TOPN PHI1 VCM VSS sg13_lv_nmos w=5u l=0.13u
XMrbn BOTN PHI1 VCM VSS sg13_lv_nmos w=5u l=0.13u

* phi2 transfer into eps
* L = 0.2 um conducts better than minimum length at 0.35 V on the slow corner.
XMxp TOPP PHI2 EPSP VSS sg13_lv_nmos w=16u l=0.2u ng=2    ; 140 ohm at slow with body effect
XMxn TOPN PHI2 EPSN VSS sg13_lv_nmos w=16u l=0.2u ng=2

* reference selection, BIT = 1 pulls the positive side down
XMfpn BOTP SELP VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=1     ; 76 ohm at slow
XMfpp BOTP SELNB VREFP VREFP sg13_lv_pmos w=40u l=0.13u ng=4  ; 330 ohm at slow, 0.65 V of drive only
XMfnn BOTN SELN VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=1
XMfnp BOTN SELPB VREFP VREFP sg13_lv_pmos w=40u l=0.13u ng=4

* local gate drive for the VREFP switches
XMipp SELPB SELP VDD VDD sg13_lv_pmos w=4u l=0.13u     ; charges 60 fF of switch gate in 50 ps
XMipn SELPB SELP VSS VSS sg13_lv_nmos w=2u l=0.13u
XMinp SELNB SELN VDD VDD sg13_lv_pmos w=4u l=0.13u
XMinn SELNB SELN VSS VSS sg13_lv_nmos w=2u l=0.13u

* wire load estimates
Cw_epsp EPSP VSS 20f
Cw_epsn EPSN VSS 20f
Cw_topp TOPP VSS 5f
Cw_topn TOPN VSS 5f
Cw_botp BOTP VSS 8f
Cw_botn BOTN VSS 8f
Cw_tapp1 TAPP1 VSS 3f
Cw_tapp2 TAPP2 VSS 3f
Cw_tapn1 TAPN1 VSS 3f
Cw_tapn2 TAPN2 VSS 3f
Cw_selpb SELPB VSS 5f
Cw_selnb SELNB VSS 5f
.ends rsc_lpf

* RSC-LPF front end
.subckt rsc_lpf INP INN VREFP VREFN VCM EPSP EPSN PHI1 PHI2 SELP SELN TEST TRIM0 TRIM1 TRIM2 VDD VSS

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

* pole capacitors CP, thirteen fixed units and trim units of 1, 2 and 4
* The units scale with the RC code, so the pole at eps, (1/Rin + (C1 + C_T)*fs)/(2*pi*CP),
* stays near 1 MHz. At code 3 the sixteen units make 14.3 pF, and the integrator input,
* the switches and the wiring bring eps to about 17.1 pF.
XCpp1 EPSP VSS cap_cmim w=24.3u l=24.3u
XCpp2 EPSP VSS cap_cmim w=24.3u l=24.3u
XCpp3 EPSP VSS cap_cmim w=24.3u l=24.3u
XCpp4 EPSP VSS cap_cmim w=24.3u l=24.3u
XCpp5 EPSP VSS cap_cmim w=24.3u l=24.3u
XCpp6 EPSP VSS cap_cmim w=24.3u l=24.3u
XCpp7 EPSP VSS cap_cmim w=24.3u l=24.3u
XCpp8 EPSP VSS cap_cmim w=24.3u l=24.3u
XCpp9 EPSP VSS cap_cmim w=24.3u l=24.3u
XCpp10 EPSP VSS cap_cmim w=24.3u l=24.3u
XCpp11 EPSP VSS cap_cmim w=24.3u l=24.3u
XCpp12 EPSP VSS cap_cmim w=24.3u l=24.3u
XCpp13 EPSP VSS cap_cmim w=24.3u l=24.3u
XCpn1 EPSN VSS cap_cmim w=24.3u l=24.3u
XCpn2 EPSN VSS cap_cmim w=24.3u l=24.3u
XCpn3 EPSN VSS cap_cmim w=24.3u l=24.3u
XCpn4 EPSN VSS cap_cmim w=24.3u l=24.3u
XCpn5 EPSN VSS cap_cmim w=24.3u l=24.3u
XCpn6 EPSN VSS cap_cmim w=24.3u l=24.3u
XCpn7 EPSN VSS cap_cmim w=24.3u l=24.3u
XCpn8 EPSN VSS cap_cmim w=24.3u l=24.3u
XCpn9 EPSN VSS cap_cmim w=24.3u l=24.3u
XCpn10 EPSN VSS cap_cmim w=24.3u l=24.3u
XCpn11 EPSN VSS cap_cmim w=24.3u l=24.3u
XCpn12 EPSN VSS cap_cmim w=24.3u l=24.3u
XCpn13 EPSN VSS cap_cmim w=24.3u l=24.3u

* CP trim units, switched at the bottom plate
XCppt01 EPSP CPP0 cap_cmim w=24.3u l=24.3u
XCppt11 EPSP CPP1 cap_cmim w=24.3u l=24.3u
XCppt12 EPSP CPP1 cap_cmim w=24.3u l=24.3u
XCppt21 EPSP CPP2 cap_cmim w=24.3u l=24.3u
XCppt22 EPSP CPP2 cap_cmim w=24.3u l=24.3u
XCppt23 EPSP CPP2 cap_cmim w=24.3u l=24.3u
XCppt24 EPSP CPP2 cap_cmim w=24.3u l=24.3u
XCpnt01 EPSN CPN0 cap_cmim w=24.3u l=24.3u
XCpnt11 EPSN CPN1 cap_cmim w=24.3u l=24.3u
XCpnt12 EPSN CPN1 cap_cmim w=24.3u l=24.3u
XCpnt21 EPSN CPN2 cap_cmim w=24.3u l=24.3u
XCpnt22 EPSN CPN2 cap_cmim w=24.3u l=24.3u
XCpnt23 EPSN CPN2 cap_cmim w=24.3u l=24.3u
XCpnt24 EPSN CPN2 cap_cmim w=24.3u l=24.3u

* hold an off CP group's bottom plate at eps, so that no plate floats
XMhcpp0 CPP0 TRIMB0 EPSP VSS sg13_lv_nmos w=0.3u l=0.13u
XMhcpp1 CPP1 TRIMB1 EPSP VSS sg13_lv_nmos w=0.3u l=0.13u
XMhcpp2 CPP2 TRIMB2 EPSP VSS sg13_lv_nmos w=0.3u l=0.13u
XMhcpn0 CPN0 TRIMB0 EPSN VSS sg13_lv_nmos w=0.3u l=0.13u
XMhcpn1 CPN1 TRIMB1 EPSN VSS sg13_lv_nmos w=0.3u l=0.13u
XMhcpn2 CPN2 TRIMB2 EPSN VSS sg13_lv_nmos w=0.3u l=0.13u

* static CP trim switches to VSS
* An off switch leaks into eps, and its channel noise reached 4 uV at fast transistors, slow
* passives and 85 C with 10, 5 and 2.5 um. The group's R*C of 0.7 ns at slow only delays the
* sharing of charge inside CP, so the switches are kept narrow.
XMcpp0 CPP0 TRIM0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMcpp1 CPP1 TRIM1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMcpp2 CPP2 TRIM2 VSS VSS sg13_lv_nmos w=4u l=0.13u
XMcpn0 CPN0 TRIM0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMcpn1 CPN1 TRIM1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMcpn2 CPN2 TRIM2 VSS VSS sg13_lv_nmos w=4u l=0.13u

* feedback capacitor C1, thirteen fixed units
* Top plates face eps, so the bottom plate's larger parasitic hangs on the reference side.
XC1p1 TOPP BOTP cap_cmim w=2.75u l=2.75u   ; 11.8 fF, and the drawn unit adds 0.4 fF between its plates
XC1p2 TOPP BOTP cap_cmim w=2.75u l=2.75u
XC1p3 TOPP BOTP cap_cmim w=2.75u l=2.75u
XC1p4 TOPP BOTP cap_cmim w=2.75u l=2.75u
XC1p5 TOPP BOTP cap_cmim w=2.75u l=2.75u
XC1p6 TOPP BOTP cap_cmim w=2.75u l=2.75u
XC1p7 TOPP BOTP cap_cmim w=2.75u l=2.75u
XC1p8 TOPP BOTP cap_cmim w=2.75u l=2.75u
XC1p9 TOPP BOTP cap_cmim w=2.75u l=2.75u
XC1p10 TOPP BOTP cap_cmim w=2.75u l=2.75u
XC1p11 TOPP BOTP cap_cmim w=2.75u l=2.75u
XC1p12 TOPP BOTP cap_cmim w=2.75u l=2.75u
XC1p13 TOPP BOTP cap_cmim w=2.75u l=2.75u
XC1n1 TOPN BOTN cap_cmim w=2.75u l=2.75u
XC1n2 TOPN BOTN cap_cmim w=2.75u l=2.75u
XC1n3 TOPN BOTN cap_cmim w=2.75u l=2.75u
XC1n4 TOPN BOTN cap_cmim w=2.75u l=2.75u
XC1n5 TOPN BOTN cap_cmim w=2.75u l=2.75u
XC1n6 TOPN BOTN cap_cmim w=2.75u l=2.75u
XC1n7 TOPN BOTN cap_cmim w=2.75u l=2.75u
XC1n8 TOPN BOTN cap_cmim w=2.75u l=2.75u
XC1n9 TOPN BOTN cap_cmim w=2.75u l=2.75u
XC1n10 TOPN BOTN cap_cmim w=2.75u l=2.75u
XC1n11 TOPN BOTN cap_cmim w=2.75u l=2.75u
XC1n12 TOPN BOTN cap_cmim w=2.75u l=2.75u
XC1n13 TOPN BOTN cap_cmim w=2.75u l=2.75u

* C1 trim units of 1, 2 and 4
XC1pt01 TRP0 BOTP cap_cmim w=2.75u l=2.75u
XC1pt11 TRP1 BOTP cap_cmim w=2.75u l=2.75u
XC1pt12 TRP1 BOTP cap_cmim w=2.75u l=2.75u
XC1pt21 TRP2 BOTP cap_cmim w=2.75u l=2.75u
XC1pt22 TRP2 BOTP cap_cmim w=2.75u l=2.75u
XC1pt23 TRP2 BOTP cap_cmim w=2.75u l=2.75u
XC1pt24 TRP2 BOTP cap_cmim w=2.75u l=2.75u
XC1nt01 TRN0 BOTN cap_cmim w=2.75u l=2.75u
XC1nt11 TRN1 BOTN cap_cmim w=2.75u l=2.75u
XC1nt12 TRN1 BOTN cap_cmim w=2.75u l=2.75u
XC1nt21 TRN2 BOTN cap_cmim w=2.75u l=2.75u
XC1nt22 TRN2 BOTN cap_cmim w=2.75u l=2.75u
XC1nt23 TRN2 BOTN cap_cmim w=2.75u l=2.75u
XC1nt24 TRN2 BOTN cap_cmim w=2.75u l=2.75u

* trim switches on the top-plate side
* An on switch puts its channel and both junctions on the top plate, so each is only as wide
* as the phi2 path at code 7 and slow transistors needs. TOP takes the middle strip of the
* two-finger switches.
XMtrp0 TOPP TRIM0 TRP0 VSS sg13_lv_nmos w=0.6u l=0.13u
XMtrp1 TOPP TRIM1 TRP1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=2
XMtrp2 TOPP TRIM2 TRP2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XMtrn0 TOPN TRIM0 TRN0 VSS sg13_lv_nmos w=0.6u l=0.13u
XMtrn1 TOPN TRIM1 TRN1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=2
XMtrn2 TOPN TRIM2 TRN2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2

* hold an off group's plate at VCM
* A floating plate followed the bottom plate's swing down to -0.34 V at tt, which forward-biases its switch's junction.
XMhp0 TRP0 TRIMB0 VCM VSS sg13_lv_nmos w=0.3u l=0.13u
XMhp1 TRP1 TRIMB1 VCM VSS sg13_lv_nmos w=0.3u l=0.13u
XMhp2 TRP2 TRIMB2 VCM VSS sg13_lv_nmos w=0.3u l=0.13u
XMhn0 TRN0 TRIMB0 VCM VSS sg13_lv_nmos w=0.3u l=0.13u
XMhn1 TRN1 TRIMB1 VCM VSS sg13_lv_nmos w=0.3u l=0.13u
XMhn2 TRN2 TRIMB2 VCM VSS sg13_lv_nmos w=0.3u l=0.13u

* invert the static trim bits
XMib0p TRIMB0 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMib0n TRIMB0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMib1p TRIMB1 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMib1n TRIMB1 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMib2p TRIMB2 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMib2n TRIMB2 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* phi1 reset of both plates to VCM
* The bottom plate swings 0.3 V and carries the reference switches' drains, so its switch is
* the wider one. The top plate takes the middle strip of its switch to halve its junction.
* The bottom plate's reset kicks the top plate up to about 0.59 V at slow, where a minimum-length
* switch has only 0.1 V of drive against VCM. L = 0.25 um has a lower threshold and clears the kick
* within phi1, and its channel is off in phi2, so C_T does not grow.
XMrtp TOPP PHI1 VCM VSS sg13_lv_nmos w=3u l=0.25u ng=2
XMrbp BOTP PHI1 VCM VSS sg13_lv_nmos w=10u l=0.13u
XMrtn TOPN PHI1 VCM VSS sg13_lv_nmos w=3u l=0.25u ng=2
XMrbn BOTN PHI1 VCM VSS sg13_lv_nmos w=10u l=0.13u

* phi2 transfer into eps
* Minimum length gives the least channel charge for its resistance, and the top plate takes
* the shared middle strip. About 360 ohm at slow with body effect.
XMxp TOPP PHI2 EPSP VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMxn TOPN PHI2 EPSN VSS sg13_lv_nmos w=8u l=0.13u ng=2

* reference selection, BIT = 1 pulls the positive side down
* In the phi2 path the VREFP switch counts about twice, because it charges the bottom plate's
* own capacitance as well as C1.
XMfpn BOTP SELP VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=1     ; 76 ohm at slow
XMfpp BOTP SELNB VREFP VREFP sg13_lv_pmos w=100u l=0.13u ng=10  ; 130 ohm at slow, 0.65 V of drive only
XMfnn BOTN SELN VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=1
XMfnp BOTN SELPB VREFP VREFP sg13_lv_pmos w=100u l=0.13u ng=10

* local gate drive for the VREFP switches
XMipp SELPB SELP VDD VDD sg13_lv_pmos w=8u l=0.13u
XMipn SELPB SELP VSS VSS sg13_lv_nmos w=4u l=0.13u
XMinp SELNB SELN VDD VDD sg13_lv_pmos w=8u l=0.13u
XMinn SELNB SELN VSS VSS sg13_lv_nmos w=4u l=0.13u

.ends rsc_lpf

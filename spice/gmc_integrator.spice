* Gm-C integrator

.subckt gmc_integrator EPSP EPSN OUTP OUTN VCM TRIM0 TRIM1 TRIM2 VDD VSS

* Constant-gm reference
* L = 1 um on the PMOS mirrors keeps their output conductance from moving the current with VDD
XMR1 pb pb VDD VDD sg13_lv_pmos w=30u l=1u ng=6
* eight times MR1 so that gm follows 1/Rref
XMR2 nk pb rs VDD sg13_lv_pmos w=240u l=1u ng=48
* long L for matching with the sinks of the NMOS side
XMR3 nb nb VSS VSS sg13_lv_nmos w=15u l=1u ng=3
XMR4 nm nb VSS VSS sg13_lv_nmos w=15u l=1u ng=3
* Hold MR4's drain at MR3's voltage; the NMOS output conductance would otherwise set the current.
XMR5 pb nk nm VSS sg13_lv_nmos w=15u l=1u ng=3
XMR6 nk nk nb VSS sg13_lv_nmos w=15u l=1u ng=3
* sets 14 uA at tt with ln(8)*n*kT/q across it
XRref VDD rs VSS rppd w=1u l=23.4u b=0

* Start-up
* weak pull-up of about 1 uA
XMS1 su VSS VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1
* one third of MR3, strong enough to beat the pull-up once the bias runs
XMS2 su nb VSS VSS sg13_lv_nmos w=5u l=1u ng=1
* pulls pb down while the reference carries no current
XMS3 pb su VSS VSS sg13_lv_nmos w=1u l=1u ng=1

* Tail
* 128 fingers against MR1's 6 for 300 uA
XMT vs pb VDD VDD sg13_lv_pmos w=640u l=1u ng=128

* Input pair
* weak inversion at 2.3 uA per finger for 3 mS
* Tie the bulk to VDD: the body effect raises the sources by about 70 mV, which the cascodes need at ff.
XMIP xn EPSP vs VDD sg13_lv_pmos w=320u l=0.3u ng=64
XMIN xp EPSN vs VDD sg13_lv_pmos w=320u l=0.3u ng=64

* PMOS cascodes
* a quarter of the pair's width keeps drain and overlap capacitance off the outputs
XMCP OUTP vbpc xp xp sg13_lv_pmos w=80u l=0.3u ng=16
XMCN OUTN vbpc xn xn sg13_lv_pmos w=80u l=0.3u ng=16

* NMOS cascodes
* wide enough to saturate below 0.2 V at ff, L = 1 um for output resistance
XMNCP OUTP vbnc fp VSS sg13_lv_nmos w=100u l=1u ng=20
XMNCN OUTN vbnc fn VSS sg13_lv_nmos w=100u l=1u ng=20

* Sinks
* 80 fingers at 1.9 uA each for weak inversion with 0.13 V across them
XMSP fp nc VSS VSS sg13_lv_nmos w=400u l=1u ng=80
XMSN fn nc VSS VSS sg13_lv_nmos w=400u l=1u ng=80

* PMOS cascode bias
* Draw this branch from the pair's source so that the pair keeps Rs*I of drain-source voltage.
* The drop is PTAT, as is the saturation voltage it covers.
* about 0.18 V at 4.5 uA
XRs vs bs VSS rppd w=0.5u l=79u b=0
* one cascode finger at half its current density, which sits the pair 20 mV nearer saturation
XMBP vbpc vbpc bs bs sg13_lv_pmos w=5u l=0.3u ng=1
* one third of MR3 for 4.7 uA
XMBS vbpc nb VSS VSS sg13_lv_nmos w=5u l=1u ng=1

* NMOS cascode bias
* two fingers against MR1's 6 for 4.7 uA
XMBN vbnc pb VDD VDD sg13_lv_pmos w=10u l=1u ng=2
* one cascode finger, its source lifted to the sinks' drain voltage
XMBD vbnc vbnc bn VSS sg13_lv_nmos w=5u l=1u ng=1
* about 0.15 V at 4.9 uA, 20 mV above the sinks' drain at tt
XRn bn VSS VSS rppd w=0.5u l=62u b=0

* Common-mode feedback
* Give each sensing pair seven fingers against MR1's 6 (17 uA): the extra finger covers
* the sinks' lower drain voltage, so the outputs settle near VCM.
XMCTA ca pb VDD VDD sg13_lv_pmos w=35u l=1u ng=7
XMCTB cb pb VDD VDD sg13_lv_pmos w=35u l=1u ng=7
* small gates on the outputs, sized for 8 uA in weak inversion
XMSA1 VSS OUTP ca VDD sg13_lv_pmos w=10u l=0.3u ng=2
XMSA2 nc VCM ca VDD sg13_lv_pmos w=10u l=0.3u ng=2
XMSB1 VSS OUTN cb VDD sg13_lv_pmos w=10u l=0.3u ng=2
XMSB2 nc VCM cb VDD sg13_lv_pmos w=10u l=0.3u ng=2
* a tenth of one sink, so the sinks carry ten times the sensed current
XMCD nc nc VSS VSS sg13_lv_nmos w=40u l=1u ng=8

* Integrating loads
* R_E*C_I = 6.25 ns
XREP OUTP mp VSS rppd w=1u l=9.45u b=0
XREN OUTN mn VSS rppd w=1u l=9.45u b=0
* C_I, thirteen fixed units of C_I/16 (156 fF)
XCIP1 mp VSS cap_cmim w=10.16u l=10.16u
XCIP2 mp VSS cap_cmim w=10.16u l=10.16u
XCIP3 mp VSS cap_cmim w=10.16u l=10.16u
XCIP4 mp VSS cap_cmim w=10.16u l=10.16u
XCIP5 mp VSS cap_cmim w=10.16u l=10.16u
XCIP6 mp VSS cap_cmim w=10.16u l=10.16u
XCIP7 mp VSS cap_cmim w=10.16u l=10.16u
XCIP8 mp VSS cap_cmim w=10.16u l=10.16u
XCIP9 mp VSS cap_cmim w=10.16u l=10.16u
XCIP10 mp VSS cap_cmim w=10.16u l=10.16u
XCIP11 mp VSS cap_cmim w=10.16u l=10.16u
XCIP12 mp VSS cap_cmim w=10.16u l=10.16u
XCIP13 mp VSS cap_cmim w=10.16u l=10.16u
XCIN1 mn VSS cap_cmim w=10.16u l=10.16u
XCIN2 mn VSS cap_cmim w=10.16u l=10.16u
XCIN3 mn VSS cap_cmim w=10.16u l=10.16u
XCIN4 mn VSS cap_cmim w=10.16u l=10.16u
XCIN5 mn VSS cap_cmim w=10.16u l=10.16u
XCIN6 mn VSS cap_cmim w=10.16u l=10.16u
XCIN7 mn VSS cap_cmim w=10.16u l=10.16u
XCIN8 mn VSS cap_cmim w=10.16u l=10.16u
XCIN9 mn VSS cap_cmim w=10.16u l=10.16u
XCIN10 mn VSS cap_cmim w=10.16u l=10.16u
XCIN11 mn VSS cap_cmim w=10.16u l=10.16u
XCIN12 mn VSS cap_cmim w=10.16u l=10.16u
XCIN13 mn VSS cap_cmim w=10.16u l=10.16u

* C_I trim units of 1, 2 and 4, switched at the bottom plate
XCIPt01 mp tp0 cap_cmim w=10.16u l=10.16u
XCIPt11 mp tp1 cap_cmim w=10.16u l=10.16u
XCIPt12 mp tp1 cap_cmim w=10.16u l=10.16u
XCIPt21 mp tp2 cap_cmim w=10.16u l=10.16u
XCIPt22 mp tp2 cap_cmim w=10.16u l=10.16u
XCIPt23 mp tp2 cap_cmim w=10.16u l=10.16u
XCIPt24 mp tp2 cap_cmim w=10.16u l=10.16u
XCINt01 mn tn0 cap_cmim w=10.16u l=10.16u
XCINt11 mn tn1 cap_cmim w=10.16u l=10.16u
XCINt12 mn tn1 cap_cmim w=10.16u l=10.16u
XCINt21 mn tn2 cap_cmim w=10.16u l=10.16u
XCINt22 mn tn2 cap_cmim w=10.16u l=10.16u
XCINt23 mn tn2 cap_cmim w=10.16u l=10.16u
XCINt24 mn tn2 cap_cmim w=10.16u l=10.16u

* trim switches to VSS
* 4 um a unit adds about 2% of R_E in series with that unit
XMtip0 tp0 TRIM0 VSS VSS sg13_lv_nmos w=4u l=0.13u
XMtip1 tp1 TRIM1 VSS VSS sg13_lv_nmos w=8u l=0.13u
XMtip2 tp2 TRIM2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=2
XMtin0 tn0 TRIM0 VSS VSS sg13_lv_nmos w=4u l=0.13u
XMtin1 tn1 TRIM1 VSS VSS sg13_lv_nmos w=8u l=0.13u
XMtin2 tn2 TRIM2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=2

* Wire load estimates
Cw_outp OUTP VSS 5f
Cw_outn OUTN VSS 5f

.ends gmc_integrator

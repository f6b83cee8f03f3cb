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
* 256 fingers in weak inversion: the pair's white noise falls with gm and its flicker noise with area.
* Tie the bulk to VDD: the body effect raises the sources by about 70 mV, which the cascodes need at ff.
XMIP xn EPSP vs VDD sg13_lv_pmos w=1280u l=0.3u ng=256
XMIN xp EPSN vs VDD sg13_lv_pmos w=1280u l=0.3u ng=256

* Cross-coupled neutralization
* Each cap matches one device's gate-drain overlap (about 0.49 pF) from the opposite drain. Without it the
* Miller multiplied overlap adds over 2 pF at each eps node, which raises the integrator noise referred to the input.
XCNP xp EPSP cap_cmim w=18u l=18u
XCNN xn EPSN cap_cmim w=18u l=18u

* PMOS cascodes
* narrow against the pair to keep drain and overlap capacitance off the outputs
XMCP OUTP vbpc xp xp sg13_lv_pmos w=80u l=0.3u ng=16
XMCN OUTN vbpc xn xn sg13_lv_pmos w=80u l=0.3u ng=16

* NMOS cascodes
* L = 0.5 um keeps them out of triode at ff above the degenerated sinks.
* At 80 um their drains hold the output load under C_I/18 at ff, at some cost in DC gain there.
XMNCP OUTP vbnc fp VSS sg13_lv_nmos w=80u l=0.5u ng=16
XMNCN OUTN vbnc fn VSS sg13_lv_nmos w=80u l=0.5u ng=16

* Sinks
* The source resistors (about 50 mV at tt) take over from the sinks' own channel and flicker noise,
* which referred to the input exceeded the pair's before. Ten units match the mirror's single unit.
XMSP fp nc sp VSS sg13_lv_nmos w=200u l=1u ng=40
XMSN fn nc sn VSS sg13_lv_nmos w=200u l=1u ng=40
XRDP1 sp VSS VSS rppd w=1u l=12u b=0
XRDP2 sp VSS VSS rppd w=1u l=12u b=0
XRDP3 sp VSS VSS rppd w=1u l=12u b=0
XRDP4 sp VSS VSS rppd w=1u l=12u b=0
XRDP5 sp VSS VSS rppd w=1u l=12u b=0
XRDP6 sp VSS VSS rppd w=1u l=12u b=0
XRDP7 sp VSS VSS rppd w=1u l=12u b=0
XRDP8 sp VSS VSS rppd w=1u l=12u b=0
XRDP9 sp VSS VSS rppd w=1u l=12u b=0
XRDP10 sp VSS VSS rppd w=1u l=12u b=0
XRDN1 sn VSS VSS rppd w=1u l=12u b=0
XRDN2 sn VSS VSS rppd w=1u l=12u b=0
XRDN3 sn VSS VSS rppd w=1u l=12u b=0
XRDN4 sn VSS VSS rppd w=1u l=12u b=0
XRDN5 sn VSS VSS rppd w=1u l=12u b=0
XRDN6 sn VSS VSS rppd w=1u l=12u b=0
XRDN7 sn VSS VSS rppd w=1u l=12u b=0
XRDN8 sn VSS VSS rppd w=1u l=12u b=0
XRDN9 sn VSS VSS rppd w=1u l=12u b=0
XRDN10 sn VSS VSS rppd w=1u l=12u b=0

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
XMBD vbnc vbnc bn VSS sg13_lv_nmos w=5u l=0.5u ng=1
* lifts the cascode gate to hold the sinks' drain near 0.15 V at tt
XRn bn VSS VSS rppd w=0.5u l=70u b=0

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
* a tenth of one sink with one resistor unit, so the sinks carry ten times the sensed current
XMCD nc nc sd VSS sg13_lv_nmos w=20u l=1u ng=4
XRDD sd VSS VSS rppd w=1u l=12u b=0

* Integrating loads
* R_E*C_I = 6.25 ns
* C_I and R_E follow the pair's gm of about 4 mS, so gm*Ts/C_I and gm*R_E hold their loop values.
XREP OUTP mp VSS rppd w=1u l=7.02u b=0
XREN OUTN mn VSS rppd w=1u l=7.02u b=0
* C_I, thirteen fixed units of C_I/16 (208 fF)
XCIP1 mp VSS cap_cmim w=11.74u l=11.74u
XCIP2 mp VSS cap_cmim w=11.74u l=11.74u
XCIP3 mp VSS cap_cmim w=11.74u l=11.74u
XCIP4 mp VSS cap_cmim w=11.74u l=11.74u
XCIP5 mp VSS cap_cmim w=11.74u l=11.74u
XCIP6 mp VSS cap_cmim w=11.74u l=11.74u
XCIP7 mp VSS cap_cmim w=11.74u l=11.74u
XCIP8 mp VSS cap_cmim w=11.74u l=11.74u
XCIP9 mp VSS cap_cmim w=11.74u l=11.74u
XCIP10 mp VSS cap_cmim w=11.74u l=11.74u
XCIP11 mp VSS cap_cmim w=11.74u l=11.74u
XCIP12 mp VSS cap_cmim w=11.74u l=11.74u
XCIP13 mp VSS cap_cmim w=11.74u l=11.74u
XCIN1 mn VSS cap_cmim w=11.74u l=11.74u
XCIN2 mn VSS cap_cmim w=11.74u l=11.74u
XCIN3 mn VSS cap_cmim w=11.74u l=11.74u
XCIN4 mn VSS cap_cmim w=11.74u l=11.74u
XCIN5 mn VSS cap_cmim w=11.74u l=11.74u
XCIN6 mn VSS cap_cmim w=11.74u l=11.74u
XCIN7 mn VSS cap_cmim w=11.74u l=11.74u
XCIN8 mn VSS cap_cmim w=11.74u l=11.74u
XCIN9 mn VSS cap_cmim w=11.74u l=11.74u
XCIN10 mn VSS cap_cmim w=11.74u l=11.74u
XCIN11 mn VSS cap_cmim w=11.74u l=11.74u
XCIN12 mn VSS cap_cmim w=11.74u l=11.74u
XCIN13 mn VSS cap_cmim w=11.74u l=11.74u

* C_I trim units of 1, 2 and 4, switched at the bottom plate
XCIPt01 mp tp0 cap_cmim w=11.74u l=11.74u
XCIPt11 mp tp1 cap_cmim w=11.74u l=11.74u
XCIPt12 mp tp1 cap_cmim w=11.74u l=11.74u
XCIPt21 mp tp2 cap_cmim w=11.74u l=11.74u
XCIPt22 mp tp2 cap_cmim w=11.74u l=11.74u
XCIPt23 mp tp2 cap_cmim w=11.74u l=11.74u
XCIPt24 mp tp2 cap_cmim w=11.74u l=11.74u
XCINt01 mn tn0 cap_cmim w=11.74u l=11.74u
XCINt11 mn tn1 cap_cmim w=11.74u l=11.74u
XCINt12 mn tn1 cap_cmim w=11.74u l=11.74u
XCINt21 mn tn2 cap_cmim w=11.74u l=11.74u
XCINt22 mn tn2 cap_cmim w=11.74u l=11.74u
XCINt23 mn tn2 cap_cmim w=11.74u l=11.74u
XCINt24 mn tn2 cap_cmim w=11.74u l=11.74u

* trim switches to VSS
* 4 um a unit adds about 2% of R_E in series with that unit
XMtip0 tp0 TRIM0 VSS VSS sg13_lv_nmos w=4u l=0.13u
XMtip1 tp1 TRIM1 VSS VSS sg13_lv_nmos w=8u l=0.13u
XMtip2 tp2 TRIM2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=2
XMtin0 tn0 TRIM0 VSS VSS sg13_lv_nmos w=4u l=0.13u
XMtin1 tn1 TRIM1 VSS VSS sg13_lv_nmos w=8u l=0.13u
XMtin2 tn2 TRIM2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=2

.ends gmc_integrator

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
* Set 15.4 uA at tt with ln(8)*n*kT/q across it. The pair's gm then sits 10% above the 4 mS that
* C_I and R_E were scaled to, which lowers the input-referred noise of the sinks and boost amplifiers.
XRref VDD rs VSS rppd w=1u l=21.3u b=0

* Start-up
* weak pull-up of about 1 uA
XMS1 su VSS VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1
* one third of MR3, strong enough to beat the pull-up once the bias runs
XMS2 su nb VSS VSS sg13_lv_nmos w=5u l=1u ng=1
* pulls pb down while the reference carries no current
XMS3 pb su VSS VSS sg13_lv_nmos w=1u l=1u ng=1

* Tail
* 128 fingers against MR1's 6 for 330 uA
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
* At 72 um their drains hold the output load under C_I/18 at ff. Each gate is driven by its own boost amplifier.
XMNCP OUTP vbncp fp VSS sg13_lv_nmos w=72u l=0.5u ng=16
XMNCN OUTN vbncn fn VSS sg13_lv_nmos w=72u l=0.5u ng=16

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
* about 0.2 V at 5 uA
XRs vs bs VSS rppd w=0.5u l=79u b=0
* one cascode finger at half its current density, which sits the pair 20 mV nearer saturation
XMBP vbpc vbpc bs bs sg13_lv_pmos w=5u l=0.3u ng=1
* one third of MR3 for 5.1 uA
XMBS vbpc nb VSS VSS sg13_lv_nmos w=5u l=1u ng=1

* Boost amplifiers
* Each holds its sink's drain at the Vgs of MAP less that of MFP, 0.15 V at ff and 0.18 V at ss and 85 C.
* That keeps the cascode saturated at ff, where the sinks sit in triode, and the boost restores the gain they lose.
* The level shift is NMOS against NMOS, so the held voltage follows the process corner.
* Long L gives a low threshold. The width sets the held voltage: a wider one holds the sinks further
* from triode at ff, but lifts the drain at ss and 85 C until the cascode leaves saturation there.
XMFP lsp lsp fp VSS sg13_lv_nmos w=30u l=1u ng=6
XMFN lsn lsn fn VSS sg13_lv_nmos w=30u l=1u ng=6
* Its current (10 uA at tt) flows on through the sink, so its noise reaches the output directly.
* A long device with its gate on VSS has a fraction of the gm of an MR1 mirror at that current, so it adds little.
XMFLP lsp VSS VDD VDD sg13_lv_pmos w=3u l=8u ng=1
XMFLN lsn VSS VDD VDD sg13_lv_pmos w=3u l=8u ng=1
* short L for its high threshold, wide against flicker noise
XMAP xap lsp VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6
XMAN xan lsn VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6
* Stack a device of twice the width and L = 0.5 um on the same gate. Its lower threshold keeps MAP
* saturated, and the stack's output resistance keeps the boost gain high.
XMAP2 vbncp lsp xap VSS sg13_lv_nmos w=60u l=0.5u ng=12
XMAN2 vbncn lsn xan VSS sg13_lv_nmos w=60u l=0.5u ng=12
* Bias the load like MFL (34 uA at tt), so that both currents move alike over the corners and the
* held drain voltage spreads by 30 mV rather than 45 mV.
XMALP vbncp VSS VDD VDD sg13_lv_pmos w=10u l=8u ng=2
XMALN vbncn VSS VDD VDD sg13_lv_pmos w=10u l=8u ng=2
* Without this capacitor (3 pF) the cascode's gate-drain overlap turns each output's swing into cascode
* current above the boost's bandwidth, and the output impedance leaves the one-pole form by over 30% at 3 GHz.
XCBST vbncp vbncn cap_cmim w=44.7u l=44.7u

* Common-mode feedback
* Give each sensing pair seven fingers against MR1's 6 (18 uA): the extra finger covers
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
* Feed each sense pair's source forward to nc. The boost holds fp, which removes the lead that the sinks'
* gate-drain capacitance gave the loop, and these capacitors put it back (16 degrees at ff).
XCFA ca nc cap_cmim w=25.8u l=25.8u
XCFB cb nc cap_cmim w=25.8u l=25.8u
* Four fifths of an MR1 finger into nc return the output common mode to VCM, which the level-shift
* current through the sinks would otherwise lift by about 10 mV.
XMNB nc pb VDD VDD sg13_lv_pmos w=4u l=1u ng=1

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

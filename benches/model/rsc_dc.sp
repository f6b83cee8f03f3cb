rsc_dc: input resistance, test-mode tap and short of the front end

.include @HEADER@
.include @NETLIST@
.param vcm=0.35 vrefp=0.65 vrefn=0.05 step=10m

* supply and bench reference
Vsupply VDD 0 {vdd}
Vcm_source cm_source 0 {vcm}
Rcm cm_source VCM 50
Vrefp_source refp_source 0 {vrefp}
Rrefp refp_source VREFP 50
Vrefn_source refn_source 0 {vrefn}
Rrefn refn_source VREFN 50

* input pins through 50 ohm
Vinp_source inp_source 0 {vcm+step}
Rinp inp_source INP 50
Vinn_source inn_source 0 {vcm-step}
Rinn inn_source INN 50

* eps held, so its source reads the current through Rin
Vepsp EPSP 0 {vcm}
Vepsn EPSN 0 {vcm}

* front end idle
Vlow low 0 0
Vtest TEST 0 0
Vtrim0 TRIM0 0 @TRIM0@
Vtrim1 TRIM1 0 @TRIM1@
Vtrim2 TRIM2 0 @TRIM2@
Xfront INP INN VREFP VREFN VCM EPSP EPSN low low low low TEST TRIM0 TRIM1 TRIM2 VDD 0 rsc_lpf

.control
set num_threads=1

* read Rin pin to eps on both sides
op
let r_in_p = (v(INP) - v(EPSP)) / i(Vepsp)
let r_in_n = (v(INN) - v(EPSN)) / i(Vepsn)
echo "r_in_p = $&r_in_p"
echo "r_in_n = $&r_in_n"

* drive eps from its source with TEST high and the pins at VCM
* The tap's Thevenin resistance to the VCM pin counts as the short, so the first
* section and its own short, in parallel with it, are included.
alter Vtest dc = @VDD@
alter Vinp_source dc = 0.35
alter Vinn_source dc = 0.35
alter Vepsp dc = 0.36
alter Vepsn dc = 0.34
op
let r_test_p = (v(EPSP) - v(VCM)) / (-i(Vepsp))
let r_test_n = (v(VCM) - v(EPSN)) / i(Vepsn)
let r_tap_p = (v(EPSP) - v(xfront.tapp2)) / (-i(Vepsp))
let r_tap_n = (v(xfront.tapn2) - v(EPSN)) / i(Vepsn)
let r_short_p = r_test_p - r_tap_p
let r_short_n = r_test_n - r_tap_n
echo "r_tap_p = $&r_tap_p"
echo "r_tap_n = $&r_tap_n"
echo "r_short_p = $&r_short_p"
echo "r_short_n = $&r_short_n"
.endc
.end

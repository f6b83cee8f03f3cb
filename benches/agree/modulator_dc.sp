agree: whole modulator from a known state at a DC input
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/modulator.spice

.param period=3.90625n
.param vcm=0.35 vrefp=0.65 vrefn=0.05
.param offset=@OFFSET@
.param code=@CODE@

* supply and bench reference
Vsupply VDD 0 {vdd}
Vrefp_source refp_source 0 {vrefp}
Rrefp refp_source VREFP 50
Vrefn_source refn_source 0 {vrefn}
Rrefn refn_source VREFN 50
Vcm_source cm_source 0 {vcm}
Rcm cm_source VCM 50

* differential DC input from 50 ohm
Vinp inp_source 0 {vcm+offset}
Rinp inp_source INP 50
Vinn inn_source 0 {vcm-offset}
Rinn inn_source INN 50

* clock with 100 ps edges, and TEST held low
Vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Rclock clock_source CLK 50
Vtest test_source 0 0
Rtest test_source TEST 50

* code under test on the trim pins
Vtrim0 TRIM0 0 {vdd*(code - 2*floor(code/2))}
Vtrim1 TRIM1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim2 TRIM2 0 {vdd*floor(code/4)}

X1 INP INN VREFP VREFN VCM CLK TEST TRIM0 TRIM1 TRIM2 BIT VDD 0 modulator

* BIT pin load: one gate and the pad wiring
XMloadp bit_load BIT VDD VDD sg13_lv_pmos w=2u l=0.13u
XMloadn bit_load BIT 0 0 sg13_lv_nmos w=1u l=0.13u
Cpin BIT 0 20f


* Start where the model starts: eps and the integrator outputs at VCM, the SR latch holding BIT = 0.
.option rshunt=1e12
.ic v(x1.epsp)={vcm} v(x1.epsn)={vcm} v(x1.outp)={vcm} v(x1.outn)={vcm} v(BIT)=0 v(x1.BITB)={vdd}

.control
set num_threads=1
let clocks = @CLOCKS@
let stop = (clocks + 0.75) * 3.90625e-9
save v(BIT) v(CLK)
tran 50p $&stop
wrdata agree_dc.dat v(BIT) v(CLK)
.endc
.end

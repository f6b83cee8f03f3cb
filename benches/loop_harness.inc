* Shared harness of the loop and loop_dc benches: sources, clock, the modulator and its BIT load.
* The deck that includes it sets amplitude, offset, vcm, vrefp, vrefn and period, and includes trim.inc.
* reltol = 3e-4 gives the bits of 1e-4 until the trajectories part (137 clocks at slow) in 30% less time;
* 1e-3 moved bits and the residue (doc/failures.md, Loop bench at the run time-out).

* supply and bench reference
Vsupply VDD 0 {vdd}
Vrefp_source refp_source 0 {vrefp}
Rrefp refp_source VREFP 50
Vrefn_source refn_source 0 {vrefn}
Rrefn refn_source VREFN 50
Vcm_source cm_source 0 {vcm}
Rcm cm_source VCM 50

* differential input from 50 ohm
Vinp inp_source 0 sin({vcm+offset} {amplitude} {fin})
Rinp inp_source INP 50
Vinn inn_source 0 sin({vcm-offset} {-amplitude} {fin})
Rinn inn_source INN 50

* clock with 100 ps edges, and TEST held low
Vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Rclock clock_source CLK 50
Vtest test_source 0 0
Rtest test_source TEST 50

X1 INP INN VREFP VREFN VCM CLK TEST TRIM0 TRIM1 TRIM2 BIT VDD 0 modulator

* BIT pin load: one gate and the pad wiring
XMloadp bit_load BIT VDD VDD sg13_lv_pmos w=2u l=0.13u
XMloadn bit_load BIT 0 0 sg13_lv_nmos w=1u l=0.13u
Cpin BIT 0 20f

* Set the SR latch and give every node a 1 Tohm path to ground.
* Without them the operating point at slow and fast fell back to a transient one, which can leave a latch metastable.
.option method=gear reltol=3e-4 rshunt=1e12
.ic v(x1.epsp)={vcm} v(x1.epsn)={vcm} v(BIT)=0 v(x1.BITB)={vdd}


loop: whole modulator converting a -6 dBFS sine, then a DC input of +0.25 of full scale
.include $ROOT/spice/modulator.spice

.param period=3.90625n
.param fin=1e6
.param amplitude=0.15
.param offset=0
.param vcm=0.35 vrefp=0.65 vrefn=0.05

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

.include $ROOT/benches/trim.inc
X1 INP INN VREFP VREFN VCM CLK TEST TRIM0 TRIM1 TRIM2 BIT VDD 0 modulator

* BIT pin load: one gate and the pad wiring
XMloadp bit_load BIT VDD VDD sg13_lv_pmos w=2u l=0.13u
XMloadn bit_load BIT 0 0 sg13_lv_nmos w=1u l=0.13u
Cpin BIT 0 20f

* Set the SR latch and give every node a 1 Tohm path to ground.
* Without them the operating point at slow and fast fell back to a transient one, which can leave a latch metastable.
.option method=gear reltol=1e-4 rshunt=1e12
.ic v(x1.epsp)={vcm} v(x1.epsn)={vcm} v(BIT)=0 v(x1.BITB)={vdd}

.control
let settle_clocks = 64
let sine_clocks = 800
let dc_clocks = 200
let tperiod = 3.90625e-9
echo "fin_hz 1e6" > loop.params
echo "settle_clocks $&settle_clocks" >> loop.params

* run the sine
save v(VDD) v(BIT) v(CLK) v(x1.PHI1) v(x1.PHI2) v(x1.SELP) v(x1.SELN) v(x1.EPSP) v(x1.EPSN) i(Vsupply) i(Vrefp_source) i(Vrefn_source) i(Vcm_source) v(refp_source) v(refn_source) v(cm_source) v(VREFP) v(VREFN) v(x1.xfront.BOTP) v(x1.xfront.BOTN) v(x1.xfront.TRP0) v(x1.xfront.TRP1) v(x1.xfront.TRP2) v(x1.xfront.TRN0) v(x1.xfront.TRN1) v(x1.xfront.TRN2)
let stop = (settle_clocks + sine_clocks) * tperiod
tran 50p $&stop
wrdata loop_sine.dat v(BIT) v(CLK) v(x1.PHI1) v(x1.PHI2) v(x1.SELP) v(x1.SELN)
wrdata loop_plates.dat v(x1.PHI2) v(x1.SELP) v(x1.SELN) v(VREFP) v(VREFN) v(x1.xfront.BOTP) v(x1.xfront.BOTN)

* find the lowest voltage on the trim units' plates
let plate_low = vecmin(v(x1.xfront.TRP0))
let plate_low = min(plate_low, vecmin(v(x1.xfront.TRP1)))
let plate_low = min(plate_low, vecmin(v(x1.xfront.TRP2)))
let plate_low = min(plate_low, vecmin(v(x1.xfront.TRN0)))
let plate_low = min(plate_low, vecmin(v(x1.xfront.TRN1)))
let plate_low = min(plate_low, vecmin(v(x1.xfront.TRN2)))
echo "trim_plate_min_v = $&plate_low"

* measure residue over 200 clocks after settling
let from = settle_clocks * tperiod
let to = (settle_clocks + 200) * tperiod
let residue = abs(v(x1.EPSP) - v(x1.EPSN))
meas tran residue_peak MAX residue from=$&from to=$&to
let residue_mv = residue_peak * 1000
echo "residue_mv = $&residue_mv"

* measure power over whole clocks
let to = (settle_clocks + 512) * tperiod
let supply_power = -v(VDD) * i(Vsupply)
let reference_power = -(v(refp_source) * i(Vrefp_source) + v(refn_source) * i(Vrefn_source) + v(cm_source) * i(Vcm_source))
meas tran supply_average AVG supply_power from=$&from to=$&to
meas tran reference_average AVG reference_power from=$&from to=$&to
let power_mw = (supply_average + reference_average) * 1000
let reference_mw = reference_average * 1000
echo "power_mw = $&power_mw"
echo "reference_power_mw = $&reference_mw"

* run a DC input of +0.25 of full scale
alterparam amplitude=0
alterparam offset=0.075
reset
save v(BIT) v(CLK)
let stop = (settle_clocks + dc_clocks) * tperiod
tran 50p $&stop
wrdata loop_dc.dat v(BIT) v(CLK)
.endc
.end

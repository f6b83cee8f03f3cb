loop: whole modulator converting a -6 dBFS sine
.include $ROOT/spice/modulator.spice

.param period=3.90625n
.param fin=1e6
.param amplitude=0.15
.param offset=0
.param vcm=0.35 vrefp=0.65 vrefn=0.05

.include $ROOT/benches/trim.inc
.include $ROOT/benches/loop_harness.inc

.control
let settle_clocks = 64
let sine_clocks = 800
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

.endc
.end

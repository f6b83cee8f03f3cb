loop_dc: whole modulator converting a DC input of +0.25 of full scale
.include $ROOT/spice/modulator.spice

.param period=3.90625n
.param fin=1e6
.param amplitude=0
.param offset=0.075
.param vcm=0.35 vrefp=0.65 vrefn=0.05

.include $ROOT/benches/trim.inc
.include $ROOT/benches/loop_harness.inc

.control
let settle_clocks = 64
let dc_clocks = 200
let tperiod = 3.90625e-9
echo "settle_clocks $&settle_clocks" > loop.params

* run a DC input of +0.25 of full scale
save v(BIT) v(CLK)
let stop = (settle_clocks + dc_clocks) * tperiod
tran 50p $&stop
wrdata loop_dc.dat v(BIT) v(CLK)
.endc
.end

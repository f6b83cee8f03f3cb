Clock generator phases, gaps and supply current

* Give every node a 1 Tohm path to ground, since the ss, -40 C operating point fails to converge without it.
.option method=gear reltol=1e-4 rshunt=1e12
.param ts=3.90625n

* supplies
* Feed the loads' own inverters from a separate supply so that Vdd_clk carries the block's current alone.
Vdd_clk vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}
Vcm vcm 0 0.35
Vrefp vrefp 0 0.65
Vrefn vrefn 0 0.05

* clock through 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {0.5*ts-100p} {ts})
Rclk clk_src clk 50

* decision bits, toggling 900 ps after each rising clock edge
* Move the bits after CLKQ has risen at every corner, as the quantizer would.
Vbit bit_src 0 pulse({vdd} 0 1.9n 100p 100p {ts-100p} {2*ts})
Rbit bit_src bit_in 50
XMbit_n bit bit_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMbit_p bit bit_in vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u ng=1
Vbitb bitb_src 0 pulse(0 {vdd} 1.9n 100p 100p {ts-100p} {2*ts})
Rbitb bitb_src bitb_in 50
XMbitb_n bitb bitb_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMbitb_p bitb bitb_in vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u ng=1

* device under test
Xdut clk bit bitb phi1 phi2 selp seln clkq vdd 0 clock_gen

* PHI1 load, the four reset switches of the front end
XMl1a vcm phi1 vcm 0 sg13_lv_nmos w=3u l=0.25u ng=2
XMl1b vcm phi1 vcm 0 sg13_lv_nmos w=10u l=0.13u ng=1
XMl1c vcm phi1 vcm 0 sg13_lv_nmos w=3u l=0.25u ng=2
XMl1d vcm phi1 vcm 0 sg13_lv_nmos w=10u l=0.13u ng=1
* top-level wire estimate and the drawn front end's own PHI1 wiring
Cl_phi1 phi1 0 {15f+31f}

* PHI2 load, the two transfer switches
XMl2a vcm phi2 vcm 0 sg13_lv_nmos w=8u l=0.13u ng=2
XMl2b vcm phi2 vcm 0 sg13_lv_nmos w=8u l=0.13u ng=2
Cl_phi2 phi2 0 {15f+26f}

* SELP load, VREFN switch and the VREFP switch's local inverter
XMlp vrefn selp vrefn 0 sg13_lv_nmos w=10u l=0.13u ng=1
XMlp_n selp_out selp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XMlp_p selp_out selp vdd_bench vdd_bench sg13_lv_pmos w=8u l=0.13u ng=1
Cl_selp selp 0 {10f+18f}

* SELN load, the same on the other side
XMln vrefn seln vrefn 0 sg13_lv_nmos w=10u l=0.13u ng=1
XMln_n seln_out seln 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XMln_p seln_out seln vdd_bench vdd_bench sg13_lv_pmos w=8u l=0.13u ng=1
Cl_seln seln 0 {10f+18f}

* CLKQ load, quantizer clock input
XMlq_n clkq_out clkq 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
XMlq_p clkq_out clkq vdd_bench vdd_bench sg13_lv_pmos w=3u l=0.13u ng=1
Cl_clkq clkq 0 5f

.control
save v(vdd) v(clk) v(phi1) v(phi2) v(selp) v(seln) v(clkq) i(vdd_clk)
tran 20p 52n

* set the thresholds and the window
* Measure eight periods from the fourth rising clock edge on, four with each bit value.
let ts = 3.90625e-9
let first = 4
let periods = 8
let vsup = v(vdd)[0]
let vhalf = 0.5*vsup
let vlow = 0.1*vsup
let vhigh = 0.9*vsup
let sel = v(selp)*(v(selp) ge v(seln)) + v(seln)*(v(seln) gt v(selp))

* start from failing values
* A meas that finds no crossing leaves its old result, so each one is preset to a value that fails visibly.
let gap12 = 1
let gap21 = 1
let clkq_after = 1
let sel_delay = -1
let clkq_after_sel = 1
let width_min = 1
let width_max = 0
let width_sum = 0
let rise_max = 0
let fall_max = 0
let clkq_delay = 0
let clkq_high_sum = 0
let found = 0

* scan the periods
let k = first
while k lt first + periods
  let tedge = 1.05e-9 + k*ts
  let t_p2f = -1
  let t_self = 1
  let t_clkq = -3
  let t_p1r = -4
  let t_p1f = -5
  let t_p2r = -6
  let t_p2f_next = -7
  let t_clkqf = -8
  let t_p2_10 = 0
  let t_p2_90 = 1
  let t_p2_90f = 0
  let t_p2_10f = 1
  meas tran t_p2f when v(phi2)=$&vhalf fall=1 td=$&tedge
  meas tran t_self when sel=$&vlow fall=1 td=$&tedge
  meas tran t_clkq when v(clkq)=$&vhalf rise=1 td=$&tedge
  meas tran t_clkqf when v(clkq)=$&vhalf fall=1 td=$&tedge
  meas tran t_p1r when v(phi1)=$&vhalf rise=1 td=$&tedge
  meas tran t_p1f when v(phi1)=$&vhalf fall=1 td=$&tedge
  meas tran t_p2r when v(phi2)=$&vhalf rise=1 td=$&tedge
  meas tran t_p2_10 when v(phi2)=$&vlow rise=1 td=$&tedge
  meas tran t_p2_90 when v(phi2)=$&vhigh rise=1 td=$&tedge
  let tnext = tedge + ts
  meas tran t_p2f_next when v(phi2)=$&vhalf fall=1 td=$&tnext
  meas tran t_p2_90f when v(phi2)=$&vhigh fall=1 td=$&tnext
  meas tran t_p2_10f when v(phi2)=$&vlow fall=1 td=$&tnext
  let ok = (t_p2f gt tedge) and (t_p1r gt t_p2f) and (t_p1f gt t_p1r) and (t_p2r gt t_p1f) and (t_p2f_next gt t_p2r) and (t_clkq gt t_p2f) and (t_clkqf gt t_clkq)
  if ok
    let found = found + 1
  end
  let g21 = t_p1r - t_p2f
  let g12 = t_p2r - t_p1f
  let ca = t_clkq - t_p2f
  let sd = t_self - t_p2f
  let cs = t_clkq - t_self
  let w = t_p2f_next - t_p2r
  let cd = t_clkq - tedge
  let ch = t_clkqf - t_clkq
  let tr = t_p2_90 - t_p2_10
  let tf = t_p2_10f - t_p2_90f
  if g21 lt gap21
    let gap21 = g21
  end
  if g12 lt gap12
    let gap12 = g12
  end
  if ca lt clkq_after
    let clkq_after = ca
  end
  if sd gt sel_delay
    let sel_delay = sd
  end
  if cs lt clkq_after_sel
    let clkq_after_sel = cs
  end
  if w lt width_min
    let width_min = w
  end
  if w gt width_max
    let width_max = w
  end
  let width_sum = width_sum + w
  if cd gt clkq_delay
    let clkq_delay = cd
  end
  let clkq_high_sum = clkq_high_sum + ch
  if tr gt rise_max
    let rise_max = tr
  end
  if tf gt fall_max
    let fall_max = tf
  end
  let k = k + 1
end

* fail every figure if any period lost a phase
if found lt periods
  let gap12 = -1
  let gap21 = -1
  let clkq_after = -1
  let sel_delay = 1
  let clkq_after_sel = -1
  let width_min = 0
  let width_max = 0
  let width_sum = 0
  let clkq_delay = 1
  let clkq_high_sum = 0
  let rise_max = 1
  let fall_max = 1
end

* average the supply current over whole periods
let tstart = 1.05e-9 + first*ts
let tstop = tstart + periods*ts
meas tran idd_avg avg i(vdd_clk) from=$&tstart to=$&tstop

* print the figures
let gap12_ps = gap12*1e12
let gap21_ps = gap21*1e12
let gap_ps = gap12_ps
if gap21_ps lt gap12_ps
  let gap_ps = gap21_ps
end
let phi2_width_ns = width_sum/periods*1e9
let phi2_width_min_ns = width_min*1e9
let phi2_width_max_ns = width_max*1e9
let clkq_after_phi2_ps = clkq_after*1e12
let sel_after_phi2_ps = sel_delay*1e12
let clkq_after_sel_ps = clkq_after_sel*1e12
let clkq_delay_ps = clkq_delay*1e12
let clkq_high_ns = clkq_high_sum/periods*1e9
let phi2_rise_ps = rise_max*1e12
let phi2_fall_ps = fall_max*1e12
let idd_ua = -idd_avg*1e6
let power_uw = idd_ua*vsup
echo "periods_found = $&found"
echo "gap12_ps = $&gap12_ps"
echo "gap21_ps = $&gap21_ps"
echo "gap_ps = $&gap_ps"
echo "phi2_width_ns = $&phi2_width_ns"
echo "phi2_width_min_ns = $&phi2_width_min_ns"
echo "phi2_width_max_ns = $&phi2_width_max_ns"
echo "clkq_after_phi2_ps = $&clkq_after_phi2_ps"
echo "sel_after_phi2_ps = $&sel_after_phi2_ps"
echo "clkq_after_sel_ps = $&clkq_after_sel_ps"
echo "clkq_delay_ps = $&clkq_delay_ps"
echo "clkq_high_ns = $&clkq_high_ns"
echo "phi2_rise_ps = $&phi2_rise_ps"
echo "phi2_fall_ps = $&phi2_fall_ps"
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"
.endc

.end

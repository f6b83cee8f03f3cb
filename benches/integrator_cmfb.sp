* gmc_integrator common-mode loop gain with a fixed load

* Supply and reference
Vdd vdd 0 {vdd}
Vcm vcm_src 0 0.35
Rcm vcm_src vcm 50

* Input drive: Rin in parallel with the switched-capacitor branch, CP to VSS
Vip vcm rin_p dc 0 ac 0
Vin vcm rin_n dc 0 ac 0
Rip rin_p epsp 10k
Rin rin_n epsn 10k
Cpp epsp 0 16p
Cpn epsn 0 16p

* Device under test
.include $ROOT/benches/trim.inc
Xdut epsp epsn outp outn vcm TRIM0 TRIM1 TRIM2 vdd 0 gmc_integrator

* Quantizer input in reset as a fixed load
* The quantizer reads 9.4 to 9.7 fF at each input over the corners (1 GHz, other input held).
Cqp outp 0 10f
Cqn outn 0 10f
Cwp outp 0 10f
Cwn outn 0 10f

* Common-mode test current
Iip 0 outp dc 0 ac 0
Iin 0 outn dc 0 ac 0

* Loop break at the sinks' gate node
* A 1 F capacitor is joined to the node through 1 Tohm until the loop is opened. It shorts the node in
* every AC run but leaves the DC solution alone, so the opened loop's operating point converges as the
* closed one does. Blackman's formula T = Z(killed)/Z(closed) - 1 then gives the loop gain with every
* load in place.
Cforce force 0 1
Rforce force Xdut.nc 1e12

.option method=gear reltol=1e-4
.control
save all
op
let cm = (v(outp) + v(outn))/2
let idd = -i(Vdd)*1e3
echo "out_cm_v = $&cm"
set cm_value = "$&cm"
echo "idd_ma = $&idd"

* Run the differential response
alter Vip ac = 0.5
alter Vin ac = -0.5
ac dec 20 1 10g
let hd = (v(outp) - v(outn))/(v(epsp) - v(epsn))
meas ac dc_gain_db find vdb(hd) at=10
meas ac int_gain_10mhz find vm(hd) at=10meg
meas ac prop_gain_256mhz find vm(hd) at=256meg
let int_fu = int_gain_10mhz*10
echo "int_fu_mhz = $&int_fu"

* Record every device at balance
show n : vds vdss vgs ids > sat_balance.txt

* Find the input offset that holds each swing end
* Five secant steps on the DC output bring it within a few microvolts of the target. Values pass
* between plots as variables, since every op starts a plot of its own. A search that needs over
* 20 mV at the input, or outputs that sit far from VCM, mean the swing cannot be held, so the gain
* there is reported as -100 dB.
op
let vod_zero = v(outp) - v(outn)
set vod_zero = "$&vod_zero"
set gain_swing = 1000
if abs($cm_value - 0.35) > 0.1
  echo "cmfb: the outputs sit at $cm_value V, so the swing ends are not searched"
  set gain_swing = -100
  show n : vds vdss vgs ids > sat_high.txt
  show n : vds vdss vgs ids > sat_low.txt
end
foreach target 0.15 -0.15
  if $gain_swing > -100
    set vid = 0
    set vod_now = $vod_zero
    set vid_step = 1e-4
    set held = 1
    repeat 5
      let vid_next = $vid + $vid_step
      if abs(vid_next) > 0.02
        set held = 0
        break
      end
      set vid_next = "$&vid_next"
      alter Vip dc = $vid_next/2
      alter Vin dc = -$vid_next/2
      op
      let vod_next = v(outp) - v(outn)
      let vid_step = ($target - vod_next)*($vid_next - $vid)/(vod_next - $vod_now)
      set vid_step = "$&vid_step"
      set vod_now = "$&vod_next"
      set vid = $vid_next
    end
    let vod_mv = $vod_now*1e3
    let vid_uv = $vid*1e6
    set vod_mv = "$&vod_mv"
    echo "cmfb: output held at $vod_mv mV by $&vid_uv uV at the input"
    if $target > 0
      show n : vds vdss vgs ids > sat_high.txt
    else
      show n : vds vdss vgs ids > sat_low.txt
    end

    * Run the differential response around the swing end
    ac dec 5 1 100
    let gain_end = db((v(outp)[1] - v(outn)[1])/(v(epsp)[1] - v(epsn)[1]))
    echo "cmfb: gain at $vod_mv mV is $&gain_end dB"
    if $held = 0
      echo "cmfb: the search left the input range before it reached $target V"
      let gain_end = -100
    end
    if gain_end < $gain_swing
      set gain_swing = "$&gain_end"
    end
  end
end
echo "dc_gain_swing_db = $gain_swing"
alter Vip dc = 0
alter Vin dc = 0

* Judge the saturation margins of the integrator's devices
shell python3 $ROOT/benches/sat_margin.py n.xdut. sat_balance.txt sat_high.txt sat_low.txt

* Run the closed common-mode loop
alter Vip ac = 0
alter Vin ac = 0
alter Iip ac = 1
alter Iin ac = 1
ac dec 50 1k 10g
let zcl = (v(outp) + v(outn))/2
set closed_plot = $curplot

* Open the loop and repeat
alter Rforce = 1e-3
ac dec 50 1k 10g
let zk = (v(outp) + v(outn))/2
let tl = zk/{$closed_plot}.zcl - 1
let tmag = mag(tl)
let tph = cph(tl)*180/pi
let fr = real(frequency)

* Find the last downward crossing of unity
let npts = length(tmag)
let ku = -1
let k = 1
while k < npts
  if tmag[k-1] >= 1
    if tmag[k] < 1
      let ku = k
    end
  end
  let k = k + 1
end

* Report a failing margin when the loop gain never reaches unity, since the loop then holds no common mode.
if ku < 0
  echo "no unity crossing of the common-mode loop gain"
  echo "phase_margin_deg = -180"
else
  let a = (log(tmag[ku-1]))/(log(tmag[ku-1]) - log(tmag[ku]))
  let fu = fr[ku-1]*exp(a*(log(fr[ku]) - log(fr[ku-1])))
  let phu = tph[ku-1] + a*(tph[ku] - tph[ku-1])
  let pm = 180 - abs(phu)
  * Report a failing margin when the low-frequency loop gain has the wrong sign.
  if real(tl[0]) < 0
    let pm = pm - 180
  end
  let fu_mhz = fu/1e6
  echo "cmfb_ugf_mhz = $&fu_mhz"
  echo "phase_margin_deg = $&pm"
end
.endc
.end

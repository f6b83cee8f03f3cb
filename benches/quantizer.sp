Quantizer decision time and supply current

.option method=gear reltol=1e-4
.param vin=1m
.param vcm=0.35
.param per=3.90625n
.param tdclk=0.5n
.csparam vdd={vdd}

* Supplies
Vdd vdd 0 {vdd}
Vddq vddq 0 {vdd}

* Inputs, alternating +vin and -vin from one clock to the next
Vinp inp_src 0 PULSE({vcm+vin/2} {vcm-vin/2} {tdclk+0.75*per} 100p 100p {per-100p} {2*per})
Vinn inn_src 0 PULSE({vcm-vin/2} {vcm+vin/2} {tdclk+0.75*per} 100p 100p {per-100p} {2*per})
Rsrcp inp_src inp_out 50
Rsrcn inn_src inn_out 50
Rintp inp_out inp 2.5k
Rintn inn_out inn 2.5k

* Clock, buffered by two kit inverters
Vclk clk_src 0 PULSE(0 {vdd} {tdclk} 100p 100p {per/2-100p} {per})
Rclk clk_src clk_in 50
XMb1p clk_mid clk_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMb1n clk_mid clk_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMb2p clkq clk_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMb2n clkq clk_mid 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

* Device under test
X1 inp inn clkq bit bitb vddq 0 quantizer

* Load BIT and BITB with the next stage
XMlb1p lb1 bit vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMlb1n lb1 bit 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMlb2p lb2 bit vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMlb2n lb2 bit 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMlc1p lc1 bitb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMlc1n lc1 bitb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMlc2p lc2 bitb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMlc2n lc2 bitb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Cpin_bit bit 0 20f
Cpin_bitb bitb 0 20f

* Start the SR latch opposite to the first decision
.ic v(bit)=0 v(bitb)={vdd}

.control
save v(clkq) v(bit) v(bitb) i(vddq)
tran 20p 41n

* Measure decisions 3 to 10; odd ones raise BIT, even ones lower it
let half = vdd/2
let worst_rise = 0
let worst_fall = 0
let missed = 0
let k = 3
while k <= 10
  let tclk = -1
  let tbit = -1
  meas tran tclk when v(clkq)=$&half rise=$&k
  if tclk > 0
    if k % 2 = 1
      meas tran tbit when v(bit)=$&half rise=1 td=$&tclk
    else
      meas tran tbit when v(bit)=$&half fall=1 td=$&tclk
    end
  end
  if tbit > 0
    let delay = tbit - tclk
    if k % 2 = 1
      if delay > worst_rise
        let worst_rise = delay
      end
    else
      if delay > worst_fall
        let worst_fall = delay
      end
    end
  else
    let missed = missed + 1
  end
  let k = k + 1
end

* Print the figures only when every decision toggled BIT
if missed = 0
  let rise_ns = worst_rise * 1e9
  let fall_ns = worst_fall * 1e9
  let decision_ns = rise_ns
  if fall_ns > rise_ns
    let decision_ns = fall_ns
  end
  echo "decision_rise_ns = $&rise_ns"
  echo "decision_fall_ns = $&fall_ns"
  echo "decision_ns = $&decision_ns"
else
  echo "decisions missed: $&missed"
end

* Average the supply current over clocks 3 to 10
let tstart = -1
let tend = -1
meas tran tstart when v(clkq)=$&half rise=3
meas tran tend when v(clkq)=$&half rise=11
if tend > tstart
  meas tran iavg avg i(vddq) from=$&tstart to=$&tend
  let idd_ua = -iavg * 1e6
  echo "idd_ua = $&idd_ua"
end
.endc

.end

offset: input-referred offsets of the Gm-C integrator and the quantizer

* Give every node a 1 Tohm path to ground, which holds the unpowered quantizer side.
.option method=gear reltol=1e-4 rshunt=1e12 noinit
.param vcm=0.35 vrefp=0.65 vrefn=0.05
.param period=3.90625n
.csparam vdd={vdd}
.csparam period={period}

* supplies and reference
Vsupply VDD 0 {vdd}
Vcm_source cm_source 0 {vcm}
Rcm cm_source VCM 50

* quantizer side's supply, powered up at the start of each transient
* Its latches made the operating point fail in some samples, so every DC solution is taken with this side off.
Vsupply_q VDDQ 0 pwl(0 0 200p {vdd})
.include $ROOT/benches/trim.inc

* integrator input, a differential source around VCM
Vid id 0 0
Eip drive_p VCM id 0 0.5
Ein drive_n VCM id 0 -0.5

* eps as the front end leaves it: Rin in parallel with Ts/C1, and CP to VSS
Rdrive_p drive_p EPSP 10k
Rdrive_n drive_n EPSN 10k
Cpole_p EPSP 0 16p
Cpole_n EPSN 0 16p

* integrator under test
Xintegrator EPSP EPSN OUTP OUTN VCM TRIM0 TRIM1 TRIM2 VDD 0 gmc_integrator

* integrator load, a quantizer held in reset and the top level's wiring
Vclkq_low clkq_low 0 0
Xload_quantizer OUTP OUTN clkq_low load_bit load_bitb VDD 0 quantizer
Cw_outp OUTP 0 10f
Cw_outn OUTN 0 10f

* quantizer input, a differential source around VCM
Vqd qd 0 0
Eqp source_qp VCM qd 0 0.5
Eqn source_qn VCM qd 0 -0.5

* integrator output impedance seen by the quantizer
* C_I holds its voltage over a decision, so each input sees R_E to a steady source.
XRe_p source_qp QINP 0 rppd w=1u l=9.45u b=0
XRe_n source_qn QINN 0 rppd w=1u l=9.45u b=0
Cw_qinp QINP 0 15f
Cw_qinn QINN 0 15f

* quantizer under test, clocked by the clock generator
Vclock clock_source 0 pulse(0 {vdd} 0.5n 100p 100p {period/2-100p} {period})
Rclock clock_source CLK 50
Xquantizer QINP QINN CLKQ BIT BITB VDDQ 0 quantizer
Xclocks CLK BIT BITB PHI1 PHI2 SELP SELN CLKQ VDDQ 0 clock_gen

* top-level wiring around the clock generator
Cw_bit BIT 0 10f
Cw_bitb BITB 0 10f
Cw_phi1 PHI1 0 15f
Cw_phi2 PHI2 0 15f
Cw_selp SELP 0 10f
Cw_seln SELN 0 10f
Cw_clkq CLKQ 0 10f

* front-end switch gates on the clock generator's outputs
XMg_phi1a VCM PHI1 VCM 0 sg13_lv_nmos w=5u l=0.13u
XMg_phi1b VCM PHI1 VCM 0 sg13_lv_nmos w=5u l=0.13u
XMg_phi1c VCM PHI1 VCM 0 sg13_lv_nmos w=5u l=0.13u
XMg_phi1d VCM PHI1 VCM 0 sg13_lv_nmos w=5u l=0.13u
XMg_phi2a VCM PHI2 VCM 0 sg13_lv_nmos w=10u l=0.2u
XMg_phi2b VCM PHI2 VCM 0 sg13_lv_nmos w=10u l=0.2u
XMg_selp 0 SELP 0 0 sg13_lv_nmos w=10u l=0.13u
XMg_seln 0 SELN 0 0 sg13_lv_nmos w=10u l=0.13u
XMi_selpn selp_out SELP 0 0 sg13_lv_nmos w=2u l=0.13u
XMi_selpp selp_out SELP VDDQ VDDQ sg13_lv_pmos w=4u l=0.13u
XMi_selnn seln_out SELN 0 0 sg13_lv_nmos w=2u l=0.13u
XMi_selnp seln_out SELN VDDQ VDDQ sg13_lv_pmos w=4u l=0.13u

* BIT pin load, one gate and the pad wiring
XMpin_n bit_pin BIT 0 0 sg13_lv_nmos w=1u l=0.13u
XMpin_p bit_pin BIT VDDQ VDDQ sg13_lv_pmos w=2u l=0.13u
Cpin BIT 0 20f

.control
save v(OUTP) v(OUTN) v(BIT) v(CLKQ)

* sweep the integrator input coarsely
* C_I is open at DC, so the output follows gm times the output resistance and the CMFB holds the common mode.
set coarse_span = 30e-3
set fine_span = 0.5e-3
dc Vid -$coarse_span $coarse_span 0.25e-3
let vod = v(OUTP) - v(OUTN)
let vid_coarse = 0
meas dc vid_coarse when vod=0 cross=1
set vid_coarse = "$&vid_coarse"
echo "offset: coarse integrator crossing at $vid_coarse V"

* sweep again around the crossing in 5 uV steps
let fine_from = vid_coarse - $fine_span
let fine_to = vid_coarse + $fine_span
set fine_from = "$&fine_from"
set fine_to = "$&fine_to"
dc Vid $fine_from $fine_to 5e-6
let vod = v(OUTP) - v(OUTN)
let vcm_out = (v(OUTP) + v(OUTN))/2
let vid_fine = 0
let cm_at_zero = 0
meas dc vid_fine when vod=0 cross=1
meas dc cm_at_zero find vcm_out when vod=0 cross=1

* take the DC gain from the slope across the fine sweep
let npoints = length(vod)
let gain = (vod[npoints-1] - vod[0])/(2*$fine_span)
let gain_db = 20*log10(abs(gain))

* report a failing offset when the sweep found no crossing or the CMFB lost the outputs
* A meas that misses keeps its old value, so each one was preset to 0 and is checked against the span.
let integrator_ok = 1
if abs($vid_coarse) >= $coarse_span
  let integrator_ok = 0
end
if vod[0] >= 0
  let integrator_ok = 0
end
if vod[npoints-1] <= 0
  let integrator_ok = 0
end
if abs(cm_at_zero - 0.35) > 0.1
  let integrator_ok = 0
end
if integrator_ok = 1
  let integrator_offset_mv = vid_fine*1e3
else
  echo "offset: no integrator crossing within the sweep"
  let integrator_offset_mv = 1000
end
let integrator_offset_abs_mv = abs(integrator_offset_mv)
set integrator_offset_mv = "$&integrator_offset_mv"
set integrator_offset_abs_mv = "$&integrator_offset_abs_mv"
set integrator_gain_db = "$&gain_db"
set integrator_cm_v = "$&cm_at_zero"

* search the quantizer input by bisection over clocked decisions
* Each trial runs six clocks from power-up and reads BIT after the last two decisions.
let low = -100e-3
let high = 100e-3
let vhalf = vdd/2
let t_early = 0.5e-9 + 4*period + 0.9*period
let t_late = 0.5e-9 + 5*period + 0.9*period
let t_stop = 0.5e-9 + 6*period
set t_early = "$&t_early"
set t_late = "$&t_late"
set t_stop = "$&t_stop"
set vhalf = "$&vhalf"
set low = "$&low"
set high = "$&high"
set toggled = 0

* check that the ends of the range decide opposite ways
alter Vqd dc = $low
tran 20p $t_stop
let bit_low = v(BIT)[length(v(BIT))-1] gt $vhalf
set bit_low = "$&bit_low"
alter Vqd dc = $high
tran 20p $t_stop
let bit_high = v(BIT)[length(v(BIT))-1] gt $vhalf
set bit_high = "$&bit_high"
echo "offset: quantizer decides $bit_low at $low V and $bit_high at $high V"

let quantizer_ok = 0
if $bit_low = 0
  if $bit_high = 1
    let quantizer_ok = 1
  end
end
set quantizer_ok = "$&quantizer_ok"

if $quantizer_ok = 1
  repeat 16
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alter Vqd dc = $middle
    tran 20p $t_stop
    let bit_early = 0
    let bit_late = 0
    meas tran bit_early find v(BIT) at=$t_early
    meas tran bit_late find v(BIT) at=$t_late
    let decision = bit_late gt $vhalf
    let previous = bit_early gt $vhalf
    if decision <> previous
      set toggled = "$middle"
    end
    if decision = 1
      set high = "$middle"
    else
      set low = "$middle"
    end
  end
  let quantizer_offset_mv = ($low + $high)/2*1e3
  let resolution_uv = ($high - $low)*1e6
  echo "offset: quantizer bisection ends within $&resolution_uv uV"
else
  echo "offset: the quantizer does not flip within the range"
  let quantizer_offset_mv = 1000
end
if $toggled <> 0
  echo "offset: BIT toggled at a constant input of $toggled V"
end
let quantizer_offset_abs_mv = abs(quantizer_offset_mv)

* print the figures
echo "integrator_offset_mv = $integrator_offset_mv"
echo "integrator_offset_abs_mv = $integrator_offset_abs_mv"
echo "integrator_dc_gain_db = $integrator_gain_db"
echo "integrator_out_cm_v = $integrator_cm_v"
echo "quantizer_offset_mv = $&quantizer_offset_mv"
echo "quantizer_offset_abs_mv = $&quantizer_offset_abs_mv"
.endc

.end

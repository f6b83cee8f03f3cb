noise: in-band input-referred noise of the front end and integrator, with the phi2 transfer constant

.param period=3.90625n
.param vcm=0.35 vrefp=0.65 vrefn=0.05
.param requivalent=20k
.param phi2_level={vdd}

* supply and bench reference
Vsupply VDD 0 {vdd}
Vrefp_source refp_source 0 {vrefp}
Rrefp refp_source VREFP 50
Vrefn_source refn_source 0 {vrefn}
Rrefn refn_source VREFN 50
Vcm_source cm_source 0 {vcm}
Rcm cm_source VCM 50

* differential test source between the 50 ohm legs
Rinp cm_source inp_leg 50
Vin_diff INP inp_leg dc 0 ac 1
Rinn cm_source INN 50

* front end idle, as between transfers
Vlow low 0 0
.include $ROOT/benches/trim.inc
X1 INP INN VREFP VREFN VCM EPSP EPSN low low low low low TRIM0 TRIM1 TRIM2 VDD 0 rsc_lpf

* switched capacitor as its noiseless equivalent
* .noise sees C1 as an open capacitor, so each eps is loaded here by Ts/C1 with no noise of its own.
Rscp EPSP VCM {requivalent} noisy=0
Rscn EPSN VCM {requivalent} noisy=0

* integrator loaded by the quantizer in reset
X2 EPSP EPSN OUTP OUTN VCM TRIM0 TRIM1 TRIM2 VDD 0 gmc_integrator
X3 OUTP OUTN low bit bitb VDD 0 quantizer

* differential current into eps, to read CP with the integrator input and all else at eps
Icp EPSN EPSP dc 0 ac 0

* second front end for the transfer path
* Both eps nodes are held, phi2 and SELP are on, so each reference source sees only C1 and its two switches.
* With phi2 off it is in phi1, which holds the top plates at VCM as in the loop.
Vhigh high 0 {vdd}
Vtp tp 0 {vcm+0.01}
Vtn tn 0 {vcm}
Vtau_refp tau_refp 0 dc {vrefp} ac 1
Vtau_refn tau_refn 0 dc {vrefn} ac 1
Vtau_epsp tau_epsp 0 dc {vcm} ac 0
Vtau_epsn tau_epsn 0 {vcm}
Vphi2 tau_phi2 0 {phi2_level}
Vphi1 tau_phi1 0 {vdd-phi2_level}
X4 tp tn tau_refp tau_refn cm_source tau_epsp tau_epsn tau_phi1 tau_phi2 high low low TRIM0 TRIM1 TRIM2 VDD 0 rsc_lpf

* integrator output load, read with a current into one output
* The quantizer and the top level's wire estimate load it as in the loop.
X5 VCM VCM load_outp load_outn VCM TRIM0 TRIM1 TRIM2 VDD 0 gmc_integrator
X6 load_outp load_outn low load_bit load_bitb VDD 0 quantizer
Cw_load_outp load_outp 0 10f
Cw_load_outn load_outn 0 10f
Iload 0 load_outp dc 0 ac 0

* shunt every node with 1 Tohm
* Some nodes reach the rest only by leakage, among them the idle front end's top plates and the
* plates of the integrator's C_I trim groups that are off. Without the shunts code 0 fell back to
* a transient operating point, and node sets on those plates did not help.
.option rshunt=1e12

* circuit temperature for kT
Btemperature temperature 0 V=temper

.control
let bandwidth = 2e6
let boltzmann = 1.380649e-23
let tperiod = 3.90625e-9

* measure Rin and temperature
op
let rin = 0.01 / abs(i(Vtp))
let kelvin = v(temperature) + 273.15
let rin_kohm = rin / 1000
echo "rin_kohm = $&rin_kohm"
set rin_value = "$&rin"
set kelvin_value = "$&kelvin"
let supply = v(VDD)
set vdd_value = "$&supply"
let corner_code = floor((v(TRIM0) + 2 * v(TRIM1) + 4 * v(TRIM2)) / supply + 0.5)
set corner_code_value = "$&corner_code"

* measure C1 between its plates and the phi2 time constant of each reference path
* Take the current at the eps side, so that the bottom plate's parasitic to the substrate is not counted in C1.
ac lin 1 100meg 100meg
let omega = 2 * pi * 100e6
let zn = 1 / i(Vtau_epsp)
let zp = 1 / i(Vtau_epsn)
let c1n = -1 / (omega * imag(zn))
let c1p = -1 / (omega * imag(zp))
let taun = real(zn) * c1n
let taup = real(zp) * c1p
let c1 = real(c1n)
let c1_ff = c1 * 1e15
let tau_ps = max(real(taun), real(taup)) * 1e12
let tau_vrefn_ps = real(taun) * 1e12
let tau_vrefp_ps = real(taup) * 1e12
echo "c1_ff = $&c1_ff"
echo "transfer_tau_vrefn_ps = $&tau_vrefn_ps"
echo "transfer_tau_vrefp_ps = $&tau_vrefp_ps"
echo "transfer_tau_ps = $&tau_ps"
let tau_share = tau_ps * 1e-12 / tperiod
echo "transfer_tau_per_ts = $&tau_share"

* print the bottom plate's parasitic apart
let zbottom = -1 / i(Vtau_refn)
let c_reference = -1 / (omega * imag(zbottom))
let c1_bottom_ff = (real(c_reference) - c1) * 1e15
echo "c1_bottom_ff = $&c1_bottom_ff"

* print the phi2 path resistance and the RC product at the code in use
let phi2_resistance = max(real(zn), real(zp))
echo "phi2_resistance_ohm = $&phi2_resistance"
let rc_product = $rin_value * c1 / tperiod
echo "rc_product = $&rc_product"
set c1_value = "$&c1"

* read the top plate's own capacitance C_T as what phi2 adds at eps beyond C1
* Every later analysis follows a reset, and its sources are set after it, because reset restores
* the deck's values. Started from the last solution instead, ngspice failed its gmin and source
* stepping and fell back to a transient operating point.
reset
alter Vtau_refp acmag = 0
alter Vtau_refn acmag = 0
alter Vtau_epsp acmag = 1
ac lin 1 100meg 100meg
let c_on = imag(-i(Vtau_epsp)) / (2 * pi * 100e6)
set c_on_value = "$&c_on"

* turn phi2 off and phi1 on
alterparam phi2_level = 0
reset
alter Vtau_refp acmag = 0
alter Vtau_refn acmag = 0
alter Vtau_epsp acmag = 1
ac lin 1 100meg 100meg
let c_off = imag(-i(Vtau_epsp)) / (2 * pi * 100e6)
let c_top = $c_on_value - c_off - $c1_value
let c_top_ff = c_top * 1e15
echo "c_top_ff = $&c_top_ff"
set c_top_value = "$&c_top"

* read C_T at all eight codes and keep the largest
* C1 comes from the reference side and C_T from eps, as at the corner's code.
set c_top_max_value = 0
setplot const
let code = 0
while code < 8
  set code_value = "$&code"
  alterparam trim = $code_value
  alterparam phi2_level = $vdd_value
  reset
  ac lin 1 100meg 100meg
  let c_code = -1 / (2 * pi * 100e6 * imag(1 / i(Vtau_epsp)))
  set c_code_value = "$&c_code"
  reset
  alter Vtau_refp acmag = 0
  alter Vtau_refn acmag = 0
  alter Vtau_epsp acmag = 1
  ac lin 1 100meg 100meg
  let c_top_code = imag(-i(Vtau_epsp)) / (2 * pi * 100e6) - $c_code_value
  set c_on_value = "$&c_top_code"
  alterparam phi2_level = 0
  reset
  alter Vtau_refp acmag = 0
  alter Vtau_refn acmag = 0
  alter Vtau_epsp acmag = 1
  ac lin 1 100meg 100meg
  let c_top_code = $c_on_value - imag(-i(Vtau_epsp)) / (2 * pi * 100e6)
  let c_top_code_ff = c_top_code * 1e15
  echo "code $code_value: top plate $&c_top_code_ff fF"
  let c_top_max = max($c_top_max_value, c_top_code)
  set c_top_max_value = "$&c_top_max"
  setplot const
  let code = code + 1
end
let c_top_max_ff = $c_top_max_value * 1e15
echo "c_top_max_ff = $&c_top_max_ff"

* restore the corner's code
alterparam trim = $corner_code_value
reset

* read the integrator's output capacitance at 1 GHz, where R_E hides C_I
alter Iload acmag = 1
ac lin 1 1g 1g
let y_out = 1 / v(load_outp)
let c_out = imag(y_out) / (2 * pi * 1e9)
let c_out_ff = c_out * 1e15
echo "integrator_load_ff = $&c_out_ff"

* read CP at eps from a differential current at 1 MHz, with the integrator input, Rin and the idle switches
reset
alter Icp acmag = 1
ac lin 1 1meg 1meg
let y_side = 2 / (v(EPSP) - v(EPSN))
let cp = imag(y_side) / (2 * pi * 1e6)
let cp_pf = cp * 1e12
echo "cp_pf = $&cp_pf"

* compute the pole at eps from the extracted Rin, C1, C_T and CP
let pole_mhz = (1 / $rin_value + ($c1_value + $c_top_value) / tperiod) / (2 * pi * cp) / 1e6
echo "pole_mhz = $&pole_mhz"

* print the resistance at eps that the phi2 transfer sees in series, CP's trim switches included
reset
alter Icp acmag = 1
ac lin 1 1g 1g
let eps_series = real((v(EPSP) - v(EPSN)) / 2)
echo "eps_series_ohm = $&eps_series"

* compute the sampling terms of both sides, 4kT Rin^2 C fs each for C1 and for C_T
* Each analysis starts a new plot, so scalars cross between them as variables.
let sampling_c1 = sqrt(2 * 4 * boltzmann * $kelvin_value * $rin_value^2 * $c1_value / tperiod * bandwidth) * 1e6
let sampling_ct = sqrt(2 * 4 * boltzmann * $kelvin_value * $rin_value^2 * $c_top_value / tperiod * bandwidth) * 1e6
let sampling_uv = sqrt(sampling_c1^2 + sampling_ct^2)
echo "noise_c1_uvrms = $&sampling_c1"
echo "noise_ct_uvrms = $&sampling_ct"
set sampling_value = "$&sampling_uv"

* integrate the noise over the signal band
* C_T is reset in phi1 too, so it loads eps with C1.
let requivalent = tperiod / ($c1_value + $c_top_value)
alterparam requivalent = $&requivalent
reset
noise v(OUTP,OUTN) Vin_diff dec 40 1k 2meg 1
let circuit_uv = inoise_total * 1e6
echo "circuit_noise_uvrms = $&circuit_uv"

* split the circuit term by device into Rin, the front end's switches and the integrator instance
* Each device's integrated input-referred noise adds in power to inoise_total. The quantizer and
* the bench's 50 ohm legs make up the rest.
print all > noise_devices.txt
shell python3 $ROOT/benches/noise_split.py noise_devices.txt

* add the sampling term
echo "sampling_noise_uvrms = $sampling_value"
let total_uv = sqrt(circuit_uv^2 + $sampling_value^2)
echo "input_uvrms = $&total_uv"
.endc
.end

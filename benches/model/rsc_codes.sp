rsc_codes: C1, its top plate and the phi2 path resistance at every trim code

.include @HEADER@
.include @NETLIST@
.param vcm=0.35 vrefp=0.65 vrefn=0.05

* supply and bench reference
Vsupply VDD 0 {vdd}
Vcm_source cm_source 0 {vcm}

* front end in phi2 with SELP on, eps held
* SELP ties the positive bottom plate to VREFN and the negative one to VREFP, so one
* AC run reads both reference paths. Each current is read at eps, which leaves the
* bottom plate's parasitic to the substrate out of C1.
Vlow low 0 0
Vhigh high 0 {vdd}
Vphi2 PHI2 0 {vdd}
Vrefp_source VREFP 0 dc {vrefp} ac 1
Vrefn_source VREFN 0 dc {vrefn} ac 1
Vepsp EPSP 0 dc {vcm} ac 0
Vepsn EPSN 0 dc {vcm} ac 0
Vtrim0 TRIM0 0 0
Vtrim1 TRIM1 0 0
Vtrim2 TRIM2 0 0
Xfront cm_source cm_source VREFP VREFN cm_source EPSP EPSN low PHI2 high low low TRIM0 TRIM1 TRIM2 VDD 0 rsc_lpf

.control
set num_threads=1

let code = 0
while code < 8
  let b0 = (code - 2 * floor(code / 2)) * @VDD@
  let b1 = (floor(code / 2) - 2 * floor(code / 4)) * @VDD@
  let b2 = floor(code / 4) * @VDD@
  alter Vtrim0 dc = $&b0
  alter Vtrim1 dc = $&b1
  alter Vtrim2 dc = $&b2
  set code = "$&code"

  * read eps with phi2 off, CP at this code and Rin alone
  * CP is trimmed by the same code, so what phi2 adds is read against the same code's CP.
  alter Vphi2 dc = 0
  alter Vrefp_source acmag = 0
  alter Vrefn_source acmag = 0
  alter Vepsp acmag = 1
  alter Vepsn acmag = 1
  ac lin 1 100meg 100meg
  let c_off_p = imag(-i(Vepsp)) / (2 * pi * 100e6)
  let c_off_n = imag(-i(Vepsn)) / (2 * pi * 100e6)
  echo "c_off_p_$code = $&c_off_p"
  echo "c_off_n_$code = $&c_off_n"
  alter Vphi2 dc = @VDD@

  * drive both references, read C1 and the series resistance at eps
  alter Vrefp_source acmag = 1
  alter Vrefn_source acmag = 1
  alter Vepsp acmag = 0
  alter Vepsn acmag = 0
  ac lin 1 100meg 100meg
  let z_vrefn = 1 / i(Vepsp)
  let z_vrefp = 1 / i(Vepsn)
  let c1_p = -1 / (2 * pi * 100e6 * imag(z_vrefn))
  let c1_n = -1 / (2 * pi * 100e6 * imag(z_vrefp))
  let r_vrefn = real(z_vrefn)
  let r_vrefp = real(z_vrefp)
  echo "c1_p_$code = $&c1_p"
  echo "c1_n_$code = $&c1_n"
  echo "r_vrefn_$code = $&r_vrefn"
  echo "r_vrefp_$code = $&r_vrefp"

  * drive eps, read what phi2 adds beyond C1
  alter Vrefp_source acmag = 0
  alter Vrefn_source acmag = 0
  alter Vepsp acmag = 1
  alter Vepsn acmag = 1
  ac lin 1 100meg 100meg
  let c_on_p = imag(-i(Vepsp)) / (2 * pi * 100e6)
  let c_on_n = imag(-i(Vepsn)) / (2 * pi * 100e6)
  echo "c_on_p_$code = $&c_on_p"
  echo "c_on_n_$code = $&c_on_n"
  let code = $code + 1
end
.endc
.end

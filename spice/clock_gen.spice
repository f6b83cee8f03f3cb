* Non-overlapping clock generator

.subckt clock_gen CLK BIT BITB PHI1 PHI2 SELP SELN CLKQ VDD VSS

* buffer the input clock
XMclkb_n clkb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, keeps the 50 ohm source's load near 2 fF
XMclkb_p clkb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for a centred threshold
XMclkd_n clkd clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives one NOR input only
XMclkd_p clkd clkb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS

* delay the phi1 clock
* Hold phi1 on after CLK falls for two stages, so that phi2 starts after BIT has settled.
XMdl1_n dl1 clkb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ sets the delay from CLK falling to phi1 falling
XMdl1_p dl1 clkb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ sets the delay from CLK falling to phi1 falling
XMdl2_n clkb2 dl1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ sets the delay from CLK falling to phi1 falling
XMdl2_p clkb2 dl1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ sets the delay from CLK falling to phi1 falling

* gate phi1 with the phi2 side's release
XMnor1_na n1 clkb2 VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 $ pull-down, one input high is enough
XMnor1_nb n1 fb2 VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 $ pull-down, one input high is enough
XMnor1_pa nor1_mid clkb2 VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 $ series pair, doubled
XMnor1_pb n1 fb2 nor1_mid VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 $ series pair, doubled

* drive PHI1
XMp1a_n p1b n1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ taper stage into the driver
XMp1a_p p1b n1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ taper stage into the driver
XMp1d_n PHI1 p1b VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ 30 um of reset switch gates plus wiring, about 80 fF
XMp1d_p PHI1 p1b VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 $ twice the NMOS for equal edges

* gate phi2 with PHI1
* Take PHI1 from the driven net so that phi2 waits for the switch gates themselves.
XMnor2_na n2 clkd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ pull-down of n2, which fans out to three gates
XMnor2_nb n2 PHI1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ pull-down of n2, which fans out to three gates
XMnor2_pa nor2_mid PHI1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ series pair, doubled
XMnor2_pb n2 clkd nor2_mid VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ series pair, doubled

* drive PHI2
XMp2a_n p2b n2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ taper stage into the driver
XMp2a_p p2b n2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ taper stage into the driver
XMp2d_n PHI2 p2b VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ two 10u transfer switch gates at L = 0.2 um plus wiring, about 80 fF
XMp2d_p PHI2 p2b VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 $ twice the NMOS; edges of 92 to 141 ps over the corners (clocks bench)

* gate SELP with BIT
XMselpa_na selpb n2 selpa_mid VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ series pair, doubled
XMselpa_nb selpa_mid BIT VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ series pair, doubled
XMselpa_pa selpb n2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ near the PHI2 taper, so SEL falls with PHI2
XMselpa_pb selpb BIT VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ near the PHI2 taper, so SEL falls with PHI2
XMselpd_n SELP selpb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ 10u switch gate plus inverter input, about 35 fF
XMselpd_p SELP selpb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ same load

* gate SELN with BITB
XMselna_na selnb n2 selna_mid VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ series pair, doubled
XMselna_nb selna_mid BITB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ series pair, doubled
XMselna_pa selnb n2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ near the PHI2 taper, so SEL falls with PHI2
XMselna_pb selnb BITB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ near the PHI2 taper, so SEL falls with PHI2
XMselnd_n SELN selnb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ 10u switch gate plus inverter input, about 35 fF
XMselnd_p SELN selnb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ same load

* release CLKQ and phi1 once PHI2, SELP and SELN are all low
* Sense the three driven outputs, not their inputs, so that BIT can only move after the feedback switches are off.
XMnor3_na q0 PHI2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ sense only, light on the outputs
XMnor3_nb q0 SELP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ sense only, light on the outputs
XMnor3_nc q0 SELN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ sense only, light on the outputs
XMnor3_pa nor3_mid1 PHI2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ series triple, low threshold waits for low outputs
XMnor3_pb nor3_mid2 SELP nor3_mid1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ series triple, low threshold waits for low outputs
XMnor3_pc q0 SELN nor3_mid2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ series triple, low threshold waits for low outputs
XMq1_n fb2 q0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the NOR1 input and the CLKQ driver
XMq1_p fb2 q0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS

* drive CLKQ
XMclkq_n CLKQ fb2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ quantizer clock input, about 20 fF
XMclkq_p CLKQ fb2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ rising edge starts the decision, kept fast

* wire loads
Cw_clkb clkb VSS 1f $ wire load estimate
Cw_clkd clkd VSS 1f $ wire load estimate
Cw_dl1 dl1 VSS 0.5f $ wire load estimate
Cw_clkb2 clkb2 VSS 0.5f $ wire load estimate
Cw_n1 n1 VSS 1f $ wire load estimate
Cw_p1b p1b VSS 1f $ wire load estimate
Cw_phi1 PHI1 VSS 2f $ wire load estimate
Cw_n2 n2 VSS 2f $ wire load estimate
Cw_p2b p2b VSS 1f $ wire load estimate
Cw_phi2 PHI2 VSS 2f $ wire load estimate
Cw_selpb selpb VSS 1f $ wire load estimate
Cw_selp SELP VSS 2f $ wire load estimate
Cw_selnb selnb VSS 1f $ wire load estimate
Cw_seln SELN VSS 2f $ wire load estimate
Cw_q0 q0 VSS 1f $ wire load estimate
Cw_fb2 fb2 VSS 1f $ wire load estimate
Cw_clkq CLKQ VSS 2f $ wire load estimate

.ends clock_gen

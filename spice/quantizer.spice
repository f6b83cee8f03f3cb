* Quantizer: StrongARM latch and SR latch

.subckt quantizer INP INN CLKQ BIT BITB VDD VSS

* Invert the clock for the tail and reset gates
XMckp clkb CLKQ VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the tail and four reset gates in about 50 ps at ss
XMckn clkb CLKQ VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ half the PMOS width for a centred threshold

* Tail switch
XMtail tail clkb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ keeps the tail near VDD so the pair keeps its drive at ss

* Input pair
XMinp sidep INP tail VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ minimum length for speed; gate well under the input load limit
XMinn siden INN tail VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ matches XMinp

* Regenerative pair
XMlatp outn outp sidep VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ as wide as the input pair so the side node passes its charge
XMlatn outp outn siden VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ matches XMlatp
XMregp outn outp VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ loop gain once the outputs pass one threshold
XMregn outp outn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ matches XMregp

* Reset switches
XMrsp sidep clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clears the side node well within the low phase
XMrsn siden clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matches XMrsp
XMrop outp clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, as it loads the regeneration node
XMron outn clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matches XMrop

* Buffer the outputs into active-low set and reset
XMsetp setb outp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ light load on the regeneration node
XMsetn setb outp VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ as wide as the PMOS so it trips early on the rising output
XMrstp resetb outn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ matches XMsetp
XMrstn resetb outn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ matches XMsetn

* Hold the decision in a NAND SR latch
XMbitp1 BIT setb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ pulls BIT up into its 40 fF load
XMbitp2 BIT BITB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ matches XMbitp1
XMbitn1 BIT setb bitmid VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ doubled for the two-high stack
XMbitn2 bitmid BITB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ doubled for the two-high stack
XMbitbp1 BITB resetb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ mirrors the BIT gate
XMbitbp2 BITB BIT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ mirrors the BIT gate
XMbitbn1 BITB resetb bitbmid VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ mirrors the BIT gate
XMbitbn2 bitbmid BIT VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ mirrors the BIT gate

* Wire loads
Cw_clkb clkb VSS 2f $ wire load estimate, clock to tail and reset gates
Cw_outp outp VSS 1f $ wire load estimate
Cw_outn outn VSS 1f $ wire load estimate
Cw_setb setb VSS 1f $ wire load estimate
Cw_resetb resetb VSS 1f $ wire load estimate
Cw_bit BIT VSS 2f $ wire load estimate, latch feedback
Cw_bitb BITB VSS 2f $ wire load estimate, latch feedback

.ends

* Quantizer: StrongARM latch and SR latch

.subckt quantizer INP INN CLKQ BIT BITB VDD VSS

* Invert the clock for the tail and reset gates
XMckp clkb CLKQ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ reset edge has the whole low phase to finish
XMckn clkb CLKQ VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ fast falling clkb starts evaluation early

* Tail switch
XMtail tail clkb VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 $ drops only tens of mV so the pair keeps its drive at ss

* Input pair
XMinp sidep INP tail VDD sg13_lv_pmos w=12u l=0.13u ng=4 $ gm sets the imbalance before regeneration; gate well under 50 fF
XMinn siden INN tail VDD sg13_lv_pmos w=12u l=0.13u ng=4 $ matches XMinp

* Regenerative pair
XMlatp outn outp sidep VDD sg13_lv_pmos w=2.5u l=0.13u ng=2 $ minimum length: a longer PMOS loads the output more than it helps
XMlatn outp outn siden VDD sg13_lv_pmos w=2.5u l=0.13u ng=2 $ matches XMlatp
XMregp outn outp VSS VSS sg13_lv_nmos w=1.5u l=0.25u ng=1 $ 0.25 um has a lower threshold than minimum length, more gm near mid-rail at ss
XMregn outp outn VSS VSS sg13_lv_nmos w=1.5u l=0.25u ng=1 $ matches XMregp

* Reset switches
XMrsp sidep clkb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width still clears the node within the low phase
XMrsn siden clkb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ matches XMrsp
XMrop outp clkb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width, least load on the regeneration node
XMron outn clkb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ matches XMrop

* Buffer the outputs into active-low set and reset
* Load the latch outputs only with these inverters, whose outputs sit high in every reset phase.
* A gate whose drain follows BIT gave the latch a load that changed with the last decision, and it toggled on a constant 1 mV input.
XMsetp setb outp VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ weak pull-up puts the trip point low on the rising output
XMsetn setb outp VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 $ drives the NAND and the second buffer
XMrstp resetb outn VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ matches XMsetp
XMrstn resetb outn VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 $ matches XMsetn

* Restore active-high set and reset
XMsetdp setd setb VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 $ rising edge turns on the direct pull-down
XMsetdn setd setb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ falling edge is not timed
XMrstdp rstd resetb VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 $ matches XMsetdp
XMrstdn rstd resetb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matches XMsetdn

* Hold the decision in a NAND SR latch
XMbitp1 BIT setb VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ raises BIT into its 40 fF load
XMbitp2 BIT BITB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ holds BIT high through the reset phase
XMbitn1 BIT setb bitmid VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ holding only; the direct pull-down lowers BIT
XMbitn2 bitmid BITB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ holding only
XMbitbp1 BITB resetb VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ mirrors XMbitp1
XMbitbp2 BITB BIT VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ mirrors XMbitp2
XMbitbn1 BITB resetb bitbmid VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ mirrors XMbitn1
XMbitbn2 bitbmid BIT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ mirrors XMbitn2

* Pull the falling output low directly
* Lower BIT or BITB here so that a falling output does not wait for the opposite NAND and the two-high stack.
XMdrop BIT rstd VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ overpowers the 3 um NAND PMOS until BITB rises
XMdropb BITB setd VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ matches XMdrop

* Wire loads
Cw_clkb clkb VSS 2f $ wire load estimate, clock to tail and reset gates
Cw_tail tail VSS 1f $ wire load estimate
Cw_outp outp VSS 1f $ wire load estimate
Cw_outn outn VSS 1f $ wire load estimate
Cw_setb setb VSS 1f $ wire load estimate
Cw_resetb resetb VSS 1f $ wire load estimate
Cw_setd setd VSS 1f $ wire load estimate
Cw_rstd rstd VSS 1f $ wire load estimate
Cw_bit BIT VSS 2f $ wire load estimate, latch feedback
Cw_bitb BITB VSS 2f $ wire load estimate, latch feedback

.ends

* RSC-LPF delta-sigma modulator
.subckt modulator INP INN VREFP VREFN VCM CLK TEST TRIM0 TRIM1 TRIM2 BIT VDD VSS

* front end and integrator
Xfront INP INN VREFP VREFN VCM EPSP EPSN PHI1 PHI2 SELP SELN TEST TRIM0 TRIM1 TRIM2 VDD VSS rsc_lpf
Xintegrator EPSP EPSN OUTP OUTN VCM TRIM0 TRIM1 TRIM2 VDD VSS gmc_integrator

* quantizer and clocks
Xquantizer OUTP OUTN CLKQ BIT BITB VDD VSS quantizer
Xclocks CLK BIT BITB PHI1 PHI2 SELP SELN CLKQ VDD VSS clock_gen

* wire load estimates between blocks
Cw_outp OUTP VSS 10f
Cw_outn OUTN VSS 10f
Cw_bit BIT VSS 10f
Cw_bitb BITB VSS 10f
Cw_phi1 PHI1 VSS 15f
Cw_phi2 PHI2 VSS 15f
Cw_selp SELP VSS 10f
Cw_seln SELN VSS 10f
Cw_clkq CLKQ VSS 10f
.ends modulator

.subckt rumle_core VINP VINN TOPP TOPN SAMPLE CLKC PD OUTP OUTN VDDA VSSA
Xswp VINP TOPP SAMPLE PD VDDA VSSA rumle_bootstrap
Xswn VINN TOPN SAMPLE PD VDDA VSSA rumle_bootstrap
Xcmp TOPP TOPN CLKC PD OUTP OUTN VDDA VSSA rumle_comparator

* WIRE LOADS
* switch to comparator input, 40 um of met2 each side
Cwtp TOPP VSSA 6f
Cwtn TOPN VSSA 6f
* comparator outputs to the SR latch, 30 um of met1
Cwop OUTP VSSA 3f
Cwon OUTN VSSA 3f
.ends rumle_core

.subckt rumle_core VINP VINN TOPP TOPN SAMPLE CLKC PD OUTP OUTN VDDA VSSA
Xswp VINP TOPP SAMPLE PD VDDA VSSA rumle_bootstrap
Xswn VINN TOPN SAMPLE PD VDDA VSSA rumle_bootstrap
Xcmp TOPP TOPN CLKC PD OUTP OUTN VDDA VSSA rumle_comparator
.ends rumle_core

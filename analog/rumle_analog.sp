.subckt rumle_analog VINP VINN VREF PD SAMPLE CLKC AP9 AP8 AP7 AP6 AP5 AP4 AP3 AP2 AP1 AP0 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 AN9 AN8 AN7 AN6 AN5 AN4 AN3 AN2 AN1 AN0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 Q QB RSTN VDDD_SW CL0 CL1 CL2 CL3 CL4 CL5 CL6 CL7 CL8 CL9 CL10 CL11 CL12 CL13 CL14 CL15 CL16 VDDA VSSA VDDD VSSD
Xpower PD PDA RSTN VDDD_SW CL0 CL1 CL2 CL3 CL4 CL5 CL6 CL7 CL8 CL9 CL10 CL11 CL12 CL13 CL14 CL15 CL16 VDDD VSSD rumle_power
Xcore VINP VINN TOPP TOPN SAMPLE CLKC PDA OUTP OUTN VDDA VSSA rumle_core
Xlatch OUTN OUTP Q QB VDDA VSSA rumle_srlatch
Xdacp TOPP AP9 AP8 AP7 AP6 AP5 AP4 AP3 AP2 AP1 AP0 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 PDA VREF VDDA VSSA rumle_cdac
Xdacn TOPN AN9 AN8 AN7 AN6 AN5 AN4 AN3 AN2 AN1 AN0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 PDA VREF VDDA VSSA rumle_cdac

* WIRE LOADS
* PD net to both DACs, the core and the latch, 400 um of met1
Cwpd PDA VSSA 40f
* comparator outputs to the SR latch, 30 um of met1
Cwop OUTP VSSA 3f
Cwon OUTN VSSA 3f
* latch outputs to the controller, 150 um of met2
Cwq Q VSSD 15f
Cwqb QB VSSD 15f
.ends rumle_analog

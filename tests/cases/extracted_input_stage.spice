* input_stage, extracted by Magic, most coupling capacitors left out
.subckt input_stage VCC GND INP INN VB VBHI VBLO OUTP OUTN
X0 VB INP GND rppd l=2.6u w=10u b=0
X1 etail GND GND rsil l=0.142m w=10u
X2 vtop OUTP GND rsil l=27u w=4u
X3 VB INN GND rppd l=2.6u w=10u b=0
X4 elop elon GND rsil l=56u w=1u
X5 vtop OUTN GND rsil l=27u w=4u
X6 VCC vtop GND rsil l=22u w=8u
X7 OUTP INN ehi GND npn13g2 nx=10
X8 OUTP INN ehi GND npn13g2 nx=10
XQTLP elop VBLO etail GND npn13g2 nx=8
XQLP OUTN INP elop GND npn13g2 nx=8
X11 ehi VBHI etail GND npn13g2 nx=8
X12 ehi VBHI etail GND npn13g2 nx=8
XQTLN elon VBLO etail GND npn13g2 nx=8
XQLN OUTP INN elon GND npn13g2 nx=8
X15 OUTN INP ehi GND npn13g2 nx=10
X16 OUTN INP ehi GND npn13g2 nx=10
Cw0 GND INN 7.41675e-15
Cw1 GND INP 6.90754e-15
Cw2 GND OUTN 5.27673e-15
Cw3 GND OUTP 5.51652e-15
Cw4 GND VB 5.95323e-15
Cw5 GND VBHI 1.72908e-15
Cw6 GND VBLO 3.91045e-15
Cw7 GND VCC 1.00041e-15
Cw8 GND ehi 9.24736e-15
Cw9 GND elon 3.9717e-15
Cw10 GND elop 3.96551e-15
Cw11 GND etail 1.18985e-14
Cw12 GND net_1_11 1.16345e-14
Cw13 GND net_20_5_5 2.50485e-15
Cw14 GND net_n11_39_5 1.72432e-14
Cw15 GND net_n28_n24_2 9.3959e-15
Cw16 GND net_n30_5_5 2.50485e-15
Cw17 GND net_n5_11 1.16345e-14
Cw20 INN INP 1.30959e-15
Cw30 INP OUTN 7.8295e-16
Cw39 OUTN OUTP 1.15503e-15
Cw41 OUTN ehi 3.75356e-15
Cw46 OUTP ehi 3.63228e-15
Cw57 VBHI etail 2.4048e-15
Cw81 etail net_n71_n36 8.098e-16
Cw83 net_1_11 vtop 1.7375e-16
Rfloat0 net_1_11 0 1e15
Rfloat6 net_n71_n36 0 1e15
.ends input_stage

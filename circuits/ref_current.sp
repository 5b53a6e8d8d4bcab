* ----------------------------------------------------------------------------
* ref_current.sp  VREF over rsil reference current, IREF = VREF / RR
* ----------------------------------------------------------------------------
.subckt ref_current VCC GND VREF IREF GATE

* ----------------------------------------------------------------------------
* error amplifier, hv NMOS pair with PMOS mirror
* ----------------------------------------------------------------------------
* RS on the diode side, VREF on the output side: a rise of RS lifts GATE and
* throttles the PMOS pass device, which closes the loop negatively.
XMA   DA   RS    TL   GND  sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u  ; 2.5 uA, gm/ID near 20 for gain
XMB   GATE VREF  TL   GND  sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u  ; matches XMA
XMLA  DA   DA    VCC  VCC  sg13_hv_pmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u  ; mirror diode, long for output resistance
XMLB  GATE DA    VCC  VCC  sg13_hv_pmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u  ; matches XMLA
XRT   TL   GND   GND  rppd w=0.5u l=223u                                         ; 116 kohm tail, 5 uA at 0.58 V

* ----------------------------------------------------------------------------
* PMOS pass device and its copy, two 10 uA units each
* ----------------------------------------------------------------------------
* An NMOS pass would not fit between 1.2 V and the mirror at 2.25 V, so the
* pass device is a PMOS, which leaves about 1 V across it at the low supply.
XPASS RS   GATE  VCC  VCC  sg13_hv_pmos w=20u l=4u ad=6p as=6p pd=40.6u ps=40.6u  ; two units of w=10u, VSG near 1 V at 16 uA
XCOPY IREF GATE  VCC  VCC  sg13_hv_pmos w=20u l=4u ad=6p as=6p pd=40.6u ps=40.6u  ; same units as XPASS, IREF out

* ----------------------------------------------------------------------------
* RR, five rsil units in series
* ----------------------------------------------------------------------------
* rsil, as RC of the control pair and R1 of the PTAT core, so that the rsil
* spread cancels in A.
XRR1  RS   R1    GND  rsil w=0.5u l=1098u                                        ; 15.2 kohm unit, RR = 76 kohm centres the fine span
XRR2  R1   R2    GND  rsil w=0.5u l=1098u
XRR3  R2   R3    GND  rsil w=0.5u l=1098u
XRR4  R3   R4    GND  rsil w=0.5u l=1098u
XRR5  R4   GND   GND  rsil w=0.5u l=1098u

* ----------------------------------------------------------------------------
* compensation
* ----------------------------------------------------------------------------
* Miller capacitance across the pass device with a series resistor above
* 1/gm of the pass device, which moves the zero into the left half plane.
XCM   GATE CZ    cap_cmim w=26u l=26u                                            ; 1 pF, unity gain near 8 MHz
XRZ   CZ   RS    GND  rppd w=0.5u l=57u                                          ; 30 kohm, well above 1/gm at 16 uA

* ----------------------------------------------------------------------------
* wire estimates
* ----------------------------------------------------------------------------
Cw_gate GATE GND 10f
Cw_rs   RS   GND 20f
Cw_da   DA   GND 5f
Cw_tl   TL   GND 5f
Cw_iref IREF GND 10f

.ends ref_current

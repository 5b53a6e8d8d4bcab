* ----------------------------------------------------------------------------
* input_stage.sp  Stage 1, steered pairs with input termination
* ----------------------------------------------------------------------------
.subckt input_stage VCC GND INP INN VB VBHI VBLO OUTP OUTN

* ----------------------------------------------------------------------------
* input termination
* ----------------------------------------------------------------------------
XRTP   INP   VB    GND rppd w=10u l=2.6u    ; 75 ohm, half of 150 ohm differential
XRTN   INN   VB    GND rppd w=10u l=2.6u    ; 75 ohm

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------
XRCM   VCC   VTOP  GND rsil w=8u l=22u      ; 20 ohm, 80 mV common drop eases pair VCE
XRLP   VTOP  OUTP  GND rsil w=4u l=27u      ; 49 ohm, high-gain pair at +10.5 dB
XRLN   VTOP  OUTN  GND rsil w=4u l=27u      ; 49 ohm

* ----------------------------------------------------------------------------
* high-gain pair
* ----------------------------------------------------------------------------
XQHP1  OUTN  INP   EHI   GND npn13G2 Nx=13  ; 26 emitters a side at 0.1 mA each, for low base resistance
XQHP2  OUTN  INP   EHI   GND npn13G2 Nx=13
XQHN1  OUTP  INN   EHI   GND npn13G2 Nx=13
XQHN2  OUTP  INN   EHI   GND npn13G2 Nx=13

* ----------------------------------------------------------------------------
* low-gain pair
* ----------------------------------------------------------------------------
XQLP   OUTN  INP   ELOP  GND npn13G2 Nx=10  ; 0.25 mA per emitter, VBE low for tail headroom
XQLN   OUTP  INN   ELON  GND npn13G2 Nx=10
XRE    ELOP  ELON  GND rsil w=1u l=56u      ; 400 ohm, sets -13 dB

* ----------------------------------------------------------------------------
* tails
* ----------------------------------------------------------------------------
XQTH1  EHI   VBHI  ETAIL GND npn13G2 Nx=10  ; n = 20 units of the 250 uA reference
XQTH2  EHI   VBHI  ETAIL GND npn13G2 Nx=10
XQTLP  ELOP  VBLO  ETAIL GND npn13G2 Nx=10  ; half tail, 10 units
XQTLN  ELON  VBLO  ETAIL GND npn13G2 Nx=10
XRET   ETAIL GND   GND rsil w=10u l=113u    ; 80 ohm, 5.4 mA at 0.43 V

.ends input_stage

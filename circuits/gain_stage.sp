* ----------------------------------------------------------------------------
* gain_stage.sp  Stages 2 and 3, AC-coupled steered pairs
* ----------------------------------------------------------------------------
.subckt gain_stage VCC GND INP INN VB VBHI VBLO OUTP OUTN

* ----------------------------------------------------------------------------
* input coupling and base bias
* ----------------------------------------------------------------------------
* Top plate first: the bottom plate and its substrate capacitance sit on the
* driven input, not on the high-impedance base.
XCCP   BP    INP   cap_cmim w=45u l=45u      ; 3 pF, corner far below 950 MHz
XCCN   BN    INN   cap_cmim w=45u l=45u
XRBP   BP    VB    GND rppd w=1u l=19u       ; 5 kohm, light load on the previous stage
XRBN   BN    VB    GND rppd w=1u l=19u

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------
XRCM   VCC   VTOP  GND rsil w=6u l=22u       ; 27 ohm, 80 mV common drop eases pair VCE
XRLP   VTOP  OUTP  GND rsil w=4u l=36u       ; 64 ohm, high-gain pair at +10.5 dB
XRLN   VTOP  OUTN  GND rsil w=4u l=36u

* ----------------------------------------------------------------------------
* high-gain pair
* ----------------------------------------------------------------------------
XQHP1  OUTN  BP    EHI   GND npn13G2 Nx=8    ; 16 emitters a side, 0.094 mA each at x=1
XQHP2  OUTN  BP    EHI   GND npn13G2 Nx=8
XQHN1  OUTP  BN    EHI   GND npn13G2 Nx=8
XQHN2  OUTP  BN    EHI   GND npn13G2 Nx=8

* ----------------------------------------------------------------------------
* low-gain pair
* ----------------------------------------------------------------------------
XQLP   OUTN  BP    ELOP  GND npn13G2 Nx=8    ; 0.19 mA per emitter, VBE low for tail headroom
XQLN   OUTP  BN    ELON  GND npn13G2 Nx=8
XRE    ELOP  ELON  GND rsil w=2u l=65u       ; 230 ohm, sets -6.5 dB

* ----------------------------------------------------------------------------
* tails
* ----------------------------------------------------------------------------
XQTH1  EHI   VBHI  ETAIL GND npn13G2 Nx=6    ; n = 12 units of the 250 uA reference
XQTH2  EHI   VBHI  ETAIL GND npn13G2 Nx=6
XQTLP  ELOP  VBLO  ETAIL GND npn13G2 Nx=6    ; half tail, 6 units
XQTLN  ELON  VBLO  ETAIL GND npn13G2 Nx=6
XRET   ETAIL GND   GND rsil w=8u l=151u      ; 133 ohm, 3.25 mA at 0.43 V

.ends gain_stage

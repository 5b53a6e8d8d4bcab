* ----------------------------------------------------------------------------
* stage_bias.sp  Stage input bias VB, half-supply shunt clamp
* ----------------------------------------------------------------------------
.subckt stage_bias VCC GND IPVB VB

* Every npn13G2 here runs with selft=0. The devices of this bias cell carry
* at most 260 uA, so their self-heating stays near 2 K or less, and the kit's
* thermal node returned NaN from the zero-current state, which stopped the
* operating point of mismatch samples (see the design notes).

* VB sits between the pairs' collectors, which follow VCC, and the tails'
* emitter drop, which does not. The feed resistor from VCC and the clamp's
* emitter resistor make VB rise about 0.45 V per volt of supply, so the
* supply's spread is shared between the pairs and the tails. The clamp is
* two VBE and a 0.35 V PTAT drop, which gives VB a slope of about -0.65 mV/K.
* Both keep the starved tail and the low-gain pair under 1.45 V at a -2 dBm
* input at both fast corners (see the design notes).

* ----------------------------------------------------------------------------
* IPVB mirror
* ----------------------------------------------------------------------------
XMD   IPVB IPVB  GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u  ; diode for the 25 uA PTAT input
XMS   B    IPVB  GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u  ; 25 uA through R1

* ----------------------------------------------------------------------------
* feed
* ----------------------------------------------------------------------------
XRF   VCC  VB    GND  rsil w=2u l=550u                                          ; 1.9 kohm, 120 to 260 uA over the corners

* ----------------------------------------------------------------------------
* shunt clamp
* ----------------------------------------------------------------------------
XR1   VB   B     GND  rsil w=0.5u l=1000u                                       ; 13.9 kohm, 0.35 V PTAT drop at 25 uA
XQS   CS   B     ED   GND  npn13G2 selft=0 Nx=1                                 ; shunt, takes what the bases leave of the feed
XRCS  VB   CS    GND  rppd w=1u l=7.7u                                          ; 2 kohm, keeps XQS under 1.5 V at 2.75 V
XQD   ED   ED    ES   GND  npn13G2 selft=0 Nx=1                                 ; second VBE
XRS   ES   GND   GND  rsil w=2u l=325u                                          ; 1.1 kohm, with XRF sets the supply slope
XCD   VB   GND   cap_cmim w=80u l=80u                                           ; 10 pF, RF ground for the bias lines

* ----------------------------------------------------------------------------
* wire estimates
* ----------------------------------------------------------------------------
Cw_b    B    GND 5f
Cw_cs   CS   GND 5f
Cw_es   ES   GND 5f
Cw_vb   VB   GND 30f

.ends stage_bias

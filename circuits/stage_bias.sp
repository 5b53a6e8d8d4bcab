* ----------------------------------------------------------------------------
* stage_bias.sp  Stage input bias VB, divider on a shunt clamp
* ----------------------------------------------------------------------------
.subckt stage_bias VCC GND IPVB VB

* Every npn13G2 here runs with selft=0. The devices of this bias cell carry
* at most 280 uA at 1.15 V, so their self-heating stays near 3.5 K, and the kit's
* thermal node returned NaN from the zero-current state, which stopped the
* operating point of mismatch samples (see the design notes).

* VB sits between the pairs' collectors, which follow VCC, and the tails'
* emitter drop, which does not, so it is taken from a divider between VCC
* and the clamped node X. RB / (RA + RB) is 0.37, and with the bases'
* current through RA, VB rises about 0.45 V per volt of supply. X is two VBE
* and a 0.33 V PTAT drop, held by a shunt loop of 10 to 20 dB gain, and VB
* falls about 0.6 mV/K. The clamp senses X, not VB, because a clamp on VB
* itself had its loop gain tied to the supply slope and fell below one at
* slow_hot (see the design notes).

* ----------------------------------------------------------------------------
* IPVB mirror
* ----------------------------------------------------------------------------
XMD   IPVB IPVB  GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u  ; diode for the 25 uA PTAT input
XMS   B    IPVB  GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u  ; 25 uA through R1

* ----------------------------------------------------------------------------
* divider
* ----------------------------------------------------------------------------
XRA   VCC  VB    GND  rsil w=2u l=550u                                          ; 1.9 kohm, feeds the bases and the clamp
XRB   VB   X     GND  rsil w=2u l=323u                                          ; 1.12 kohm, sets the supply slope
XCD   VB   GND   cap_cmim w=80u l=80u                                           ; 10 pF, RF ground for the bias lines

* ----------------------------------------------------------------------------
* shunt clamp
* ----------------------------------------------------------------------------
XR1   X    B     GND  rsil w=0.5u l=947u                                        ; 13.1 kohm, 0.33 V PTAT drop at 25 uA
XQS   X    B     ED   GND  npn13G2 selft=0 Nx=1                                 ; shunt, 90 to 280 uA over the corners
XQD   ED   ED    GND  GND  npn13G2 selft=0 Nx=1                                 ; second VBE, keeps XQS under 1.2 V
XCB   B    GND   cap_cmim w=57u l=57u                                           ; 5 pF, dominant pole, 97 degrees or more

* ----------------------------------------------------------------------------
* wire estimates
* ----------------------------------------------------------------------------
Cw_b    B    GND 5f
Cw_x    X    GND 10f
Cw_vb   VB   GND 30f

.ends stage_bias

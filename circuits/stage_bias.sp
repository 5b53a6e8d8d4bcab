* ----------------------------------------------------------------------------
* stage_bias.sp  Stage input bias VB, a shunt clamp to ground
* ----------------------------------------------------------------------------
.subckt stage_bias VCC GND IPVB VB

* Every npn13G2 here runs with selft=0. The devices of this bias cell carry
* at most 250 uA, so their self-heating stays near 2 K or less, and the kit's
* thermal node returned NaN from the zero-current state, which stopped the
* operating point of mismatch samples (see the design notes).

* VB = VBE(XQS) + VBE(XQD) + IPVB * R1. Two VBE fall about 3.4 mV/K and the
* PTAT drop of 0.6 V rises 2.0 mV/K, so VB sits near 2.2 V at 27 C and falls
* about 1.4 mV/K. The drop was 0.5 V until the input pairs' VCE under drive
* at fast_cold asked for 0.1 V more (see the design notes). R1 is rsil, as R1 of the PTAT core, so the drop is
* VT ln8 times a count ratio and does not follow the rsil corner. At 2.25 V
* the feed device leaves its saturation and VB is limited by VCC.

* ----------------------------------------------------------------------------
* IPVB mirror
* ----------------------------------------------------------------------------
XMD   IPVB IPVB  GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u  ; diode for the 25 uA PTAT input
XMS   B    IPVB  GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u  ; 25 uA through R1
XMF1  PD   IPVB  GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u  ; 8 units, 200 uA feed reference
XMF2  PD   IPVB  GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u
XMF3  PD   IPVB  GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u
XMF4  PD   IPVB  GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u
XMF5  PD   IPVB  GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u
XMF6  PD   IPVB  GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u
XMF7  PD   IPVB  GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u
XMF8  PD   IPVB  GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u

* ----------------------------------------------------------------------------
* feed
* ----------------------------------------------------------------------------
XMPD  PD   PD    VCC  VCC  sg13_hv_pmos w=80u l=1u ad=24p as=24p pd=160.6u ps=160.6u  ; diode, VSG near 1 V at 200 uA
XMPF  VB   PD    VCC  VCC  sg13_hv_pmos w=80u l=1u ad=24p as=24p pd=160.6u ps=160.6u  ; 200 uA into VB, VSD down to 0.2 V

* ----------------------------------------------------------------------------
* shunt clamp
* ----------------------------------------------------------------------------
XR1   VB   B     GND  rsil w=0.5u l=1733u                                       ; 24 kohm, 0.6 V PTAT drop at 25 uA
XQS   CS   B     ED   GND  npn13G2 selft=0 Nx=1                                         ; shunt, takes what the bases leave of 200 uA
XRCS  VB   CS    GND  rppd w=1u l=7.7u                                          ; 2 kohm, 0.25 to 0.35 V keeps XQS under 1.5 V at 2.75 V
XQD   ED   ED    GND  GND  npn13G2 selft=0 Nx=1                                         ; second VBE, keeps XQS under 1.5 V
XCD   VB   GND   cap_cmim w=80u l=80u                                           ; 10 pF, RF ground for the bias lines

* ----------------------------------------------------------------------------
* wire estimates
* ----------------------------------------------------------------------------
Cw_b    B    GND 5f
Cw_cs   CS   GND 5f
Cw_pd   PD   GND 10f
Cw_vb   VB   GND 30f

.ends stage_bias

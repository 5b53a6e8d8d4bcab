* ----------------------------------------------------------------------------
* squarer.sp  Translinear PTAT-squared current generator
* ----------------------------------------------------------------------------
.subckt squarer VCC GND IPSQ IREF ISQ

* Every npn13G2 here runs with selft=0. The devices of this bias cell carry
* at most 250 uA, so their self-heating stays near 2 K or less, and the kit's
* thermal node returned NaN from the zero-current state, which stopped the
* operating point of mismatch samples (see the design notes).

* ----------------------------------------------------------------------------
* IP stack, 32 units a device
* ----------------------------------------------------------------------------
XQ1_1   VA   VA   GND  GND  npn13G2 selft=0 Nx=1  ; IP over 32 units, 0.63 uA each
XQ1_2   VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_3   VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_4   VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_5   VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_6   VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_7   VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_8   VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_9   VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_10  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_11  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_12  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_13  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_14  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_15  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_16  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_17  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_18  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_19  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_20  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_21  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_22  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_23  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_24  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_25  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_26  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_27  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_28  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_29  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_30  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_31  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ1_32  VA   VA   GND  GND  npn13G2 selft=0 Nx=1
XQ2_1   IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1  ; IP over 32 units
XQ2_2   IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_3   IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_4   IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_5   IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_6   IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_7   IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_8   IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_9   IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_10  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_11  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_12  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_13  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_14  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_15  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_16  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_17  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_18  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_19  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_20  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_21  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_22  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_23  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_24  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_25  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_26  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_27  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_28  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_29  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_30  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_31  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1
XQ2_32  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1

* ----------------------------------------------------------------------------
* follower and IR device, 32 units a device
* ----------------------------------------------------------------------------
XQ4_1   VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1  ; ISQ over 32 units, follower
XQ4_2   VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_3   VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_4   VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_5   VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_6   VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_7   VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_8   VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_9   VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_10  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_11  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_12  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_13  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_14  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_15  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_16  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_17  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_18  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_19  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_20  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_21  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_22  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_23  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_24  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_25  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_26  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_27  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_28  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_29  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_30  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_31  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQ4_32  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1
XQDF    VCC  VCC  VR   GND  npn13G2 selft=0 Nx=1  ; keeps Q4 under 1.5 V and out of saturation at 2.25 V
XRDF    VR   VF   GND  rppd w=1u l=31u         ; 8 kohm, ISQ goes as T^2, so 0.15 V cold and 0.35 V hot
XQ3_1   VG   VD   GND  GND  npn13G2 selft=0 Nx=1  ; IR over 32 units, collector fed
XQ3_2   VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_3   VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_4   VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_5   VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_6   VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_7   VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_8   VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_9   VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_10  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_11  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_12  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_13  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_14  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_15  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_16  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_17  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_18  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_19  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_20  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_21  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_22  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_23  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_24  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_25  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_26  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_27  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_28  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_29  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_30  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_31  VG   VD   GND  GND  npn13G2 selft=0 Nx=1
XQ3_32  VG   VD   GND  GND  npn13G2 selft=0 Nx=1

XMNC  IREF IPSQ VG   GND  sg13_hv_nmos w=20u l=1u ad=6p as=6p pd=40.6u ps=40.6u     ; cascode, keeps Q3 under 1.5 V

* ----------------------------------------------------------------------------
* IR error amplifier and output mirror
* ----------------------------------------------------------------------------
* IREF rises when Q3 takes less than IR. XMPF then starves the follower's sink,
* which lifts VD until Q3 carries IR again.
XMPF  VH   IREF VCC  VCC  sg13_hv_pmos w=24u l=2u ad=7.2p as=7.2p pd=48.6u ps=48.6u ; about 1 V gate drive at 25 uA
XCC   IREF VCC  cap_cmim w=36u l=36u                                              ; 2 pF, dominant pole of the IR loop
XMND1 VH   VH   GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u    ; mirror diode, 0.2 V overdrive at 25 uA
XMND2 VH   VH   GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u    ; mirror diode
XMNO1 VD   VH   GND  GND  sg13_hv_nmos w=20u l=4u ad=6p as=6p pd=40.6u ps=40.6u    ; follower sink, long and wide so that it matches the ISQ output
XMNO2 VD   VH   GND  GND  sg13_hv_nmos w=20u l=4u ad=6p as=6p pd=40.6u ps=40.6u    ; follower sink
XMNS1 ISQ  VH   GND  GND  sg13_hv_nmos w=20u l=4u ad=6p as=6p pd=40.6u ps=40.6u    ; ISQ output, same units as the sink
XMNS2 ISQ  VH   GND  GND  sg13_hv_nmos w=20u l=4u ad=6p as=6p pd=40.6u ps=40.6u    ; ISQ output

* ----------------------------------------------------------------------------
* wire estimates
* ----------------------------------------------------------------------------
Cw_ipsq IPSQ GND 15f
Cw_iref IREF GND 15f
Cw_vd   VD   GND 10f
Cw_vr   VR   GND 5f
Cw_vh   VH   GND 10f
Cw_isq  ISQ  GND 20f

.ends squarer

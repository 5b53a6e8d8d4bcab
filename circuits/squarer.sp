* ----------------------------------------------------------------------------
* squarer.sp  Translinear PTAT-squared current generator
* ----------------------------------------------------------------------------
.subckt squarer VCC GND IPSQ IREF ISQ

* Every npn13G2 here runs with selft=0. The devices of this bias cell carry
* at most 250 uA, so their self-heating stays near 2 K or less, and the kit's
* thermal node returned NaN from the zero-current state, which stopped the
* operating point of mismatch samples (see the design notes).

* ----------------------------------------------------------------------------
* IP stack
* ----------------------------------------------------------------------------
XQ1A  VA   VA   GND  GND  npn13G2 selft=0 Nx=1                 ; IP over eight units, 2.5 uA each
XQ1B  VA   VA   GND  GND  npn13G2 selft=0 Nx=1                 ; IP
XQ1C  VA   VA   GND  GND  npn13G2 selft=0 Nx=1                 ; IP
XQ1D  VA   VA   GND  GND  npn13G2 selft=0 Nx=1                 ; IP
XQ1E  VA   VA   GND  GND  npn13G2 selft=0 Nx=1                 ; IP
XQ1F  VA   VA   GND  GND  npn13G2 selft=0 Nx=1                 ; IP
XQ1G  VA   VA   GND  GND  npn13G2 selft=0 Nx=1                 ; IP
XQ1H  VA   VA   GND  GND  npn13G2 selft=0 Nx=1                 ; IP
XQ2A  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1                 ; IP over eight units, 2.5 uA each
XQ2B  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1                 ; IP
XQ2C  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1                 ; IP
XQ2D  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1                 ; IP
XQ2E  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1                 ; IP
XQ2F  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1                 ; IP
XQ2G  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1                 ; IP
XQ2H  IPSQ IPSQ VA   GND  npn13G2 selft=0 Nx=1                 ; IP

* ----------------------------------------------------------------------------
* follower and IR device
* ----------------------------------------------------------------------------
XQ4A  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1                 ; ISQ over eight units, follower
XQ4B  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1                 ; ISQ
XQ4C  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1                 ; ISQ
XQ4D  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1                 ; ISQ
XQ4E  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1                 ; ISQ
XQ4F  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1                 ; ISQ
XQ4G  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1                 ; ISQ
XQ4H  VF   IPSQ VD   GND  npn13G2 selft=0 Nx=1                 ; ISQ
XQDF  VCC  VCC  VR   GND  npn13G2 selft=0 Nx=1                 ; keeps Q4 under 1.5 V and out of saturation at 2.25 V
XRDF  VR   VF   GND  rppd w=1u l=31u                          ; 8 kohm, ISQ goes as T^2, so 0.1 V cold and 0.3 V hot
XQ3A  VG   VD   GND  GND  npn13G2 selft=0 Nx=1                 ; IR over eight units, collector fed
XQ3B  VG   VD   GND  GND  npn13G2 selft=0 Nx=1                 ; IR
XQ3C  VG   VD   GND  GND  npn13G2 selft=0 Nx=1                 ; IR
XQ3D  VG   VD   GND  GND  npn13G2 selft=0 Nx=1                 ; IR
XQ3E  VG   VD   GND  GND  npn13G2 selft=0 Nx=1                 ; IR
XQ3F  VG   VD   GND  GND  npn13G2 selft=0 Nx=1                 ; IR
XQ3G  VG   VD   GND  GND  npn13G2 selft=0 Nx=1                 ; IR
XQ3H  VG   VD   GND  GND  npn13G2 selft=0 Nx=1                 ; IR
XMNC  IREF IPSQ VG   GND  sg13_hv_nmos w=20u l=1u ad=6p as=6p pd=40.6u ps=40.6u     ; cascode, keeps Q3 under 1.5 V

* ----------------------------------------------------------------------------
* IR error amplifier and output mirror
* ----------------------------------------------------------------------------
* IREF rises when Q3 takes less than IR. XMPF then starves the follower's sink,
* which lifts VD until Q3 carries IR again.
XMPF  VH   IREF VCC  VCC  sg13_hv_pmos w=24u l=2u ad=7.2p as=7.2p pd=48.6u ps=48.6u ; about 1 V gate drive at 20 uA
XCC   IREF VCC  cap_cmim w=36u l=36u                                              ; 2 pF, dominant pole of the IR loop
XMND1 VH   VH   GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u    ; mirror diode, 0.2 V overdrive at 20 uA
XMND2 VH   VH   GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u    ; mirror diode
XMNO1 VD   VH   GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u    ; follower sink
XMNO2 VD   VH   GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u    ; follower sink
XMNS1 ISQ  VH   GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u    ; ISQ output, same units as the sink
XMNS2 ISQ  VH   GND  GND  sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u    ; ISQ output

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

* ----------------------------------------------------------------------------
* dvdd_detect.sp  DVDD presence detector in the VCC domain
* ----------------------------------------------------------------------------
.subckt dvdd_detect VCC GND DVDD HOLD

* ----------------------------------------------------------------------------
* reference divider with hysteresis step
* ----------------------------------------------------------------------------
* REF is 0.3645 of VCC while HOLD is high and 0.353 once XMHY shorts XRC,
* so the thresholds follow VCC by ratio alone and sit near 0.82 to 1.01 V
* (rising) and 0.80 to 0.98 V (falling) over the supply range.
XRA   VCC  REF  GND  rhigh w=0.5u l=268.3u                                        ; 0.79 Mohm, 2 uA through the string at tt
XRB   REF  MID  GND  rhigh w=0.5u l=146.4u                                        ; 0.43 Mohm
XRC   MID  GND  GND  rhigh w=0.5u l=7.5u                                          ; 22 kohm, 30 mV of hysteresis
XMHY  MID  HB   GND  GND  sg13_hv_nmos w=2u   l=0.45u ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u    ; ron a few % of XRC

* ----------------------------------------------------------------------------
* comparator
* ----------------------------------------------------------------------------
* The mirror's output is on the DVDD side, so with DVDD absent the smallest
* REF current pulls OUTX up and HOLD is asserted. XCUP lifts OUTX with VCC
* during a fast ramp, before the pair carries any current.
XMDV  OUTX DVDD TAIL GND  sg13_hv_nmos w=8u   l=1u    ad=2.4p  as=2.4p  pd=16.6u ps=16.6u   ; VGS near 0.7 V at the threshold
XMRF  DIO  REF  TAIL GND  sg13_hv_nmos w=8u   l=1u    ad=2.4p  as=2.4p  pd=16.6u ps=16.6u   ; matches XMDV
XRT   TAIL GND  GND  rhigh w=0.5u l=60u                                           ; 0.18 Mohm tail, 1.3 uA at tt
XMPD  DIO  DIO  VCC  VCC  sg13_hv_pmos w=2u   l=2u    ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u    ; mirror diode
XMPO  OUTX DIO  VCC  VCC  sg13_hv_pmos w=2u   l=2u    ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u    ; matches XMPD
XCUP  OUTX VCC  cap_cmim w=6u l=6u                                               ; 55 fF, several times the OUTX load

* ----------------------------------------------------------------------------
* output inverters
* ----------------------------------------------------------------------------
XMAP  HB   OUTX VCC  VCC  sg13_hv_pmos w=1u   l=0.45u ad=0.3p  as=0.3p  pd=2.6u  ps=2.6u    ; static, minimum size
XMAN  HB   OUTX GND  GND  sg13_hv_nmos w=0.5u l=0.45u ad=0.15p as=0.15p pd=1.6u  ps=1.6u
XMBP  HOLD HB   VCC  VCC  sg13_hv_pmos w=4u   l=0.45u ad=1.2p  as=1.2p  pd=8.6u  ps=8.6u    ; seven shifters' hold gates
XMBN  HOLD HB   GND  GND  sg13_hv_nmos w=2u   l=0.45u ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u

* ----------------------------------------------------------------------------
* wire estimates
* ----------------------------------------------------------------------------
Cw_ref  REF  GND 5f
Cw_outx OUTX GND 5f
Cw_hold HOLD GND 50f

.ends dvdd_detect

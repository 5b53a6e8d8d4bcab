* ----------------------------------------------------------------------------
* span_select.sp  Switched span attenuator at the steering input
* ----------------------------------------------------------------------------
.subckt span_select VCC GND RANGE VSP VSN VFP VFN

* ----------------------------------------------------------------------------
* RANGE inverter
* ----------------------------------------------------------------------------
XMIP RB RANGE VCC VCC sg13_hv_pmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u  ; static, minimum size
XMIN RB RANGE GND GND sg13_hv_nmos w=1u l=0.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u  ; static, minimum size

* ----------------------------------------------------------------------------
* series arms and bypass gates
* ----------------------------------------------------------------------------
* The bypass gates are on in the wide span. They only carry the steering
* pair's base current, which would drop up to 0.8 VT across a bare arm.
XR1P  VSP VFP GND rsil w=0.5u l=1091u  ; 15 kohm series arm
XR1N  VSN VFN GND rsil w=0.5u l=1091u  ; matches XR1P
XMBNP VSP RB    VFP GND sg13_hv_nmos w=20u l=0.5u ad=6p as=6p pd=40.6u ps=40.6u    ; low ron where VGS allows
XMBPP VSP RANGE VFP VCC sg13_hv_pmos w=40u l=0.5u ad=12p as=12p pd=80.6u ps=80.6u  ; carries the low-supply case
XMBNN VSN RB    VFN GND sg13_hv_nmos w=20u l=0.5u ad=6p as=6p pd=40.6u ps=40.6u    ; matches XMBNP
XMBPN VSN RANGE VFN VCC sg13_hv_pmos w=40u l=0.5u ad=12p as=12p pd=80.6u ps=80.6u  ; matches XMBPP

* ----------------------------------------------------------------------------
* shunt arm, switched in for the fine span
* ----------------------------------------------------------------------------
* The gate sits between two halves of the shunt, so its ron adds to the
* shunt symmetrically and the common mode is not moved.
XR2P  VFP MSP GND rsil w=0.5u l=235u  ; 3.25 kohm half shunt, fine span near 22 dB
XMSN  MSP RANGE MSN GND sg13_hv_nmos w=20u l=0.5u ad=6p as=6p pd=40.6u ps=40.6u    ; ron well under the shunt
XMSP  MSP RB    MSN VCC sg13_hv_pmos w=40u l=0.5u ad=12p as=12p pd=80.6u ps=80.6u  ; ron well under the shunt
XR2N  MSN VFN GND rsil w=0.5u l=235u  ; matches XR2P

* ----------------------------------------------------------------------------
* wire estimates
* ----------------------------------------------------------------------------
Cw_vfp VFP GND 20f
Cw_vfn VFN GND 20f
Cw_rb  RB  GND 5f

.ends span_select

* ----------------------------------------------------------------------------
* level_shifter.sp  DVDD to VCC logic level shifter with hold
* ----------------------------------------------------------------------------
.subckt level_shifter VCC GND DVDD IN HOLD OUT OUTB

* ----------------------------------------------------------------------------
* input inverter on DVDD
* ----------------------------------------------------------------------------
* The inverter is kept small against the 17 fF gate of XMNA, so that a fast
* IN edge kicks INB less than 30 mV beyond the rails through its own overlap.
XMIP  INB  IN   DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u  ps=1.6u   ; INB edge under 0.2 ns
XMIN  INB  IN   GND  GND  sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u  ps=1.2u

* ----------------------------------------------------------------------------
* hold inverter
* ----------------------------------------------------------------------------
XMHP  HB   HOLD VCC  VCC  sg13_hv_pmos w=1u   l=0.45u ad=0.3p  as=0.3p  pd=2.6u  ps=2.6u   ; static, minimum size
XMHN  HB   HOLD GND  GND  sg13_hv_nmos w=0.5u l=0.45u ad=0.15p as=0.15p pd=1.6u  ps=1.6u

* ----------------------------------------------------------------------------
* latch
* ----------------------------------------------------------------------------
* The IN side pull-down passes through XMEN, which HB opens only while HOLD
* is low, so a half-powered IN cannot flip the latch against a held state.
XMLA  A    AB   VCC  VCC  sg13_hv_pmos w=0.5u l=1.5u  ad=0.15p as=0.15p pd=1.6u  ps=1.6u   ; weak, XMNA still wins at 0.8 V of DVDD
XMLB  AB   A    VCC  VCC  sg13_hv_pmos w=0.5u l=1.5u  ad=0.15p as=0.15p pd=1.6u  ps=1.6u   ; matches XMLA
XMEN  AB   HB   NB   GND  sg13_hv_nmos w=8u   l=0.45u ad=2.4p  as=2.4p  pd=16.6u ps=16.6u  ; gate at VCC, small drop
XMNB  NB   IN   GND  GND  sg13_hv_nmos w=8u   l=0.45u ad=2.4p  as=2.4p  pd=16.6u ps=16.6u  ; 1.14 V of gate at ss -20 C
XMNA  A    INB  GND  GND  sg13_hv_nmos w=8u   l=0.45u ad=2.4p  as=2.4p  pd=16.6u ps=16.6u  ; matches XMNB
XMHA  A    HOLD GND  GND  sg13_hv_nmos w=1u   l=0.45u ad=0.3p  as=0.3p  pd=2.6u  ps=2.6u

* ----------------------------------------------------------------------------
* output drivers
* ----------------------------------------------------------------------------
XMOP  OUT  AB   VCC  VCC  sg13_hv_pmos w=4u   l=0.45u ad=1.2p  as=1.2p  pd=8.6u  ps=8.6u   ; edge near 2 ns into 0.33 pF
XMON  OUT  AB   GND  GND  sg13_hv_nmos w=2u   l=0.45u ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u
XMBP  OUTB A    VCC  VCC  sg13_hv_pmos w=4u   l=0.45u ad=1.2p  as=1.2p  pd=8.6u  ps=8.6u   ; matches XMOP
XMBN  OUTB A    GND  GND  sg13_hv_nmos w=2u   l=0.45u ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u

* ----------------------------------------------------------------------------
* wire estimates
* ----------------------------------------------------------------------------
Cw_a   A    GND 2f
Cw_ab  AB   GND 2f
Cw_inb INB  GND 2f
Cw_hb  HB   GND 2f

.ends level_shifter

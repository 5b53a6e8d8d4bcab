* ----------------------------------------------------------------------------
* ptat_core.sp  Self-biased delta-VBE PTAT current source
* ----------------------------------------------------------------------------
.subckt ptat_core VCC GND IPSQ IPST IPVB

* Every npn13G2 here runs with selft=0. The devices of this bias cell carry
* at most 250 uA, so their self-heating stays near 2 K or less, and the kit's
* thermal node returned NaN from the zero-current state, which stopped the
* operating point of mismatch samples (see the design notes).

* ----------------------------------------------------------------------------
* delta-VBE pair
* ----------------------------------------------------------------------------
XQ1   VBN  VBN  GND  GND  npn13G2 selft=0 Nx=1                 ; 20 uA, one unit against eight
XQ8A  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1                 ; 2.5 uA per unit
XQ8B  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1                 ; 2.5 uA per unit
XQ8C  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1                 ; 2.5 uA per unit
XQ8D  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1                 ; 2.5 uA per unit
XQ8E  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1                 ; 2.5 uA per unit
XQ8F  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1                 ; 2.5 uA per unit
XQ8G  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1                 ; 2.5 uA per unit
XQ8H  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1                 ; 2.5 uA per unit
XR1   E8   GND  GND  rsil w=1u l=403u                  ; VT ln8 / 20 uA, about 2.7 kohm

* ----------------------------------------------------------------------------
* cascode and its gate
* ----------------------------------------------------------------------------
XMN8  VPG  VCAS C8   GND  sg13_hv_nmos w=20u l=1u ad=6p as=6p pd=40.6u ps=40.6u     ; wide, so C8 sits near one VBE
XRS   VCAS VSTK GND  rppd w=0.5u l=96u                 ; 50 kohm puts C8 near VBN, as in the diode Q1
XQS1  VSTK VSTK VS   GND  npn13G2 selft=0 Nx=1                 ; 2 VBE gate stack
XQS2  VS   VS   GND  GND  npn13G2 selft=0 Nx=1                 ; 2 VBE gate stack

* ----------------------------------------------------------------------------
* PMOS mirror, 5 uA units
* ----------------------------------------------------------------------------
XMPD1 VPG  VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; diode, long channel for ratio
XMPD2 VPG  VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; diode
XMPD3 VPG  VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; diode
XMPD4 VPG  VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; diode
XMPB1 VBN  VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; feeds Q1
XMPB2 VBN  VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; feeds Q1
XMPB3 VBN  VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; feeds Q1
XMPB4 VBN  VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; feeds Q1
XMPC  VCAS VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; 5 uA into the gate stack

* ----------------------------------------------------------------------------
* outputs
* ----------------------------------------------------------------------------
XMSQ1 IPSQ VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; IPSQ 20 uA
XMSQ2 IPSQ VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; IPSQ
XMSQ3 IPSQ VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; IPSQ
XMSQ4 IPSQ VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; IPSQ
XMST1 IPST VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; IPST 25 uA
XMST2 IPST VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; IPST
XMST3 IPST VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; IPST
XMST4 IPST VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; IPST
XMST5 IPST VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; IPST
XMVB1 IPVB VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; IPVB 25 uA
XMVB2 IPVB VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; IPVB
XMVB3 IPVB VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; IPVB
XMVB4 IPVB VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; IPVB
XMVB5 IPVB VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; IPVB

* ----------------------------------------------------------------------------
* start-up
* ----------------------------------------------------------------------------
* A running core lifts VSU through XMPSU, so the inverter holds XMS1 off. From
* the dead state the weak pull-down wins and XMS1 draws the mirror diode down.
XMPSU VSU  VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; one unit, outruns XMNW near half of IP
XMNW  VSU  VCC  GND  GND  sg13_hv_nmos w=0.3u l=30u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; weak pull-down, 1.3 to 2.9 uA
XMPI  VST  VSU  VCC  VCC  sg13_hv_pmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u     ; inverter
XMNI  VST  VSU  GND  GND  sg13_hv_nmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u     ; inverter
XMS1  VPG  VST  GND  GND  sg13_hv_nmos w=0.3u l=5u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; long, so the kick stays near 10 uA

* ----------------------------------------------------------------------------
* wire estimates
* ----------------------------------------------------------------------------
Cw_vpg  VPG  GND 20f
Cw_vbn  VBN  GND 10f
Cw_c8   C8   GND 10f
Cw_vcas VCAS GND 5f
Cw_ipsq IPSQ GND 20f
Cw_ipst IPST GND 30f
Cw_ipvb IPVB GND 30f

.ends ptat_core

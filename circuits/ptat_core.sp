* ----------------------------------------------------------------------------
* ptat_core.sp  Self-biased delta-VBE PTAT current source
* ----------------------------------------------------------------------------
.subckt ptat_core VCC GND IPSQ IPST IPVB

* Every npn13G2 here runs with selft=0. The devices of this bias cell carry
* at most 250 uA, so their self-heating stays near 2 K or less, and the kit's
* thermal node returned NaN from the zero-current state, which stopped the
* operating point of mismatch samples (see the design notes).

* ----------------------------------------------------------------------------
* delta-VBE pair, 8 units against 64 at twice the current
* ----------------------------------------------------------------------------
XQ1_1   VBN  VBN  GND  GND  npn13G2 selft=0 Nx=1  ; 5 uA per unit, 40 uA in all
XQ1_2   VBN  VBN  GND  GND  npn13G2 selft=0 Nx=1
XQ1_3   VBN  VBN  GND  GND  npn13G2 selft=0 Nx=1
XQ1_4   VBN  VBN  GND  GND  npn13G2 selft=0 Nx=1
XQ1_5   VBN  VBN  GND  GND  npn13G2 selft=0 Nx=1
XQ1_6   VBN  VBN  GND  GND  npn13G2 selft=0 Nx=1
XQ1_7   VBN  VBN  GND  GND  npn13G2 selft=0 Nx=1
XQ1_8   VBN  VBN  GND  GND  npn13G2 selft=0 Nx=1
XQ8_1   C8   VBN  E8   GND  npn13G2 selft=0 Nx=1  ; 0.31 uA per unit, 20 uA in all
XQ8_2   C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_3   C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_4   C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_5   C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_6   C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_7   C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_8   C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_9   C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_10  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_11  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_12  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_13  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_14  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_15  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_16  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_17  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_18  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_19  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_20  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_21  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_22  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_23  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_24  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_25  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_26  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_27  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_28  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_29  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_30  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_31  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_32  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_33  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_34  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_35  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_36  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_37  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_38  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_39  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_40  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_41  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_42  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_43  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_44  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_45  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_46  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_47  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_48  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_49  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_50  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_51  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_52  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_53  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_54  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_55  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_56  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_57  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_58  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_59  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_60  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_61  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_62  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_63  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XQ8_64  C8   VBN  E8   GND  npn13G2 selft=0 Nx=1
XR1     E8   GND  GND  rsil w=1u l=537u  ; VT ln16 / 20 uA, about 3.6 kohm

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
XMPB1 VBN  VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; eight units feed Q1, twice the diode
XMPB2 VBN  VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; feeds Q1
XMPB3 VBN  VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; feeds Q1
XMPB4 VBN  VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; feeds Q1
XMPB5 VBN  VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; feeds Q1
XMPB6 VBN  VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; feeds Q1
XMPB7 VBN  VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; feeds Q1
XMPB8 VBN  VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; feeds Q1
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
* A running core holds VSU near VCC through XMPSU, so XMS1 and XMS2 are off.
* From the dead state the weak pull-down takes VSU low, XMS1 feeds the diode
* bank at VBN and XMS2 lifts the cascode gate, whose own feed comes from the
* mirror. The kick goes into VBN rather than pulling VPG down, because both
* forms of the pull-down tried (an NMOS behind an inverter, and a PMOS with
* its source on VPG) lost operating points at 120 C.
* The kick must slew the mirror gate VPG, which carries 28 unit gates, well
* within a 1 us supply ramp: the core then runs from VCC near 1.3 V, and the
* loops after it have started before VCC enters its range at 2.25 V, so that
* the collector drops that hold each VCE under 1.5 V carry their current.
XMPSU VSU  VPG  VCC  VCC  sg13_hv_pmos w=12u l=3u ad=3.6p as=3.6p pd=24.6u ps=24.6u ; one unit, outruns XMNW near half of IP
XMNW  VSU  VCC  GND  GND  sg13_hv_nmos w=0.3u l=30u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; weak pull-down, 1.3 to 2.9 uA
XMS1  VBN  VSU  VCC  VCC  sg13_hv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 10 uA at VCC 1.3 V and 48 uA at 2 V, off at VSG near 40 mV
XMS2  VCAS VSU  VCC  VCC  sg13_hv_pmos w=0.7u l=1u ad=0.21p as=0.21p pd=2u ps=2u ; lifts the cascode gate with XMS1's kick; of the widths tried, the fewest operating-point iterations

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

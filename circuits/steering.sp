* ----------------------------------------------------------------------------
* steering.sp  Steering pair, reference pair and tail base drive
* ----------------------------------------------------------------------------
.subckt steering VCC GND VFP VFN IPST VBHI VBLO

* Every npn13G2 here runs with selft=0. The devices of this bias cell carry
* at most 250 uA, so their self-heating stays near 2 K or less, and the kit's
* thermal node returned NaN from the zero-current state, which stopped the
* operating point of mismatch samples (see the design notes).

* ----------------------------------------------------------------------------
* IPST mirror
* ----------------------------------------------------------------------------
XMD  IPST IPST GND GND sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u  ; unit, IPST near 0.8 V at 25 uA
XMT1  ES IPST GND GND sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u  ; 10 units, IREFT = 250 uA
XMT2  ES IPST GND GND sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u
XMT3  ES IPST GND GND sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u
XMT4  ES IPST GND GND sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u
XMT5  ES IPST GND GND sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u
XMT6  ES IPST GND GND sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u
XMT7  ES IPST GND GND sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u
XMT8  ES IPST GND GND sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u
XMT9  ES IPST GND GND sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u
XMT10 ES IPST GND GND sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u
XMNB PB   IPST GND GND sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u  ; unit, PMOS bias
XMNH1 VBHI IPST GND GND sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u  ; 4 units, 100 uA pull-down, so the tail base current is under half of it
XMNH2 VBHI IPST GND GND sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u  ; pull-down unit
XMNH3 VBHI IPST GND GND sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u  ; pull-down unit
XMNH4 VBHI IPST GND GND sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u  ; pull-down unit
XMNL1 VBLO IPST GND GND sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u  ; 4 units, 100 uA pull-down, so the tail base current is under half of it
XMNL2 VBLO IPST GND GND sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u  ; pull-down unit
XMNL3 VBLO IPST GND GND sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u  ; pull-down unit
XMNL4 VBLO IPST GND GND sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u  ; pull-down unit

* ----------------------------------------------------------------------------
* steering pair, 16 unit emitters a side
* ----------------------------------------------------------------------------
XQSP1  CH VFP ES GND npn13G2 selft=0 Nx=1  ; 16 units, offset 10%*sqrt(2/16) of VT
XQSP2  CH VFP ES GND npn13G2 selft=0 Nx=1
XQSP3  CH VFP ES GND npn13G2 selft=0 Nx=1
XQSP4  CH VFP ES GND npn13G2 selft=0 Nx=1
XQSP5  CH VFP ES GND npn13G2 selft=0 Nx=1
XQSP6  CH VFP ES GND npn13G2 selft=0 Nx=1
XQSP7  CH VFP ES GND npn13G2 selft=0 Nx=1
XQSP8  CH VFP ES GND npn13G2 selft=0 Nx=1
XQSP9  CH VFP ES GND npn13G2 selft=0 Nx=1
XQSP10 CH VFP ES GND npn13G2 selft=0 Nx=1
XQSP11 CH VFP ES GND npn13G2 selft=0 Nx=1
XQSP12 CH VFP ES GND npn13G2 selft=0 Nx=1
XQSP13 CH VFP ES GND npn13G2 selft=0 Nx=1
XQSP14 CH VFP ES GND npn13G2 selft=0 Nx=1
XQSP15 CH VFP ES GND npn13G2 selft=0 Nx=1
XQSP16 CH VFP ES GND npn13G2 selft=0 Nx=1
XQSN1  CL VFN ES GND npn13G2 selft=0 Nx=1
XQSN2  CL VFN ES GND npn13G2 selft=0 Nx=1
XQSN3  CL VFN ES GND npn13G2 selft=0 Nx=1
XQSN4  CL VFN ES GND npn13G2 selft=0 Nx=1
XQSN5  CL VFN ES GND npn13G2 selft=0 Nx=1
XQSN6  CL VFN ES GND npn13G2 selft=0 Nx=1
XQSN7  CL VFN ES GND npn13G2 selft=0 Nx=1
XQSN8  CL VFN ES GND npn13G2 selft=0 Nx=1
XQSN9  CL VFN ES GND npn13G2 selft=0 Nx=1
XQSN10 CL VFN ES GND npn13G2 selft=0 Nx=1
XQSN11 CL VFN ES GND npn13G2 selft=0 Nx=1
XQSN12 CL VFN ES GND npn13G2 selft=0 Nx=1
XQSN13 CL VFN ES GND npn13G2 selft=0 Nx=1
XQSN14 CL VFN ES GND npn13G2 selft=0 Nx=1
XQSN15 CL VFN ES GND npn13G2 selft=0 Nx=1
XQSN16 CL VFN ES GND npn13G2 selft=0 Nx=1

* ----------------------------------------------------------------------------
* share mirrors
* ----------------------------------------------------------------------------
XMPH CH  CH VCC VCC sg13_hv_pmos w=120u l=1u ad=36p as=36p pd=240.6u ps=240.6u  ; VSG near 1.1 V at 250 uA
XMOH VCH CH VCC VCC sg13_hv_pmos w=120u l=1u ad=36p as=36p pd=240.6u ps=240.6u  ; matches XMPH
XMPL CL  CL VCC VCC sg13_hv_pmos w=120u l=1u ad=36p as=36p pd=240.6u ps=240.6u  ; VSG near 1.1 V at 250 uA
XMOL VCL CL VCC VCC sg13_hv_pmos w=120u l=1u ad=36p as=36p pd=240.6u ps=240.6u  ; matches XMPL

* ----------------------------------------------------------------------------
* reference pair
* ----------------------------------------------------------------------------
* XRTC is rppd, whose temperature coefficient is far below rsil's, so the
* tail current rises slightly slower than PTAT over rsil. This cancels most of
* the stages' own gain rise with temperature at mid control (see the design
* notes), and its value was set at the slow corner, where that rise is largest.
XQRH1 VCH  VBHI ER  GND npn13G2 selft=0 Nx=1  ; 8 units a side, each at 1/8 of the tail unit's density
XQRH2 VCH  VBHI ER  GND npn13G2 selft=0 Nx=1
XQRH3 VCH  VBHI ER  GND npn13G2 selft=0 Nx=1
XQRH4 VCH  VBHI ER  GND npn13G2 selft=0 Nx=1
XQRH5 VCH  VBHI ER  GND npn13G2 selft=0 Nx=1
XQRH6 VCH  VBHI ER  GND npn13G2 selft=0 Nx=1
XQRH7 VCH  VBHI ER  GND npn13G2 selft=0 Nx=1
XQRH8 VCH  VBHI ER  GND npn13G2 selft=0 Nx=1
XQRL1 VCL  VBLO ER  GND npn13G2 selft=0 Nx=1  ; 8 units a side, each at 1/8 of the tail unit's density
XQRL2 VCL  VBLO ER  GND npn13G2 selft=0 Nx=1
XQRL3 VCL  VBLO ER  GND npn13G2 selft=0 Nx=1
XQRL4 VCL  VBLO ER  GND npn13G2 selft=0 Nx=1
XQRL5 VCL  VBLO ER  GND npn13G2 selft=0 Nx=1
XQRL6 VCL  VBLO ER  GND npn13G2 selft=0 Nx=1
XQRL7 VCL  VBLO ER  GND npn13G2 selft=0 Nx=1
XQRL8 VCL  VBLO ER  GND npn13G2 selft=0 Nx=1
XRREF ER   GND  GND rsil w=1u l=295.8u  ; 2.04 kohm, 1.97 kohm with XRTC, tail emitters at 0.43 V after the VT ln8 of the units
XRTC  ER   GND  GND rppd w=1u l=233.3u  ; 60 kohm, 3.3% of the emitter current at 27 C, the least drift at the slow corner

* ----------------------------------------------------------------------------
* base drive loops
* ----------------------------------------------------------------------------
* An npn follower on the reference collector would put that collector at
* VBHI + VBE, about 2.0 V at 2.25 V and -20 C, and starve the share mirror.
* A PMOS source follower lifts the collector level by VSG first, so the
* collector sits near VBHI and the npn follower still drives the tails.
* The series resistor in each loop is the injection point of the loop-gain
* testbench and carries no DC current.
XMBP PB PB VCC VCC sg13_hv_pmos w=80u l=1u ad=24p as=24p pd=160.6u ps=160.6u  ; 25 uA, weak inversion

XRSH VCH GH  GND rsil w=1u l=70u                                               ; 500 ohm injection point
XCCH VCH GND cap_cmim w=45u l=45u                                              ; 3 pF dominant pole
XMSH GND GH  SH  VCC sg13_hv_pmos w=40u l=0.5u ad=12p as=12p pd=80.6u ps=80.6u  ; wide, VSG close to one VBE
XMBH SH  PB  VCC VCC sg13_hv_pmos w=40u l=1u ad=12p as=12p pd=80.6u ps=80.6u    ; 12.5 uA, VSD down to 0.2 V
XQFH CFH SH  VBHI GND npn13G2 selft=0 Nx=1                                             ; 100 uA plus up to 50 uA tail base current
XRCH VCC CFH GND rppd w=1u l=13u                                               ; 3.5 kohm, 0.35 to 0.52 V keeps VCE under 1.5 V at 2.75 V

XRSL VCL GL  GND rsil w=1u l=70u                                               ; 500 ohm injection point
XCCL VCL GND cap_cmim w=45u l=45u                                              ; 3 pF dominant pole
XMSL GND GL  SL  VCC sg13_hv_pmos w=40u l=0.5u ad=12p as=12p pd=80.6u ps=80.6u  ; wide, VSG close to one VBE
XMBL SL  PB  VCC VCC sg13_hv_pmos w=40u l=1u ad=12p as=12p pd=80.6u ps=80.6u    ; 12.5 uA, VSD down to 0.2 V
XQFL CFL SL  VBLO GND npn13G2 selft=0 Nx=1                                             ; 100 uA plus up to 50 uA tail base current
XRCL VCC CFL GND rppd w=1u l=13u                                               ; 3.5 kohm, 0.35 to 0.52 V keeps VCE under 1.5 V at 2.75 V

* ----------------------------------------------------------------------------
* wire estimates
* ----------------------------------------------------------------------------
Cw_ipst IPST GND 10f
Cw_es   ES   GND 20f
Cw_ch   CH   GND 15f
Cw_cl   CL   GND 15f
Cw_vch  VCH  GND 10f
Cw_vcl  VCL  GND 10f
Cw_er   ER   GND 10f
Cw_sh   SH   GND 5f
Cw_sl   SL   GND 5f
Cw_cfh  CFH  GND 5f
Cw_cfl  CFL  GND 5f
Cw_vbhi VBHI GND 20f
Cw_vblo VBLO GND 20f

.ends steering

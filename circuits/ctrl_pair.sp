* ----------------------------------------------------------------------------
* ctrl_pair.sp  PTAT-squared control pair with level shift
* ----------------------------------------------------------------------------
.subckt ctrl_pair VCC GND VREF VDP VDN ISQ VSP VSN

* Every npn13G2 here runs with selft=0. The devices of this bias cell carry
* at most 250 uA, so their self-heating stays near 2 K or less, and the kit's
* thermal node returned NaN from the zero-current state, which stopped the
* operating point of mismatch samples (see the design notes).

* ----------------------------------------------------------------------------
* input pair, 128 unit emitters a side
* ----------------------------------------------------------------------------
XQP1   CP VDP ISQ GND npn13G2 selft=0 Nx=1  ; 128 units a side, offset 10%*sqrt(2/128) of VT
XQP2   CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP3   CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP4   CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP5   CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP6   CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP7   CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP8   CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP9   CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP10  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP11  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP12  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP13  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP14  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP15  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP16  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP17  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP18  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP19  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP20  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP21  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP22  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP23  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP24  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP25  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP26  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP27  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP28  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP29  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP30  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP31  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP32  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP33  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP34  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP35  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP36  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP37  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP38  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP39  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP40  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP41  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP42  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP43  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP44  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP45  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP46  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP47  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP48  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP49  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP50  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP51  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP52  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP53  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP54  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP55  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP56  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP57  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP58  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP59  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP60  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP61  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP62  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP63  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP64  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP65  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP66  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP67  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP68  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP69  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP70  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP71  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP72  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP73  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP74  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP75  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP76  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP77  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP78  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP79  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP80  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP81  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP82  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP83  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP84  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP85  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP86  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP87  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP88  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP89  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP90  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP91  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP92  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP93  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP94  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP95  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP96  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP97  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP98  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP99  CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP100 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP101 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP102 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP103 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP104 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP105 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP106 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP107 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP108 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP109 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP110 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP111 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP112 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP113 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP114 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP115 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP116 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP117 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP118 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP119 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP120 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP121 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP122 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP123 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP124 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP125 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP126 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP127 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQP128 CP VDP ISQ GND npn13G2 selft=0 Nx=1
XQN1   CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN2   CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN3   CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN4   CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN5   CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN6   CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN7   CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN8   CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN9   CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN10  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN11  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN12  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN13  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN14  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN15  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN16  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN17  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN18  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN19  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN20  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN21  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN22  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN23  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN24  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN25  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN26  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN27  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN28  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN29  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN30  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN31  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN32  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN33  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN34  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN35  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN36  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN37  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN38  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN39  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN40  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN41  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN42  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN43  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN44  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN45  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN46  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN47  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN48  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN49  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN50  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN51  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN52  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN53  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN54  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN55  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN56  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN57  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN58  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN59  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN60  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN61  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN62  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN63  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN64  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN65  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN66  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN67  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN68  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN69  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN70  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN71  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN72  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN73  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN74  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN75  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN76  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN77  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN78  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN79  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN80  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN81  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN82  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN83  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN84  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN85  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN86  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN87  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN88  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN89  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN90  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN91  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN92  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN93  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN94  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN95  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN96  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN97  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN98  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN99  CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN100 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN101 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN102 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN103 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN104 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN105 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN106 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN107 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN108 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN109 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN110 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN111 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN112 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN113 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN114 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN115 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN116 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN117 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN118 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN119 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN120 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN121 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN122 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN123 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN124 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN125 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN126 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN127 CN VDN ISQ GND npn13G2 selft=0 Nx=1
XQN128 CN VDN ISQ GND npn13G2 selft=0 Nx=1

* ----------------------------------------------------------------------------
* cascodes and loads
* ----------------------------------------------------------------------------
XMCP DP GC CP GND sg13_hv_nmos w=20u l=0.5u ad=6p as=6p pd=40.6u ps=40.6u  ; wide, VGS near threshold at 10 uA
XMCN DN GC CN GND sg13_hv_nmos w=20u l=0.5u ad=6p as=6p pd=40.6u ps=40.6u  ; matches XMCP
XRCP VCC DP GND rsil w=0.5u l=1108.8u  ; RC 15.3 kohm, A near 7 after alpha, nf and follower loss, for N = 28
XRCN VCC DN GND rsil w=0.5u l=1108.8u  ; matches XRCP

* ----------------------------------------------------------------------------
* cascode gate, VREF plus one VGS
* ----------------------------------------------------------------------------
* XQB's collector returns through a diode and 30 kohm, so that its VCE is
* about VCC - VREF - 0.3 V. The buffer and the diode cancel one VBE, so GC sits a body-affected VGS
* above VREF and the pair collectors sit near VREF. At 2.25 V and cold GC
* runs into the supply and the collectors drop to about 0.1 V below VREF.
XQB  CB  VREF FB  GND npn13G2 selft=0 Nx=1  ; buffer, keeps the stack current off VREF
XQBD VCC VCC  CBD GND npn13G2 selft=0 Nx=1  ; with XRBC, holds XQB under 1.5 V at 2.75 V
XRBC CBD CB   GND rppd w=1u l=115u  ; 30 kohm, about 0.3 V at 10 uA
XRB  FB  GND  GND rppd w=1u l=115u  ; 30 kohm, 10 to 20 uA, above the stack current
XQD  GM  GM   FB  GND npn13G2 selft=0 Nx=1  ; cancels the VBE of XQB
XMD  GC  GC   GM  GND sg13_hv_nmos w=20u l=0.5u ad=6p as=6p pd=40.6u ps=40.6u  ; replica of the cascodes, same body bias
XRG  VCC GC   GND rppd w=1u l=307u  ; 80 kohm, about 5 uA at 2.5 V

* ----------------------------------------------------------------------------
* level-shift followers
* ----------------------------------------------------------------------------
* VSP is taken from the VDN-side load, so vS rises with VCTRL.
XQFP1 VCC DN VSP GND npn13G2 selft=0 Nx=1  ; 4 units a side, 5 uA each keeps VBE low
XQFP2 VCC DN VSP GND npn13G2 selft=0 Nx=1
XQFP3 VCC DN VSP GND npn13G2 selft=0 Nx=1
XQFP4 VCC DN VSP GND npn13G2 selft=0 Nx=1
XQFN1 VCC DP VSN GND npn13G2 selft=0 Nx=1
XQFN2 VCC DP VSN GND npn13G2 selft=0 Nx=1
XQFN3 VCC DP VSN GND npn13G2 selft=0 Nx=1
XQFN4 VCC DP VSN GND npn13G2 selft=0 Nx=1
XRFP VSP GND GND rppd w=1u l=307u  ; 80 kohm, about 20 uA at 1.6 V
XRFN VSN GND GND rppd w=1u l=307u  ; matches XRFP

* ----------------------------------------------------------------------------
* wire estimates
* ----------------------------------------------------------------------------
Cw_isq ISQ GND 45f
Cw_cp  CP  GND 30f
Cw_cn  CN  GND 30f
Cw_dp  DP  GND 15f
Cw_dn  DN  GND 15f
Cw_gc  GC  GND 5f
Cw_vsp VSP GND 10f
Cw_vsn VSN GND 10f

.ends ctrl_pair

* ----------------------------------------------------------------------------
* mixer.sp  Mixer input pair used as the amplifier load
* ----------------------------------------------------------------------------
* Ports: INP INN (RF in from the last stage), VCC, GND, VBIAS (the mixer's
* 1.3 V input bias, driven by the bench's control part).
* Probe nodes: BP and BN, the pair's bases, where the chain gain is read.
.subckt mixerload INP INN VCC GND VBIAS

* ----------------------------------------------------------------------------
* coupling and base bias
* ----------------------------------------------------------------------------
XCCP   INP   BP    cap_cmim w=36u l=36u     ; 2 pF
XCCN   INN   BN    cap_cmim w=36u l=36u
XRBP   BP    VBIAS GND rppd w=1u l=19u      ; 5 kohm
XRBN   BN    VBIAS GND rppd w=1u l=19u

* ----------------------------------------------------------------------------
* input pair
* ----------------------------------------------------------------------------
* Self-heating is off in the load. Its thermal node went NaN during the gmin
* stepping that the self-biased cores need, and lost mismatch samples at
* 120 C and single operating points at -20 C. The load stands in for the
* mixer, and its own heating of about 3 K does not reach the chain's figures.
XQP    CP    BP    EM    GND npn13G2 selft=0 Nx=4   ; 0.25 mA per emitter
XQN    CN    BN    EM    GND npn13G2 selft=0 Nx=4
GTAIL  EM    GND   VBIAS GND 1.5385m    ; 2 mA at the 1.3 V bias, none while VBIAS is off

* Diodes stand in for the switching quad's emitters, so the pair sees a
* low-impedance collector node one VBE below VCC and stays under 1.5 V VCE.
XQDP   VCC   VCC   CP    GND npn13G2 selft=0 Nx=4
XQDN   VCC   VCC   CN    GND npn13G2 selft=0 Nx=4

.ends mixerload

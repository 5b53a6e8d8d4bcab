* ----------------------------------------------------------------------------
* mode_switch.sp  Control pair input from VCTRL or from the code DAC
* ----------------------------------------------------------------------------
.subckt mode_switch VCC GND VDPA VDNA VDPD VDND SEL SELB VDP VDN

* Both inputs of the control pair pass one equal gate in either mode, so the
* pair's base currents drop the same voltage on each side and cancel. The
* gates carry only those base currents.

* ----------------------------------------------------------------------------
* slow gate edges
* ----------------------------------------------------------------------------
* With the shifter's 2 ns edges on the gates, the charge that they injected
* into the pair's inputs moved the steering input by 0.1 VT (1.35 dB) for
* 20 ns at each change of mode. The resistors stretch the edges to about
* 15 ns, over which the inputs' 2 kohm drain the charge.
XRS  SEL  SELS  GND rhigh w=0.5u l=73.5u  ; 200 kohm into about 70 fF of gates
XRSB SELB SELBS GND rhigh w=0.5u l=73.5u  ; as XRS

* ----------------------------------------------------------------------------
* VCTRL mode, SEL low
* ----------------------------------------------------------------------------
XNAP VDPA SELBS VDP GND sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; under 4 kohm with XPAP at 1.2 V, ss, -20 C
XPAP VDPA SELS  VDP VCC sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; as XNAP
XNAN VDNA SELBS VDN GND sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; matches the VDP gate
XPAN VDNA SELS  VDN VCC sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ----------------------------------------------------------------------------
* code mode, SEL high
* ----------------------------------------------------------------------------
XNDP VDPD SELS  VDP GND sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; as the VCTRL-mode gates
XPDP VDPD SELBS VDP VCC sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNDN VDND SELS  VDN GND sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPDN VDND SELBS VDN VCC sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends mode_switch

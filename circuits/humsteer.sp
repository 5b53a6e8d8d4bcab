* ----------------------------------------------------------------------------
* humsteer.sp  Humsteer variable-gain amplifier top cell
* ----------------------------------------------------------------------------
.subckt humsteer VCC GND RFIP RFIN RFOP RFON VCTRL VREF RANGE

* ----------------------------------------------------------------------------
* Bias loop
* ----------------------------------------------------------------------------
XPTAT  VCC GND IPSQ IPST IPVB                 ptat_core
XREF   VCC GND VREF IREF                      ref_current
XSQ    VCC GND IPSQ IREF ISQ                  squarer

* ----------------------------------------------------------------------------
* Control path
* ----------------------------------------------------------------------------
XDIV   VCC GND VCTRL VREF VDP VDN             ctrl_divider
XCP    VCC GND VREF VDP VDN ISQ VSP VSN       ctrl_pair
XSPAN  VCC GND RANGE VSP VSN VFP VFN          span_select
XSTEER VCC GND VFP VFN IPST VBHI VBLO         steering
XVB    VCC GND IPVB VB                        stage_bias

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
XS1    VCC GND RFIP RFIN VB VBHI VBLO O1P O1N input_stage
XS2    VCC GND O1P O1N VB VBHI VBLO O2P O2N   gain_stage
XS3    VCC GND O2P O2N VB VBHI VBLO RFOP RFON gain_stage

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* The tail lines and VB run along all three stages, about 300 um each.
Cw_vbhi  VBHI GND 40f
Cw_vblo  VBLO GND 40f
Cw_vb    VB   GND 40f
Cw_o1p   O1P  GND 10f
Cw_o1n   O1N  GND 10f
Cw_o2p   O2P  GND 10f
Cw_o2n   O2N  GND 10f
Cw_rfop  RFOP GND 15f
Cw_rfon  RFON GND 15f
Cw_vfp   VFP  GND 5f
Cw_vfn   VFN  GND 5f
Cw_vsp   VSP  GND 5f
Cw_vsn   VSN  GND 5f
Cw_isq   ISQ  GND 5f
.ends humsteer

* ----------------------------------------------------------------------------
* ctrl_divider.sp  Input section of the control divider
* ----------------------------------------------------------------------------
.subckt ctrl_divider VCC GND VCTRL VREF VDP VDN

* ----------------------------------------------------------------------------
* division string, 27 units above VDP and one below
* ----------------------------------------------------------------------------
* Every arm is a count of one rsil unit (about 1.97 kohm), so the ratio of
* 1/28 is set by counts alone. N = 28 brings the wide ends to about 7.8 VT
* after the control pair's own compression. The control pair's offset is
* referred to VCTRL multiplied by N, so N is kept low for its drift.
XRS1  VCTRL ST1   GND rsil w=0.5u l=142u  ; unit, string current under 19 uA
XRS2  ST1   ST2   GND rsil w=0.5u l=142u
XRS3  ST2   ST3   GND rsil w=0.5u l=142u
XRS4  ST3   ST4   GND rsil w=0.5u l=142u
XRS5  ST4   ST5   GND rsil w=0.5u l=142u
XRS6  ST5   ST6   GND rsil w=0.5u l=142u
XRS7  ST6   ST7   GND rsil w=0.5u l=142u
XRS8  ST7   ST8   GND rsil w=0.5u l=142u
XRS9  ST8   ST9   GND rsil w=0.5u l=142u
XRS10 ST9   ST10  GND rsil w=0.5u l=142u
XRS11 ST10  ST11  GND rsil w=0.5u l=142u
XRS12 ST11  ST12  GND rsil w=0.5u l=142u
XRS13 ST12  ST13  GND rsil w=0.5u l=142u
XRS14 ST13  ST14  GND rsil w=0.5u l=142u
XRS15 ST14  ST15  GND rsil w=0.5u l=142u
XRS16 ST15  ST16  GND rsil w=0.5u l=142u
XRS17 ST16  ST17  GND rsil w=0.5u l=142u
XRS18 ST17  ST18  GND rsil w=0.5u l=142u
XRS19 ST18  ST19  GND rsil w=0.5u l=142u
XRS20 ST19  ST20  GND rsil w=0.5u l=142u
XRS21 ST20  ST21  GND rsil w=0.5u l=142u
XRS22 ST21  ST22  GND rsil w=0.5u l=142u
XRS23 ST22  ST23  GND rsil w=0.5u l=142u
XRS24 ST23  ST24  GND rsil w=0.5u l=142u
XRS25 ST24  ST25  GND rsil w=0.5u l=142u
XRS26 ST25  ST26  GND rsil w=0.5u l=142u
XRS27 ST26  VDP   GND rsil w=0.5u l=142u
XRS28 VDP   VREF  GND rsil w=0.5u l=142u

* ----------------------------------------------------------------------------
* VDN arm
* ----------------------------------------------------------------------------
* One resistor of 27/28 unit gives VDN the source resistance of VDP, so the
* pair's base currents cancel. A count-based dummy string (one unit beside
* 27 in series) was tried first, but its nodes carry almost no current and
* made the operating point fail with singular-matrix warnings at 120 C.
XRDN VREF VDN GND rsil w=0.5u l=136.9u  ; 1897 ohm = 1967 ohm * 27/28

* ----------------------------------------------------------------------------
* wire estimates
* ----------------------------------------------------------------------------
Cw_vdp  VDP  GND 10f
Cw_vdn  VDN  GND 10f
Cw_vref VREF GND 15f

.ends ctrl_divider

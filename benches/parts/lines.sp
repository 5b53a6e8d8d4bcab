* ----------------------------------------------------------------------------
* lines.sp  Logic supply and gain-code lines held static
* ----------------------------------------------------------------------------
* The lines sit as the logic leaves them in reset: code 0 and the VCTRL mode.
* Decks change them with alter on VTH0 to VTH62 and VDSEL.
VDVDD   dvdd     0 {dvdd}

* The DVDD detector and the DSEL shifter are bistable, and a mismatch sample
* of the drift bench lost its operating point at 92 C until the solver was
* given their settled state with DVDD valid and DSEL low. It is a first guess
* only and moves no converged value.
.nodeset v(xdut.hold)=0 v(xdut.sel)=0 v(xdut.selb)={vdd}
VDSEL  dsel  0 0
VTH0   th0   0 0
VTH1   th1   0 0
VTH2   th2   0 0
VTH3   th3   0 0
VTH4   th4   0 0
VTH5   th5   0 0
VTH6   th6   0 0
VTH7   th7   0 0
VTH8   th8   0 0
VTH9   th9   0 0
VTH10  th10  0 0
VTH11  th11  0 0
VTH12  th12  0 0
VTH13  th13  0 0
VTH14  th14  0 0
VTH15  th15  0 0
VTH16  th16  0 0
VTH17  th17  0 0
VTH18  th18  0 0
VTH19  th19  0 0
VTH20  th20  0 0
VTH21  th21  0 0
VTH22  th22  0 0
VTH23  th23  0 0
VTH24  th24  0 0
VTH25  th25  0 0
VTH26  th26  0 0
VTH27  th27  0 0
VTH28  th28  0 0
VTH29  th29  0 0
VTH30  th30  0 0
VTH31  th31  0 0
VTH32  th32  0 0
VTH33  th33  0 0
VTH34  th34  0 0
VTH35  th35  0 0
VTH36  th36  0 0
VTH37  th37  0 0
VTH38  th38  0 0
VTH39  th39  0 0
VTH40  th40  0 0
VTH41  th41  0 0
VTH42  th42  0 0
VTH43  th43  0 0
VTH44  th44  0 0
VTH45  th45  0 0
VTH46  th46  0 0
VTH47  th47  0 0
VTH48  th48  0 0
VTH49  th49  0 0
VTH50  th50  0 0
VTH51  th51  0 0
VTH52  th52  0 0
VTH53  th53  0 0
VTH54  th54  0 0
VTH55  th55  0 0
VTH56  th56  0 0
VTH57  th57  0 0
VTH58  th58  0 0
VTH59  th59  0 0
VTH60  th60  0 0
VTH61  th61  0 0
VTH62  th62  0 0

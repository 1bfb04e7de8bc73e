* Flat integrator 1 with made-up device names, as an extraction writes it: 2 + 6 units of Cs1 and 5 of Ci1 a side
.subckt int1 vinp vinn outp outn vdd vss
X0 sump outp cap_cmim l=12.86u w=12.86u
X1 outp sump cap_cmim l=12.86u w=12.86u
X2 sump outp cap_cmim l=12.86u w=12.86u
X3 sump outp cap_cmim l=12.86u w=12.86u
X4 sump outp cap_cmim l=12.86u w=12.86u
X5 sumn outn cap_cmim l=12.86u w=12.86u
X6 sumn outn cap_cmim l=12.86u w=12.86u
X7 sumn outn cap_cmim l=12.86u w=12.86u
X8 outn sumn cap_cmim l=12.86u w=12.86u
X9 sumn outn cap_cmim l=12.86u w=12.86u
X10 topp botap cap_cmim l=12.86u w=12.86u
X11 botap topp cap_cmim l=12.86u w=12.86u
X12 topn botan cap_cmim l=12.86u w=12.86u
X13 topn botan cap_cmim l=12.86u w=12.86u
X14 topp botbp cap_cmim l=12.86u w=12.86u
X15 topp botbp cap_cmim l=12.86u w=12.86u
X16 topp botbp cap_cmim l=12.86u w=12.86u
X17 topp botbp cap_cmim l=12.86u w=12.86u
X18 topp botbp cap_cmim l=12.86u w=12.86u
X19 topp botbp cap_cmim l=12.86u w=12.86u
X20 topn botbn cap_cmim l=12.86u w=12.86u
X21 topn botbn cap_cmim l=12.86u w=12.86u
X22 topn botbn cap_cmim l=12.86u w=12.86u
X23 topn botbn cap_cmim l=12.86u w=12.86u
X24 topn botbn cap_cmim l=12.86u w=12.86u
X25 topn botbn cap_cmim l=12.86u w=12.86u
X26 vss vss cap_cmim l=12.86u w=12.86u
C1 sump vss 3f
.ends int1

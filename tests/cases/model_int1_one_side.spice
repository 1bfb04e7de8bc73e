* Integrator 1 whose n side lacks its integrating capacitor
.subckt int1 outp outn
X0 sump outp cap_cmim l=12.86u w=12.86u
X1 topp botap cap_cmim l=12.86u w=12.86u
X2 topn botan cap_cmim l=12.86u w=12.86u
X3 topp botbp cap_cmim l=12.86u w=12.86u
X4 topn botbn cap_cmim l=12.86u w=12.86u
.ends int1

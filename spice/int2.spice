* EUCANS integrator 2: SC integrator of x1 with its own DAC capacitor, around OTA2

.subckt int2 x1p x1n vrefp vrefn vcm vcmi outp outn ph1 ph1b ph2 ph2b
+ ph1d ph1db ph2d ph2db sdp sdpb sdn sdnb rst rstb
+ vbp vbpc vbnc vbn vdd vss

* Cx2 = 7, Cr2 = 2 and Ci2 = 35 units of 50 fF each side (k2 = 1/5, k3 = 2 k1 k2 = 2/35)

xota sumn sump outp outn vcm vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b rst vdd vss ota2

* p side input, DAC and integrating capacitors
xcxp1 topp botxp cap_cmim w=5.72u l=5.72u
xcxp2 topp botxp cap_cmim w=5.72u l=5.72u
xcxp3 topp botxp cap_cmim w=5.72u l=5.72u
xcxp4 topp botxp cap_cmim w=5.72u l=5.72u
xcxp5 topp botxp cap_cmim w=5.72u l=5.72u
xcxp6 topp botxp cap_cmim w=5.72u l=5.72u
xcxp7 topp botxp cap_cmim w=5.72u l=5.72u
xcrp1 topp botrp cap_cmim w=5.72u l=5.72u
xcrp2 topp botrp cap_cmim w=5.72u l=5.72u
xcip1 sump outp cap_cmim w=5.72u l=5.72u
xcip2 sump outp cap_cmim w=5.72u l=5.72u
xcip3 sump outp cap_cmim w=5.72u l=5.72u
xcip4 sump outp cap_cmim w=5.72u l=5.72u
xcip5 sump outp cap_cmim w=5.72u l=5.72u
xcip6 sump outp cap_cmim w=5.72u l=5.72u
xcip7 sump outp cap_cmim w=5.72u l=5.72u
xcip8 sump outp cap_cmim w=5.72u l=5.72u
xcip9 sump outp cap_cmim w=5.72u l=5.72u
xcip10 sump outp cap_cmim w=5.72u l=5.72u
xcip11 sump outp cap_cmim w=5.72u l=5.72u
xcip12 sump outp cap_cmim w=5.72u l=5.72u
xcip13 sump outp cap_cmim w=5.72u l=5.72u
xcip14 sump outp cap_cmim w=5.72u l=5.72u
xcip15 sump outp cap_cmim w=5.72u l=5.72u
xcip16 sump outp cap_cmim w=5.72u l=5.72u
xcip17 sump outp cap_cmim w=5.72u l=5.72u
xcip18 sump outp cap_cmim w=5.72u l=5.72u
xcip19 sump outp cap_cmim w=5.72u l=5.72u
xcip20 sump outp cap_cmim w=5.72u l=5.72u
xcip21 sump outp cap_cmim w=5.72u l=5.72u
xcip22 sump outp cap_cmim w=5.72u l=5.72u
xcip23 sump outp cap_cmim w=5.72u l=5.72u
xcip24 sump outp cap_cmim w=5.72u l=5.72u
xcip25 sump outp cap_cmim w=5.72u l=5.72u
xcip26 sump outp cap_cmim w=5.72u l=5.72u
xcip27 sump outp cap_cmim w=5.72u l=5.72u
xcip28 sump outp cap_cmim w=5.72u l=5.72u
xcip29 sump outp cap_cmim w=5.72u l=5.72u
xcip30 sump outp cap_cmim w=5.72u l=5.72u
xcip31 sump outp cap_cmim w=5.72u l=5.72u
xcip32 sump outp cap_cmim w=5.72u l=5.72u
xcip33 sump outp cap_cmim w=5.72u l=5.72u
xcip34 sump outp cap_cmim w=5.72u l=5.72u
xcip35 sump outp cap_cmim w=5.72u l=5.72u

* p side top-plate switches
xstvp1 topp vcmi ph1 ph1b vdd vss tgate
xstsp1 topp sump ph2 ph2b vdd vss tgate

* p side bottom-plate switches
xsxip1 botxp x1p ph1d ph1db vdd vss tgate
xsxcp1 botxp vcm ph2d ph2db vdd vss tgate
xsrcp1 botrp vcm ph1d ph1db vdd vss tgate
xsrpp1 botrp vrefp sdp sdpb vdd vss tgate
xsrnp1 botrp vrefn sdn sdnb vdd vss tgate

* n side input, DAC and integrating capacitors
xcxn1 topn botxn cap_cmim w=5.72u l=5.72u
xcxn2 topn botxn cap_cmim w=5.72u l=5.72u
xcxn3 topn botxn cap_cmim w=5.72u l=5.72u
xcxn4 topn botxn cap_cmim w=5.72u l=5.72u
xcxn5 topn botxn cap_cmim w=5.72u l=5.72u
xcxn6 topn botxn cap_cmim w=5.72u l=5.72u
xcxn7 topn botxn cap_cmim w=5.72u l=5.72u
xcrn1 topn botrn cap_cmim w=5.72u l=5.72u
xcrn2 topn botrn cap_cmim w=5.72u l=5.72u
xcin1 sumn outn cap_cmim w=5.72u l=5.72u
xcin2 sumn outn cap_cmim w=5.72u l=5.72u
xcin3 sumn outn cap_cmim w=5.72u l=5.72u
xcin4 sumn outn cap_cmim w=5.72u l=5.72u
xcin5 sumn outn cap_cmim w=5.72u l=5.72u
xcin6 sumn outn cap_cmim w=5.72u l=5.72u
xcin7 sumn outn cap_cmim w=5.72u l=5.72u
xcin8 sumn outn cap_cmim w=5.72u l=5.72u
xcin9 sumn outn cap_cmim w=5.72u l=5.72u
xcin10 sumn outn cap_cmim w=5.72u l=5.72u
xcin11 sumn outn cap_cmim w=5.72u l=5.72u
xcin12 sumn outn cap_cmim w=5.72u l=5.72u
xcin13 sumn outn cap_cmim w=5.72u l=5.72u
xcin14 sumn outn cap_cmim w=5.72u l=5.72u
xcin15 sumn outn cap_cmim w=5.72u l=5.72u
xcin16 sumn outn cap_cmim w=5.72u l=5.72u
xcin17 sumn outn cap_cmim w=5.72u l=5.72u
xcin18 sumn outn cap_cmim w=5.72u l=5.72u
xcin19 sumn outn cap_cmim w=5.72u l=5.72u
xcin20 sumn outn cap_cmim w=5.72u l=5.72u
xcin21 sumn outn cap_cmim w=5.72u l=5.72u
xcin22 sumn outn cap_cmim w=5.72u l=5.72u
xcin23 sumn outn cap_cmim w=5.72u l=5.72u
xcin24 sumn outn cap_cmim w=5.72u l=5.72u
xcin25 sumn outn cap_cmim w=5.72u l=5.72u
xcin26 sumn outn cap_cmim w=5.72u l=5.72u
xcin27 sumn outn cap_cmim w=5.72u l=5.72u
xcin28 sumn outn cap_cmim w=5.72u l=5.72u
xcin29 sumn outn cap_cmim w=5.72u l=5.72u
xcin30 sumn outn cap_cmim w=5.72u l=5.72u
xcin31 sumn outn cap_cmim w=5.72u l=5.72u
xcin32 sumn outn cap_cmim w=5.72u l=5.72u
xcin33 sumn outn cap_cmim w=5.72u l=5.72u
xcin34 sumn outn cap_cmim w=5.72u l=5.72u
xcin35 sumn outn cap_cmim w=5.72u l=5.72u

* n side top-plate switches
xstvn1 topn vcmi ph1 ph1b vdd vss tgate
xstsn1 topn sumn ph2 ph2b vdd vss tgate

* n side bottom-plate switches
xsxin1 botxn x1n ph1d ph1db vdd vss tgate
xsxcn1 botxn vcm ph2d ph2db vdd vss tgate
xsrcn1 botrn vcm ph1d ph1db vdd vss tgate
xsrpn1 botrn vrefn sdp sdpb vdd vss tgate
xsrnn1 botrn vrefp sdn sdnb vdd vss tgate

* Reset: outputs on VCM, summing nodes on VCMI
xrop outp vcm rst rstb vdd vss tgate
xron outn vcm rst rstb vdd vss tgate
xrsp sump vcmi rst rstb vdd vss tgate
xrsn sumn vcmi rst rstb vdd vss tgate

.ends int2

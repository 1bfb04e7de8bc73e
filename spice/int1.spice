* EUCANS integrator 1: bottom-plate sampled SC integrator around OTA1

.subckt int1 vinp vinn vrefp vrefn vcm vcmi outp outn ph1 ph1b ph2 ph2b
+ sin sinb scm scmb stp stpb stn stnb sdp sdpb sdn sdnb rst rstb
+ vbp vbpc vbnc vbn vdd vss

* Cs1 = 8 units and Ci1 = 56 units of 250 fF each side (k1 = 1/7), group A = Cs1/4
* Ci from outp to inn (sump) and from outn to inp (sumn), so outp - outn rises with vinp - vinn

xota sumn sump outp outn vcm vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b rst vdd vss ota1

* p side sampling array, top plate topp
xcsap1 topp botap cap_cmim w=12.86u l=12.86u
xcsap2 topp botap cap_cmim w=12.86u l=12.86u
xcsbp1 topp botbp cap_cmim w=12.86u l=12.86u
xcsbp2 topp botbp cap_cmim w=12.86u l=12.86u
xcsbp3 topp botbp cap_cmim w=12.86u l=12.86u
xcsbp4 topp botbp cap_cmim w=12.86u l=12.86u
xcsbp5 topp botbp cap_cmim w=12.86u l=12.86u
xcsbp6 topp botbp cap_cmim w=12.86u l=12.86u

* p side integrating capacitor
xcip1 sump outp cap_cmim w=12.86u l=12.86u
xcip2 sump outp cap_cmim w=12.86u l=12.86u
xcip3 sump outp cap_cmim w=12.86u l=12.86u
xcip4 sump outp cap_cmim w=12.86u l=12.86u
xcip5 sump outp cap_cmim w=12.86u l=12.86u
xcip6 sump outp cap_cmim w=12.86u l=12.86u
xcip7 sump outp cap_cmim w=12.86u l=12.86u
xcip8 sump outp cap_cmim w=12.86u l=12.86u
xcip9 sump outp cap_cmim w=12.86u l=12.86u
xcip10 sump outp cap_cmim w=12.86u l=12.86u
xcip11 sump outp cap_cmim w=12.86u l=12.86u
xcip12 sump outp cap_cmim w=12.86u l=12.86u
xcip13 sump outp cap_cmim w=12.86u l=12.86u
xcip14 sump outp cap_cmim w=12.86u l=12.86u
xcip15 sump outp cap_cmim w=12.86u l=12.86u
xcip16 sump outp cap_cmim w=12.86u l=12.86u
xcip17 sump outp cap_cmim w=12.86u l=12.86u
xcip18 sump outp cap_cmim w=12.86u l=12.86u
xcip19 sump outp cap_cmim w=12.86u l=12.86u
xcip20 sump outp cap_cmim w=12.86u l=12.86u
xcip21 sump outp cap_cmim w=12.86u l=12.86u
xcip22 sump outp cap_cmim w=12.86u l=12.86u
xcip23 sump outp cap_cmim w=12.86u l=12.86u
xcip24 sump outp cap_cmim w=12.86u l=12.86u
xcip25 sump outp cap_cmim w=12.86u l=12.86u
xcip26 sump outp cap_cmim w=12.86u l=12.86u
xcip27 sump outp cap_cmim w=12.86u l=12.86u
xcip28 sump outp cap_cmim w=12.86u l=12.86u
xcip29 sump outp cap_cmim w=12.86u l=12.86u
xcip30 sump outp cap_cmim w=12.86u l=12.86u
xcip31 sump outp cap_cmim w=12.86u l=12.86u
xcip32 sump outp cap_cmim w=12.86u l=12.86u
xcip33 sump outp cap_cmim w=12.86u l=12.86u
xcip34 sump outp cap_cmim w=12.86u l=12.86u
xcip35 sump outp cap_cmim w=12.86u l=12.86u
xcip36 sump outp cap_cmim w=12.86u l=12.86u
xcip37 sump outp cap_cmim w=12.86u l=12.86u
xcip38 sump outp cap_cmim w=12.86u l=12.86u
xcip39 sump outp cap_cmim w=12.86u l=12.86u
xcip40 sump outp cap_cmim w=12.86u l=12.86u
xcip41 sump outp cap_cmim w=12.86u l=12.86u
xcip42 sump outp cap_cmim w=12.86u l=12.86u
xcip43 sump outp cap_cmim w=12.86u l=12.86u
xcip44 sump outp cap_cmim w=12.86u l=12.86u
xcip45 sump outp cap_cmim w=12.86u l=12.86u
xcip46 sump outp cap_cmim w=12.86u l=12.86u
xcip47 sump outp cap_cmim w=12.86u l=12.86u
xcip48 sump outp cap_cmim w=12.86u l=12.86u
xcip49 sump outp cap_cmim w=12.86u l=12.86u
xcip50 sump outp cap_cmim w=12.86u l=12.86u
xcip51 sump outp cap_cmim w=12.86u l=12.86u
xcip52 sump outp cap_cmim w=12.86u l=12.86u
xcip53 sump outp cap_cmim w=12.86u l=12.86u
xcip54 sump outp cap_cmim w=12.86u l=12.86u
xcip55 sump outp cap_cmim w=12.86u l=12.86u
xcip56 sump outp cap_cmim w=12.86u l=12.86u

* p side top-plate switches, four unit fingers for the eight units of Cs1
xstvp topp vcmi ph1 ph1b vdd vss tgate_x4
xstsp topp sump ph2 ph2b vdd vss tgate_x4

* p side group B bottom-plate switches, three unit fingers for six units
xsbip botbp vinp sin sinb vdd vss tgate_x3
xsbcp botbp vcm scm scmb vdd vss tgate_x3
xsbpp botbp vrefp sdp sdpb vdd vss tgate_x3
xsbnp botbp vrefn sdn sdnb vdd vss tgate_x3

* p side group A bottom-plate switches, test levels first
xsatp botap vrefp stp stpb vdd vss tgate
xsaup botap vrefn stn stnb vdd vss tgate
xsaip botap vinp sin sinb vdd vss tgate
xsapp botap vrefp sdp sdpb vdd vss tgate
xsanp botap vrefn sdn sdnb vdd vss tgate

* n side sampling array, top plate topn
xcsan1 topn botan cap_cmim w=12.86u l=12.86u
xcsan2 topn botan cap_cmim w=12.86u l=12.86u
xcsbn1 topn botbn cap_cmim w=12.86u l=12.86u
xcsbn2 topn botbn cap_cmim w=12.86u l=12.86u
xcsbn3 topn botbn cap_cmim w=12.86u l=12.86u
xcsbn4 topn botbn cap_cmim w=12.86u l=12.86u
xcsbn5 topn botbn cap_cmim w=12.86u l=12.86u
xcsbn6 topn botbn cap_cmim w=12.86u l=12.86u

* n side integrating capacitor
xcin1 sumn outn cap_cmim w=12.86u l=12.86u
xcin2 sumn outn cap_cmim w=12.86u l=12.86u
xcin3 sumn outn cap_cmim w=12.86u l=12.86u
xcin4 sumn outn cap_cmim w=12.86u l=12.86u
xcin5 sumn outn cap_cmim w=12.86u l=12.86u
xcin6 sumn outn cap_cmim w=12.86u l=12.86u
xcin7 sumn outn cap_cmim w=12.86u l=12.86u
xcin8 sumn outn cap_cmim w=12.86u l=12.86u
xcin9 sumn outn cap_cmim w=12.86u l=12.86u
xcin10 sumn outn cap_cmim w=12.86u l=12.86u
xcin11 sumn outn cap_cmim w=12.86u l=12.86u
xcin12 sumn outn cap_cmim w=12.86u l=12.86u
xcin13 sumn outn cap_cmim w=12.86u l=12.86u
xcin14 sumn outn cap_cmim w=12.86u l=12.86u
xcin15 sumn outn cap_cmim w=12.86u l=12.86u
xcin16 sumn outn cap_cmim w=12.86u l=12.86u
xcin17 sumn outn cap_cmim w=12.86u l=12.86u
xcin18 sumn outn cap_cmim w=12.86u l=12.86u
xcin19 sumn outn cap_cmim w=12.86u l=12.86u
xcin20 sumn outn cap_cmim w=12.86u l=12.86u
xcin21 sumn outn cap_cmim w=12.86u l=12.86u
xcin22 sumn outn cap_cmim w=12.86u l=12.86u
xcin23 sumn outn cap_cmim w=12.86u l=12.86u
xcin24 sumn outn cap_cmim w=12.86u l=12.86u
xcin25 sumn outn cap_cmim w=12.86u l=12.86u
xcin26 sumn outn cap_cmim w=12.86u l=12.86u
xcin27 sumn outn cap_cmim w=12.86u l=12.86u
xcin28 sumn outn cap_cmim w=12.86u l=12.86u
xcin29 sumn outn cap_cmim w=12.86u l=12.86u
xcin30 sumn outn cap_cmim w=12.86u l=12.86u
xcin31 sumn outn cap_cmim w=12.86u l=12.86u
xcin32 sumn outn cap_cmim w=12.86u l=12.86u
xcin33 sumn outn cap_cmim w=12.86u l=12.86u
xcin34 sumn outn cap_cmim w=12.86u l=12.86u
xcin35 sumn outn cap_cmim w=12.86u l=12.86u
xcin36 sumn outn cap_cmim w=12.86u l=12.86u
xcin37 sumn outn cap_cmim w=12.86u l=12.86u
xcin38 sumn outn cap_cmim w=12.86u l=12.86u
xcin39 sumn outn cap_cmim w=12.86u l=12.86u
xcin40 sumn outn cap_cmim w=12.86u l=12.86u
xcin41 sumn outn cap_cmim w=12.86u l=12.86u
xcin42 sumn outn cap_cmim w=12.86u l=12.86u
xcin43 sumn outn cap_cmim w=12.86u l=12.86u
xcin44 sumn outn cap_cmim w=12.86u l=12.86u
xcin45 sumn outn cap_cmim w=12.86u l=12.86u
xcin46 sumn outn cap_cmim w=12.86u l=12.86u
xcin47 sumn outn cap_cmim w=12.86u l=12.86u
xcin48 sumn outn cap_cmim w=12.86u l=12.86u
xcin49 sumn outn cap_cmim w=12.86u l=12.86u
xcin50 sumn outn cap_cmim w=12.86u l=12.86u
xcin51 sumn outn cap_cmim w=12.86u l=12.86u
xcin52 sumn outn cap_cmim w=12.86u l=12.86u
xcin53 sumn outn cap_cmim w=12.86u l=12.86u
xcin54 sumn outn cap_cmim w=12.86u l=12.86u
xcin55 sumn outn cap_cmim w=12.86u l=12.86u
xcin56 sumn outn cap_cmim w=12.86u l=12.86u

* n side top-plate switches, four unit fingers for the eight units of Cs1
xstvn topn vcmi ph1 ph1b vdd vss tgate_x4
xstsn topn sumn ph2 ph2b vdd vss tgate_x4

* n side group B bottom-plate switches, three unit fingers for six units
xsbin botbn vinn sin sinb vdd vss tgate_x3
xsbcn botbn vcm scm scmb vdd vss tgate_x3
xsbpn botbn vrefn sdp sdpb vdd vss tgate_x3
xsbnn botbn vrefp sdn sdnb vdd vss tgate_x3

* n side group A bottom-plate switches, test levels first
xsatn botan vrefn stp stpb vdd vss tgate
xsaun botan vrefp stn stnb vdd vss tgate
xsain botan vinn sin sinb vdd vss tgate
xsapn botan vrefn sdp sdpb vdd vss tgate
xsann botan vrefp sdn sdnb vdd vss tgate

* Reset: outputs on VCM and summing nodes on VCMI, so each Ci keeps VCM - VCMI and both common modes are
* defined while the CMFB control node sits on its bias
xrop outp vcm rst rstb vdd vss tgate
xron outn vcm rst rstb vdd vss tgate
xrsp sump vcmi rst rstb vdd vss tgate
xrsn sumn vcmi rst rstb vdd vss tgate

.ends int1

.subckt rx_div ck rst ck4 ck4b ck2 ck2b vdd vss

* both flip-flops toggle on the falling edge of ck
* the retimed data changes after rising edges of ck, so clocks from the falling edge let deser4 sample late in each bit
* input load about 1.4 fF at typical, strobe wide for the nmos enables of both slaves
Nstrobep strobe ck vdd vdd pmos_lvt nfin=6 m=1
Nstroben strobe ck vss vss nmos_lvt nfin=5 m=1
Nstrobebp strobeb strobe vdd vdd pmos_lvt nfin=4 m=1
Nstrobebn strobeb strobe vss vss nmos_lvt nfin=3 m=1

* next state, cleared while rst is high
Nhalfnextp1 halfnexta rst vdd vdd pmos_lvt nfin=2 m=1
Nhalfnextp2 halfnext halftruth halfnexta vdd pmos_lvt nfin=2 m=1
Nhalfnextn1 halfnext rst vss vss nmos_lvt nfin=1 m=1
Nhalfnextn2 halfnext halftruth vss vss nmos_lvt nfin=1 m=1

* parity is the xnor of both states
Nparityp1 paritya halftruth vdd vdd pmos_lvt nfin=2 m=1
Nparityp2 paritya quartercompl vdd vdd pmos_lvt nfin=2 m=1
Nparityp3 parity halfcompl paritya vdd pmos_lvt nfin=2 m=1
Nparityp4 parity quartertruth paritya vdd pmos_lvt nfin=2 m=1
Nparityn1 parity halftruth parityb vss nmos_lvt nfin=2 m=1
Nparityn2 parityb quartercompl vss vss nmos_lvt nfin=2 m=1
Nparityn3 parity halfcompl parityc vss nmos_lvt nfin=2 m=1
Nparityn4 parityc quartertruth vss vss nmos_lvt nfin=2 m=1
Nquarternextp1 quarternexta rst vdd vdd pmos_lvt nfin=2 m=1
Nquarternextp2 quarternext parity quarternexta vdd pmos_lvt nfin=2 m=1
Nquarternextn1 quarternext rst vss vss nmos_lvt nfin=1 m=1
Nquarternextn2 quarternext parity vss vss nmos_lvt nfin=1 m=1

* half rate master, transparent while strobe low
Nhalfmasterinp halfmastera halfnext vdd vdd pmos_lvt nfin=2 m=1
Nhalfmasterenp halfmasterx strobe halfmastera vdd pmos_lvt nfin=2 m=1
Nhalfmasterenn halfmasterx strobeb halfmasterb vss nmos_lvt nfin=2 m=1
Nhalfmasterinn halfmasterb halfnext vss vss nmos_lvt nfin=2 m=1
Nhalfmasterp halfmaster halfmasterx vdd vdd pmos_lvt nfin=2 m=1
Nhalfmastern halfmaster halfmasterx vss vss nmos_lvt nfin=2 m=1
Nhalfmasterkeepp halfmasterc halfmaster vdd vdd pmos_lvt nfin=1 m=1
Nhalfmasterkeepenp halfmasterx strobeb halfmasterc vdd pmos_lvt nfin=1 m=1
Nhalfmasterkeepenn halfmasterx strobe halfmasterd vss nmos_lvt nfin=1 m=1
Nhalfmasterkeepn halfmasterd halfmaster vss vss nmos_lvt nfin=1 m=1

* half rate dual-rail slave, transparent while strobe high
* both rails leave the master together, so ck4 and ck4b switch together
* the pull-up stacks are enabled by ck itself, one inverter ahead of strobe, to make up for the weaker pmos
* five-fin stacks to hold clock to q within 20 ps at slow
Nhalftruthinp halftrutha halfmasterx vdd vdd pmos_lvt nfin=5 m=1
Nhalftruthenp halftruth ck halftrutha vdd pmos_lvt nfin=5 m=1
Nhalftruthenn halftruth strobe halftruthb vss nmos_lvt nfin=5 m=1
Nhalftruthinn halftruthb halfmasterx vss vss nmos_lvt nfin=5 m=1
Nhalfcomplinp halfcompla halfmaster vdd vdd pmos_lvt nfin=5 m=1
Nhalfcomplenp halfcompl ck halfcompla vdd pmos_lvt nfin=5 m=1
Nhalfcomplenn halfcompl strobe halfcomplb vss nmos_lvt nfin=5 m=1
Nhalfcomplinn halfcomplb halfmaster vss vss nmos_lvt nfin=5 m=1
Nhalftruthkeepp halftruthc halfcompl vdd vdd pmos_lvt nfin=1 m=1
Nhalftruthkeepenp halftruth strobe halftruthc vdd pmos_lvt nfin=1 m=1
Nhalftruthkeepenn halftruth strobeb halftruthd vss nmos_lvt nfin=1 m=1
Nhalftruthkeepn halftruthd halfcompl vss vss nmos_lvt nfin=1 m=1
Nhalfcomplkeepp halfcomplc halftruth vdd vdd pmos_lvt nfin=1 m=1
Nhalfcomplkeepenp halfcompl strobe halfcomplc vdd pmos_lvt nfin=1 m=1
Nhalfcomplkeepenn halfcompl strobeb halfcompld vss nmos_lvt nfin=1 m=1
Nhalfcomplkeepn halfcompld halftruth vss vss nmos_lvt nfin=1 m=1

* quarter rate master
Nquartermasterinp quartermastera quarternext vdd vdd pmos_lvt nfin=2 m=1
Nquartermasterenp quartermasterx strobe quartermastera vdd pmos_lvt nfin=2 m=1
Nquartermasterenn quartermasterx strobeb quartermasterb vss nmos_lvt nfin=2 m=1
Nquartermasterinn quartermasterb quarternext vss vss nmos_lvt nfin=2 m=1
Nquartermasterp quartermaster quartermasterx vdd vdd pmos_lvt nfin=2 m=1
Nquartermastern quartermaster quartermasterx vss vss nmos_lvt nfin=2 m=1
Nquartermasterkeepp quartermasterc quartermaster vdd vdd pmos_lvt nfin=1 m=1
Nquartermasterkeepenp quartermasterx strobeb quartermasterc vdd pmos_lvt nfin=1 m=1
Nquartermasterkeepenn quartermasterx strobe quartermasterd vss nmos_lvt nfin=1 m=1
Nquartermasterkeepn quartermasterd quartermaster vss vss nmos_lvt nfin=1 m=1

* quarter rate dual-rail slave, six-fin stacks for the larger ck2 outputs
Nquartertruthinp quartertrutha quartermasterx vdd vdd pmos_lvt nfin=6 m=1
Nquartertruthenp quartertruth ck quartertrutha vdd pmos_lvt nfin=6 m=1
Nquartertruthenn quartertruth strobe quartertruthb vss nmos_lvt nfin=6 m=1
Nquartertruthinn quartertruthb quartermasterx vss vss nmos_lvt nfin=6 m=1
Nquartercomplinp quartercompla quartermaster vdd vdd pmos_lvt nfin=6 m=1
Nquartercomplenp quartercompl ck quartercompla vdd pmos_lvt nfin=6 m=1
Nquartercomplenn quartercompl strobe quartercomplb vss nmos_lvt nfin=6 m=1
Nquartercomplinn quartercomplb quartermaster vss vss nmos_lvt nfin=6 m=1
Nquartertruthkeepp quartertruthc quartercompl vdd vdd pmos_lvt nfin=1 m=1
Nquartertruthkeepenp quartertruth strobe quartertruthc vdd pmos_lvt nfin=1 m=1
Nquartertruthkeepenn quartertruth strobeb quartertruthd vss nmos_lvt nfin=1 m=1
Nquartertruthkeepn quartertruthd quartercompl vss vss nmos_lvt nfin=1 m=1
Nquartercomplkeepp quartercomplc quartertruth vdd vdd pmos_lvt nfin=1 m=1
Nquartercomplkeepenp quartercompl strobe quartercomplc vdd pmos_lvt nfin=1 m=1
Nquartercomplkeepenn quartercompl strobeb quartercompld vss nmos_lvt nfin=1 m=1
Nquartercomplkeepn quartercompld quartertruth vss vss nmos_lvt nfin=1 m=1

* outputs, each drives the clock inputs of both deserialisers
* ck2 and ck2b are wider because they also drive the logic clock pin
Nck4p ck4 halfcompl vdd vdd pmos_lvt nfin=4 m=1
Nck4n ck4 halfcompl vss vss nmos_lvt nfin=3 m=1
Nck4bp ck4b halftruth vdd vdd pmos_lvt nfin=4 m=1
Nck4bn ck4b halftruth vss vss nmos_lvt nfin=3 m=1
Nck2p ck2 quartercompl vdd vdd pmos_lvt nfin=8 m=1
Nck2n ck2 quartercompl vss vss nmos_lvt nfin=6 m=1
Nck2bp ck2b quartertruth vdd vdd pmos_lvt nfin=8 m=1
Nck2bn ck2b quartertruth vss vss nmos_lvt nfin=6 m=1

Cw_strobe strobe vss {0.15f*cscale}
Cw_strobeb strobeb vss {0.15f*cscale}
Cw_halfnexta halfnexta vss {0.15f*cscale}
Cw_halfnext halfnext vss {0.15f*cscale}
Cw_paritya paritya vss {0.15f*cscale}
Cw_parityb parityb vss {0.15f*cscale}
Cw_parityc parityc vss {0.15f*cscale}
Cw_parity parity vss {0.15f*cscale}
Cw_quarternexta quarternexta vss {0.15f*cscale}
Cw_quarternext quarternext vss {0.15f*cscale}
Cw_halfmastera halfmastera vss {0.15f*cscale}
Cw_halfmasterb halfmasterb vss {0.15f*cscale}
Cw_halfmasterx halfmasterx vss {0.15f*cscale}
Cw_halfmaster halfmaster vss {0.15f*cscale}
Cw_halfmasterc halfmasterc vss {0.15f*cscale}
Cw_halfmasterd halfmasterd vss {0.15f*cscale}
Cw_halftrutha halftrutha vss {0.15f*cscale}
Cw_halftruthb halftruthb vss {0.15f*cscale}
Cw_halftruth halftruth vss {0.15f*cscale}
Cw_halftruthc halftruthc vss {0.15f*cscale}
Cw_halftruthd halftruthd vss {0.15f*cscale}
Cw_halfcompla halfcompla vss {0.15f*cscale}
Cw_halfcomplb halfcomplb vss {0.15f*cscale}
Cw_halfcompl halfcompl vss {0.15f*cscale}
Cw_halfcomplc halfcomplc vss {0.15f*cscale}
Cw_halfcompld halfcompld vss {0.15f*cscale}
Cw_quartermastera quartermastera vss {0.15f*cscale}
Cw_quartermasterb quartermasterb vss {0.15f*cscale}
Cw_quartermasterx quartermasterx vss {0.15f*cscale}
Cw_quartermaster quartermaster vss {0.15f*cscale}
Cw_quartermasterc quartermasterc vss {0.15f*cscale}
Cw_quartermasterd quartermasterd vss {0.15f*cscale}
Cw_quartertrutha quartertrutha vss {0.15f*cscale}
Cw_quartertruthb quartertruthb vss {0.15f*cscale}
Cw_quartertruth quartertruth vss {0.15f*cscale}
Cw_quartertruthc quartertruthc vss {0.15f*cscale}
Cw_quartertruthd quartertruthd vss {0.15f*cscale}
Cw_quartercompla quartercompla vss {0.15f*cscale}
Cw_quartercomplb quartercomplb vss {0.15f*cscale}
Cw_quartercompl quartercompl vss {0.15f*cscale}
Cw_quartercomplc quartercomplc vss {0.15f*cscale}
Cw_quartercompld quartercompld vss {0.15f*cscale}
Cw_ck4 ck4 vss {0.15f*cscale}
Cw_ck4b ck4b vss {0.15f*cscale}
Cw_ck2 ck2 vss {0.15f*cscale}
Cw_ck2b ck2b vss {0.15f*cscale}
.ends rx_div

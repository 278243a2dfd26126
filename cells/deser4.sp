.subckt deser4 d ck4 ck4b ck2 ck2b q0 q1 q2 q3 vdd vss

* sampling clock, the 4 GHz pair through six small inverters and a driver for five latches
* the chain puts the sampling edges about 95 ps after each ckr rising edge at typical, after the latest
* launch of d (70 ps) and ahead of the next bit (135 ps), because rx_div follows the falling edge of ckr
Ndelaytrue1p delaytrue1 ck4b vdd vdd pmos_lvt nfin=1 m=1
Ndelaytrue1n delaytrue1 ck4b vss vss nmos_lvt nfin=1 m=1
Ndelaycompl1p delaycompl1 ck4 vdd vdd pmos_lvt nfin=1 m=1
Ndelaycompl1n delaycompl1 ck4 vss vss nmos_lvt nfin=1 m=1
Ndelaytrue2p delaytrue2 delaytrue1 vdd vdd pmos_lvt nfin=1 m=1
Ndelaytrue2n delaytrue2 delaytrue1 vss vss nmos_lvt nfin=1 m=1
Ndelaycompl2p delaycompl2 delaycompl1 vdd vdd pmos_lvt nfin=1 m=1
Ndelaycompl2n delaycompl2 delaycompl1 vss vss nmos_lvt nfin=1 m=1
Ndelaytrue3p delaytrue3 delaytrue2 vdd vdd pmos_lvt nfin=1 m=1
Ndelaytrue3n delaytrue3 delaytrue2 vss vss nmos_lvt nfin=1 m=1
Ndelaycompl3p delaycompl3 delaycompl2 vdd vdd pmos_lvt nfin=1 m=1
Ndelaycompl3n delaycompl3 delaycompl2 vss vss nmos_lvt nfin=1 m=1
Ndelaytrue4p delaytrue4 delaytrue3 vdd vdd pmos_lvt nfin=1 m=1
Ndelaytrue4n delaytrue4 delaytrue3 vss vss nmos_lvt nfin=1 m=1
Ndelaycompl4p delaycompl4 delaycompl3 vdd vdd pmos_lvt nfin=1 m=1
Ndelaycompl4n delaycompl4 delaycompl3 vss vss nmos_lvt nfin=1 m=1
Ndelaytrue5p delaytrue5 delaytrue4 vdd vdd pmos_lvt nfin=1 m=1
Ndelaytrue5n delaytrue5 delaytrue4 vss vss nmos_lvt nfin=1 m=1
Ndelaycompl5p delaycompl5 delaycompl4 vdd vdd pmos_lvt nfin=1 m=1
Ndelaycompl5n delaycompl5 delaycompl4 vss vss nmos_lvt nfin=1 m=1
Ndelaytrue6p delaytrue6 delaytrue5 vdd vdd pmos_lvt nfin=1 m=1
Ndelaytrue6n delaytrue6 delaytrue5 vss vss nmos_lvt nfin=1 m=1
Ndelaycompl6p delaycompl6 delaycompl5 vdd vdd pmos_lvt nfin=1 m=1
Ndelaycompl6n delaycompl6 delaycompl5 vss vss nmos_lvt nfin=1 m=1
Nsampletruep sample delaytrue6 vdd vdd pmos_lvt nfin=3 m=1
Nsampletruen sample delaytrue6 vss vss nmos_lvt nfin=2 m=1
Nsamplecomplp sampleb delaycompl6 vdd vdd pmos_lvt nfin=3 m=1
Nsamplecompln sampleb delaycompl6 vss vss nmos_lvt nfin=2 m=1

* word clock, two stages so each deserialiser loads ck2 with one small gate
Nwordinputp wordinput ck2 vdd vdd pmos_lvt nfin=1 m=1
Nwordinputn wordinput ck2 vss vss nmos_lvt nfin=1 m=1
Nwordbinputp wordbinput ck2b vdd vdd pmos_lvt nfin=1 m=1
Nwordbinputn wordbinput ck2b vss vss nmos_lvt nfin=1 m=1
Nwordp word wordinput vdd vdd pmos_lvt nfin=3 m=1
Nwordn word wordinput vss vss nmos_lvt nfin=2 m=1
Nwordbp wordb wordbinput vdd vdd pmos_lvt nfin=3 m=1
Nwordbn wordb wordbinput vss vss nmos_lvt nfin=2 m=1

* first rank, bit taken on the rising sampling edge
Nrisemasterinp risemastera d vdd vdd pmos_lvt nfin=2 m=1
Nrisemasterenp risemasterx sample risemastera vdd pmos_lvt nfin=2 m=1
Nrisemasterenn risemasterx sampleb risemasterb vss nmos_lvt nfin=2 m=1
Nrisemasterinn risemasterb d vss vss nmos_lvt nfin=2 m=1
Nrisemasterp risemaster risemasterx vdd vdd pmos_lvt nfin=2 m=1
Nrisemastern risemaster risemasterx vss vss nmos_lvt nfin=2 m=1
Nrisemasterkeepp risemasterc risemaster vdd vdd pmos_lvt nfin=1 m=1
Nrisemasterkeepenp risemasterx sampleb risemasterc vdd pmos_lvt nfin=1 m=1
Nrisemasterkeepenn risemasterx sample risemasterd vss nmos_lvt nfin=1 m=1
Nrisemasterkeepn risemasterd risemaster vss vss nmos_lvt nfin=1 m=1
Nriseslaveinp riseslavea risemaster vdd vdd pmos_lvt nfin=1 m=1
Nriseslaveenp riseslavex sampleb riseslavea vdd pmos_lvt nfin=1 m=1
Nriseslaveenn riseslavex sample riseslaveb vss nmos_lvt nfin=1 m=1
Nriseslaveinn riseslaveb risemaster vss vss nmos_lvt nfin=1 m=1
Nriseslavep riseslave riseslavex vdd vdd pmos_lvt nfin=1 m=1
Nriseslaven riseslave riseslavex vss vss nmos_lvt nfin=1 m=1
Nriseslavekeepp riseslavec riseslave vdd vdd pmos_lvt nfin=1 m=1
Nriseslavekeepenp riseslavex sample riseslavec vdd pmos_lvt nfin=1 m=1
Nriseslavekeepenn riseslavex sampleb riseslaved vss nmos_lvt nfin=1 m=1
Nriseslavekeepn riseslaved riseslave vss vss nmos_lvt nfin=1 m=1

* first rank, bit taken on the falling sampling edge, then moved to the rising edge
Nfallmasterinp fallmastera d vdd vdd pmos_lvt nfin=2 m=1
Nfallmasterenp fallmasterx sampleb fallmastera vdd pmos_lvt nfin=2 m=1
Nfallmasterenn fallmasterx sample fallmasterb vss nmos_lvt nfin=2 m=1
Nfallmasterinn fallmasterb d vss vss nmos_lvt nfin=2 m=1
Nfallmasterp fallmaster fallmasterx vdd vdd pmos_lvt nfin=2 m=1
Nfallmastern fallmaster fallmasterx vss vss nmos_lvt nfin=2 m=1
Nfallmasterkeepp fallmasterc fallmaster vdd vdd pmos_lvt nfin=1 m=1
Nfallmasterkeepenp fallmasterx sample fallmasterc vdd pmos_lvt nfin=1 m=1
Nfallmasterkeepenn fallmasterx sampleb fallmasterd vss nmos_lvt nfin=1 m=1
Nfallmasterkeepn fallmasterd fallmaster vss vss nmos_lvt nfin=1 m=1
Nfallslaveinp fallslavea fallmaster vdd vdd pmos_lvt nfin=1 m=1
Nfallslaveenp fallslavex sample fallslavea vdd pmos_lvt nfin=1 m=1
Nfallslaveenn fallslavex sampleb fallslaveb vss nmos_lvt nfin=1 m=1
Nfallslaveinn fallslaveb fallmaster vss vss nmos_lvt nfin=1 m=1
Nfallslavep fallslave fallslavex vdd vdd pmos_lvt nfin=1 m=1
Nfallslaven fallslave fallslavex vss vss nmos_lvt nfin=1 m=1
Nfallslavekeepp fallslavec fallslave vdd vdd pmos_lvt nfin=1 m=1
Nfallslavekeepenp fallslavex sampleb fallslavec vdd pmos_lvt nfin=1 m=1
Nfallslavekeepenn fallslavex sample fallslaved vss nmos_lvt nfin=1 m=1
Nfallslavekeepn fallslaved fallslave vss vss nmos_lvt nfin=1 m=1
Nfallaligninp fallaligna fallslave vdd vdd pmos_lvt nfin=1 m=1
Nfallalignenp fallalignx sampleb fallaligna vdd pmos_lvt nfin=1 m=1
Nfallalignenn fallalignx sample fallalignb vss nmos_lvt nfin=1 m=1
Nfallaligninn fallalignb fallslave vss vss nmos_lvt nfin=1 m=1
Nfallalignp fallalign fallalignx vdd vdd pmos_lvt nfin=1 m=1
Nfallalignn fallalign fallalignx vss vss nmos_lvt nfin=1 m=1
Nfallalignkeepp fallalignc fallalign vdd vdd pmos_lvt nfin=1 m=1
Nfallalignkeepenp fallalignx sample fallalignc vdd pmos_lvt nfin=1 m=1
Nfallalignkeepenn fallalignx sampleb fallalignd vss nmos_lvt nfin=1 m=1
Nfallalignkeepn fallalignd fallalign vss vss nmos_lvt nfin=1 m=1

* second rank, one-fin latches at 2 GHz
* earliest bit, taken on the falling word edge
Nfirstmasterinp firstmastera fallalign vdd vdd pmos_lvt nfin=1 m=1
Nfirstmasterenp firstmasterx wordb firstmastera vdd pmos_lvt nfin=1 m=1
Nfirstmasterenn firstmasterx word firstmasterb vss nmos_lvt nfin=1 m=1
Nfirstmasterinn firstmasterb fallalign vss vss nmos_lvt nfin=1 m=1
Nfirstmasterp firstmaster firstmasterx vdd vdd pmos_lvt nfin=1 m=1
Nfirstmastern firstmaster firstmasterx vss vss nmos_lvt nfin=1 m=1
Nfirstmasterkeepp firstmasterc firstmaster vdd vdd pmos_lvt nfin=1 m=1
Nfirstmasterkeepenp firstmasterx word firstmasterc vdd pmos_lvt nfin=1 m=1
Nfirstmasterkeepenn firstmasterx wordb firstmasterd vss nmos_lvt nfin=1 m=1
Nfirstmasterkeepn firstmasterd firstmaster vss vss nmos_lvt nfin=1 m=1
Nfirstslaveinp firstslavea firstmaster vdd vdd pmos_lvt nfin=1 m=1
Nfirstslaveenp firstslavex word firstslavea vdd pmos_lvt nfin=1 m=1
Nfirstslaveenn firstslavex wordb firstslaveb vss nmos_lvt nfin=1 m=1
Nfirstslaveinn firstslaveb firstmaster vss vss nmos_lvt nfin=1 m=1
Nfirstslavep firstslave firstslavex vdd vdd pmos_lvt nfin=1 m=1
Nfirstslaven firstslave firstslavex vss vss nmos_lvt nfin=1 m=1
Nfirstslavekeepp firstslavec firstslave vdd vdd pmos_lvt nfin=1 m=1
Nfirstslavekeepenp firstslavex wordb firstslavec vdd pmos_lvt nfin=1 m=1
Nfirstslavekeepenn firstslavex word firstslaved vss nmos_lvt nfin=1 m=1
Nfirstslavekeepn firstslaved firstslave vss vss nmos_lvt nfin=1 m=1
Nfirstaligninp firstaligna firstslave vdd vdd pmos_lvt nfin=1 m=1
Nfirstalignenp firstalignx wordb firstaligna vdd pmos_lvt nfin=1 m=1
Nfirstalignenn firstalignx word firstalignb vss nmos_lvt nfin=1 m=1
Nfirstaligninn firstalignb firstslave vss vss nmos_lvt nfin=1 m=1
Nfirstalignp firstalign firstalignx vdd vdd pmos_lvt nfin=1 m=1
Nfirstalignn firstalign firstalignx vss vss nmos_lvt nfin=1 m=1
Nfirstalignkeepp firstalignc firstalign vdd vdd pmos_lvt nfin=1 m=1
Nfirstalignkeepenp firstalignx word firstalignc vdd pmos_lvt nfin=1 m=1
Nfirstalignkeepenn firstalignx wordb firstalignd vss nmos_lvt nfin=1 m=1
Nfirstalignkeepn firstalignd firstalign vss vss nmos_lvt nfin=1 m=1

* second bit
Nsecondmasterinp secondmastera riseslave vdd vdd pmos_lvt nfin=1 m=1
Nsecondmasterenp secondmasterx wordb secondmastera vdd pmos_lvt nfin=1 m=1
Nsecondmasterenn secondmasterx word secondmasterb vss nmos_lvt nfin=1 m=1
Nsecondmasterinn secondmasterb riseslave vss vss nmos_lvt nfin=1 m=1
Nsecondmasterp secondmaster secondmasterx vdd vdd pmos_lvt nfin=1 m=1
Nsecondmastern secondmaster secondmasterx vss vss nmos_lvt nfin=1 m=1
Nsecondmasterkeepp secondmasterc secondmaster vdd vdd pmos_lvt nfin=1 m=1
Nsecondmasterkeepenp secondmasterx word secondmasterc vdd pmos_lvt nfin=1 m=1
Nsecondmasterkeepenn secondmasterx wordb secondmasterd vss nmos_lvt nfin=1 m=1
Nsecondmasterkeepn secondmasterd secondmaster vss vss nmos_lvt nfin=1 m=1
Nsecondslaveinp secondslavea secondmaster vdd vdd pmos_lvt nfin=1 m=1
Nsecondslaveenp secondslavex word secondslavea vdd pmos_lvt nfin=1 m=1
Nsecondslaveenn secondslavex wordb secondslaveb vss nmos_lvt nfin=1 m=1
Nsecondslaveinn secondslaveb secondmaster vss vss nmos_lvt nfin=1 m=1
Nsecondslavep secondslave secondslavex vdd vdd pmos_lvt nfin=1 m=1
Nsecondslaven secondslave secondslavex vss vss nmos_lvt nfin=1 m=1
Nsecondslavekeepp secondslavec secondslave vdd vdd pmos_lvt nfin=1 m=1
Nsecondslavekeepenp secondslavex wordb secondslavec vdd pmos_lvt nfin=1 m=1
Nsecondslavekeepenn secondslavex word secondslaved vss nmos_lvt nfin=1 m=1
Nsecondslavekeepn secondslaved secondslave vss vss nmos_lvt nfin=1 m=1
Nsecondaligninp secondaligna secondslave vdd vdd pmos_lvt nfin=1 m=1
Nsecondalignenp secondalignx wordb secondaligna vdd pmos_lvt nfin=1 m=1
Nsecondalignenn secondalignx word secondalignb vss nmos_lvt nfin=1 m=1
Nsecondaligninn secondalignb secondslave vss vss nmos_lvt nfin=1 m=1
Nsecondalignp secondalign secondalignx vdd vdd pmos_lvt nfin=1 m=1
Nsecondalignn secondalign secondalignx vss vss nmos_lvt nfin=1 m=1
Nsecondalignkeepp secondalignc secondalign vdd vdd pmos_lvt nfin=1 m=1
Nsecondalignkeepenp secondalignx word secondalignc vdd pmos_lvt nfin=1 m=1
Nsecondalignkeepenn secondalignx wordb secondalignd vss nmos_lvt nfin=1 m=1
Nsecondalignkeepn secondalignd secondalign vss vss nmos_lvt nfin=1 m=1

* third bit, taken on the rising word edge
Nthirdmasterinp thirdmastera fallalign vdd vdd pmos_lvt nfin=1 m=1
Nthirdmasterenp thirdmasterx word thirdmastera vdd pmos_lvt nfin=1 m=1
Nthirdmasterenn thirdmasterx wordb thirdmasterb vss nmos_lvt nfin=1 m=1
Nthirdmasterinn thirdmasterb fallalign vss vss nmos_lvt nfin=1 m=1
Nthirdmasterp thirdmaster thirdmasterx vdd vdd pmos_lvt nfin=1 m=1
Nthirdmastern thirdmaster thirdmasterx vss vss nmos_lvt nfin=1 m=1
Nthirdmasterkeepp thirdmasterc thirdmaster vdd vdd pmos_lvt nfin=1 m=1
Nthirdmasterkeepenp thirdmasterx wordb thirdmasterc vdd pmos_lvt nfin=1 m=1
Nthirdmasterkeepenn thirdmasterx word thirdmasterd vss nmos_lvt nfin=1 m=1
Nthirdmasterkeepn thirdmasterd thirdmaster vss vss nmos_lvt nfin=1 m=1
Nthirdslaveinp thirdslavea thirdmaster vdd vdd pmos_lvt nfin=1 m=1
Nthirdslaveenp thirdslavex wordb thirdslavea vdd pmos_lvt nfin=1 m=1
Nthirdslaveenn thirdslavex word thirdslaveb vss nmos_lvt nfin=1 m=1
Nthirdslaveinn thirdslaveb thirdmaster vss vss nmos_lvt nfin=1 m=1
Nthirdslavep thirdslave thirdslavex vdd vdd pmos_lvt nfin=1 m=1
Nthirdslaven thirdslave thirdslavex vss vss nmos_lvt nfin=1 m=1
Nthirdslavekeepp thirdslavec thirdslave vdd vdd pmos_lvt nfin=1 m=1
Nthirdslavekeepenp thirdslavex word thirdslavec vdd pmos_lvt nfin=1 m=1
Nthirdslavekeepenn thirdslavex wordb thirdslaved vss nmos_lvt nfin=1 m=1
Nthirdslavekeepn thirdslaved thirdslave vss vss nmos_lvt nfin=1 m=1

* latest bit
Nfourthmasterinp fourthmastera riseslave vdd vdd pmos_lvt nfin=1 m=1
Nfourthmasterenp fourthmasterx word fourthmastera vdd pmos_lvt nfin=1 m=1
Nfourthmasterenn fourthmasterx wordb fourthmasterb vss nmos_lvt nfin=1 m=1
Nfourthmasterinn fourthmasterb riseslave vss vss nmos_lvt nfin=1 m=1
Nfourthmasterp fourthmaster fourthmasterx vdd vdd pmos_lvt nfin=1 m=1
Nfourthmastern fourthmaster fourthmasterx vss vss nmos_lvt nfin=1 m=1
Nfourthmasterkeepp fourthmasterc fourthmaster vdd vdd pmos_lvt nfin=1 m=1
Nfourthmasterkeepenp fourthmasterx wordb fourthmasterc vdd pmos_lvt nfin=1 m=1
Nfourthmasterkeepenn fourthmasterx word fourthmasterd vss nmos_lvt nfin=1 m=1
Nfourthmasterkeepn fourthmasterd fourthmaster vss vss nmos_lvt nfin=1 m=1
Nfourthslaveinp fourthslavea fourthmaster vdd vdd pmos_lvt nfin=1 m=1
Nfourthslaveenp fourthslavex wordb fourthslavea vdd pmos_lvt nfin=1 m=1
Nfourthslaveenn fourthslavex word fourthslaveb vss nmos_lvt nfin=1 m=1
Nfourthslaveinn fourthslaveb fourthmaster vss vss nmos_lvt nfin=1 m=1
Nfourthslavep fourthslave fourthslavex vdd vdd pmos_lvt nfin=1 m=1
Nfourthslaven fourthslave fourthslavex vss vss nmos_lvt nfin=1 m=1
Nfourthslavekeepp fourthslavec fourthslave vdd vdd pmos_lvt nfin=1 m=1
Nfourthslavekeepenp fourthslavex word fourthslavec vdd pmos_lvt nfin=1 m=1
Nfourthslavekeepenn fourthslavex wordb fourthslaved vss nmos_lvt nfin=1 m=1
Nfourthslavekeepn fourthslaved fourthslave vss vss nmos_lvt nfin=1 m=1

* outputs, all four change just after the rising word edge
* bit order: q0 earliest, q3 latest
Nq0p q0 firstalignx vdd vdd pmos_lvt nfin=2 m=1
Nq0n q0 firstalignx vss vss nmos_lvt nfin=2 m=1
Nq1p q1 secondalignx vdd vdd pmos_lvt nfin=2 m=1
Nq1n q1 secondalignx vss vss nmos_lvt nfin=2 m=1
Nq2p q2 thirdslavex vdd vdd pmos_lvt nfin=2 m=1
Nq2n q2 thirdslavex vss vss nmos_lvt nfin=2 m=1
Nq3p q3 fourthslavex vdd vdd pmos_lvt nfin=2 m=1
Nq3n q3 fourthslavex vss vss nmos_lvt nfin=2 m=1

Cw_delaytrue1 delaytrue1 vss {0.15f*cscale}
Cw_delaycompl1 delaycompl1 vss {0.15f*cscale}
Cw_delaytrue2 delaytrue2 vss {0.15f*cscale}
Cw_delaycompl2 delaycompl2 vss {0.15f*cscale}
Cw_delaytrue3 delaytrue3 vss {0.15f*cscale}
Cw_delaycompl3 delaycompl3 vss {0.15f*cscale}
Cw_delaytrue4 delaytrue4 vss {0.15f*cscale}
Cw_delaycompl4 delaycompl4 vss {0.15f*cscale}
Cw_delaytrue5 delaytrue5 vss {0.15f*cscale}
Cw_delaycompl5 delaycompl5 vss {0.15f*cscale}
Cw_delaytrue6 delaytrue6 vss {0.15f*cscale}
Cw_delaycompl6 delaycompl6 vss {0.15f*cscale}
Cw_sample sample vss {0.15f*cscale}
Cw_sampleb sampleb vss {0.15f*cscale}
Cw_wordinput wordinput vss {0.15f*cscale}
Cw_wordbinput wordbinput vss {0.15f*cscale}
Cw_word word vss {0.15f*cscale}
Cw_wordb wordb vss {0.15f*cscale}
Cw_risemastera risemastera vss {0.15f*cscale}
Cw_risemasterb risemasterb vss {0.15f*cscale}
Cw_risemasterx risemasterx vss {0.15f*cscale}
Cw_risemaster risemaster vss {0.15f*cscale}
Cw_risemasterc risemasterc vss {0.15f*cscale}
Cw_risemasterd risemasterd vss {0.15f*cscale}
Cw_riseslavea riseslavea vss {0.15f*cscale}
Cw_riseslaveb riseslaveb vss {0.15f*cscale}
Cw_riseslavex riseslavex vss {0.15f*cscale}
Cw_riseslave riseslave vss {0.15f*cscale}
Cw_riseslavec riseslavec vss {0.15f*cscale}
Cw_riseslaved riseslaved vss {0.15f*cscale}
Cw_fallmastera fallmastera vss {0.15f*cscale}
Cw_fallmasterb fallmasterb vss {0.15f*cscale}
Cw_fallmasterx fallmasterx vss {0.15f*cscale}
Cw_fallmaster fallmaster vss {0.15f*cscale}
Cw_fallmasterc fallmasterc vss {0.15f*cscale}
Cw_fallmasterd fallmasterd vss {0.15f*cscale}
Cw_fallslavea fallslavea vss {0.15f*cscale}
Cw_fallslaveb fallslaveb vss {0.15f*cscale}
Cw_fallslavex fallslavex vss {0.15f*cscale}
Cw_fallslave fallslave vss {0.15f*cscale}
Cw_fallslavec fallslavec vss {0.15f*cscale}
Cw_fallslaved fallslaved vss {0.15f*cscale}
Cw_fallaligna fallaligna vss {0.15f*cscale}
Cw_fallalignb fallalignb vss {0.15f*cscale}
Cw_fallalignx fallalignx vss {0.15f*cscale}
Cw_fallalign fallalign vss {0.15f*cscale}
Cw_fallalignc fallalignc vss {0.15f*cscale}
Cw_fallalignd fallalignd vss {0.15f*cscale}
Cw_firstmastera firstmastera vss {0.15f*cscale}
Cw_firstmasterb firstmasterb vss {0.15f*cscale}
Cw_firstmasterx firstmasterx vss {0.15f*cscale}
Cw_firstmaster firstmaster vss {0.15f*cscale}
Cw_firstmasterc firstmasterc vss {0.15f*cscale}
Cw_firstmasterd firstmasterd vss {0.15f*cscale}
Cw_firstslavea firstslavea vss {0.15f*cscale}
Cw_firstslaveb firstslaveb vss {0.15f*cscale}
Cw_firstslavex firstslavex vss {0.15f*cscale}
Cw_firstslave firstslave vss {0.15f*cscale}
Cw_firstslavec firstslavec vss {0.15f*cscale}
Cw_firstslaved firstslaved vss {0.15f*cscale}
Cw_firstaligna firstaligna vss {0.15f*cscale}
Cw_firstalignb firstalignb vss {0.15f*cscale}
Cw_firstalignx firstalignx vss {0.15f*cscale}
Cw_firstalign firstalign vss {0.15f*cscale}
Cw_firstalignc firstalignc vss {0.15f*cscale}
Cw_firstalignd firstalignd vss {0.15f*cscale}
Cw_secondmastera secondmastera vss {0.15f*cscale}
Cw_secondmasterb secondmasterb vss {0.15f*cscale}
Cw_secondmasterx secondmasterx vss {0.15f*cscale}
Cw_secondmaster secondmaster vss {0.15f*cscale}
Cw_secondmasterc secondmasterc vss {0.15f*cscale}
Cw_secondmasterd secondmasterd vss {0.15f*cscale}
Cw_secondslavea secondslavea vss {0.15f*cscale}
Cw_secondslaveb secondslaveb vss {0.15f*cscale}
Cw_secondslavex secondslavex vss {0.15f*cscale}
Cw_secondslave secondslave vss {0.15f*cscale}
Cw_secondslavec secondslavec vss {0.15f*cscale}
Cw_secondslaved secondslaved vss {0.15f*cscale}
Cw_secondaligna secondaligna vss {0.15f*cscale}
Cw_secondalignb secondalignb vss {0.15f*cscale}
Cw_secondalignx secondalignx vss {0.15f*cscale}
Cw_secondalign secondalign vss {0.15f*cscale}
Cw_secondalignc secondalignc vss {0.15f*cscale}
Cw_secondalignd secondalignd vss {0.15f*cscale}
Cw_thirdmastera thirdmastera vss {0.15f*cscale}
Cw_thirdmasterb thirdmasterb vss {0.15f*cscale}
Cw_thirdmasterx thirdmasterx vss {0.15f*cscale}
Cw_thirdmaster thirdmaster vss {0.15f*cscale}
Cw_thirdmasterc thirdmasterc vss {0.15f*cscale}
Cw_thirdmasterd thirdmasterd vss {0.15f*cscale}
Cw_thirdslavea thirdslavea vss {0.15f*cscale}
Cw_thirdslaveb thirdslaveb vss {0.15f*cscale}
Cw_thirdslavex thirdslavex vss {0.15f*cscale}
Cw_thirdslave thirdslave vss {0.15f*cscale}
Cw_thirdslavec thirdslavec vss {0.15f*cscale}
Cw_thirdslaved thirdslaved vss {0.15f*cscale}
Cw_fourthmastera fourthmastera vss {0.15f*cscale}
Cw_fourthmasterb fourthmasterb vss {0.15f*cscale}
Cw_fourthmasterx fourthmasterx vss {0.15f*cscale}
Cw_fourthmaster fourthmaster vss {0.15f*cscale}
Cw_fourthmasterc fourthmasterc vss {0.15f*cscale}
Cw_fourthmasterd fourthmasterd vss {0.15f*cscale}
Cw_fourthslavea fourthslavea vss {0.15f*cscale}
Cw_fourthslaveb fourthslaveb vss {0.15f*cscale}
Cw_fourthslavex fourthslavex vss {0.15f*cscale}
Cw_fourthslave fourthslave vss {0.15f*cscale}
Cw_fourthslavec fourthslavec vss {0.15f*cscale}
Cw_fourthslaved fourthslaved vss {0.15f*cscale}
Cw_q0 q0 vss {0.15f*cscale}
Cw_q1 q1 vss {0.15f*cscale}
Cw_q2 q2 vss {0.15f*cscale}
Cw_q3 q3 vss {0.15f*cscale}
.ends deser4

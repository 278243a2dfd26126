.subckt tx_div2 ck ckb rst q qb vdd vss

* toggle input, held low while rst is high so q settles to 0
Nnextp1 nexta rst vdd vdd pmos_lvt nfin=2 m=1
Nnextp2 next truth nexta vdd pmos_lvt nfin=2 m=1
Nnextn1 next rst vss vss nmos_lvt nfin=1 m=1
Nnextn2 next truth vss vss nmos_lvt nfin=1 m=1

* master, transparent while ck low
Nmasterinp mastera next vdd vdd pmos_lvt nfin=2 m=1
Nmasterenp mastern ck mastera vdd pmos_lvt nfin=2 m=1
Nmasterenn mastern ckb masterb vss nmos_lvt nfin=2 m=1
Nmasterinn masterb next vss vss nmos_lvt nfin=2 m=1
* drives the slave input pair
Nmasterp masterm mastern vdd vdd pmos_lvt nfin=4 m=1
Nmastern masterm mastern vss vss nmos_lvt nfin=3 m=1
Nmasterkeepp masterc masterm vdd vdd pmos_lvt nfin=1 m=1
Nmasterkeepenp mastern ckb masterc vdd pmos_lvt nfin=1 m=1
Nmasterkeepenn mastern ck masterd vss nmos_lvt nfin=1 m=1
Nmasterkeepn masterd masterm vss vss nmos_lvt nfin=1 m=1

* dual-rail slave, transparent while ck high, sized to drive the output stage
* both rails leave the master together, so q and qb switch together
Ntruthinp trutha mastern vdd vdd pmos_lvt nfin=4 m=3
Ntruthenp truth ckb trutha vdd pmos_lvt nfin=4 m=3
Ntruthenn truth ck truthb vss nmos_lvt nfin=3 m=3
Ntruthinn truthb mastern vss vss nmos_lvt nfin=3 m=3
Ncomplinp compla masterm vdd vdd pmos_lvt nfin=4 m=3
Ncomplenp compl ckb compla vdd pmos_lvt nfin=4 m=3
Ncomplenn compl ck complb vss nmos_lvt nfin=3 m=3
Ncomplinn complb masterm vss vss nmos_lvt nfin=3 m=3

* slave keepers, cross-coupled while ck low
Ntruthkeepp truthc compl vdd vdd pmos_lvt nfin=1 m=1
Ntruthkeepenp truth ck truthc vdd pmos_lvt nfin=1 m=1
Ntruthkeepenn truth ckb truthd vss nmos_lvt nfin=1 m=1
Ntruthkeepn truthd compl vss vss nmos_lvt nfin=1 m=1
Ncomplkeepp complc truth vdd vdd pmos_lvt nfin=1 m=1
Ncomplkeepenp compl ck complc vdd pmos_lvt nfin=1 m=1
Ncomplkeepenn compl ckb compld vss nmos_lvt nfin=1 m=1
Ncomplkeepn compld truth vss vss nmos_lvt nfin=1 m=1

* rst also clears the slave directly, because the second divider sees no clock edge while the first one is held
Ntruthreset truth rst vss vss nmos_lvt nfin=2 m=1

* outputs, each drives up to four mux clock pins
Nqp q compl vdd vdd pmos_lvt nfin=4 m=5
Nqn q compl vss vss nmos_lvt nfin=3 m=5
Nqbp qb truth vdd vdd pmos_lvt nfin=4 m=5
Nqbn qb truth vss vss nmos_lvt nfin=3 m=5

Cw_nexta nexta vss {0.15f*cscale}
Cw_next next vss {0.15f*cscale}
Cw_mastera mastera vss {0.15f*cscale}
Cw_masterb masterb vss {0.15f*cscale}
Cw_mastern mastern vss {0.15f*cscale}
Cw_masterm masterm vss {0.15f*cscale}
Cw_masterc masterc vss {0.15f*cscale}
Cw_masterd masterd vss {0.15f*cscale}
Cw_trutha trutha vss {0.15f*cscale}
Cw_truthb truthb vss {0.15f*cscale}
Cw_truth truth vss {0.15f*cscale}
Cw_truthc truthc vss {0.15f*cscale}
Cw_truthd truthd vss {0.15f*cscale}
Cw_compla compla vss {0.15f*cscale}
Cw_complb complb vss {0.15f*cscale}
Cw_compl compl vss {0.15f*cscale}
Cw_complc complc vss {0.15f*cscale}
Cw_compld compld vss {0.15f*cscale}
Cw_q q vss {0.15f*cscale}
Cw_qb qb vss {0.15f*cscale}
.ends tx_div2

.subckt tx_mux2 d0 d1 ck ckb q vdd vss

* d0 and d1 are both sampled at the rising edge of ck
* d0 goes out in the high half that follows, d1 in the low half after it

* d0 latch, transparent while ck low
Nzeroinp zeroa d0 vdd vdd pmos_lvt nfin=2 m=1
Nzeroenp zeron ck zeroa vdd pmos_lvt nfin=2 m=1
Nzeroenn zeron ckb zerob vss nmos_lvt nfin=2 m=1
Nzeroinn zerob d0 vss vss nmos_lvt nfin=2 m=1
Nzerop zerom zeron vdd vdd pmos_lvt nfin=2 m=1
Nzeron zerom zeron vss vss nmos_lvt nfin=2 m=1
* weak keeper
Nzerokeepp zeroc zerom vdd vdd pmos_lvt nfin=1 m=1
Nzerokeepenp zeron ckb zeroc vdd pmos_lvt nfin=1 m=1
Nzerokeepenn zeron ck zerod vss nmos_lvt nfin=1 m=1
Nzerokeepn zerod zerom vss vss nmos_lvt nfin=1 m=1

* d1 master, transparent while ck low
Nmasterinp mastera d1 vdd vdd pmos_lvt nfin=2 m=1
Nmasterenp mastern ck mastera vdd pmos_lvt nfin=2 m=1
Nmasterenn mastern ckb masterb vss nmos_lvt nfin=2 m=1
Nmasterinn masterb d1 vss vss nmos_lvt nfin=2 m=1
Nmasterp masterm mastern vdd vdd pmos_lvt nfin=2 m=1
Nmastern masterm mastern vss vss nmos_lvt nfin=2 m=1
Nmasterkeepp masterc masterm vdd vdd pmos_lvt nfin=1 m=1
Nmasterkeepenp mastern ckb masterc vdd pmos_lvt nfin=1 m=1
Nmasterkeepenn mastern ck masterd vss nmos_lvt nfin=1 m=1
Nmasterkeepn masterd masterm vss vss nmos_lvt nfin=1 m=1

* d1 slave, transparent while ck high
Nslaveinp slavea masterm vdd vdd pmos_lvt nfin=2 m=1
Nslaveenp slaven ckb slavea vdd pmos_lvt nfin=2 m=1
Nslaveenn slaven ck slaveb vss nmos_lvt nfin=2 m=1
Nslaveinn slaveb masterm vss vss nmos_lvt nfin=2 m=1
Nslavep slavem slaven vdd vdd pmos_lvt nfin=2 m=1
Nslaven slavem slaven vss vss nmos_lvt nfin=2 m=1
Nslavekeepp slavec slavem vdd vdd pmos_lvt nfin=1 m=1
Nslavekeepenp slaven ck slavec vdd pmos_lvt nfin=1 m=1
Nslavekeepenn slaven ckb slaved vss nmos_lvt nfin=1 m=1
Nslavekeepn slaved slavem vss vss nmos_lvt nfin=1 m=1

* select d0 while ck high
* clock devices next to the output node for a short clock to q
Nselzeroinp selzeroa zerom vdd vdd pmos_lvt nfin=4 m=1
Nselzeroenp select ckb selzeroa vdd pmos_lvt nfin=4 m=1
Nselzeroenn select ck selzerob vss nmos_lvt nfin=4 m=1
Nselzeroinn selzerob zerom vss vss nmos_lvt nfin=4 m=1

* select d1 while ck low
Nseloneinp selonea slavem vdd vdd pmos_lvt nfin=4 m=1
Nseloneenp select ck selonea vdd pmos_lvt nfin=4 m=1
Nseloneenn select ckb seloneb vss nmos_lvt nfin=4 m=1
Nseloneinn seloneb slavem vss vss nmos_lvt nfin=4 m=1

* output buffer, sized for the driver input
Noutp q select vdd vdd pmos_lvt nfin=4 m=1
Noutn q select vss vss nmos_lvt nfin=3 m=1

Cw_zeroa zeroa vss {0.15f*cscale}
Cw_zerob zerob vss {0.15f*cscale}
Cw_zeron zeron vss {0.15f*cscale}
Cw_zerom zerom vss {0.15f*cscale}
Cw_zeroc zeroc vss {0.15f*cscale}
Cw_zerod zerod vss {0.15f*cscale}
Cw_mastera mastera vss {0.15f*cscale}
Cw_masterb masterb vss {0.15f*cscale}
Cw_mastern mastern vss {0.15f*cscale}
Cw_masterm masterm vss {0.15f*cscale}
Cw_masterc masterc vss {0.15f*cscale}
Cw_masterd masterd vss {0.15f*cscale}
Cw_slavea slavea vss {0.15f*cscale}
Cw_slaveb slaveb vss {0.15f*cscale}
Cw_slaven slaven vss {0.15f*cscale}
Cw_slavem slavem vss {0.15f*cscale}
Cw_slavec slavec vss {0.15f*cscale}
Cw_slaved slaved vss {0.15f*cscale}
Cw_selzeroa selzeroa vss {0.15f*cscale}
Cw_selzerob selzerob vss {0.15f*cscale}
Cw_selonea selonea vss {0.15f*cscale}
Cw_seloneb seloneb vss {0.15f*cscale}
Cw_select select vss {0.15f*cscale}
Cw_q q vss {0.15f*cscale}
.ends tx_mux2

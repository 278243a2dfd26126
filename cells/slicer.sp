.subckt slicer in ref ck t5 t4 t3 t2 t1 t0 q qb vdd vss

* clocked tail and input pair
* slvt pair for overdrive at 0.35 V, widths resolve 15 mV in about 35 ps at slow
Ntail tail ck vss vss nmos_lvt nfin=14 m=1
Ninput p in tail vss nmos_slvt nfin=10 m=1
Nreference n refgate tail vss nmos_slvt nfin=10 m=1

* regeneration
Nlatchp xm xp p vss nmos_lvt nfin=6 m=1
Nlatchn xp xm n vss nmos_lvt nfin=6 m=1
Nloadp xm xp vdd vdd pmos_lvt nfin=4 m=1
Nloadn xp xm vdd vdd pmos_lvt nfin=4 m=1

* precharge while ck is low
Nresetxm xm ck vdd vdd pmos_lvt nfin=2 m=1
Nresetxp xp ck vdd vdd pmos_lvt nfin=2 m=1
Nresetp p ck vdd vdd pmos_lvt nfin=1 m=1
Nresetn n ck vdd vdd pmos_lvt nfin=1 m=1

* offset trim on the reference gate
* the trip point moves by a ratio of resistors and a fraction of vdd, so its steps hold at every corner
* 20 kohm and 25 fF settle a code within 3 ns and hold refgate against kickback
Rtrim ref refgate {20k*rscale}
Ctrim refgate vss {25f*cscale}

* dac resistors
Rtrim4 refgate dac4 {142k*rscale}
Rtrim3 refgate dac3 {284k*rscale}
Rtrim2 refgate dac2 {568k*rscale}
Rtrim1 refgate dac1 {1136k*rscale}
Rtrim0 refgate dac0 {2272k*rscale}

* bit inverters
Nbit4bp bit4b t4 vdd vdd pmos_lvt nfin=1 m=1
Nbit4bn bit4b t4 vss vss nmos_lvt nfin=1 m=1
Nbit3bp bit3b t3 vdd vdd pmos_lvt nfin=1 m=1
Nbit3bn bit3b t3 vss vss nmos_lvt nfin=1 m=1
Nbit2bp bit2b t2 vdd vdd pmos_lvt nfin=1 m=1
Nbit2bn bit2b t2 vss vss nmos_lvt nfin=1 m=1
Nbit1bp bit1b t1 vdd vdd pmos_lvt nfin=1 m=1
Nbit1bn bit1b t1 vss vss nmos_lvt nfin=1 m=1
Nbit0bp bit0b t0 vdd vdd pmos_lvt nfin=1 m=1
Nbit0bn bit0b t0 vss vss nmos_lvt nfin=1 m=1

* leg gates
* one switch a leg, so at zero magnitude every leg leaks both ways alike whatever the sign
Nraisegatep4 raisegate4 t4 vdd vdd pmos_lvt nfin=1 m=1
Nraisegatesp4 raisegate4 t5 vdd vdd pmos_lvt nfin=1 m=1
Nraisegaten4 raisegate4 t4 raisegatemid4 vss nmos_lvt nfin=1 m=1
Nraisegatesn4 raisegatemid4 t5 vss vss nmos_lvt nfin=1 m=1
Nlowergatep4 lowergatemid4 bit4b vdd vdd pmos_lvt nfin=1 m=1
Nlowergatesp4 lowergate4 t5 lowergatemid4 vdd pmos_lvt nfin=1 m=1
Nlowergaten4 lowergate4 bit4b vss vss nmos_lvt nfin=1 m=1
Nlowergatesn4 lowergate4 t5 vss vss nmos_lvt nfin=1 m=1
Nraisegatep3 raisegate3 t3 vdd vdd pmos_lvt nfin=1 m=1
Nraisegatesp3 raisegate3 t5 vdd vdd pmos_lvt nfin=1 m=1
Nraisegaten3 raisegate3 t3 raisegatemid3 vss nmos_lvt nfin=1 m=1
Nraisegatesn3 raisegatemid3 t5 vss vss nmos_lvt nfin=1 m=1
Nlowergatep3 lowergatemid3 bit3b vdd vdd pmos_lvt nfin=1 m=1
Nlowergatesp3 lowergate3 t5 lowergatemid3 vdd pmos_lvt nfin=1 m=1
Nlowergaten3 lowergate3 bit3b vss vss nmos_lvt nfin=1 m=1
Nlowergatesn3 lowergate3 t5 vss vss nmos_lvt nfin=1 m=1
Nraisegatep2 raisegate2 t2 vdd vdd pmos_lvt nfin=1 m=1
Nraisegatesp2 raisegate2 t5 vdd vdd pmos_lvt nfin=1 m=1
Nraisegaten2 raisegate2 t2 raisegatemid2 vss nmos_lvt nfin=1 m=1
Nraisegatesn2 raisegatemid2 t5 vss vss nmos_lvt nfin=1 m=1
Nlowergatep2 lowergatemid2 bit2b vdd vdd pmos_lvt nfin=1 m=1
Nlowergatesp2 lowergate2 t5 lowergatemid2 vdd pmos_lvt nfin=1 m=1
Nlowergaten2 lowergate2 bit2b vss vss nmos_lvt nfin=1 m=1
Nlowergatesn2 lowergate2 t5 vss vss nmos_lvt nfin=1 m=1
Nraisegatep1 raisegate1 t1 vdd vdd pmos_lvt nfin=1 m=1
Nraisegatesp1 raisegate1 t5 vdd vdd pmos_lvt nfin=1 m=1
Nraisegaten1 raisegate1 t1 raisegatemid1 vss nmos_lvt nfin=1 m=1
Nraisegatesn1 raisegatemid1 t5 vss vss nmos_lvt nfin=1 m=1
Nlowergatep1 lowergatemid1 bit1b vdd vdd pmos_lvt nfin=1 m=1
Nlowergatesp1 lowergate1 t5 lowergatemid1 vdd pmos_lvt nfin=1 m=1
Nlowergaten1 lowergate1 bit1b vss vss nmos_lvt nfin=1 m=1
Nlowergatesn1 lowergate1 t5 vss vss nmos_lvt nfin=1 m=1
Nraisegatep0 raisegate0 t0 vdd vdd pmos_lvt nfin=1 m=1
Nraisegatesp0 raisegate0 t5 vdd vdd pmos_lvt nfin=1 m=1
Nraisegaten0 raisegate0 t0 raisegatemid0 vss nmos_lvt nfin=1 m=1
Nraisegatesn0 raisegatemid0 t5 vss vss nmos_lvt nfin=1 m=1
Nlowergatep0 lowergatemid0 bit0b vdd vdd pmos_lvt nfin=1 m=1
Nlowergatesp0 lowergate0 t5 lowergatemid0 vdd pmos_lvt nfin=1 m=1
Nlowergaten0 lowergate0 bit0b vss vss nmos_lvt nfin=1 m=1
Nlowergatesn0 lowergate0 t5 vss vss nmos_lvt nfin=1 m=1

* dac switches
* m follows the bit weight, so the switch resistance keeps the weights binary
Nraise4 dac4 raisegate4 vdd vdd pmos_lvt nfin=1 m=16
Nlower4 dac4 lowergate4 vss vss nmos_lvt nfin=1 m=16
Nraise3 dac3 raisegate3 vdd vdd pmos_lvt nfin=1 m=8
Nlower3 dac3 lowergate3 vss vss nmos_lvt nfin=1 m=8
Nraise2 dac2 raisegate2 vdd vdd pmos_lvt nfin=1 m=4
Nlower2 dac2 lowergate2 vss vss nmos_lvt nfin=1 m=4
Nraise1 dac1 raisegate1 vdd vdd pmos_lvt nfin=1 m=2
Nlower1 dac1 lowergate1 vss vss nmos_lvt nfin=1 m=2
Nraise0 dac0 raisegate0 vdd vdd pmos_lvt nfin=1 m=1
Nlower0 dac0 lowergate0 vss vss nmos_lvt nfin=1 m=1

* set-reset latch
Nbufferxmp xmb xm vdd vdd pmos_lvt nfin=2 m=1
Nbufferxmn xmb xm vss vss nmos_lvt nfin=2 m=1
Nbufferxpp xpb xp vdd vdd pmos_lvt nfin=2 m=1
Nbufferxpn xpb xp vss vss nmos_lvt nfin=2 m=1
Nsetup q xm vdd vdd pmos_lvt nfin=4 m=1
Nsetdown qb xmb vss vss nmos_lvt nfin=3 m=1
Nresetup qb xp vdd vdd pmos_lvt nfin=4 m=1
Nresetdown q xpb vss vss nmos_lvt nfin=3 m=1

* keeper
Nkeepqp q qb vdd vdd pmos_rvt nfin=1 m=1
Nkeepqn q qb vss vss nmos_rvt nfin=1 m=1
Nkeepqbp qb q vdd vdd pmos_rvt nfin=1 m=1
Nkeepqbn qb q vss vss nmos_rvt nfin=1 m=1

* wire loads
Cw_tail tail vss {0.15f*cscale}
Cw_p p vss {0.15f*cscale}
Cw_n n vss {0.15f*cscale}
Cw_xm xm vss {0.15f*cscale}
Cw_xp xp vss {0.15f*cscale}
Cw_refgate refgate vss {0.15f*cscale}
Cw_bit4b bit4b vss {0.15f*cscale}
Cw_bit3b bit3b vss {0.15f*cscale}
Cw_bit2b bit2b vss {0.15f*cscale}
Cw_bit1b bit1b vss {0.15f*cscale}
Cw_bit0b bit0b vss {0.15f*cscale}
Cw_dac4 dac4 vss {0.15f*cscale}
Cw_raisegate4 raisegate4 vss {0.15f*cscale}
Cw_raisegatemid4 raisegatemid4 vss {0.15f*cscale}
Cw_lowergate4 lowergate4 vss {0.15f*cscale}
Cw_lowergatemid4 lowergatemid4 vss {0.15f*cscale}
Cw_dac3 dac3 vss {0.15f*cscale}
Cw_raisegate3 raisegate3 vss {0.15f*cscale}
Cw_raisegatemid3 raisegatemid3 vss {0.15f*cscale}
Cw_lowergate3 lowergate3 vss {0.15f*cscale}
Cw_lowergatemid3 lowergatemid3 vss {0.15f*cscale}
Cw_dac2 dac2 vss {0.15f*cscale}
Cw_raisegate2 raisegate2 vss {0.15f*cscale}
Cw_raisegatemid2 raisegatemid2 vss {0.15f*cscale}
Cw_lowergate2 lowergate2 vss {0.15f*cscale}
Cw_lowergatemid2 lowergatemid2 vss {0.15f*cscale}
Cw_dac1 dac1 vss {0.15f*cscale}
Cw_raisegate1 raisegate1 vss {0.15f*cscale}
Cw_raisegatemid1 raisegatemid1 vss {0.15f*cscale}
Cw_lowergate1 lowergate1 vss {0.15f*cscale}
Cw_lowergatemid1 lowergatemid1 vss {0.15f*cscale}
Cw_dac0 dac0 vss {0.15f*cscale}
Cw_raisegate0 raisegate0 vss {0.15f*cscale}
Cw_raisegatemid0 raisegatemid0 vss {0.15f*cscale}
Cw_lowergate0 lowergate0 vss {0.15f*cscale}
Cw_lowergatemid0 lowergatemid0 vss {0.15f*cscale}
Cw_q q vss {0.15f*cscale}
Cw_qb qb vss {0.15f*cscale}
Cw_xmb xmb vss {0.15f*cscale}
Cw_xpb xpb vss {0.15f*cscale}
.ends slicer

.subckt slicer in ref ck t5 t4 t3 t2 t1 t0 q qb vdd vss

* clocked tail and input pair
* slvt input pair because in and ref sit at 0.35 V and leave under 0.1 V of overdrive to lvt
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

* offset trim
* the reference device sees ref shifted by a resistor DAC, so the trip point moves with the code
* by a ratio of resistors and a fraction of vdd at every corner
* t5 high raises the trip point, t4..t0 set the magnitude; code zero draws no current
Rtrim ref refgate {20k*rscale}
Ctrim refgate vss {25f*cscale}
Rtrim4 refgate dac4 {142k*rscale}
Rtrim3 refgate dac3 {284k*rscale}
Rtrim2 refgate dac2 {568k*rscale}
Rtrim1 refgate dac1 {1136k*rscale}
Rtrim0 refgate dac0 {2272k*rscale}

* bit inverters
Nsignbp signb t5 vdd vdd pmos_lvt nfin=1 m=1
Nsignbn signb t5 vss vss nmos_lvt nfin=1 m=1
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

* dac switches, m follows the bit weight so that switch resistance keeps the weights binary
Nraise4 dac4 bit4b raisemid4 vdd pmos_lvt nfin=1 m=16
Nraisesign4 raisemid4 signb vdd vdd pmos_lvt nfin=1 m=16
Nlower4 dac4 t4 lowermid4 vss nmos_lvt nfin=1 m=16
Nlowersign4 lowermid4 signb vss vss nmos_lvt nfin=1 m=16
Nraise3 dac3 bit3b raisemid3 vdd pmos_lvt nfin=1 m=8
Nraisesign3 raisemid3 signb vdd vdd pmos_lvt nfin=1 m=8
Nlower3 dac3 t3 lowermid3 vss nmos_lvt nfin=1 m=8
Nlowersign3 lowermid3 signb vss vss nmos_lvt nfin=1 m=8
Nraise2 dac2 bit2b raisemid2 vdd pmos_lvt nfin=1 m=4
Nraisesign2 raisemid2 signb vdd vdd pmos_lvt nfin=1 m=4
Nlower2 dac2 t2 lowermid2 vss nmos_lvt nfin=1 m=4
Nlowersign2 lowermid2 signb vss vss nmos_lvt nfin=1 m=4
Nraise1 dac1 bit1b raisemid1 vdd pmos_lvt nfin=1 m=2
Nraisesign1 raisemid1 signb vdd vdd pmos_lvt nfin=1 m=2
Nlower1 dac1 t1 lowermid1 vss nmos_lvt nfin=1 m=2
Nlowersign1 lowermid1 signb vss vss nmos_lvt nfin=1 m=2
Nraise0 dac0 bit0b raisemid0 vdd pmos_lvt nfin=1 m=1
Nraisesign0 raisemid0 signb vdd vdd pmos_lvt nfin=1 m=1
Nlower0 dac0 t0 lowermid0 vss nmos_lvt nfin=1 m=1
Nlowersign0 lowermid0 signb vss vss nmos_lvt nfin=1 m=1

* set-reset latch, xm low sets q
* each output is pulled up by one side and pulled down by the inverted other side, so both move together
Nbufferxmp xmb xm vdd vdd pmos_lvt nfin=2 m=1
Nbufferxmn xmb xm vss vss nmos_lvt nfin=2 m=1
Nbufferxpp xpb xp vdd vdd pmos_lvt nfin=2 m=1
Nbufferxpn xpb xp vss vss nmos_lvt nfin=2 m=1
Nsetup q xm vdd vdd pmos_lvt nfin=4 m=1
Nsetdown qb xmb vss vss nmos_lvt nfin=3 m=1
Nresetup qb xp vdd vdd pmos_lvt nfin=4 m=1
Nresetdown q xpb vss vss nmos_lvt nfin=3 m=1

* weak keeper holds the decision through precharge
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
Cw_signb signb vss {0.15f*cscale}
Cw_bit4b bit4b vss {0.15f*cscale}
Cw_bit3b bit3b vss {0.15f*cscale}
Cw_bit2b bit2b vss {0.15f*cscale}
Cw_bit1b bit1b vss {0.15f*cscale}
Cw_bit0b bit0b vss {0.15f*cscale}
Cw_dac4 dac4 vss {0.15f*cscale}
Cw_raisemid4 raisemid4 vss {0.15f*cscale}
Cw_lowermid4 lowermid4 vss {0.15f*cscale}
Cw_dac3 dac3 vss {0.15f*cscale}
Cw_raisemid3 raisemid3 vss {0.15f*cscale}
Cw_lowermid3 lowermid3 vss {0.15f*cscale}
Cw_dac2 dac2 vss {0.15f*cscale}
Cw_raisemid2 raisemid2 vss {0.15f*cscale}
Cw_lowermid2 lowermid2 vss {0.15f*cscale}
Cw_dac1 dac1 vss {0.15f*cscale}
Cw_raisemid1 raisemid1 vss {0.15f*cscale}
Cw_lowermid1 lowermid1 vss {0.15f*cscale}
Cw_dac0 dac0 vss {0.15f*cscale}
Cw_raisemid0 raisemid0 vss {0.15f*cscale}
Cw_lowermid0 lowermid0 vss {0.15f*cscale}
Cw_q q vss {0.15f*cscale}
Cw_qb qb vss {0.15f*cscale}
Cw_xmb xmb vss {0.15f*cscale}
Cw_xpb xpb vss {0.15f*cscale}
.ends slicer

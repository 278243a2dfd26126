.subckt clk_dist ck ckb nk nkb tk tkb vdd vss

* each phase passes three inverters and then drives the other phase's wire, so an edge is
* pulled up in one segment and down in the next and rise-fall mismatch cannot build up along
* the trunk
* the phases are not cross-coupled, because a keeper between them turns input skew into duty error

* ck to the nkb wire
* 4 and 3 fins keep the gate load on the wire end or clk_amp small
Nckfirstp ckfirst ck vdd vdd pmos_lvt nfin=4
Nckfirstn ckfirst ck vss vss nmos_lvt nfin=3
* a taper of about three into the driver
Ncksecondp cksecond ckfirst vdd vdd pmos_lvt nfin=10
Ncksecondn cksecond ckfirst vss vss nmos_lvt nfin=8
* 58 fins swing the doubled wire within half a period at slow
* the wider pmos matches rise and fall at slow, where it is weakest
Nckdrivep ckdrive cksecond vdd vdd pmos_lvt nfin=32
Nckdriven ckdrive cksecond vss vss nmos_lvt nfin=26

* ckb to the nk wire
Nckbfirstp ckbfirst ckb vdd vdd pmos_lvt nfin=4
Nckbfirstn ckbfirst ckb vss vss nmos_lvt nfin=3
Nckbsecondp ckbsecond ckbfirst vdd vdd pmos_lvt nfin=10
Nckbsecondn ckbsecond ckbfirst vss vss nmos_lvt nfin=8
Nckbdrivep ckbdrive ckbsecond vdd vdd pmos_lvt nfin=32
Nckbdriven ckbdrive ckbsecond vss vss nmos_lvt nfin=26

* lane taps
* 16 fins hold the duty of the transmit lane's clock pins, whose gates differ between ck and ckb
* the wider pmos cancels the first stage's
Ntkp tk ckfirst vdd vdd pmos_lvt nfin=9
Ntkn tk ckfirst vss vss nmos_lvt nfin=7
Ntkbp tkb ckbfirst vdd vdd pmos_lvt nfin=9
Ntkbn tkb ckbfirst vss vss nmos_lvt nfin=7

* 50 um of trunk wire for each phase
Cwire_nk_near ckbdrive vss {5f*cscale*clkwire}
Rwire_nk ckbdrive nk {50*rscale*clkwire}
Cwire_nk_far nk vss {5f*cscale*clkwire}
Cwire_nkb_near ckdrive vss {5f*cscale*clkwire}
Rwire_nkb ckdrive nkb {50*rscale*clkwire}
Cwire_nkb_far nkb vss {5f*cscale*clkwire}

Cw_ckfirst ckfirst vss {0.15f*cscale*clkwire}
Cw_cksecond cksecond vss {0.15f*cscale*clkwire}
Cw_ckdrive ckdrive vss {0.15f*cscale*clkwire}
Cw_ckbfirst ckbfirst vss {0.15f*cscale*clkwire}
Cw_ckbsecond ckbsecond vss {0.15f*cscale*clkwire}
Cw_ckbdrive ckbdrive vss {0.15f*cscale*clkwire}
Cw_tk tk vss {0.15f*cscale*clkwire}
Cw_tkb tkb vss {0.15f*cscale*clkwire}
.ends clk_dist

.subckt clk_dist ck ckb nk nkb tk tkb vdd vss

* ck to the nkb wire
* each phase drives the other phase's wire, so a rise-fall mismatch changes sign from segment to segment
* first stage, small to keep the gate load on the wire end
Nckfirstp ckfirst ck vdd vdd pmos_lvt nfin=4
Nckfirstn ckfirst ck vss vss nmos_lvt nfin=3
* taper of three
Ncksecondp cksecond ckfirst vdd vdd pmos_lvt nfin=10
Ncksecondn cksecond ckfirst vss vss nmos_lvt nfin=8
* trunk driver
* 58 fins swing the doubled wire within half a period at slow, the pmos widened for its weakness there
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
* the wider pmos cancels the first stage's, which holds the duty into the transmit lane's unequal clock pins
Ntkp tk ckfirst vdd vdd pmos_lvt nfin=9
Ntkn tk ckfirst vss vss nmos_lvt nfin=7
Ntkbp tkb ckbfirst vdd vdd pmos_lvt nfin=9
Ntkbn tkb ckbfirst vss vss nmos_lvt nfin=7

* trunk wire, 50 um a phase
Cwire_nk_near ckbdrive vss {5f*cscale*clkwire}
Rwire_nk ckbdrive nk {50*rscale*clkwire}
Cwire_nk_far nk vss {5f*cscale*clkwire}
Cwire_nkb_near ckdrive vss {5f*cscale*clkwire}
Rwire_nkb ckdrive nkb {50*rscale*clkwire}
Cwire_nkb_far nkb vss {5f*cscale*clkwire}

* wire loads
Cw_ckfirst ckfirst vss {0.15f*cscale*clkwire}
Cw_cksecond cksecond vss {0.15f*cscale*clkwire}
Cw_ckdrive ckdrive vss {0.15f*cscale*clkwire}
Cw_ckbfirst ckbfirst vss {0.15f*cscale*clkwire}
Cw_ckbsecond ckbsecond vss {0.15f*cscale*clkwire}
Cw_ckbdrive ckbdrive vss {0.15f*cscale*clkwire}
Cw_tk tk vss {0.15f*cscale*clkwire}
Cw_tkb tkb vss {0.15f*cscale*clkwire}
.ends clk_dist

.subckt clk_amp in ck ckb vdd vss

* self-biased input stage
* 10 kohm feedback against 40 kohm to vb holds in within a few mV of the trip point
Nfirstp first in vdd vdd pmos_lvt nfin=4
Nfirstn first in vss vss nmos_lvt nfin=4
Rfeedback first in {10k*rscale}

* second gain stage, near full swing
Nsecondp second first vdd vdd pmos_lvt nfin=4
Nsecondn second first vss vss nmos_lvt nfin=4

* true path, pass gate matches one inverter delay
Npassn pass vdd second vss nmos_lvt nfin=2
Npassp pass vss second vdd pmos_lvt nfin=2
Ntruep true pass vdd vdd pmos_lvt nfin=4
Ntruen true pass vss vss nmos_lvt nfin=4
Nckp ck true vdd vdd pmos_lvt nfin=8
Nckn ck true vss vss nmos_lvt nfin=8

* complement path
Nsplitp split second vdd vdd pmos_lvt nfin=4
Nsplitn split second vss vss nmos_lvt nfin=4
Ncompp comp split vdd vdd pmos_lvt nfin=4
Ncompn comp split vss vss nmos_lvt nfin=4
Nckbp ckb comp vdd vdd pmos_lvt nfin=8
Nckbn ckb comp vss vss nmos_lvt nfin=8

Cw_first first vss {0.15f*cscale*clkwire}
Cw_second second vss {0.15f*cscale*clkwire}
Cw_pass pass vss {0.15f*cscale*clkwire}
Cw_true true vss {0.15f*cscale*clkwire}
Cw_split split vss {0.15f*cscale*clkwire}
Cw_comp comp vss {0.15f*cscale*clkwire}
Cw_ck ck vss {0.15f*cscale*clkwire}
Cw_ckb ckb vss {0.15f*cscale*clkwire}
.ends clk_amp

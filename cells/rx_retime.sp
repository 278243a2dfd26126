.subckt rx_retime de do cke cko qe qo ckr vdd vss

* replica delays, four inverters give about 20 ps at typical with the flip-flop clock loads
* the last stage is wider because ckr also leaves the cell for rx_div
Nevendelay1p evendelay1 cke vdd vdd pmos_lvt nfin=2 m=1
Nevendelay1n evendelay1 cke vss vss nmos_lvt nfin=2 m=1
Nevendelay2p evendelay2 evendelay1 vdd vdd pmos_lvt nfin=2 m=1
Nevendelay2n evendelay2 evendelay1 vss vss nmos_lvt nfin=2 m=1
Nevendelay3p evendelay3 evendelay2 vdd vdd pmos_lvt nfin=2 m=1
Nevendelay3n evendelay3 evendelay2 vss vss nmos_lvt nfin=2 m=1
Nevendelay4p ckr evendelay3 vdd vdd pmos_lvt nfin=4 m=1
Nevendelay4n ckr evendelay3 vss vss nmos_lvt nfin=4 m=1
Nodddelay1p odddelay1 cko vdd vdd pmos_lvt nfin=2 m=1
Nodddelay1n odddelay1 cko vss vss nmos_lvt nfin=2 m=1
Nodddelay2p odddelay2 odddelay1 vdd vdd pmos_lvt nfin=2 m=1
Nodddelay2n odddelay2 odddelay1 vss vss nmos_lvt nfin=2 m=1
Nodddelay3p odddelay3 odddelay2 vdd vdd pmos_lvt nfin=2 m=1
Nodddelay3n odddelay3 odddelay2 vss vss nmos_lvt nfin=2 m=1
Nodddelay4p oddclock odddelay3 vdd vdd pmos_lvt nfin=4 m=1
Nodddelay4n oddclock odddelay3 vss vss nmos_lvt nfin=4 m=1
* the even chain also drives rx_div, so the odd chain carries a matching dummy load
Noddloadp oddload oddclock vdd vdd pmos_lvt nfin=4 m=1
Noddloadn oddload oddclock vss vss nmos_lvt nfin=4 m=1

* evenfirst flip-flop, master transparent while the clock is low
* minimum devices throughout, since each node drives one gate and the clock has 125 ps
Nevenfirstclockbp evenfirstclockb oddclock vdd vdd pmos_lvt nfin=1 m=1
Nevenfirstclockbn evenfirstclockb oddclock vss vss nmos_lvt nfin=1 m=1
Nevenfirstclockp evenfirstclockd evenfirstclockb vdd vdd pmos_lvt nfin=1 m=1
Nevenfirstclockn evenfirstclockd evenfirstclockb vss vss nmos_lvt nfin=1 m=1
Nevenfirstpassmn evenfirstmaster evenfirstclockb de vss nmos_lvt nfin=1 m=1
Nevenfirstpassmp evenfirstmaster evenfirstclockd de vdd pmos_lvt nfin=1 m=1
Nevenfirstmasterbp evenfirstmasterb evenfirstmaster vdd vdd pmos_lvt nfin=1 m=1
Nevenfirstmasterbn evenfirstmasterb evenfirstmaster vss vss nmos_lvt nfin=1 m=1
Nevenfirstholdmp evenfirstmasterhold evenfirstmasterb vdd vdd pmos_lvt nfin=1 m=1
Nevenfirstholdmn evenfirstmasterhold evenfirstmasterb vss vss nmos_lvt nfin=1 m=1
Nevenfirstkeepmn evenfirstmaster evenfirstclockd evenfirstmasterhold vss nmos_lvt nfin=1 m=1
Nevenfirstkeepmp evenfirstmaster evenfirstclockb evenfirstmasterhold vdd pmos_lvt nfin=1 m=1
Nevenfirstpasssn evenfirstslave evenfirstclockd evenfirstmasterb vss nmos_lvt nfin=1 m=1
Nevenfirstpasssp evenfirstslave evenfirstclockb evenfirstmasterb vdd pmos_lvt nfin=1 m=1
Nevenfirstoutp qfirst evenfirstslave vdd vdd pmos_lvt nfin=2 m=1
Nevenfirstoutn qfirst evenfirstslave vss vss nmos_lvt nfin=2 m=1
Nevenfirstholdsp evenfirstslavehold qfirst vdd vdd pmos_lvt nfin=1 m=1
Nevenfirstholdsn evenfirstslavehold qfirst vss vss nmos_lvt nfin=1 m=1
Nevenfirstkeepsn evenfirstslave evenfirstclockb evenfirstslavehold vss nmos_lvt nfin=1 m=1
Nevenfirstkeepsp evenfirstslave evenfirstclockd evenfirstslavehold vdd pmos_lvt nfin=1 m=1
* evensecond flip-flop, master transparent while the clock is low
Nevensecondclockbp evensecondclockb ckr vdd vdd pmos_lvt nfin=1 m=1
Nevensecondclockbn evensecondclockb ckr vss vss nmos_lvt nfin=1 m=1
Nevensecondclockp evensecondclockd evensecondclockb vdd vdd pmos_lvt nfin=1 m=1
Nevensecondclockn evensecondclockd evensecondclockb vss vss nmos_lvt nfin=1 m=1
Nevensecondpassmn evensecondmaster evensecondclockb qfirst vss nmos_lvt nfin=1 m=1
Nevensecondpassmp evensecondmaster evensecondclockd qfirst vdd pmos_lvt nfin=1 m=1
Nevensecondmasterbp evensecondmasterb evensecondmaster vdd vdd pmos_lvt nfin=1 m=1
Nevensecondmasterbn evensecondmasterb evensecondmaster vss vss nmos_lvt nfin=1 m=1
Nevensecondholdmp evensecondmasterhold evensecondmasterb vdd vdd pmos_lvt nfin=1 m=1
Nevensecondholdmn evensecondmasterhold evensecondmasterb vss vss nmos_lvt nfin=1 m=1
Nevensecondkeepmn evensecondmaster evensecondclockd evensecondmasterhold vss nmos_lvt nfin=1 m=1
Nevensecondkeepmp evensecondmaster evensecondclockb evensecondmasterhold vdd pmos_lvt nfin=1 m=1
Nevensecondpasssn evensecondslave evensecondclockd evensecondmasterb vss nmos_lvt nfin=1 m=1
Nevensecondpasssp evensecondslave evensecondclockb evensecondmasterb vdd pmos_lvt nfin=1 m=1
Nevensecondoutp qe evensecondslave vdd vdd pmos_lvt nfin=2 m=1
Nevensecondoutn qe evensecondslave vss vss nmos_lvt nfin=2 m=1
Nevensecondholdsp evensecondslavehold qe vdd vdd pmos_lvt nfin=1 m=1
Nevensecondholdsn evensecondslavehold qe vss vss nmos_lvt nfin=1 m=1
Nevensecondkeepsn evensecondslave evensecondclockb evensecondslavehold vss nmos_lvt nfin=1 m=1
Nevensecondkeepsp evensecondslave evensecondclockd evensecondslavehold vdd pmos_lvt nfin=1 m=1
* odd flip-flop, master transparent while the clock is low
Noddclockbp oddclockb ckr vdd vdd pmos_lvt nfin=1 m=1
Noddclockbn oddclockb ckr vss vss nmos_lvt nfin=1 m=1
Noddclockp oddclockd oddclockb vdd vdd pmos_lvt nfin=1 m=1
Noddclockn oddclockd oddclockb vss vss nmos_lvt nfin=1 m=1
Noddpassmn oddmaster oddclockb do vss nmos_lvt nfin=1 m=1
Noddpassmp oddmaster oddclockd do vdd pmos_lvt nfin=1 m=1
Noddmasterbp oddmasterb oddmaster vdd vdd pmos_lvt nfin=1 m=1
Noddmasterbn oddmasterb oddmaster vss vss nmos_lvt nfin=1 m=1
Noddholdmp oddmasterhold oddmasterb vdd vdd pmos_lvt nfin=1 m=1
Noddholdmn oddmasterhold oddmasterb vss vss nmos_lvt nfin=1 m=1
Noddkeepmn oddmaster oddclockd oddmasterhold vss nmos_lvt nfin=1 m=1
Noddkeepmp oddmaster oddclockb oddmasterhold vdd pmos_lvt nfin=1 m=1
Noddpasssn oddslave oddclockd oddmasterb vss nmos_lvt nfin=1 m=1
Noddpasssp oddslave oddclockb oddmasterb vdd pmos_lvt nfin=1 m=1
Noddoutp qo oddslave vdd vdd pmos_lvt nfin=2 m=1
Noddoutn qo oddslave vss vss nmos_lvt nfin=2 m=1
Noddholdsp oddslavehold qo vdd vdd pmos_lvt nfin=1 m=1
Noddholdsn oddslavehold qo vss vss nmos_lvt nfin=1 m=1
Noddkeepsn oddslave oddclockb oddslavehold vss nmos_lvt nfin=1 m=1
Noddkeepsp oddslave oddclockd oddslavehold vdd pmos_lvt nfin=1 m=1

* wire loads
Cw_evendelay1 evendelay1 vss {0.15f*cscale}
Cw_evendelay2 evendelay2 vss {0.15f*cscale}
Cw_evendelay3 evendelay3 vss {0.15f*cscale}
Cw_ckr ckr vss {0.15f*cscale}
Cw_odddelay1 odddelay1 vss {0.15f*cscale}
Cw_odddelay2 odddelay2 vss {0.15f*cscale}
Cw_odddelay3 odddelay3 vss {0.15f*cscale}
Cw_oddclock oddclock vss {0.15f*cscale}
Cw_oddload oddload vss {0.15f*cscale}
Cw_qfirst qfirst vss {0.15f*cscale}
Cw_qe qe vss {0.15f*cscale}
Cw_qo qo vss {0.15f*cscale}
Cw_evenfirstclockb evenfirstclockb vss {0.15f*cscale}
Cw_evenfirstclockd evenfirstclockd vss {0.15f*cscale}
Cw_evenfirstmaster evenfirstmaster vss {0.15f*cscale}
Cw_evenfirstmasterb evenfirstmasterb vss {0.15f*cscale}
Cw_evenfirstmasterhold evenfirstmasterhold vss {0.15f*cscale}
Cw_evenfirstslave evenfirstslave vss {0.15f*cscale}
Cw_evenfirstslavehold evenfirstslavehold vss {0.15f*cscale}
Cw_evensecondclockb evensecondclockb vss {0.15f*cscale}
Cw_evensecondclockd evensecondclockd vss {0.15f*cscale}
Cw_evensecondmaster evensecondmaster vss {0.15f*cscale}
Cw_evensecondmasterb evensecondmasterb vss {0.15f*cscale}
Cw_evensecondmasterhold evensecondmasterhold vss {0.15f*cscale}
Cw_evensecondslave evensecondslave vss {0.15f*cscale}
Cw_evensecondslavehold evensecondslavehold vss {0.15f*cscale}
Cw_oddclockb oddclockb vss {0.15f*cscale}
Cw_oddclockd oddclockd vss {0.15f*cscale}
Cw_oddmaster oddmaster vss {0.15f*cscale}
Cw_oddmasterb oddmasterb vss {0.15f*cscale}
Cw_oddmasterhold oddmasterhold vss {0.15f*cscale}
Cw_oddslave oddslave vss {0.15f*cscale}
Cw_oddslavehold oddslavehold vss {0.15f*cscale}
.ends rx_retime

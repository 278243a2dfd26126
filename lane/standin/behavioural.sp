* behavioural stand-ins of the lane's cells, for bring-up only; never part of the IP
* each stand-in has its cell's name and ports, so a netlist of stand-ins can replace the cells one by one

.model sb_switch sw vt={vdd/2} vh=0 ron=100 roff=1e12

* restoring buffer and inverter, 2 ps edges
.subckt sb_buf in out vdd vss
Bdrive x vss v = v(vdd)/2*(1+tanh(40*(v(in)-v(vdd)/2)))
Rx x out 200
Cx out vss 10f
.ends
.subckt sb_inv in out vdd vss
Bdrive x vss v = v(vdd)/2*(1-tanh(40*(v(in)-v(vdd)/2)))
Rx x out 200
Cx out vss 10f
.ends

* latch, transparent while en is high
.subckt sb_latch d en q vdd vss
Xin d dbuf vdd vss sb_buf
S1 dbuf m en vss sb_switch
Cm m vss 5f
Xout m q vdd vss sb_buf
.ends

* rising-edge flip-flop
.subckt sb_dff d ck q vdd vss
Xinv ck ckb vdd vss sb_inv
Xmaster d ckb m vdd vss sb_latch
Xslave m ck q vdd vss sb_latch
.ends

* divide by two, synchronous reset to q low
.subckt sb_div2 ck rst q qb vdd vss
Bnext n vss v = v(qb)*(1-v(rst)/v(vdd))
Xff n ck q vdd vss sb_dff
Xinv q qb vdd vss sb_inv
.ends

.subckt tx_mux2 d0 d1 ck ckb q vdd vss
* both inputs sampled on the rising edge of ck
Xl0 d0 ckb l0 vdd vss sb_latch
Xl1 d1 ck l1 vdd vss sb_dff
Bsel x vss v = v(l0)*0.5*(1+tanh(40*(v(ck)-v(vdd)/2))) + v(l1)*0.5*(1-tanh(40*(v(ck)-v(vdd)/2)))
Xout x q vdd vss sb_buf
.ends

.subckt tx_div2 ck ckb rst q qb vdd vss
Xdiv ck rst q qb vdd vss sb_div2
.ends

.subckt tx_driver in pad vdd vss
Bdrive x vss v = v(vdd)/2*(1+tanh(40*(v(in)-v(vdd)/2)))
Redge x y 1k
Cedge y vss 8f
Bfollow z vss v = v(y)
Rout z pad 50
.ends

.subckt clk_amp in ck ckb vdd vss
Bgain x vss v = v(vdd)/2*(1+tanh(40*(v(in)-v(vdd)/2)))
Xck x ck vdd vss sb_buf
Xckb x ckb vdd vss sb_inv
.ends

* delay grows by about 1 ps a code through four code-controlled rc stages
.subckt delay_line in c6 c5 c4 c3 c2 c1 c0 out vdd vss
Bcode code vss v = (64*v(c6)+32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))/v(vdd)
Xb0 in a0 vdd vss sb_buf
Bs1 a0 r1 i = (v(a0)-v(r1))/(1000+36*v(code))
Cs1 r1 vss 10f
Xb1 r1 a1 vdd vss sb_buf
Bs2 a1 r2 i = (v(a1)-v(r2))/(1000+36*v(code))
Cs2 r2 vss 10f
Xb2 r2 a2 vdd vss sb_buf
Bs3 a2 r3 i = (v(a2)-v(r3))/(1000+36*v(code))
Cs3 r3 vss 10f
Xb3 r3 a3 vdd vss sb_buf
Bs4 a3 r4 i = (v(a3)-v(r4))/(1000+36*v(code))
Cs4 r4 vss 10f
Xb4 r4 out vdd vss sb_buf
.ends

.subckt slicer in ref ck t5 t4 t3 t2 t1 t0 q qb vdd vss
* the aperture bench sets an initial level on refgate
Rrefgate ref refgate 1k
Crefgate refgate vss 1f
Bcompare x vss v = v(vdd)/2*(1+tanh(400*(v(in)-v(ref))))
Xff x ck q vdd vss sb_dff
Xinv q qb vdd vss sb_inv
.ends

.subckt rx_retime de do cke cko qe qo ckr vdd vss
Xrepe1 cke e1 vdd vss sb_buf
Xrepe2 e1 ckr vdd vss sb_buf
Xrepo1 cko o1 vdd vss sb_buf
Xrepo2 o1 ckod vdd vss sb_buf
Xcape de ckod ce vdd vss sb_dff
Xcapo do ckr qo vdd vss sb_dff
Xagain ce ckr qe vdd vss sb_dff
.ends

.subckt rx_div ck rst ck4 ck4b ck2 ck2b vdd vss
* counts falling edges, so the deserialiser samples mid-bit
Xinv ck ckn vdd vss sb_inv
Xdiv4 ckn rst ck4 ck4b vdd vss sb_div2
Xdiv2 ck4b rst ck2 ck2b vdd vss sb_div2
.ends

* q0 earliest: a 4-bit shift on both ck4 edges, unloaded in parallel on ck2
.subckt deser4 d ck4 ck4b ck2 ck2b q0 q1 q2 q3 vdd vss
Xa d ck4 a vdd vss sb_dff
Xb d ck4b b vdd vss sb_dff
Xa2 a ck4 a2 vdd vss sb_dff
Xb2 b ck4b b2 vdd vss sb_dff
Xq0 b2 ck2 q0 vdd vss sb_dff
Xq1 a2 ck2 q1 vdd vss sb_dff
Xq2 b ck2 q2 vdd vss sb_dff
Xq3 a ck2 q3 vdd vss sb_dff
.ends

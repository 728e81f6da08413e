* TSPC P counter with reload, sync synchroniser and retiming

.subckt pcounter q clk p2 p1 p0 sync load div syncd vdd vss

* P and sync from the logic
X1 vss vdd p2 p2n INVx1_ASAP7_75t_R
X2 vss vdd p1 p1n INVx1_ASAP7_75t_R
X3 vss vdd p0 p0n INVx1_ASAP7_75t_R
X4 vss vdd sync syncn INVx1_ASAP7_75t_R

* synchroniser stage 1, falling clk edge: s1 <= sync
Nps1 xs1 syncn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: transparent in the clk high phase, 36 ps at 6.9 GHz
Nns1 xs1 clk ns1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: clock switch next to xs1
Nns2 ns1 syncn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nns1
Nns3 ys1 clk vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: discharges ys1 in the clk high phase
Nps2 ps1 xs1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: evaluation stack
Nps3 ys1 clk ps1 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nps2
Nps4 ps2 clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: output stack
Nps5 s1 ys1 ps2 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nps4
Nns4 s1 ys1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: single pull-down

* synchroniser stage 2, next falling clk edge: hn <= not s1
Nps6 xs2 s1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nps1
Nns5 xs2 clk ns2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nns1
Nns6 ns2 s1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nns1
Nns7 ys2 clk vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: as Nns3
Nps7 ps3 xs2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nps2
Nps8 ys2 clk ps3 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nps2
Nps9 ps4 clk vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: hn rise starts the release, half a period to reach the prescaler
Nps10 hn ys2 ps4 vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: as Nps9
Nns8 hn ys2 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: hn drives the h inverter

* hold request for the counters
Nph1 h hn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: h reaches the load select and the reload gate
Nnh1 h hn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nph1

* synchroniser stage 3, next falling clk edge: h3n <= not h
Nps11 xs3 h vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nps1
Nns9 xs3 clk ns3 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nns1
Nns10 ns3 h vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nns1
Nns11 ys3 clk vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: as Nns3
Nps12 ps5 xs3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nps2
Nps13 ys3 clk ps5 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nps2
Nps14 ps6 clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: output stack
Nps15 h3n ys3 ps6 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: h3n rise ends the forced edge, half a period to reach the prescaler
Nns12 h3n ys3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: h3n falls only at the start of a hold

* prescaler force for one clk period after h falls: syncd = not h and h3
Npf1 pf1 h vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: two-high stack, the rise has half a period
Npf2 syncd h3n pf1 vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: as Npf1
Nnf1 syncd h vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: falls at the start of a hold, no timing
Nnf2 syncd h3n vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: ends the force within half a period

* load select: load = (state 100) or h
Nnl1 loadn j0 nl1 vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: two-high stack, decode has most of a q period
Nnl2 nl1 j1n vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nnl1
Nnl3 loadn h vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: hold path is static
Npl1 pl1 j0 vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: two-high stack
Npl2 pl1 j1n vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Npl1
Npl3 loadn h pl1 vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Npl1
Npl4 load loadn vdd vdd pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: load reaches eleven gates here and in the swallow counter
Nnl4 load loadn vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Npl4

* state bit j0: load ? (P = 5) : not j2
Nna1 xa load na1 vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: two-high stacks, not speed critical
Nna2 na1 p2n vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nna1
Nna3 na1 p0n vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nna1
Nna4 xa loadn na2 vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nna1
Nna5 na2 j2 vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nna1
Npa1 pa1 load vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: three-high stacks
Npa2 pa2 p2n vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Npa1
Npa3 pa1 p0n pa2 vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Npa1
Npa4 pa3 loadn pa1 vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Npa1
Npa5 pa3 j2 pa1 vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Npa1
Npa6 xa q pa3 vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: clock switch next to xa
Npa7 ya q vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: precharge has half a q period
Nna6 ya xa na3 vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: evaluation stack
Nna7 na3 q vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nna6
Npa8 j0 ya vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: j0 drives three gates
Nna8 j0 q na4 vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: clock switch next to the output, so the held node does not see its swing
Nna9 na4 ya vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nna8

* state bit j1, stored inverted: load ? (P >= 4) : j0
Nnb1 xb load nb1 vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nna1
Nnb2 nb1 p1n vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nna1
Nnb3 xb loadn nb2 vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nna1
Nnb4 nb2 j0 vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nna1
Npb1 pb1 load vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Npa1
Npb2 pb1 p1n vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Npa1
Npb3 pb2 loadn pb1 vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Npa1
Npb4 pb2 j0 pb1 vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Npa1
Npb5 xb q pb2 vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: clock switch next to xb
Npb6 yb q vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: as Npa7
Nnb5 yb xb nb3 vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: evaluation stack
Nnb6 nb3 q vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nnb5
Npb7 j1n yb vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: j1n drives two gates and the decode
Nnb7 j1n q nb4 vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: clock switch next to the output, so the held node does not see its swing
Nnb8 nb4 yb vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nnb7

* state bit j2: load ? 1 : j1
Nnc1 xc loadn nc1 vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: two-high stack
Nnc2 nc1 j1n vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nnc1
Npc1 pc1 loadn vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: parallel pull-ups, each alone is enough
Npc2 pc1 j1n vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: as Npc1
Npc3 xc q pc1 vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: clock switch next to xc
Npc4 yc q vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: as Npa7
Nnc3 yc xc nc2 vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: evaluation stack
Nnc4 nc2 q vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nnc3
Npc5 j2 yc vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: j2 drives two gates
Nnc5 j2 q nc3 vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: clock switch next to the output, so the held node does not see its swing
Nnc6 nc3 yc vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nnc5

* retiming flip-flop: divn <= not load
Npd1 pd1 load vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: two-high stack
Npd2 xd q pd1 vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Npd1
Nnd1 xd load vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: single pull-down
Npd3 yd q vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: as Npa7
Nnd2 yd xd nd1 vss nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: sets the div edge delay, equal for every N
Nnd3 nd1 q vss vss nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: as Nnd2
Npd4 divn yd vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: only the falling div edge is slow, and it carries no timing
Nnd4 divn q nd2 vss nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: clock switch next to the output, so the held node does not see its swing
Nnd5 nd2 yd vss vss nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: as Nnd4

* divided clock to the TDC
Npo1 div divn vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ 4 fins: sharp edge into the TDC input, a few fF
Nno1 div divn vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: as Npo1

* wire load
Cw1 p2n vss {cwire}
Cw2 p1n vss {cwire}
Cw3 p0n vss {cwire}
Cw4 syncn vss {cwire}
Cw5 xs1 vss {cwire}
Cw6 ys1 vss {cwire}
Cw7 s1 vss {cwire}
Cw8 xs2 vss {cwire}
Cw9 ys2 vss {cwire}
Cw10 hn vss {cwire}
Cw11 h vss {cwire}
Cw12 loadn vss {cwire}
Cw13 xa vss {cwire}
Cw14 ya vss {cwire}
Cw15 j0 vss {cwire}
Cw16 xb vss {cwire}
Cw17 yb vss {cwire}
Cw18 j1n vss {cwire}
Cw19 xc vss {cwire}
Cw20 yc vss {cwire}
Cw21 j2 vss {cwire}
Cw22 xd vss {cwire}
Cw23 yd vss {cwire}
Cw24 divn vss {cwire}
Cw25 ns1 vss {cwire}
Cw26 ps1 vss {cwire}
Cw27 ps2 vss {cwire}
Cw28 ns2 vss {cwire}
Cw29 ps3 vss {cwire}
Cw30 ps4 vss {cwire}
Cw31 nl1 vss {cwire}
Cw32 pl1 vss {cwire}
Cw33 na1 vss {cwire}
Cw34 na2 vss {cwire}
Cw35 na3 vss {cwire}
Cw36 na4 vss {cwire}
Cw37 pa1 vss {cwire}
Cw38 pa2 vss {cwire}
Cw39 pa3 vss {cwire}
Cw40 nb1 vss {cwire}
Cw41 nb2 vss {cwire}
Cw42 nb3 vss {cwire}
Cw43 nb4 vss {cwire}
Cw44 pb1 vss {cwire}
Cw45 pb2 vss {cwire}
Cw46 nc1 vss {cwire}
Cw47 nc2 vss {cwire}
Cw48 nc3 vss {cwire}
Cw49 pc1 vss {cwire}
Cw50 pd1 vss {cwire}
Cw51 nd1 vss {cwire}
Cw52 nd2 vss {cwire}
Cw53 xs3 vss {cwire}
Cw54 ys3 vss {cwire}
Cw55 h3n vss {cwire}
Cw56 ns3 vss {cwire}
Cw57 ps5 vss {cwire}
Cw58 ps6 vss {cwire}
Cw59 pf1 vss {cwire}

.ends pcounter

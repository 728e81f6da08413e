* E-TSPC divide-by-4/5 prescaler

.subckt prescaler45 clk mc sync q vdd vss

* flip-flop A with merged gate: a <= not(b or (c and mc) or sync)
Nna1 xa b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: discharges xa within the 72 ps clock low phase at 6.9 GHz, slow
Nna2 xa c na1 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: two-high stack matches the single b pull-down
Nna3 na1 mc vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: as Nna2
Nna8 xa sync vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nna1, clears xa in the half period before the forced edge
Npa0 pa0 sync vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ 4 fins: as Npa1, cuts the pull-up while sync forces
Npa1 pa1 b pa0 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ 4 fins: four-high stack charges xa in the clock low phase
Npa2 pa2 c pa1 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ 4 fins: as Npa1
Npa3 pa2 mc pa1 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ 4 fins: as Npa1
Npa4 xa clk pa2 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ 4 fins: clock switch next to xa to limit charge sharing
Npa5 ya clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: precharges ya in half a period
Nna4 ya xa na2 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: evaluation stack sets clock-to-output delay
Nna5 na2 clk vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: as Nna4
Npa6 a ya vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: drives b-stage gate and wire
Nna6 a ya na3 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: two-high pull-down matches Pa6
Nna7 na3 clk vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: as Nna6

* flip-flop B: b <= a and not sync
Nnb1 xb a vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: speed path of the divide-by-4 loop
Npb1 pb1 a vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ 4 fins: two-high stack charges xb in the clock low phase
Npb5 xb clk pb1 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ 4 fins: clock switch next to xb
Npb6 yb clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: precharges yb in half a period
Nnb5 yb xb nb3 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: evaluation stack
Nnb9 yb sync nb3 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: forced evaluation, has the whole clock high phase
Nnb6 nb3 clk vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: as Nnb5
Npb7 bn yb vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: bn drives three inverters and flip-flop C
Nnb7 bn yb nb4 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: as Npb7
Nnb8 nb4 clk vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: as Npb7

* true b for the core
Npi1 b bn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: b loads four gates inside the core
Nni1 b bn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Npi1

* output to the counters, kept off the core loop
Npi2 q bn vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ 4 fins: q clocks six counter flip-flops, about 3 fF
Nni2 q bn vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: equal rise and fall into that load

* flip-flop C: c <= b or sync
Npc1 pc1 bn vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: two-high stack charges xc in the clock low phase
Npc2 xc clk pc1 vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: as Npc1
Nnc1 xc bn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: single pull-down
Npc3 yc clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: precharges yc in half a period
Nnc2 yc xc nc1 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: evaluation stack
Nnc6 yc sync nc1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nnb9
Nnc3 nc1 clk vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: as Nnc2
Npc4 c yc vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: c loads four gates
Nnc4 c yc nc2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Npc4
Nnc5 nc2 clk vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Npc4

* wire load
Cw1 xa vss {cwire}
Cw2 ya vss {cwire}
Cw3 a vss {cwire}
Cw4 xb vss {cwire}
Cw5 yb vss {cwire}
Cw6 bn vss {cwire}
Cw7 b vss {cwire}
Cw8 xc vss {cwire}
Cw9 yc vss {cwire}
Cw10 c vss {cwire}
Cw11 pa1 vss {cwire}
Cw12 pa2 vss {cwire}
Cw13 na1 vss {cwire}
Cw14 na2 vss {cwire}
Cw15 na3 vss {cwire}
Cw16 pb1 vss {cwire}
Cw17 pa0 vss {cwire}
Cw18 nb3 vss {cwire}
Cw19 nb4 vss {cwire}
Cw20 pc1 vss {cwire}
Cw21 nc1 vss {cwire}
Cw22 nc2 vss {cwire}

.ends prescaler45

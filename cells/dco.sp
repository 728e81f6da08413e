* sustileclock ring DCO

.subckt dco ibias range1 range0 band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 clk vdd vss

* header base finger
Nd ibias ibias vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: 70 uA puts the header gate near 0.1 V, for a wide overdrive
Nh0 h0 ibias vdd vdd pmos_lvt l=20n nfin=416 asej={416*fin_area} adej={416*fin_area} psej={416*fin_perimeter} pdej={416*fin_perimeter}    $ 520 fins: 11% of the finger resistance, so mismatch moves f little
Rh0 h0 vring {188*rscale}
Cwh0 h0 vss {cwire}

* range fingers, gate switched between the bias and vdd
* Weights of 0.45 and 1.0 base fingers give range steps of 1.12 to 1.25 in frequency.
* A pass device, not a kit inverter, switches each gate: the on level must be the bias, not vss.
Ngp0 g0 range0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: pull-up only needs to hold the gate
Ngn0 g0 range0 ibias vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: passes the bias level, static load
Nh1 h1 g0 vdd vdd pmos_lvt l=20n nfin=187 asej={187*fin_area} adej={187*fin_area} psej={187*fin_perimeter} pdej={187*fin_perimeter}    $ 0.45 of the base finger, like its resistor
Rh1 h1 vring {417*rscale}
Ngp1 g1 range1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: pull-up only needs to hold the gate
Ngn1 g1 range1 ibias vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: passes the bias level, static load
Nh2 h2 g1 vdd vdd pmos_lvt l=20n nfin=416 asej={416*fin_area} adej={416*fin_area} psej={416*fin_perimeter} pdej={416*fin_perimeter}    $ equal to the base finger, like its resistor
Rh2 h2 vring {188*rscale}
Cwg0 g0 vss {cwire}
Cwg1 g1 vss {cwire}
Cwh1 h1 vss {cwire}
Cwh2 h2 vss {cwire}

* ring supply
Cdec vring vss {0.5p*cscale}
Cwv vring vss {cwire}

* fine DAC decoder: two kit gate levels on every path, so every cell switches within a few ps
* inverted thermometers of the upper (row) and lower (column) pairs of the MSBs
Xr1 vss vdd fine7 fine6 r1n NOR2x1_ASAP7_75t_R
Xr2 vss vdd fine7 r2n INVx1_ASAP7_75t_R
Xr3 vss vdd fine7 fine6 r3n NAND2x1_ASAP7_75t_R
Xc1 vss vdd fine5 fine4 c1n NOR2xp33_ASAP7_75t_R
Xc2 vss vdd fine5 c2n INVxp33_ASAP7_75t_R
Xc3 vss vdd fine5 fine4 c3n NAND2xp33_ASAP7_75t_R

* binary bits, inverted
Xl0 vss vdd fine0 l0n INVxp33_ASAP7_75t_R
Xl1 vss vdd fine1 l1n INVxp33_ASAP7_75t_R
Xl2 vss vdd fine2 l2n INVxp33_ASAP7_75t_R
Xl3 vss vdd fine3 l3n INVxp33_ASAP7_75t_R
* The row and column nets drive four to eight gates. These capacitors load the binary nets alike,
* so the binary cells do not switch 20 ps ahead of the units at a carry.
Cd0 l0n vss {1.2f*cscale}
Cd1 l1n vss {1.2f*cscale}
Cd2 l2n vss {1.2f*cscale}
Cd3 l3n vss {1.2f*cscale}

* thermometer outputs, th(k) high when the MSB code is k or more
Xt1 vss vdd r1n c1n th1 NAND2xp33_ASAP7_75t_R
Xt2 vss vdd r1n c2n th2 NAND2xp33_ASAP7_75t_R
Xt3 vss vdd r1n c3n th3 NAND2xp33_ASAP7_75t_R
Xt4 vss vdd r1n r2n th4 NAND2xp33_ASAP7_75t_R
Xt5 r1n vss vdd c1n r2n th5 OAI21xp33_ASAP7_75t_R
Xt6 r1n vss vdd c2n r2n th6 OAI21xp33_ASAP7_75t_R
Xt7 r1n vss vdd c3n r2n th7 OAI21xp33_ASAP7_75t_R
Xt8 vss vdd r2n r3n th8 NAND2xp33_ASAP7_75t_R
Xt9 r2n vss vdd c1n r3n th9 OAI21xp33_ASAP7_75t_R
Xt10 r2n vss vdd c2n r3n th10 OAI21xp33_ASAP7_75t_R
Xt11 r2n vss vdd c3n r3n th11 OAI21xp33_ASAP7_75t_R
Xt12 vss vdd r3n vss th12 NOR2xp33_ASAP7_75t_R
Xt13 vss vdd r3n c1n th13 NOR2xp33_ASAP7_75t_R
Xt14 vss vdd r3n c2n th14 NOR2xp33_ASAP7_75t_R
Xt15 vss vdd r3n c3n th15 NOR2xp33_ASAP7_75t_R

* binary outputs
Xm0 vss vdd l0n lsb0 INVxp33_ASAP7_75t_R
Xm1 vss vdd l1n lsb1 INVxp33_ASAP7_75t_R
Xm2 vss vdd l2n lsb2 INVxp33_ASAP7_75t_R
Xm3 vss vdd l3n lsb3 INVxp33_ASAP7_75t_R

* unit cells of 16 LSB: local driver, header finger, resistor
* The driver's pass device sets the finger gate to the bias, as in the range fingers. Each cell that
* turns on dumps its gate charge into ibias, which is why the drivers are minimum size.
Nup1 gu1 th1 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ rvt: off before the pass device opens, no crowbar into ibias
Nun1 gu1 th1 ibias vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ lvt: passes the bias level at the slow corner
Nu1 hu1 gu1 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ 8 fins: under 10% of the finger resistance, so mismatch moves a unit little
Ru1 hu1 vring {12.92k*rscale}
Nup2 gu2 th2 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nun2 gu2 th2 ibias vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nu2 hu2 gu2 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ as unit 1
Ru2 hu2 vring {12.92k*rscale}
Nup3 gu3 th3 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nun3 gu3 th3 ibias vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nu3 hu3 gu3 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ as unit 1
Ru3 hu3 vring {12.92k*rscale}
Nup4 gu4 th4 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nun4 gu4 th4 ibias vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nu4 hu4 gu4 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ as unit 1
Ru4 hu4 vring {12.92k*rscale}
Nup5 gu5 th5 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nun5 gu5 th5 ibias vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nu5 hu5 gu5 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ as unit 1
Ru5 hu5 vring {12.92k*rscale}
Nup6 gu6 th6 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nun6 gu6 th6 ibias vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nu6 hu6 gu6 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ as unit 1
Ru6 hu6 vring {12.92k*rscale}
Nup7 gu7 th7 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nun7 gu7 th7 ibias vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nu7 hu7 gu7 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ as unit 1
Ru7 hu7 vring {12.92k*rscale}
Nup8 gu8 th8 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nun8 gu8 th8 ibias vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nu8 hu8 gu8 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ as unit 1
Ru8 hu8 vring {12.92k*rscale}
Nup9 gu9 th9 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nun9 gu9 th9 ibias vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nu9 hu9 gu9 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ as unit 1
Ru9 hu9 vring {12.92k*rscale}
Nup10 gu10 th10 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nun10 gu10 th10 ibias vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nu10 hu10 gu10 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ as unit 1
Ru10 hu10 vring {12.92k*rscale}
Nup11 gu11 th11 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nun11 gu11 th11 ibias vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nu11 hu11 gu11 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ as unit 1
Ru11 hu11 vring {12.92k*rscale}
Nup12 gu12 th12 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nun12 gu12 th12 ibias vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nu12 hu12 gu12 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ as unit 1
Ru12 hu12 vring {12.92k*rscale}
Nup13 gu13 th13 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nun13 gu13 th13 ibias vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nu13 hu13 gu13 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ as unit 1
Ru13 hu13 vring {12.92k*rscale}
Nup14 gu14 th14 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nun14 gu14 th14 ibias vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nu14 hu14 gu14 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ as unit 1
Ru14 hu14 vring {12.92k*rscale}
Nup15 gu15 th15 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nun15 gu15 th15 ibias vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as unit 1
Nu15 hu15 gu15 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ as unit 1
Ru15 hu15 vring {12.92k*rscale}

* binary cells of 8, 4, 2 and 1 LSB, drivers as in the units
Nlp3 gl3 lsb3 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as the unit driver
Nln3 gl3 lsb3 ibias vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as the unit driver
Nl3 hl3 gl3 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ 4 fins: half a unit, equal switch share
Rl3 hl3 vring {25.84k*rscale}
Nlp2 gl2 lsb2 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as the unit driver
Nln2 gl2 lsb2 ibias vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as the unit driver
Nl2 hl2 gl2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: a quarter unit, equal switch share
Rl2 hl2 vring {51.7k*rscale}
Nlp1 gl1 lsb1 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as the unit driver
Nln1 gl1 lsb1 ibias vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as the unit driver
Nl1 hl1 gl1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: an eighth of a unit, equal switch share
Rl1 hl1 vring {103.4k*rscale}
Nlp0 gl0 lsb0 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as the unit driver
Nln0 gl0 lsb0 ibias vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ as the unit driver
Nl0 hl0 gl0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: the least a device takes, so its resistor carries more
Rl0 hl0 vring {217.9k*rscale}

* wire load of the DAC nets
Cwr1n r1n vss {cwire}
Cwr2n r2n vss {cwire}
Cwr3n r3n vss {cwire}
Cwc1n c1n vss {cwire}
Cwc2n c2n vss {cwire}
Cwc3n c3n vss {cwire}
Cwl0n l0n vss {cwire}
Cwl1n l1n vss {cwire}
Cwl2n l2n vss {cwire}
Cwl3n l3n vss {cwire}
Cwth1 th1 vss {cwire}
Cwth2 th2 vss {cwire}
Cwth3 th3 vss {cwire}
Cwth4 th4 vss {cwire}
Cwth5 th5 vss {cwire}
Cwth6 th6 vss {cwire}
Cwth7 th7 vss {cwire}
Cwth8 th8 vss {cwire}
Cwth9 th9 vss {cwire}
Cwth10 th10 vss {cwire}
Cwth11 th11 vss {cwire}
Cwth12 th12 vss {cwire}
Cwth13 th13 vss {cwire}
Cwth14 th14 vss {cwire}
Cwth15 th15 vss {cwire}
Cwlsb0 lsb0 vss {cwire}
Cwlsb1 lsb1 vss {cwire}
Cwlsb2 lsb2 vss {cwire}
Cwlsb3 lsb3 vss {cwire}
Cwgu1 gu1 vss {cwire}
Cwgu2 gu2 vss {cwire}
Cwgu3 gu3 vss {cwire}
Cwgu4 gu4 vss {cwire}
Cwgu5 gu5 vss {cwire}
Cwgu6 gu6 vss {cwire}
Cwgu7 gu7 vss {cwire}
Cwgu8 gu8 vss {cwire}
Cwgu9 gu9 vss {cwire}
Cwgu10 gu10 vss {cwire}
Cwgu11 gu11 vss {cwire}
Cwgu12 gu12 vss {cwire}
Cwgu13 gu13 vss {cwire}
Cwgu14 gu14 vss {cwire}
Cwgu15 gu15 vss {cwire}
Cwhu1 hu1 vss {cwire}
Cwhu2 hu2 vss {cwire}
Cwhu3 hu3 vss {cwire}
Cwhu4 hu4 vss {cwire}
Cwhu5 hu5 vss {cwire}
Cwhu6 hu6 vss {cwire}
Cwhu7 hu7 vss {cwire}
Cwhu8 hu8 vss {cwire}
Cwhu9 hu9 vss {cwire}
Cwhu10 hu10 vss {cwire}
Cwhu11 hu11 vss {cwire}
Cwhu12 hu12 vss {cwire}
Cwhu13 hu13 vss {cwire}
Cwhu14 hu14 vss {cwire}
Cwhu15 hu15 vss {cwire}
Cwgl0 gl0 vss {cwire}
Cwgl1 gl1 vss {cwire}
Cwgl2 gl2 vss {cwire}
Cwgl3 gl3 vss {cwire}
Cwhl0 hl0 vss {cwire}
Cwhl1 hl1 vss {cwire}
Cwhl2 hl2 vss {cwire}
Cwhl3 hl3 vss {cwire}

* ring
Nrn1 n1 n3 vss vss nmos_lvt l=20n nfin=750 asej={750*fin_area} adej={750*fin_area} psej={750*fin_perimeter} pdej={750*fin_perimeter}    $ 750 fins: 2% faster than 600 at slow, -40 C, with a smaller top step
Nrp1 n1 n3 vring vdd pmos_lvt l=20n nfin=750 asej={750*fin_area} adej={750*fin_area} psej={750*fin_perimeter} pdej={750*fin_perimeter}    $ matched to the NMOS for a centred swing
Nrn2 n2 n1 vss vss nmos_lvt l=20n nfin=750 asej={750*fin_area} adej={750*fin_area} psej={750*fin_perimeter} pdej={750*fin_perimeter}    $ as stage 1
Nrp2 n2 n1 vring vdd pmos_lvt l=20n nfin=750 asej={750*fin_area} adej={750*fin_area} psej={750*fin_perimeter} pdej={750*fin_perimeter}    $ as stage 1
Nrn3 n3 n2 vss vss nmos_lvt l=20n nfin=750 asej={750*fin_area} adej={750*fin_area} psej={750*fin_perimeter} pdej={750*fin_perimeter}    $ as stage 1
Nrp3 n3 n2 vring vdd pmos_lvt l=20n nfin=750 asej={750*fin_area} adej={750*fin_area} psej={750*fin_perimeter} pdej={750*fin_perimeter}    $ as stage 1
* The load's drain is bled to vss rather than tied to its source: with every terminal on vdd the
* operating point solver found its internal nodes singular at the slow corner.
Nc1 dc1 n1 vdd vdd pmos_slvt l=20n nfin=3000 asej={3000*fin_area} adej={3000*fin_area} psej={3000*fin_perimeter} pdej={3000*fin_perimeter}    $ 3000 fins: fixed load that follows the process, not cscale; slvt stays inverted
Nc2 dc2 n2 vdd vdd pmos_slvt l=20n nfin=3000 asej={3000*fin_area} adej={3000*fin_area} psej={3000*fin_perimeter} pdej={3000*fin_perimeter}    $ as stage 1
Nc3 dc3 n3 vdd vdd pmos_slvt l=20n nfin=3000 asej={3000*fin_area} adej={3000*fin_area} psej={3000*fin_perimeter} pdej={3000*fin_perimeter}    $ as stage 1
Rc1 dc1 vss {1meg*rscale}
Rc2 dc2 vss {1meg*rscale}
Rc3 dc3 vss {1meg*rscale}
Cwc1 dc1 vss {cwire}
Cwc2 dc2 vss {cwire}
Cwc3 dc3 vss {cwire}
Cw1 n1 vss {cwire}
Cw2 n2 vss {cwire}
Cw3 n3 vss {cwire}

* band bank of stage 1
* PMOS switches to vdd take the band bits as they come: a bit high opens its switch.
* Bleed resistors hold each open plate at vdd, so the operating point is defined.
Cb10 n1 b10 {11.5f*cscale}
Cb11 n1 b11 {23f*cscale}
Cb12 n1 b12 {46f*cscale}
Cb13 n1 b13 {92f*cscale}
Cb14 n1 b14 {184f*cscale}
Cb15 n1 b15 {368f*cscale}
Nb10 b10 band0 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}    $ slvt, 6 fins a unit: less drain junction than 9 lvt fins, and a smaller top step
Nb11 b11 band1 vdd vdd pmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}    $ scaled with weight
Nb12 b12 band2 vdd vdd pmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter}    $ scaled with weight
Nb13 b13 band3 vdd vdd pmos_slvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter}    $ scaled with weight
Nb14 b14 band4 vdd vdd pmos_slvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter}    $ scaled with weight
Nb15 b15 band5 vdd vdd pmos_slvt l=20n nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_perimeter} pdej={192*fin_perimeter}    $ scaled with weight
Cwb10 b10 vss {cwire}
Cwb11 b11 vss {cwire}
Cwb12 b12 vss {cwire}
Cwb13 b13 vss {cwire}
Cwb14 b14 vss {cwire}
Cwb15 b15 vss {cwire}
Rk10 b10 vdd {1meg*rscale}
Rk11 b11 vdd {1meg*rscale}
Rk12 b12 vdd {1meg*rscale}
Rk13 b13 vdd {1meg*rscale}
Rk14 b14 vdd {1meg*rscale}
Rk15 b15 vdd {1meg*rscale}

* band bank of stage 2
Cb20 n2 b20 {11.5f*cscale}
Cb21 n2 b21 {23f*cscale}
Cb22 n2 b22 {46f*cscale}
Cb23 n2 b23 {92f*cscale}
Cb24 n2 b24 {184f*cscale}
Cb25 n2 b25 {368f*cscale}
Nb20 b20 band0 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}    $ as stage 1
Nb21 b21 band1 vdd vdd pmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}    $ as stage 1
Nb22 b22 band2 vdd vdd pmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter}    $ as stage 1
Nb23 b23 band3 vdd vdd pmos_slvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter}    $ as stage 1
Nb24 b24 band4 vdd vdd pmos_slvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter}    $ as stage 1
Nb25 b25 band5 vdd vdd pmos_slvt l=20n nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_perimeter} pdej={192*fin_perimeter}    $ as stage 1
Cwb20 b20 vss {cwire}
Cwb21 b21 vss {cwire}
Cwb22 b22 vss {cwire}
Cwb23 b23 vss {cwire}
Cwb24 b24 vss {cwire}
Cwb25 b25 vss {cwire}
Rk20 b20 vdd {1meg*rscale}
Rk21 b21 vdd {1meg*rscale}
Rk22 b22 vdd {1meg*rscale}
Rk23 b23 vdd {1meg*rscale}
Rk24 b24 vdd {1meg*rscale}
Rk25 b25 vdd {1meg*rscale}

* band bank of stage 3
Cb30 n3 b30 {11.5f*cscale}
Cb31 n3 b31 {23f*cscale}
Cb32 n3 b32 {46f*cscale}
Cb33 n3 b33 {92f*cscale}
Cb34 n3 b34 {184f*cscale}
Cb35 n3 b35 {368f*cscale}
Nb30 b30 band0 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}    $ as stage 1
Nb31 b31 band1 vdd vdd pmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}    $ as stage 1
Nb32 b32 band2 vdd vdd pmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter}    $ as stage 1
Nb33 b33 band3 vdd vdd pmos_slvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter}    $ as stage 1
Nb34 b34 band4 vdd vdd pmos_slvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter}    $ as stage 1
Nb35 b35 band5 vdd vdd pmos_slvt l=20n nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_perimeter} pdej={192*fin_perimeter}    $ as stage 1
Cwb30 b30 vss {cwire}
Cwb31 b31 vss {cwire}
Cwb32 b32 vss {cwire}
Cwb33 b33 vss {cwire}
Cwb34 b34 vss {cwire}
Cwb35 b35 vss {cwire}
Rk30 b30 vdd {1meg*rscale}
Rk31 b31 vdd {1meg*rscale}
Rk32 b32 vdd {1meg*rscale}
Rk33 b33 vdd {1meg*rscale}
Rk34 b34 vdd {1meg*rscale}
Rk35 b35 vdd {1meg*rscale}

* level restorer, self-biased at its own threshold
Cc n3 rin {10f*cscale}
Rfb rin rout {50k*rscale}
Nqn rout rin vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}    $ 6 fins: gain above 3 across the ring swing
Nqp rout rin vdd vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}    $ matched to the NMOS, threshold near vdd/2
Nkn clk rout vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ 8 fins: drives the output buffer and the prescaler
Nkp clk rout vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ matched to the NMOS
Cwri rin vss {cwire}
Cwro rout vss {cwire}

.ends dco

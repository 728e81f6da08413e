* sustileclock DCO bias reference

.subckt dco_bias ibias vdd vss

* threshold-difference core
Nm1 n1 n1 vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins rvt: the higher threshold of the pair
Nm2 n2 n1 s2 vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ 8 fins lvt: four times the density of the rvt side
Rs s2 vss {8k*rscale}
Nm3 n2 n2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: mirror load at 15 uA
Nm4 n1 n2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ matched to Nm3

* start-up, off once the core carries current
Nsu n2 st vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ rvt: leaks under 1 nA once st is low
Nsp1 st vss sp1 vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ weak pull-up, three in series
Nsp2 sp1 vss sp2 vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ weak pull-up
Nsp3 sp2 vss vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ weak pull-up
Nsn st n1 vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ slvt: pulls st down as soon as n1 rises

* output sink into the header diode
No ibias n1 vss vss nmos_rvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter}    $ 10 fins: five times the core current into the header diode

Cwn1 n1 vss {cwire}
* The header and DAC gates throw their switching charge onto ibias, which the sink couples into n1;
* this capacitor holds n1, where ngspice otherwise gave up on the time step.
Cn1 n1 vss {20f*cscale}
Cwn2 n2 vss {cwire}
Cws2 s2 vss {cwire}
Cwst st vss {cwire}
Cwsp1 sp1 vss {cwire}
Cwsp2 sp2 vss {cwire}

.ends dco_bias

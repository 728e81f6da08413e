* sustileclock DCO header regulator

.subckt dco_reg vhdr vdd vss dvt_rn=0 dvt_sn=0 dvt_rp=0 dvt_sp=0 dvt_ldr=0 dvt_ldf=0

* bias core
Nb1 n1 n1 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt_rn} asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ rvt, 1 fin: also the rvt half of the reference, same density as Nrs
Nb2 n2 n1 sb vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ 4 fins lvt: threshold and density step against Nb1
Rcore sb vss {75k*rscale}
Nb3 n2 n2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: mirror reference, unit current I
Nb4 n1 n2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ matched to Nb3

* core start-up, off once n1 carries current
Nsu n2 st vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ rvt: leaks under 1 nA once st is low
Nsp1 st vss sp1 vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ weak pull-up, three in series
Nsp2 sp1 vss sp2 vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ weak pull-up
Nsp3 sp2 vss vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ weak pull-up
Nsn st n1 vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ slvt: pulls st down as soon as n1 rises

* reference: rvt minus slvt thresholds, NMOS here and PMOS in the amplifier's pair
* The flavours differ in work function to first order, so each difference holds within about a
* millivolt from -40 to 125 C in every process. Each pair runs at equal density.
Nrs vhdr n1 b vss nmos_slvt l=20n nfin=5 delvtrand={dvt_sn} asej={5*fin_area} adej={5*fin_area} psej={5*fin_perimeter} pdej={5*fin_perimeter}    $ 5 fins at 9 I: 1.8 times the density of Nb1, a PTAT step that cancels the pair's drift; drain on the rail so vdd does not reach b
Nrb b n1 vss vss nmos_rvt l=20n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_perimeter} pdej={9*fin_perimeter}    $ 9 fins: sinks 9 I

* reference filter
Rf b bf {100k*rscale}
Cf bf vss {1p*cscale}


* error amplifier
* The pair is rvt on b against slvt on fb, so it balances with fb one PMOS threshold step above b.
Nat tail n2 vdd vdd pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter}    $ 32 fins: 16 I tail, for the pair's noise
Nar o1 bf tail vdd pmos_rvt l=20n nfin=8 delvtrand={dvt_rp} asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ rvt half of the reference step, 8 fins against flicker
Naf dr fb tail vdd pmos_slvt l=20n nfin=8 delvtrand={dvt_sp} asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ slvt, same fins as Nar for equal density
Nld dr dr vss vss nmos_slvt l=20n nfin=4 delvtrand={dvt_ldr} asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ slvt mirror load, low so the pair keeps its drain voltage at 125 C
Nlo o1 dr vss vss nmos_slvt l=20n nfin=4 delvtrand={dvt_ldf} asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ matched to Nld

* second gain stage, Miller compensated with a nulling resistor
Ng o2 o1 vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ as the load at 8 I, so o1 sits at dr when balanced
Ngl o2 n2 vdd vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}    $ 16 fins: 8 I, unstacked to copy Nb3 exactly
Rc o2 oc {5k*rscale}
Cc oc o1 {4p*cscale}

* pass gate driver: the pass device mirrors the diode
Ncs pg o2 vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}    $ 16 fins: 16 times the load's half current at balance
Npd pg pg vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ 8 fins: 1/300 of the pass device
Npass vhdr pg vdd vdd pmos_slvt l=20n nfin=2400 asej={2400*fin_area} adej={2400*fin_area} psej={2400*fin_perimeter} pdej={2400*fin_perimeter}    $ 2400 fins slvt: 5 mA at 0.665 V and 125 C, slow, still 10 mV above dropout

* feedback divider, 0.6 V to the 0.233 V reference
Rtop vhdr fb {76k*rscale}
Rbot fb vss {50k*rscale}
Cff vhdr fb {1p*cscale}

* decoupling
Chdr vhdr vss {50p*cscale}

* wire loads
Cwn1 n1 vss {cwire}
Cwn2 n2 vss {cwire}
Cwsb sb vss {cwire}
Cwst st vss {cwire}
Cwsp1 sp1 vss {cwire}
Cwsp2 sp2 vss {cwire}
Cwb b vss {cwire}
Cwbf bf vss {cwire}
Cwtail tail vss {cwire}
Cwdr dr vss {cwire}
Cwo1 o1 vss {cwire}
Cwo2 o2 vss {cwire}
Cwoc oc vss {cwire}
Cwfb fb vss {cwire}
Cwpg pg vss {cwire}

.ends dco_reg

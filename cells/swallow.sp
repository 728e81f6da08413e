* TSPC swallow counter, two bits, counts down to zero

.subckt swallow q s1 s0 load mc vdd vss

* swallow count from the logic
X1 vss vdd s1 s1n INVx1_ASAP7_75t_R
X2 vss vdd s0 s0n INVx1_ASAP7_75t_R

* load select, both senses
Npl1 loadn load vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: select settles within a counter cycle
Nnl1 loadn load vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: as Npl1

* bit 0: load ? s0 : (sc1 and not sc0)
Nn01 x0 load n01 vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: two-high stack, 200 ps budget at the slowest q edge rate
Nn02 n01 s0n vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nn01
Nn03 x0 loadn n02 vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nn01
Nn04 n02 sc1n vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nn01
Nn05 n02 sc0 vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nn01
Np01 p01 load vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: three-high stack, not speed critical
Np02 p01 s0n vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Np01
Np03 p02 loadn p01 vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Np01
Np04 p03 sc1n p01 vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Np01
Np05 p02 sc0 p03 vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Np01
Np06 x0 q p02 vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: clock switch next to x0
Np07 y0 q vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: precharge has half a q period
Nn06 y0 x0 n03 vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: evaluation stack
Nn07 n03 q vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nn06
Np08 sc0 y0 vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: drives its own gate and an inverter
Nn08 sc0 q n04 vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: clock switch next to the output, so the held node does not see its swing
Nn09 n04 y0 vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nn08

* bit 1: load ? s1 : (sc1 and sc0)
Nn11 x1 load n11 vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nn01
Nn12 n11 s1n vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nn01
Nn13 x1 loadn n12 vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nn01
Nn14 n12 sc1n vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nn01
Nn15 n12 sc0n vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nn01
Np11 p11 load vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Np01
Np12 p11 s1n vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Np01
Np13 p12 loadn p11 vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Np01
Np14 p13 sc1n p11 vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Np01
Np15 p12 sc0n p13 vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Np01
Np16 x1 q p12 vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: clock switch next to x1
Np17 y1 q vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: as Np07
Nn16 y1 x1 n13 vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: evaluation stack
Nn17 n13 q vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nn16
Np18 sc1 y1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Np08
Nn18 sc1 q n14 vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: clock switch next to the output, so the held node does not see its swing
Nn19 n14 y1 vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Nn18

* complements of the count
Npi1 sc0n sc0 vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: sc0n reaches two gates and mc
Nni1 sc0n sc0 vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Npi1
Npi2 sc1n sc1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Npi1
Nni2 sc1n sc1 vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: as Npi1

* modulus control: count above zero
Npm1 mc sc1n vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: mc falls and rises well inside the 290 ps modulus budget at slow
Npm2 mc sc0n vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: as Npm1
Nnm1 mc sc1n nm1 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: two-high pull-down, as Npm1
Nnm2 nm1 sc0n vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: as Nnm1

* wire load
Cw1 s1n vss {cwire}
Cw2 s0n vss {cwire}
Cw3 loadn vss {cwire}
Cw4 x0 vss {cwire}
Cw5 y0 vss {cwire}
Cw6 sc0 vss {cwire}
Cw7 x1 vss {cwire}
Cw8 y1 vss {cwire}
Cw9 sc1 vss {cwire}
Cw10 sc0n vss {cwire}
Cw11 sc1n vss {cwire}
Cw12 n01 vss {cwire}
Cw13 n02 vss {cwire}
Cw14 n03 vss {cwire}
Cw15 n04 vss {cwire}
Cw16 p01 vss {cwire}
Cw17 p02 vss {cwire}
Cw18 p03 vss {cwire}
Cw19 n11 vss {cwire}
Cw20 n12 vss {cwire}
Cw21 n13 vss {cwire}
Cw22 n14 vss {cwire}
Cw23 p11 vss {cwire}
Cw24 p12 vss {cwire}
Cw25 p13 vss {cwire}
Cw26 nm1 vss {cwire}

.ends swallow

* sustileclock output buffer

.subckt outbuf clk out vdd vss

* tapered chain, fanout about 3.5 a stage into the 30 fF tile load
Nn1 o1 clk vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ 4 fins: light load on the DCO restorer
Np1 o1 clk vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ equal to the NMOS, the lvt pair is near balanced
Nn2 o2 o1 vss vss nmos_lvt l=20n nfin=14 asej={14*fin_area} adej={14*fin_area} psej={14*fin_perimeter} pdej={14*fin_perimeter}    $ 14 fins: taper 3.5
Np2 o2 o1 vdd vdd pmos_lvt l=20n nfin=14 asej={14*fin_area} adej={14*fin_area} psej={14*fin_perimeter} pdej={14*fin_perimeter}    $ equal to the NMOS
Nn3 o3 o2 vss vss nmos_lvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter}    $ 48 fins: taper 3.4
Np3 o3 o2 vdd vdd pmos_lvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter}    $ equal to the NMOS
Nn4 out o3 vss vss nmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}    $ 160 fins: 8 ps edges into 30 fF at the slow corner
Np4 out o3 vdd vdd pmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}    $ equal to the NMOS

Cw1 o1 vss {cwire}
Cw2 o2 vss {cwire}
Cw3 o3 vss {cwire}

.ends outbuf

* sustileclock DCO header regulator

* matched unit devices, one fin each, so every fin of a matched device draws its own offset
.subckt dco_reg_nrvt d g s b dvt=0
N1 d g s b nmos_rvt l=20n nfin=1 delvtrand={dvt} asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ unit of the rvt diode and the follower's sink
.ends dco_reg_nrvt

.subckt dco_reg_nslvt d g s b dvt=0
N1 d g s b nmos_slvt l=20n nfin=1 delvtrand={dvt} asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ unit of the slvt follower and the mirror load
.ends dco_reg_nslvt

.subckt dco_reg_prvt d g s b dvt=0
N1 d g s b pmos_rvt l=20n nfin=1 delvtrand={dvt} asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ unit of the rvt input device
.ends dco_reg_prvt

.subckt dco_reg_pslvt d g s b dvt=0
N1 d g s b pmos_slvt l=20n nfin=1 delvtrand={dvt} asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ unit of the slvt input device
.ends dco_reg_pslvt

.subckt dco_reg_plvt4 d g s b dvt1=0 dvt2=0 dvt3=0 dvt4=0
N1 d g s b pmos_lvt l=20n nfin=1 delvtrand={dvt1} asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ four one-fin units of a mirror device
N2 d g s b pmos_lvt l=20n nfin=1 delvtrand={dvt2} asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ second unit
N3 d g s b pmos_lvt l=20n nfin=1 delvtrand={dvt3} asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ third unit
N4 d g s b pmos_lvt l=20n nfin=1 delvtrand={dvt4} asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ fourth unit
.ends dco_reg_plvt4

.subckt dco_reg_nslvt4 d g s b dvt1=0 dvt2=0 dvt3=0 dvt4=0
N1 d g s b nmos_slvt l=20n nfin=1 delvtrand={dvt1} asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ four one-fin units of the second stage's input
N2 d g s b nmos_slvt l=20n nfin=1 delvtrand={dvt2} asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ second unit
N3 d g s b nmos_slvt l=20n nfin=1 delvtrand={dvt3} asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ third unit
N4 d g s b nmos_slvt l=20n nfin=1 delvtrand={dvt4} asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ fourth unit
.ends dco_reg_nslvt4

.subckt dco_reg vhdr vdd vss

* bias core
Xb1_1 n1 n1 vss vss dco_reg_nrvt    $ rvt diode of eight units: also the rvt half of the reference
Xb1_2 n1 n1 vss vss dco_reg_nrvt    $ rvt diode of eight units: also the rvt half of the reference
Xb1_3 n1 n1 vss vss dco_reg_nrvt    $ rvt diode of eight units: also the rvt half of the reference
Xb1_4 n1 n1 vss vss dco_reg_nrvt    $ rvt diode of eight units: also the rvt half of the reference
Xb1_5 n1 n1 vss vss dco_reg_nrvt    $ rvt diode of eight units: also the rvt half of the reference
Xb1_6 n1 n1 vss vss dco_reg_nrvt    $ rvt diode of eight units: also the rvt half of the reference
Xb1_7 n1 n1 vss vss dco_reg_nrvt    $ rvt diode of eight units: also the rvt half of the reference
Xb1_8 n1 n1 vss vss dco_reg_nrvt    $ rvt diode of eight units: also the rvt half of the reference
Nb2 n2 n1 sb vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter}    $ 32 fins lvt: threshold and density step against the rvt diode
Rcore sb vss {9.375k*rscale}
Xb3_1 n2 n2 vdd vdd dco_reg_plvt4    $ mirror reference of 16 fins at 8 I, 12.8 uA at tt
Xb3_2 n2 n2 vdd vdd dco_reg_plvt4    $ mirror reference of 16 fins at 8 I, 12.8 uA at tt
Xb3_3 n2 n2 vdd vdd dco_reg_plvt4    $ mirror reference of 16 fins at 8 I, 12.8 uA at tt
Xb3_4 n2 n2 vdd vdd dco_reg_plvt4    $ mirror reference of 16 fins at 8 I, 12.8 uA at tt
Xb4_1 n1 n2 vdd vdd dco_reg_plvt4    $ matched to the mirror reference
Xb4_2 n1 n2 vdd vdd dco_reg_plvt4    $ matched to the mirror reference
Xb4_3 n1 n2 vdd vdd dco_reg_plvt4    $ matched to the mirror reference
Xb4_4 n1 n2 vdd vdd dco_reg_plvt4    $ matched to the mirror reference

* core start-up, off once n1 carries current
Nsu n2 st vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ rvt: leaks under 1 nA once st is low
Nsp1 st vss sp1 vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ weak pull-up, three in series
Nsp2 sp1 vss sp2 vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ weak pull-up
Nsp3 sp2 vss vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ weak pull-up
Nsn st n1 vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ slvt: pulls st down as soon as n1 rises

* reference: rvt minus slvt thresholds, NMOS here and PMOS in the amplifier's pair
* The flavours differ in work function to first order, so each difference holds within about a
* millivolt from -40 to 125 C in every process.
* The follower runs at 1.8 times the diode's density, a falling step that cancels the pair's
* rising drift. Its drain is on the rail so that vdd does not reach b.
Xrs_1 vhdr n1 b vss dco_reg_nslvt    $ slvt follower of five units at 9 I
Xrs_2 vhdr n1 b vss dco_reg_nslvt    $ slvt follower of five units at 9 I
Xrs_3 vhdr n1 b vss dco_reg_nslvt    $ slvt follower of five units at 9 I
Xrs_4 vhdr n1 b vss dco_reg_nslvt    $ slvt follower of five units at 9 I
Xrs_5 vhdr n1 b vss dco_reg_nslvt    $ slvt follower of five units at 9 I
Xrb_1 b n1 vss vss dco_reg_nrvt    $ sink of nine units against the diode's eight: 9 I
Xrb_2 b n1 vss vss dco_reg_nrvt    $ sink of nine units against the diode's eight: 9 I
Xrb_3 b n1 vss vss dco_reg_nrvt    $ sink of nine units against the diode's eight: 9 I
Xrb_4 b n1 vss vss dco_reg_nrvt    $ sink of nine units against the diode's eight: 9 I
Xrb_5 b n1 vss vss dco_reg_nrvt    $ sink of nine units against the diode's eight: 9 I
Xrb_6 b n1 vss vss dco_reg_nrvt    $ sink of nine units against the diode's eight: 9 I
Xrb_7 b n1 vss vss dco_reg_nrvt    $ sink of nine units against the diode's eight: 9 I
Xrb_8 b n1 vss vss dco_reg_nrvt    $ sink of nine units against the diode's eight: 9 I
Xrb_9 b n1 vss vss dco_reg_nrvt    $ sink of nine units against the diode's eight: 9 I

* error amplifier
* The pair is rvt on b against slvt on fb, so it balances with fb one PMOS threshold step above b.
Xat_1 tail n2 vdd vdd dco_reg_plvt4    $ tail of 32 fins: 16 I, for the pair's noise
Xat_2 tail n2 vdd vdd dco_reg_plvt4    $ tail of 32 fins: 16 I, for the pair's noise
Xat_3 tail n2 vdd vdd dco_reg_plvt4    $ tail of 32 fins: 16 I, for the pair's noise
Xat_4 tail n2 vdd vdd dco_reg_plvt4    $ tail of 32 fins: 16 I, for the pair's noise
Xat_5 tail n2 vdd vdd dco_reg_plvt4    $ tail of 32 fins: 16 I, for the pair's noise
Xat_6 tail n2 vdd vdd dco_reg_plvt4    $ tail of 32 fins: 16 I, for the pair's noise
Xat_7 tail n2 vdd vdd dco_reg_plvt4    $ tail of 32 fins: 16 I, for the pair's noise
Xat_8 tail n2 vdd vdd dco_reg_plvt4    $ tail of 32 fins: 16 I, for the pair's noise
Xar_1 o1 b tail vdd dco_reg_prvt    $ rvt input of eight units, the rvt half of the PMOS step
Xar_2 o1 b tail vdd dco_reg_prvt    $ rvt input of eight units, the rvt half of the PMOS step
Xar_3 o1 b tail vdd dco_reg_prvt    $ rvt input of eight units, the rvt half of the PMOS step
Xar_4 o1 b tail vdd dco_reg_prvt    $ rvt input of eight units, the rvt half of the PMOS step
Xar_5 o1 b tail vdd dco_reg_prvt    $ rvt input of eight units, the rvt half of the PMOS step
Xar_6 o1 b tail vdd dco_reg_prvt    $ rvt input of eight units, the rvt half of the PMOS step
Xar_7 o1 b tail vdd dco_reg_prvt    $ rvt input of eight units, the rvt half of the PMOS step
Xar_8 o1 b tail vdd dco_reg_prvt    $ rvt input of eight units, the rvt half of the PMOS step
Xaf_1 dr fb tail vdd dco_reg_pslvt    $ slvt input of eight units, equal density
Xaf_2 dr fb tail vdd dco_reg_pslvt    $ slvt input of eight units, equal density
Xaf_3 dr fb tail vdd dco_reg_pslvt    $ slvt input of eight units, equal density
Xaf_4 dr fb tail vdd dco_reg_pslvt    $ slvt input of eight units, equal density
Xaf_5 dr fb tail vdd dco_reg_pslvt    $ slvt input of eight units, equal density
Xaf_6 dr fb tail vdd dco_reg_pslvt    $ slvt input of eight units, equal density
Xaf_7 dr fb tail vdd dco_reg_pslvt    $ slvt input of eight units, equal density
Xaf_8 dr fb tail vdd dco_reg_pslvt    $ slvt input of eight units, equal density
Xld_1 dr dr vss vss dco_reg_nslvt    $ slvt mirror load of eight units, low so the pair keeps its drain voltage at 125 C
Xld_2 dr dr vss vss dco_reg_nslvt    $ slvt mirror load of eight units, low so the pair keeps its drain voltage at 125 C
Xld_3 dr dr vss vss dco_reg_nslvt    $ slvt mirror load of eight units, low so the pair keeps its drain voltage at 125 C
Xld_4 dr dr vss vss dco_reg_nslvt    $ slvt mirror load of eight units, low so the pair keeps its drain voltage at 125 C
Xld_5 dr dr vss vss dco_reg_nslvt    $ slvt mirror load of eight units, low so the pair keeps its drain voltage at 125 C
Xld_6 dr dr vss vss dco_reg_nslvt    $ slvt mirror load of eight units, low so the pair keeps its drain voltage at 125 C
Xld_7 dr dr vss vss dco_reg_nslvt    $ slvt mirror load of eight units, low so the pair keeps its drain voltage at 125 C
Xld_8 dr dr vss vss dco_reg_nslvt    $ slvt mirror load of eight units, low so the pair keeps its drain voltage at 125 C
Xlo_1 o1 dr vss vss dco_reg_nslvt    $ matched to the load diode
Xlo_2 o1 dr vss vss dco_reg_nslvt    $ matched to the load diode
Xlo_3 o1 dr vss vss dco_reg_nslvt    $ matched to the load diode
Xlo_4 o1 dr vss vss dco_reg_nslvt    $ matched to the load diode
Xlo_5 o1 dr vss vss dco_reg_nslvt    $ matched to the load diode
Xlo_6 o1 dr vss vss dco_reg_nslvt    $ matched to the load diode
Xlo_7 o1 dr vss vss dco_reg_nslvt    $ matched to the load diode
Xlo_8 o1 dr vss vss dco_reg_nslvt    $ matched to the load diode

* second gain stage, Miller compensated with a nulling resistor
Xg_1 o2 o1 vss vss dco_reg_nslvt4    $ 16 fins at 16 I, the load's density, so o1 sits at dr when balanced
Xg_2 o2 o1 vss vss dco_reg_nslvt4    $ 16 fins at 16 I, the load's density, so o1 sits at dr when balanced
Xg_3 o2 o1 vss vss dco_reg_nslvt4    $ 16 fins at 16 I, the load's density, so o1 sits at dr when balanced
Xg_4 o2 o1 vss vss dco_reg_nslvt4    $ 16 fins at 16 I, the load's density, so o1 sits at dr when balanced
Xgl_1 o2 n2 vdd vdd dco_reg_plvt4    $ 32 fins: 16 I at the mirror reference's density, for the second stage's noise
Xgl_2 o2 n2 vdd vdd dco_reg_plvt4    $ 32 fins: 16 I at the mirror reference's density, for the second stage's noise
Xgl_3 o2 n2 vdd vdd dco_reg_plvt4    $ 32 fins: 16 I at the mirror reference's density, for the second stage's noise
Xgl_4 o2 n2 vdd vdd dco_reg_plvt4    $ 32 fins: 16 I at the mirror reference's density, for the second stage's noise
Xgl_5 o2 n2 vdd vdd dco_reg_plvt4    $ 32 fins: 16 I at the mirror reference's density, for the second stage's noise
Xgl_6 o2 n2 vdd vdd dco_reg_plvt4    $ 32 fins: 16 I at the mirror reference's density, for the second stage's noise
Xgl_7 o2 n2 vdd vdd dco_reg_plvt4    $ 32 fins: 16 I at the mirror reference's density, for the second stage's noise
Xgl_8 o2 n2 vdd vdd dco_reg_plvt4    $ 32 fins: 16 I at the mirror reference's density, for the second stage's noise
Rc o2 oc {5k*rscale}
Cc oc o1 {4p*cscale}

* pass gate driver: the pass device mirrors the diode
Ncs pg o2 vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}    $ 16 fins lvt: sinks the diode's 17 to 60 uA with o2 mid-range
Npd pg pg vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ 8 fins: 1/300 of the pass device
Npass vhdr pg vdd vdd pmos_slvt l=20n nfin=2400 asej={2400*fin_area} adej={2400*fin_area} psej={2400*fin_perimeter} pdej={2400*fin_perimeter}    $ 2400 fins slvt: 5 mA at 0.665 V, slow, 125 C with 24 mV of supply to spare before dropout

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
Cwtail tail vss {cwire}
Cwdr dr vss {cwire}
Cwo1 o1 vss {cwire}
Cwo2 o2 vss {cwire}
Cwoc oc vss {cwire}
Cwfb fb vss {cwire}
Cwpg pg vss {cwire}

.ends dco_reg

* sustileclock ring DCO

.subckt dco ibias range1 range0 band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 clk vdd vss

* header base finger
Nd ibias ibias vdd vdd pmos_lvt l=20n nfin=2              $ 2 fins: about 45 uA of bias puts the header gate near 0.12 V
Nh0 h0 ibias vdd vdd pmos_lvt l=20n nfin=600              $ 600 fins: about a sixth of the finger resistance, so mismatch moves f little
Rh0 h0 vring {130*rscale}
Cwh0 h0 vss {cwire}

* range fingers, gate switched between the bias and vdd
* A pass device, not a kit inverter, switches each gate: the on level must be the bias, not vss.
Ngp0 g0 range0 vdd vdd pmos_lvt l=20n nfin=2              $ 2 fins: pull-up only needs to hold the gate
Ngn0 g0 range0 ibias vss nmos_lvt l=20n nfin=2            $ 2 fins: passes the bias level, static load
Nh1 h1 g0 vdd vdd pmos_lvt l=20n nfin=168                 $ 0.28 of the base finger, like its resistor
Rh1 h1 vring {464*rscale}
Ngp1 g1 range1 vdd vdd pmos_lvt l=20n nfin=2              $ 2 fins: pull-up only needs to hold the gate
Ngn1 g1 range1 ibias vss nmos_lvt l=20n nfin=2            $ 2 fins: passes the bias level, static load
Nh2 h2 g1 vdd vdd pmos_lvt l=20n nfin=372                 $ 0.62 of the base finger, like its resistor
Rh2 h2 vring {210*rscale}
Cwg0 g0 vss {cwire}
Cwg1 g1 vss {cwire}
Cwh1 h1 vss {cwire}
Cwh2 h2 vss {cwire}

* ring supply
Cdec vring vss {0.5p*cscale}
Cwv vring vss {cwire}

* fine DAC, binary resistor shunt on the ring supply
Nf0 vring fine0 sf0 vdd pmos_lvt l=20n nfin=3             $ 3 fins a unit: switch is about 5% of the finger resistance
Nf1 vring fine1 sf1 vdd pmos_lvt l=20n nfin=6             $ scaled with weight, so switch share is equal in every bit
Nf2 vring fine2 sf2 vdd pmos_lvt l=20n nfin=12            $ scaled with weight
Nf3 vring fine3 sf3 vdd pmos_lvt l=20n nfin=24            $ scaled with weight
Nf4 vring fine4 sf4 vdd pmos_lvt l=20n nfin=48            $ scaled with weight
Nf5 vring fine5 sf5 vdd pmos_lvt l=20n nfin=96            $ scaled with weight
Nf6 vring fine6 sf6 vdd pmos_lvt l=20n nfin=192           $ scaled with weight
Nf7 vring fine7 sf7 vdd pmos_lvt l=20n nfin=384           $ scaled with weight
Rf0 sf0 vss {236k*rscale}
Rf1 sf1 vss {118k*rscale}
Rf2 sf2 vss {59k*rscale}
Rf3 sf3 vss {29.5k*rscale}
Rf4 sf4 vss {14.75k*rscale}
Rf5 sf5 vss {7.375k*rscale}
Rf6 sf6 vss {3.6875k*rscale}
Rf7 sf7 vss {1.84375k*rscale}
Cwf0 sf0 vss {cwire}
Cwf1 sf1 vss {cwire}
Cwf2 sf2 vss {cwire}
Cwf3 sf3 vss {cwire}
Cwf4 sf4 vss {cwire}
Cwf5 sf5 vss {cwire}
Cwf6 sf6 vss {cwire}
Cwf7 sf7 vss {cwire}

* ring
Nrn1 n1 n3 vss vss nmos_lvt l=20n nfin=600                $ 600 fins: holds vring near 0.42 V, so the header sets the current
Nrp1 n1 n3 vring vdd pmos_lvt l=20n nfin=600              $ matched to the NMOS for a centred swing
Nrn2 n2 n1 vss vss nmos_lvt l=20n nfin=600                $ as stage 1
Nrp2 n2 n1 vring vdd pmos_lvt l=20n nfin=600              $ as stage 1
Nrn3 n3 n2 vss vss nmos_lvt l=20n nfin=600                $ as stage 1
Nrp3 n3 n2 vring vdd pmos_lvt l=20n nfin=600              $ as stage 1
* The load's drain is bled to vss rather than tied to its source: with every terminal on vdd the
* operating point solver found its internal nodes singular at the slow corner.
Nc1 dc1 n1 vdd vdd pmos_slvt l=20n nfin=4000              $ 4000 fins: fixed load that follows the process, not cscale; slvt stays inverted
Nc2 dc2 n2 vdd vdd pmos_slvt l=20n nfin=4000              $ as stage 1
Nc3 dc3 n3 vdd vdd pmos_slvt l=20n nfin=4000              $ as stage 1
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
Nb10 b10 band0 vdd vdd pmos_lvt l=20n nfin=9             $ 9 fins a unit: switch time constant about 11 ps
Nb11 b11 band1 vdd vdd pmos_lvt l=20n nfin=18             $ scaled with weight
Nb12 b12 band2 vdd vdd pmos_lvt l=20n nfin=36             $ scaled with weight
Nb13 b13 band3 vdd vdd pmos_lvt l=20n nfin=72             $ scaled with weight
Nb14 b14 band4 vdd vdd pmos_lvt l=20n nfin=144            $ scaled with weight
Nb15 b15 band5 vdd vdd pmos_lvt l=20n nfin=288            $ scaled with weight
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
Nb20 b20 band0 vdd vdd pmos_lvt l=20n nfin=9             $ as stage 1
Nb21 b21 band1 vdd vdd pmos_lvt l=20n nfin=18             $ as stage 1
Nb22 b22 band2 vdd vdd pmos_lvt l=20n nfin=36             $ as stage 1
Nb23 b23 band3 vdd vdd pmos_lvt l=20n nfin=72             $ as stage 1
Nb24 b24 band4 vdd vdd pmos_lvt l=20n nfin=144            $ as stage 1
Nb25 b25 band5 vdd vdd pmos_lvt l=20n nfin=288            $ as stage 1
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
Nb30 b30 band0 vdd vdd pmos_lvt l=20n nfin=9             $ as stage 1
Nb31 b31 band1 vdd vdd pmos_lvt l=20n nfin=18             $ as stage 1
Nb32 b32 band2 vdd vdd pmos_lvt l=20n nfin=36             $ as stage 1
Nb33 b33 band3 vdd vdd pmos_lvt l=20n nfin=72             $ as stage 1
Nb34 b34 band4 vdd vdd pmos_lvt l=20n nfin=144            $ as stage 1
Nb35 b35 band5 vdd vdd pmos_lvt l=20n nfin=288            $ as stage 1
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
Nqn rout rin vss vss nmos_lvt l=20n nfin=6                $ 6 fins: gain above 3 across the ring swing
Nqp rout rin vdd vdd pmos_lvt l=20n nfin=6                $ matched to the NMOS, threshold near vdd/2
Nkn clk rout vss vss nmos_lvt l=20n nfin=8                $ 8 fins: drives the output buffer and the prescaler
Nkp clk rout vdd vdd pmos_lvt l=20n nfin=8                $ matched to the NMOS
Cwri rin vss {cwire}
Cwro rout vss {cwire}

.ends dco

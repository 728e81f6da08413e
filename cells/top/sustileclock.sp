* sustileclock analog top
.subckt sustileclock ref range1 range0 band5 band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 p2 p1 p0 s1 s0 sync
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39
+ sign div out vdd vss

* oscillator
xbias ibias vdd vss dco_bias
xdco ibias range1 range0 band5 band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 clk vdd vss dco
xout clk out vdd vss outbuf

* divider
xpre clk mc syncd pq vdd vss prescaler45
xswallow pq s1 s0 load mc vdd vss swallow
xcount pq clk p2 p1 p0 sync load div syncd vdd vss pcounter

* phase detector and TDC
xtdc ref div sync
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39
+ sign vdd vss tdc
* wire load of the nets between blocks
cibias ibias vss {cwire}
cclk clk vss {cwire}
cpq pq vss {cwire}
cmc mc vss {cwire}
cload load vss {cwire}
csyncd syncd vss {cwire}

* supply decoupling
* The IP carries its own 100 pF across vdd, so that the reference-rate current steps of the divider and
* the TDC are drawn from it and not through the tile's supply straps, which the DCO would follow.
cdecouple vdd vss {100p*cscale}
.ends sustileclock

* Flash TDC

* chain stage
.subckt tdc_stage in out vdd vss dvt_p=0 dvt_n=0
Np out in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt_p} asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins lvt: 5.5 ps a step at fast, 9.8 ps at slow and 125 C, under the set-device load
Nn out in vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt_n} asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins lvt: 5.5 ps a step at fast, 9.8 ps at slow and 125 C, under the set-device load
.ends tdc_stage

* sampler of a rising tap: erased high, then pulled low once the tap has risen
.subckt tdc_sample_rise data window erase_n out vdd vss dvt_set=0 dvt_gate=0 dvt_erase=0 dvt_fp=0 dvt_fn=0 dvt_kp=0 dvt_kn=0
Nset pull data vss vss nmos_lvt l=20n nfin=8 delvtrand={dvt_set} asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ 8 fins: loads the tap like the falling side, sets the step
Ngate store window pull vss nmos_lvt l=20n nfin=4 delvtrand={dvt_gate} asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ 4 fins: set stack beats the keeper within the window at slow
Nerase store erase_n vdd vdd pmos_lvt l=20n nfin=3 delvtrand={dvt_erase} asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: beats the keeper within the erase pulse at slow
Nfp out store vdd vdd pmos_rvt l=20n nfin=3 delvtrand={dvt_fp} asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: drives the output and loads the store like the logic input
Nfn out store vss vss nmos_rvt l=20n nfin=3 delvtrand={dvt_fn} asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: drives the output and loads the store like the logic input
Nkp store out vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt_kp} asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ minimum rvt keeper, overpowered by the set and erase devices
Nkn store out vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt_kn} asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ minimum rvt keeper, overpowered by the set and erase devices
Cw_pull pull vss {cwire}
Cw_store store vss {cwire}
.ends tdc_sample_rise

* sampler of a falling tap: erased low, then pulled high once the tap has fallen; output from the store
.subckt tdc_sample_fall data window_n erase out vdd vss dvt_set=0 dvt_gate=0 dvt_erase=0 dvt_fp=0 dvt_fn=0 dvt_kp=0 dvt_kn=0
Nset pull data vdd vdd pmos_lvt l=20n nfin=8 delvtrand={dvt_set} asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ 8 fins: loads the tap like the rising side, sets the step
Ngate out window_n pull vdd pmos_lvt l=20n nfin=5 delvtrand={dvt_gate} asej={5*fin_area} adej={5*fin_area} psej={5*fin_perimeter} pdej={5*fin_perimeter}    $ 5 fins: set stack beats the keeper and the output load within the window at slow
Nerase out erase vss vss nmos_lvt l=20n nfin=3 delvtrand={dvt_erase} asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: beats the keeper within the erase pulse at slow
Nfp forward out vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt_fp} asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin rvt against 2 lvt: low threshold, so a rising set turns the keeper early
Nfn forward out vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt_fn} asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins lvt: low threshold, so a rising set turns the keeper early
Nkp out forward vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt_kp} asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ minimum rvt keeper, overpowered by the set and erase devices
Nkn out forward vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt_kn} asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ minimum rvt keeper, overpowered by the set and erase devices
Cw_pull pull vss {cwire}
Cw_forward forward vss {cwire}
.ends tdc_sample_fall

.subckt tdc ref div sync q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 sign vdd vss
* phase detector: each half arms while its input is low and latches on its rising edge
Nref_arm1 armed_ref_pu rst vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ rvt: armed node is dynamic for up to 2 ns
Nref_arm2 armed_ref ref armed_ref_pu vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ input next to the node, so release shares no charge
Nref_arm3 armed_ref rst vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ clears the armed node
Nref_hold up_n armed_ref vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ output low until re-armed
Nref_fire1 up_n ref up_n_pd vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: input on top, a sharp fall of the latched node keeps the start and strobe linear near zero lag
Nref_fire2 up_n_pd armed_ref vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: fires only when armed
Nref_outp up up_n vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: sharp edge into the start gate and the arbiter
Nref_outn up up_n vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: sharp edge into the start gate and the arbiter
Ndiv_arm1 armed_div_pu rst vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ rvt: armed node is dynamic for up to 2 ns
Ndiv_arm2 armed_div div armed_div_pu vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ input next to the node, so release shares no charge
Ndiv_arm3 armed_div rst vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ clears the armed node
Ndiv_hold dn_n armed_div vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ output low until re-armed
Ndiv_fire1 dn_n div dn_n_pd vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: input on top, a sharp fall of the latched node keeps the start and strobe linear near zero lag
Ndiv_fire2 dn_n_pd armed_div vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: fires only when armed
Ndiv_outp dn dn_n vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: sharp edge into the start gate and the arbiter
Ndiv_outn dn dn_n vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: sharp edge into the start gate and the arbiter

* arbiter: remembers which edge came first while either output is high
Narb_ref1 ref_first_n up vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ nand of up and the other side
Narb_ref2 ref_first_n div_first_n vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ cross-coupled input
Narb_ref3 ref_first_n up arb_ref_pd vss nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: resolves within a stage delay against the sign sampler's 8-fin load
Narb_ref4 arb_ref_pd div_first_n vss vss nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: resolves within a stage delay against the sign sampler's 8-fin load
Narb_div1 div_first_n dn vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ nand of dn and the other side
Narb_div2 div_first_n ref_first_n vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ cross-coupled input
Narb_div3 div_first_n dn arb_div_pd vss nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: resolves within a stage delay against the sign sampler's 8-fin load
Narb_div4 arb_div_pd ref_first_n vss vss nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: resolves within a stage delay against the sign sampler's 8-fin load
Narb_div_load vdd div_first_n vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ dummy of the sign sampler's 8-fin set device, so that neither side of the arbiter is slower and the sign flips at zero lag

* start: whichever output rises first, through twelve pad stages that leave the zero-lag word at one or two ones
Nstart1 start_pu up vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: sharp edge into the pad
Nstart2 start_n dn start_pu vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: sharp edge into the pad
Nstart3 start_n up vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: sharp edge into the pad
Nstart4 start_n dn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: sharp edge into the pad
Npad1p pad1 start_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad1n pad1 start_n vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad2p pad2 pad1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad2n pad2 pad1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad3p pad3 pad2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad3n pad3 pad2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad4p pad4 pad3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad4n pad4 pad3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad5p pad5 pad4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad5n pad5 pad4 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad6p pad6 pad5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad6n pad6 pad5 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad7p pad7 pad6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad7n pad7 pad6 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad8p pad8 pad7 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad8n pad8 pad7 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad9p pad9 pad8 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad9n pad9 pad8 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad10p pad10 pad9 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad10n pad10 pad9 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad11p pad11 pad10 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad11n pad11 pad10 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad12p pad12 pad11 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain
Npad12n pad12 pad11 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: about one step each, tracks the chain

* delay chain: even taps rise as the leading edge passes, odd taps fall
Xstage0 pad12 tap0 vdd vss tdc_stage
Xstage1 tap0 tap1 vdd vss tdc_stage
Xstage2 tap1 tap2 vdd vss tdc_stage
Xstage3 tap2 tap3 vdd vss tdc_stage
Xstage4 tap3 tap4 vdd vss tdc_stage
Xstage5 tap4 tap5 vdd vss tdc_stage
Xstage6 tap5 tap6 vdd vss tdc_stage
Xstage7 tap6 tap7 vdd vss tdc_stage
Xstage8 tap7 tap8 vdd vss tdc_stage
Xstage9 tap8 tap9 vdd vss tdc_stage
Xstage10 tap9 tap10 vdd vss tdc_stage
Xstage11 tap10 tap11 vdd vss tdc_stage
Xstage12 tap11 tap12 vdd vss tdc_stage
Xstage13 tap12 tap13 vdd vss tdc_stage
Xstage14 tap13 tap14 vdd vss tdc_stage
Xstage15 tap14 tap15 vdd vss tdc_stage
Xstage16 tap15 tap16 vdd vss tdc_stage
Xstage17 tap16 tap17 vdd vss tdc_stage
Xstage18 tap17 tap18 vdd vss tdc_stage
Xstage19 tap18 tap19 vdd vss tdc_stage
Xstage20 tap19 tap20 vdd vss tdc_stage
Xstage21 tap20 tap21 vdd vss tdc_stage
Xstage22 tap21 tap22 vdd vss tdc_stage
Xstage23 tap22 tap23 vdd vss tdc_stage
Xstage24 tap23 tap24 vdd vss tdc_stage
Xstage25 tap24 tap25 vdd vss tdc_stage
Xstage26 tap25 tap26 vdd vss tdc_stage
Xstage27 tap26 tap27 vdd vss tdc_stage
Xstage28 tap27 tap28 vdd vss tdc_stage
Xstage29 tap28 tap29 vdd vss tdc_stage
Xstage30 tap29 tap30 vdd vss tdc_stage
Xstage31 tap30 tap31 vdd vss tdc_stage
Xstage32 tap31 tap32 vdd vss tdc_stage
Xstage33 tap32 tap33 vdd vss tdc_stage
Xstage34 tap33 tap34 vdd vss tdc_stage
Xstage35 tap34 tap35 vdd vss tdc_stage
Xstage36 tap35 tap36 vdd vss tdc_stage
Xstage37 tap36 tap37 vdd vss tdc_stage
Xstage38 tap37 tap38 vdd vss tdc_stage
Xstage39 tap38 tap39 vdd vss tdc_stage

* strobe: lagging edge (both outputs high) or the leading edge leaving the chain
Nstrobe1 strobe_pu up_n vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ 4 fins: drives the erase gate and the delay line
Nstrobe2 strobe dn_n strobe_pu vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ 4 fins: drives the erase gate and the delay line
Nstrobe3 strobe tap39 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ last tap falls when the chain is passed
Nstrobe4 strobe up_n strobe_pd vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ 4 fins: drives the erase gate and the delay line
Nstrobe5 strobe dn_n strobe_pd vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ 4 fins: drives the erase gate and the delay line
Nstrobe6 strobe_pd tap39 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}    $ 4 fins: drives the erase gate and the delay line

* delay line: erase for five stage delays from the strobe, then set from the sixth to the eleventh
Nwidth1p width1 strobe vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: window timing tracks the chain
Nwidth1n width1 strobe vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: window timing tracks the chain
Nwidth2p width2 width1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: window timing tracks the chain
Nwidth2n width2 width1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: window timing tracks the chain
Nwidth3p width3 width2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: window timing tracks the chain
Nwidth3n width3 width2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: window timing tracks the chain
Nwidth4p width4 width3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: window timing tracks the chain
Nwidth4n width4 width3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: window timing tracks the chain
Nwidth5p width5 width4 vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: drives a window gate
Nwidth5n width5 width4 vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: drives a window gate
Nwidth6p width6 width5 vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: drives a window gate
Nwidth6n width6 width5 vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: drives a window gate
Nwidth7p width7 width6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: window timing tracks the chain
Nwidth7n width7 width6 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: window timing tracks the chain
Nwidth8p width8 width7 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: window timing tracks the chain
Nwidth8n width8 width7 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: window timing tracks the chain
Nwidth9p width9 width8 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: window timing tracks the chain
Nwidth9n width9 width8 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: window timing tracks the chain
Nwidth10p width10 width9 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: window timing tracks the chain
Nwidth10n width10 width9 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ 1 fin: window timing tracks the chain
Nwidth11p width11 width10 vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: drives a window gate
Nwidth11n width11 width10 vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins: drives a window gate

* erase pulse
Nerase1 erase_n strobe vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ 8 fins: drives 63 fins of erase gates and the inverter
Nerase2 erase_n width5 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}    $ 8 fins: ends the erase sharply
Nerase3 erase_n strobe erase_pd vss nmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}    $ 12 fins: two-high stack starts the erase sharply
Nerase4 erase_pd width5 vss vss nmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}    $ 12 fins: two-high stack starts the erase sharply
Nerase_risep erase erase_n vdd vdd pmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}    $ 12 fins: drives 60 fins of erase gates
Nerase_risen erase erase_n vss vss nmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}    $ 12 fins: drives 40 fins of erase gates

* set window
Nwindow1 window_drive_n width6 vdd vdd pmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}    $ 12 fins: drives the inverter and the pass gate
Nwindow2 window_drive_n width11 vdd vdd pmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}    $ 12 fins: closes the window sharply
Nwindow3 window_drive_n width6 window_pd vss nmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}    $ 12 fins: opens the window sharply
Nwindow4 window_pd width11 vss vss nmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}    $ 12 fins: opens the window sharply
Nwindow_openp window window_drive_n vdd vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}    $ 16 fins: 84 fins of set gates
Nwindow_openn window window_drive_n vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}    $ 16 fins: 84 fins of set gates
Nwindow_pass1 window_n vdd window_drive_n vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ always-on pass gate, 2 fins: with the inverter beside it, closes the falling-tap window about half a step after the rising one, so both sampler kinds see one-step bins
Nwindow_pass2 window_n vss window_drive_n vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ always-on pass gate, 2 fins: with the inverter beside it, closes the falling-tap window about half a step after the rising one, so both sampler kinds see one-step bins
Nwindow_np window_n window vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins against the 2-fin pass gate: window_n lands between the pass gate and a stage after window
Nwindow_nn window_n window vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}    $ 3 fins against the 2-fin pass gate: window_n lands between the pass gate and a stage after window

* reset: both outputs high, chain passed and window closed; or sync
Nclear1 clear_pu1 up_n vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ slow four-high pull-up adds reset delay
Nclear2 clear_pu2 dn_n clear_pu1 vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ slow four-high pull-up adds reset delay
Nclear3 clear_pu3 tap39 clear_pu2 vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ holds reset until the chain end has switched
Nclear4 clear width11 clear_pu3 vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ holds reset until the window has closed
Nclear5 clear up_n vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ parallel pull-down ends the reset pulse
Nclear6 clear dn_n vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ parallel pull-down ends the reset pulse
Nclear7 clear tap39 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ parallel pull-down ends the reset pulse
Nclear8 clear width11 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ parallel pull-down ends the reset pulse
Nrst1 rst_pu clear vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ nor with sync
Nrst2 rst_n sync rst_pu vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ nor with sync
Nrst3 rst_n clear vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ nor with sync
Nrst4 rst_n sync vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}    $ nor with sync
Nrst_drivep rst rst_n vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: four gates in the phase detector
Nrst_driven rst rst_n vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}    $ 2 fins: four gates in the phase detector

* samplers: each erased when the strobe rises, then set if its tap has passed
* The sign is set when ref_first_n has fallen, which it does only once ref has won, so an arbiter that resolves late cannot set it.
Xbit0 tap0 window erase_n q0 vdd vss tdc_sample_rise
Xbit1 tap1 window_n erase q1 vdd vss tdc_sample_fall
Xbit2 tap2 window erase_n q2 vdd vss tdc_sample_rise
Xbit3 tap3 window_n erase q3 vdd vss tdc_sample_fall
Xbit4 tap4 window erase_n q4 vdd vss tdc_sample_rise
Xbit5 tap5 window_n erase q5 vdd vss tdc_sample_fall
Xbit6 tap6 window erase_n q6 vdd vss tdc_sample_rise
Xbit7 tap7 window_n erase q7 vdd vss tdc_sample_fall
Xbit8 tap8 window erase_n q8 vdd vss tdc_sample_rise
Xbit9 tap9 window_n erase q9 vdd vss tdc_sample_fall
Xbit10 tap10 window erase_n q10 vdd vss tdc_sample_rise
Xbit11 tap11 window_n erase q11 vdd vss tdc_sample_fall
Xbit12 tap12 window erase_n q12 vdd vss tdc_sample_rise
Xbit13 tap13 window_n erase q13 vdd vss tdc_sample_fall
Xbit14 tap14 window erase_n q14 vdd vss tdc_sample_rise
Xbit15 tap15 window_n erase q15 vdd vss tdc_sample_fall
Xbit16 tap16 window erase_n q16 vdd vss tdc_sample_rise
Xbit17 tap17 window_n erase q17 vdd vss tdc_sample_fall
Xbit18 tap18 window erase_n q18 vdd vss tdc_sample_rise
Xbit19 tap19 window_n erase q19 vdd vss tdc_sample_fall
Xbit20 tap20 window erase_n q20 vdd vss tdc_sample_rise
Xbit21 tap21 window_n erase q21 vdd vss tdc_sample_fall
Xbit22 tap22 window erase_n q22 vdd vss tdc_sample_rise
Xbit23 tap23 window_n erase q23 vdd vss tdc_sample_fall
Xbit24 tap24 window erase_n q24 vdd vss tdc_sample_rise
Xbit25 tap25 window_n erase q25 vdd vss tdc_sample_fall
Xbit26 tap26 window erase_n q26 vdd vss tdc_sample_rise
Xbit27 tap27 window_n erase q27 vdd vss tdc_sample_fall
Xbit28 tap28 window erase_n q28 vdd vss tdc_sample_rise
Xbit29 tap29 window_n erase q29 vdd vss tdc_sample_fall
Xbit30 tap30 window erase_n q30 vdd vss tdc_sample_rise
Xbit31 tap31 window_n erase q31 vdd vss tdc_sample_fall
Xbit32 tap32 window erase_n q32 vdd vss tdc_sample_rise
Xbit33 tap33 window_n erase q33 vdd vss tdc_sample_fall
Xbit34 tap34 window erase_n q34 vdd vss tdc_sample_rise
Xbit35 tap35 window_n erase q35 vdd vss tdc_sample_fall
Xbit36 tap36 window erase_n q36 vdd vss tdc_sample_rise
Xbit37 tap37 window_n erase q37 vdd vss tdc_sample_fall
Xbit38 tap38 window erase_n q38 vdd vss tdc_sample_rise
Xbit39 tap39 window_n erase q39 vdd vss tdc_sample_fall
Xsign ref_first_n window_n erase sign vdd vss tdc_sample_fall

* wire load
Cw_arb_div_pd arb_div_pd vss {cwire}
Cw_arb_ref_pd arb_ref_pd vss {cwire}
Cw_armed_div armed_div vss {cwire}
Cw_armed_div_pu armed_div_pu vss {cwire}
Cw_armed_ref armed_ref vss {cwire}
Cw_armed_ref_pu armed_ref_pu vss {cwire}
Cw_clear clear vss {cwire}
Cw_clear_pu1 clear_pu1 vss {cwire}
Cw_clear_pu2 clear_pu2 vss {cwire}
Cw_clear_pu3 clear_pu3 vss {cwire}
Cw_div_first_n div_first_n vss {cwire}
Cw_dn dn vss {cwire}
Cw_dn_n dn_n vss {cwire}
Cw_dn_n_pd dn_n_pd vss {cwire}
Cw_erase erase vss {cwire}
Cw_erase_n erase_n vss {cwire}
Cw_erase_pd erase_pd vss {cwire}
Cw_pad1 pad1 vss {cwire}
Cw_pad2 pad2 vss {cwire}
Cw_pad3 pad3 vss {cwire}
Cw_pad4 pad4 vss {cwire}
Cw_pad5 pad5 vss {cwire}
Cw_pad6 pad6 vss {cwire}
Cw_pad7 pad7 vss {cwire}
Cw_pad8 pad8 vss {cwire}
Cw_pad9 pad9 vss {cwire}
Cw_pad10 pad10 vss {cwire}
Cw_pad11 pad11 vss {cwire}
Cw_pad12 pad12 vss {cwire}
Cw_ref_first_n ref_first_n vss {cwire}
Cw_rst rst vss {cwire}
Cw_rst_n rst_n vss {cwire}
Cw_rst_pu rst_pu vss {cwire}
Cw_start_n start_n vss {cwire}
Cw_start_pu start_pu vss {cwire}
Cw_strobe strobe vss {cwire}
Cw_strobe_pd strobe_pd vss {cwire}
Cw_strobe_pu strobe_pu vss {cwire}
Cw_tap0 tap0 vss {cwire}
Cw_tap1 tap1 vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_tap3 tap3 vss {cwire}
Cw_tap4 tap4 vss {cwire}
Cw_tap5 tap5 vss {cwire}
Cw_tap6 tap6 vss {cwire}
Cw_tap7 tap7 vss {cwire}
Cw_tap8 tap8 vss {cwire}
Cw_tap9 tap9 vss {cwire}
Cw_tap10 tap10 vss {cwire}
Cw_tap11 tap11 vss {cwire}
Cw_tap12 tap12 vss {cwire}
Cw_tap13 tap13 vss {cwire}
Cw_tap14 tap14 vss {cwire}
Cw_tap15 tap15 vss {cwire}
Cw_tap16 tap16 vss {cwire}
Cw_tap17 tap17 vss {cwire}
Cw_tap18 tap18 vss {cwire}
Cw_tap19 tap19 vss {cwire}
Cw_tap20 tap20 vss {cwire}
Cw_tap21 tap21 vss {cwire}
Cw_tap22 tap22 vss {cwire}
Cw_tap23 tap23 vss {cwire}
Cw_tap24 tap24 vss {cwire}
Cw_tap25 tap25 vss {cwire}
Cw_tap26 tap26 vss {cwire}
Cw_tap27 tap27 vss {cwire}
Cw_tap28 tap28 vss {cwire}
Cw_tap29 tap29 vss {cwire}
Cw_tap30 tap30 vss {cwire}
Cw_tap31 tap31 vss {cwire}
Cw_tap32 tap32 vss {cwire}
Cw_tap33 tap33 vss {cwire}
Cw_tap34 tap34 vss {cwire}
Cw_tap35 tap35 vss {cwire}
Cw_tap36 tap36 vss {cwire}
Cw_tap37 tap37 vss {cwire}
Cw_tap38 tap38 vss {cwire}
Cw_tap39 tap39 vss {cwire}
Cw_up up vss {cwire}
Cw_up_n up_n vss {cwire}
Cw_up_n_pd up_n_pd vss {cwire}
Cw_width1 width1 vss {cwire}
Cw_width2 width2 vss {cwire}
Cw_width3 width3 vss {cwire}
Cw_width4 width4 vss {cwire}
Cw_width5 width5 vss {cwire}
Cw_width6 width6 vss {cwire}
Cw_width7 width7 vss {cwire}
Cw_width8 width8 vss {cwire}
Cw_width9 width9 vss {cwire}
Cw_width10 width10 vss {cwire}
Cw_width11 width11 vss {cwire}
Cw_window window vss {cwire}
Cw_window_drive_n window_drive_n vss {cwire}
Cw_window_n window_n vss {cwire}
Cw_window_pd window_pd vss {cwire}
.ends tdc

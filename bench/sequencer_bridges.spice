* ==============================================================================
* sequencer_bridges.spice   event bridges around the co-simulated sequencer
* ==============================================================================

* Bridge delays are set explicitly because XSPICE defaults to 1 ns.
.model texsar_to_logic  adc_bridge(in_low=0.8 in_high=0.8 rise_delay=1p fall_delay=1p)
.model texsar_to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.1n t_fall=0.1n)

* decisions, clock and reset in
abridgein [s_clk s_rstn q_cmpp q_cmpn q_flashh q_flashz q_flashl]
+ [dclk drstn dcmpp dcmpn dflashh dflashz dflashl] texsar_to_logic

* routed delays
* The sequencer's outputs leave the routed block 1.805 ns (controls),
* 1.691 ns (thr), 2.369 ns (strobes) and 1.699 ns (code) after the clk pin,
* the worst of the flow bench at ss_n40C_1v60 with its 5% derate
* (flow/run.tcl, seed 1). d_cosim already adds 0.3 ns, so each buffer holds
* the rest.
.model texsar_control_delay   d_buffer(rise_delay=1.505n fall_delay=1.505n input_load=1f)
.model texsar_threshold_delay d_buffer(rise_delay=1.391n fall_delay=1.391n input_load=1f)
.model texsar_strobe_delay    d_buffer(rise_delay=2.069n fall_delay=2.069n input_load=1f)
.model texsar_code_delay      d_buffer(rise_delay=1.399n fall_delay=1.399n input_load=1f)

* strobes and thr
adsample  dsample  lsample  texsar_strobe_delay
adfire    dfire    lfire    texsar_strobe_delay
adcmpclk  dcmpclk  lcmpclk  texsar_strobe_delay
adthr     dthr     lthr     texsar_threshold_delay

* DAC controls
adp256  dp256  lp256  texsar_control_delay
adp128  dp128  lp128  texsar_control_delay
adp64a  dp64a  lp64a  texsar_control_delay
adp64b  dp64b  lp64b  texsar_control_delay
adp32   dp32   lp32   texsar_control_delay
adp16   dp16   lp16   texsar_control_delay
adp8    dp8    lp8    texsar_control_delay
adp4    dp4    lp4    texsar_control_delay
adp2    dp2    lp2    texsar_control_delay
adp1    dp1    lp1    texsar_control_delay
adn256  dn256  ln256  texsar_control_delay
adn128  dn128  ln128  texsar_control_delay
adn64a  dn64a  ln64a  texsar_control_delay
adn64b  dn64b  ln64b  texsar_control_delay
adn32   dn32   ln32   texsar_control_delay
adn16   dn16   ln16   texsar_control_delay
adn8    dn8    ln8    texsar_control_delay
adn4    dn4    ln4    texsar_control_delay
adn2    dn2    ln2    texsar_control_delay
adn1    dn1    ln1    texsar_control_delay

* code
addvalid  ddvalid  ldvalid  texsar_code_delay
addout9   ddout9   ldout9   texsar_code_delay
addout8   ddout8   ldout8   texsar_code_delay
addout7   ddout7   ldout7   texsar_code_delay
addout6   ddout6   ldout6   texsar_code_delay
addout5   ddout5   ldout5   texsar_code_delay
addout4   ddout4   ldout4   texsar_code_delay
addout3   ddout3   ldout3   texsar_code_delay
addout2   ddout2   ldout2   texsar_code_delay
addout1   ddout1   ldout1   texsar_code_delay
addout0   ddout0   ldout0   texsar_code_delay

* controls out
abridgeout [lsample lthr lfire lcmpclk lp256 lp128 lp64a lp64b lp32 lp16 lp8 lp4 lp2 lp1
+ ln256 ln128 ln64a ln64b ln32 ln16 ln8 ln4 ln2 ln1]
+ [s_sample s_thr s_fire s_cmpclk s_p256 s_p128 s_p64a s_p64b s_p32 s_p16 s_p8 s_p4 s_p2 s_p1
+ s_n256 s_n128 s_n64a s_n64b s_n32 s_n16 s_n8 s_n4 s_n2 s_n1] texsar_to_analog

* code out
abridgecode [ldvalid ldout9 ldout8 ldout7 ldout6 ldout5 ldout4 ldout3 ldout2 ldout1 ldout0]
+ [dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] texsar_to_analog

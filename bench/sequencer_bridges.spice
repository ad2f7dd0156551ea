* ==============================================================================
* sequencer_bridges.spice   event bridges around the co-simulated sequencer
* ==============================================================================

* Bridge delays are set explicitly because XSPICE defaults to 1 ns.
.model texsar_to_logic  adc_bridge(in_low=0.8 in_high=0.8 rise_delay=1p fall_delay=1p)
.model texsar_to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.1n t_fall=0.1n)

* decisions, clock and reset in
abridgein [s_clk s_rstn q_cmpp q_cmpn q_flashh q_flashz q_flashl]
+ [dclk drstn dcmpp dcmpn dflashh dflashz dflashl] texsar_to_logic

* controls out
abridgeout [dsample dthr dfire dcmpclk dp256 dp128 dp64a dp64b dp32 dp16 dp8 dp4 dp2 dp1
+ dn256 dn128 dn64a dn64b dn32 dn16 dn8 dn4 dn2 dn1]
+ [s_sample s_thr s_fire s_cmpclk s_p256 s_p128 s_p64a s_p64b s_p32 s_p16 s_p8 s_p4 s_p2 s_p1
+ s_n256 s_n128 s_n64a s_n64b s_n32 s_n16 s_n8 s_n4 s_n2 s_n1] texsar_to_analog

* code out
abridgecode [ddvalid ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0]
+ [dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] texsar_to_analog

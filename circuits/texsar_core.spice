* ==============================================================================
* texsar_core.spice   converter core: analog blocks and their interface cells
* ==============================================================================

.subckt texsar_core vinp vinn vref clk rst_n vdda vssa vddd vssd s_clk s_rstn
+ s_sample s_thr s_fire s_cmpclk
+ s_p256 s_p128 s_p64a s_p64b s_p32 s_p16 s_p8 s_p4 s_p2 s_p1
+ s_n256 s_n128 s_n64a s_n64b s_n32 s_n16 s_n8 s_n4 s_n2 s_n1
+ q_cmpp q_cmpn q_flashh q_flashz q_flashl

* sampling and array
xsampler vinp vinn topp topn sample vdda vssa texsar_sampler
xcdac    topp topn p256 p128 p64a p64b p32 p16 p8 p4 p2 p1 n256 n128 n64a n64b n32 n16 n8 n4 n2 n1 vref vssa texsar_cdac
xdrivers cp256 cp128 cp64a cp64b cp32 cp16 cp8 cp4 cp2 cp1 cn256 cn128 cn64a cn64b cn32 cn16 cn8 cn4 cn2 cn1
+        p256 p128 p64a p64b p32 p16 p8 p4 p2 p1 n256 n128 n64a n64b n32 n16 n8 n4 n2 n1 vref vssa texsar_drivers
xdecap   vref vssa texsar_vref_decap

* top-plate wiring from the drawn array to the sampler, slaves and comparator, estimated
cwtopp topp vssa 13f
cwtopn topn vssa 13f

* flash slices
xflashh topp topn sample thr    thrb   fire flashhp flashhn vref vdda vssa texsar_flash_comparator
xflashz topp topn sample vssd   vssd   fire flashzp flashzn vref vdda vssa texsar_flash_comparator
xflashl topp topn sample thrb   thr    fire flashlp flashln vref vdda vssa texsar_flash_comparator

* main comparator
xcomparator topp topn cmpclk cmpp cmpn vdda vssa texsar_comparator

* clock and reset inputs
xbclk    clk      vssd vssd vddd vddd s_clk  sky130_fd_sc_hd__clkbuf_2
xbrst    rst_n    vssd vssd vddd vddd s_rstn sky130_fd_sc_hd__buf_1

* control buffers
* Every line from the sequencer is rebuffered on vddd, so the blocks see real
* edges and the sequencer sees real gate loads.
xbsample s_sample vssd vssd vddd vddd sample sky130_fd_sc_hd__buf_4  $ master pair and three slave chains
xbthr    s_thr    vssd vssd vddd vddd thr    sky130_fd_sc_hd__buf_2
xithr    thr      vssd vssd vddd vddd thrb   sky130_fd_sc_hd__inv_2
xbfire   s_fire   vssd vssd vddd vddd fire   sky130_fd_sc_hd__buf_2
xbcmpclk s_cmpclk vssd vssd vddd vddd cmpclk sky130_fd_sc_hd__buf_2
xbp256    s_p256  vssd vssd vddd vddd cp256  sky130_fd_sc_hd__buf_4
xbp128    s_p128  vssd vssd vddd vddd cp128  sky130_fd_sc_hd__buf_2
xbp64a    s_p64a  vssd vssd vddd vddd cp64a  sky130_fd_sc_hd__buf_2
xbp64b    s_p64b  vssd vssd vddd vddd cp64b  sky130_fd_sc_hd__buf_2
xbp32     s_p32   vssd vssd vddd vddd cp32   sky130_fd_sc_hd__buf_2
xbp16     s_p16   vssd vssd vddd vddd cp16   sky130_fd_sc_hd__buf_2
xbp8      s_p8    vssd vssd vddd vddd cp8    sky130_fd_sc_hd__buf_2
xbp4      s_p4    vssd vssd vddd vddd cp4    sky130_fd_sc_hd__buf_2
xbp2      s_p2    vssd vssd vddd vddd cp2    sky130_fd_sc_hd__buf_2
xbp1      s_p1    vssd vssd vddd vddd cp1    sky130_fd_sc_hd__buf_2
xbn256    s_n256  vssd vssd vddd vddd cn256  sky130_fd_sc_hd__buf_4
xbn128    s_n128  vssd vssd vddd vddd cn128  sky130_fd_sc_hd__buf_2
xbn64a    s_n64a  vssd vssd vddd vddd cn64a  sky130_fd_sc_hd__buf_2
xbn64b    s_n64b  vssd vssd vddd vddd cn64b  sky130_fd_sc_hd__buf_2
xbn32     s_n32   vssd vssd vddd vddd cn32   sky130_fd_sc_hd__buf_2
xbn16     s_n16   vssd vssd vddd vddd cn16   sky130_fd_sc_hd__buf_2
xbn8      s_n8    vssd vssd vddd vddd cn8    sky130_fd_sc_hd__buf_2
xbn4      s_n4    vssd vssd vddd vddd cn4    sky130_fd_sc_hd__buf_2
xbn2      s_n2    vssd vssd vddd vddd cn2    sky130_fd_sc_hd__buf_2
xbn1      s_n1    vssd vssd vddd vddd cn1    sky130_fd_sc_hd__buf_2

* decision buffers
xqcmpp   cmpp    vssd vssd vddd vddd q_cmpp   sky130_fd_sc_hd__buf_2
xqcmpn   cmpn    vssd vssd vddd vddd q_cmpn   sky130_fd_sc_hd__buf_2
xqflashh flashhp vssd vssd vddd vddd q_flashh sky130_fd_sc_hd__buf_2
xqflashz flashzp vssd vssd vddd vddd q_flashz sky130_fd_sc_hd__buf_2
xqflashl flashlp vssd vssd vddd vddd q_flashl sky130_fd_sc_hd__buf_2
* The n outputs of the flash slices feed no logic and load only their wires.
cwflashhn flashhn vssa 2f
cwflashzn flashzn vssa 2f
cwflashln flashln vssa 2f

* interface wire loads, estimated
cwsample sample vssd 20f
cwthr    thr    vssd 10f
cwthrb   thrb   vssd 10f
cwfire   fire   vssd 10f
cwcmpclk cmpclk vssd 5f
cwcp256   cp256  vssd 5f
cwcp128   cp128  vssd 5f
cwcp64a   cp64a  vssd 5f
cwcp64b   cp64b  vssd 5f
cwcp32    cp32   vssd 5f
cwcp16    cp16   vssd 5f
cwcp8     cp8    vssd 5f
cwcp4     cp4    vssd 5f
cwcp2     cp2    vssd 5f
cwcp1     cp1    vssd 5f
cwcn256   cn256  vssd 5f
cwcn128   cn128  vssd 5f
cwcn64a   cn64a  vssd 5f
cwcn64b   cn64b  vssd 5f
cwcn32    cn32   vssd 5f
cwcn16    cn16   vssd 5f
cwcn8     cn8    vssd 5f
cwcn4     cn4    vssd 5f
cwcn2     cn2    vssd 5f
cwcn1     cn1    vssd 5f

.ends
